wake: 5 mA, the load taken away, rest at code 0, then a 500 ns ramp back to 5 mA

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

.param vin0=0 tsup=1u trst=2u
.include $ROOT/benches/harness.sp

* The loop starts at 5 mA, then the load is taken away slowly, so that the
* code walks down to 0 with VREG near VREF rather than stranded far above it.
* The bleeder needs tens of microseconds to draw VREG down from where the walk
* leaves it, so the ramp starts while VREG is still above VREF; err_rest_mv
* reads how far.
vprog prog 0 pwl(0 5m 4u 5m 5u 0 11u 0 11.5u 5m)

.control
save v(vreg) v(vref) v(vin) v(xdut.parkp) v(xdut.sw) v(xdut.clk)
tran 0.2n 13.5u 0 0.1n

meas tran park_p avg v(xdut.parkp) from=9u to=11u
meas tran vin_rest avg v(vin) from=9u to=11u
meas tran vref_rest avg v(vref) from=9u to=11u
meas tran vreg_rest avg v(vreg) from=9u to=11u
meas tran vreg_min min v(vreg) from=11u to=13.5u
meas tran sw_max max v(xdut.sw) from=11u to=11.5u
let park_frac = park_p / vin_rest
let err_rest_mv = 1000 * (vreg_rest - vref_rest)
let az_in_ramp = sw_max gt 0.6
print park_frac err_rest_mv az_in_ramp

* The droop counts only from a rest at code 0.
if park_frac > 0.99
  let wake_droop_mv = 1000 * (vreg_rest - vreg_min)
  print wake_droop_mv
end
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(xdut.parkp)
.endc
.end
