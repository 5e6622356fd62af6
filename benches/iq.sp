iq: quiescent current at zero load and code 0, then a wake-up ramp to 5 mA

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

.param tsup=1u trst=2u
.include $ROOT/benches/harness.sp

* The loop starts at 5 mA, then the load is taken away slowly, so that the
* code walks down to 0 with VREG at VREF rather than stranded above it.
vprog prog 0 pwl(0 5m 4u 5m 5u 0 11u 0 11.5u 5m)

.save v(vreg) v(vref) v(vin) v(xdut.parkp) i(vsup)
.tran 0.2n 13.5u 0 0.1n

.meas tran isup avg i(vsup) from=7u to=11u
.meas tran vref_rest avg v(vref) from=9u to=11u
.meas tran park_p avg v(xdut.parkp) from=7u to=11u
.meas tran vin_rest avg v(vin) from=7u to=11u
.meas tran vreg_rest avg v(vreg) from=9u to=11u
.meas tran vreg_min min v(vreg) from=11u to=13.5u
.meas tran iq_ua param='-1e6 * isup'
.meas tran err_rest_mv param='1000 * (vreg_rest - vref_rest)'
.meas tran park_frac param='park_p / vin_rest'
.meas tran wake_droop_mv param='1000 * (vreg_rest - vreg_min)'
.end
