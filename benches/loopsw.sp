loopsw: whole regulator, 5 mA, 500 ns ramp to 10 mA starting at an auto-zero pulse, and back

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

.param vin0=0 tsup=0.5u trst=1u
.include $ROOT/benches/harness.sp

* At 5 mA the limit cycle can run 0011 and give no five inversions, so the
* next pulse may be the one 127 clocks after the last, up to 17 us at fast.
.param tarm=5u tlate=20u
.include $ROOT/benches/loadstep.sp

.control
save v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(prog) v(rst_n) v(go) v(ramp)
stop when v(ramp) > 18
tran 0.2n 30u 0 0.1n
meas tran ramp_start when v(go)=0.5 rise=1
meas tran sw_at_ramp find v(xdut.sw) at=$&ramp_start
let ramp_on_sw = sw_at_ramp gt 0.5
print ramp_on_sw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(prog) v(rst_n)
.endc
.end
