* load program of the loop benches: 5 mA, a 500 ns ramp to 10 mA, 4 us there and a ramp back
* The including deck sets tarm and tlate. The ramp starts at the first rising
* edge of SW after tarm, where the VCO rests and the droop is worst, or at
* tlate if no pulse comes first.

varm arm 0 pwl(0 0 {tarm} 0 {tarm+100p} {vdd})
vlate late 0 pwl(0 0 {tlate} 0 {tlate+100p} {vdd})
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
