loop: whole regulator, start-up, 5 mA, 500 ns ramp to 10 mA and back

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/ctrl_cosim.sp

.param tsup=0.5u trst=1u
.include $ROOT/benches/harness.sp

* Load program: 5 mA, then a 500 ns ramp to 10 mA, 4 us at 10 mA and a ramp back.
* The ramp starts at the first auto-zero pulse after 5 us, where the VCO rests
* and the droop is worst; if none comes by 7 us it starts there, and
* ramp_on_sw says which.
varm arm 0 pwl(0 0 5u 0 5.0001u {vdd})
vlate late 0 pwl(0 0 7u 0 7.0001u {vdd})
atrig [arm xdut.sw late] [d_arm d_sw d_late] trig_in
.model trig_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
aff d_arm d_sw d_late null d_go null trig_ff
.model trig_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
ago [d_go] [go] trig_out
.model trig_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bclock 0 ramp i = 2u * v(go)
cramp ramp 0 1p
rramp ramp 0 1e12
bprog prog 0 v = 5m + 5m * (min(1, max(0, v(ramp))) - min(1, max(0, v(ramp) - 9)))

.control
save v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(prog) v(rst_n) v(go) v(ramp)
stop when v(ramp) > 18
tran 0.2n 16.5u 0 0.1n
meas tran ramp_start when v(go)=0.5 rise=1
let ramp_on_sw = ramp_start lt 6.99e-6
print ramp_on_sw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vreg) v(vref) v(xdut.clk) v(xdut.sw) v(prog) v(rst_n)
.endc
.end
