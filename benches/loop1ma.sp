loop1ma: whole regulator at a steady 1 mA, mean error, ripple and clock rate

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

.param vin0=0 tsup=0.5u trst=1u
.include $ROOT/benches/harness.sp

vprog prog 0 dc 1m

.control
save v(vreg) v(vref) v(xdut.clk)
tran 0.2n 10u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata loop1ma.txt v(vreg) v(vref) v(xdut.clk)
.endc
.end
