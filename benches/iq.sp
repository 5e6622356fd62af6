iq: quiescent current in the zero-load steady state at code 0, then a wake-up ramp to 5 mA

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

* VIN is up at time 0 and the reset holds the code at 0, so the operating point
* is the zero-load state at code 0 that microseconds of transient cannot reach
* through 500 pF.
.param vin0={vdd} tsup=10n trst=0.5u
.include $ROOT/benches/harness.sp

.param twake=8u
vprog prog 0 pwl(0 0 {twake} 0 {twake+0.5u} 5m)

* Floor under VREG at VREF + 2 mV, one-sided and stiff (0.1 S, 1 mV knee)
* Where the array's leakage wins at code 0, VREG rests above the floor where
* its net current vanishes and the floor carries nothing. Where the macro's
* own load wins, the loop holds VREG at the comparator's flip point with an
* average array current equal to that load; the floor then holds VREG just
* above the flip point at code 0 and delivers that average current itself, so
* it is counted in iq. The floor lets go at 6.5 us, before the wake-up ramp.
vfloor_on floor_on 0 pwl(0 1 6.5u 1 6.6u 0)
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
bfloor 0 floor i = v(floor_on) * 0.1 * 1m * softplus((v(vref) + 2m - v(vreg)) / 1m)
vfloor_meter floor vreg 0

.save v(vreg) v(vref) v(vin) v(xdut.parkp) i(vsup) i(vref_src) i(vfloor_meter)
.tran 0.2n 10.5u 0 0.1n

.meas tran vreg_start find v(vreg) at=0
.meas tran isup avg i(vsup) from=2u to=6u
.meas tran iref avg i(vref_src) from=2u to=6u
.meas tran ifloor avg i(vfloor_meter) from=2u to=6u
.meas tran park_p avg v(xdut.parkp) from=2u to=6u
.meas tran vin_rest avg v(vin) from=2u to=6u
.meas tran vref_rest avg v(vref) from=7u to=8u
.meas tran vreg_rest avg v(vreg) from=7u to=8u
.meas tran vreg_min min v(vreg) from=8u to=10.5u
.meas tran iq_ua param='1e6 * (ifloor - isup - iref)'
.meas tran ifloor_ua param='1e6 * ifloor'
.meas tran err_rest_mv param='1000 * (vreg_rest - vref_rest)'
.meas tran park_frac param='park_p / vin_rest'
.meas tran wake_droop_mv param='1000 * (vreg_rest - vreg_min)'
.end
