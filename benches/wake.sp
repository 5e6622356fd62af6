wake: zero load at code 0, then a 500 ns ramp to 5 mA

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

* VIN is up at time 0 with the code held at 0 and no load. The operating point
* puts VREG where its net current vanishes at code 0, or on a floor 5 mV below
* VREF where the macro's own load wins. After reset release the loop then
* takes its first decisions, auto-zeroes, steps a few LSB up and walks back
* to code 0, as it would after any small load has gone away.
* VREG then rests some millivolts above VREF, which the bleeder takes
* milliseconds to draw down, and the ramp comes from that rest.
.param vin0={vdd} tsup=10n trst=0.2u
.include $ROOT/benches/harness.sp

.param twake=6u
vprog prog 0 pwl(0 0 {twake} 0 {twake+0.5u} 5m)

* One-sided floor, 0.1 S with a 10 uV knee, released at 1 us
vfloor_on floor_on 0 pwl(0 1 1u 1 1.1u 0)
.func softplus(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
bfloor 0 vreg i = v(floor_on) * 1u * softplus((v(vref) - 5m - v(vreg)) / 10u)

.control
save v(vreg) v(vref) v(vin) v(xdut.parkp) v(xdut.sw) v(xdut.clk)
tran 0.2n 8.5u 0 0.1n

let t_az = 1
meas tran t_az when v(xdut.sw)=0.6 fall=2
meas tran park_p avg v(xdut.parkp) from=5u to=6u
meas tran vin_rest avg v(vin) from=5u to=6u
meas tran vref_rest avg v(vref) from=5u to=6u
meas tran vreg_rest avg v(vreg) from=5u to=6u
meas tran vreg_min min v(vreg) from=6u to=8.5u
meas tran sw_max max v(xdut.sw) from=6u to=6.5u
let t_az_us = t_az * 1e6
let park_frac = park_p / vin_rest
let err_rest_mv = 1000 * (vreg_rest - vref_rest)
let az_in_ramp = sw_max gt 0.6
print t_az_us park_frac err_rest_mv az_in_ramp

* The droop counts only from a rest at code 0 after the first auto-zero.
if t_az < 5u
  if park_frac > 0.99
    let wake_droop_mv = 1000 * (vreg_rest - vreg_min)
    print wake_droop_mv
  end
end
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(xdut.parkp)
.endc
.end
