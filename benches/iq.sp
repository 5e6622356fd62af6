iq: quiescent current in the zero-load steady state at code 0

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

* VIN is up at time 0 and the reset holds the code at 0, so the operating point
* is the zero-load state at code 0, which microseconds of transient cannot
* reach through 500 pF. Reset release ends the preamplifier's reset like an
* auto-zero pulse.
.param vin0={vdd} tsup=10n trst=0.2u
.include $ROOT/benches/harness.sp

vprog prog 0 dc 0

* Floor under VREG at VREF + 1 mV, one-sided, 0.1 S with a 10 uV knee
* Where the array's leakage wins at code 0, VREG rests above the floor where
* its net current vanishes, and the floor carries nothing. Where the macro's
* own load wins, the loop holds VREG at the comparator's flip point with an
* average array current equal to that load. The floor then holds VREG just
* above the flip point at code 0 and delivers that current itself, so it is
* counted in iq.
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
bfloor 0 floor i = 1u * softplus((v(vref) + 1m - v(vreg)) / 10u)
vfloor_meter floor vreg 0

.save v(vreg) v(vref) v(vin) v(xdut.parkp) i(vsup) i(vref_src) i(vfloor_meter)
.tran 0.2n 5.5u 0 0.1n

.meas tran isup avg i(vsup) from=1.5u to=5.5u
.meas tran iref avg i(vref_src) from=1.5u to=5.5u
.meas tran ifloor avg i(vfloor_meter) from=1.5u to=5.5u
.meas tran park_p avg v(xdut.parkp) from=1.5u to=5.5u
.meas tran vin_rest avg v(vin) from=1.5u to=5.5u
.meas tran vref_rest avg v(vref) from=1.5u to=5.5u
.meas tran vreg_rest avg v(vreg) from=1.5u to=5.5u
.meas tran iq_ua param='1e6 * (ifloor - isup - iref)'
.meas tran ifloor_ua param='1e6 * ifloor'
.meas tran err_rest_mv param='1000 * (vreg_rest - vref_rest)'
.meas tran park_frac param='park_p / vin_rest'
.end
