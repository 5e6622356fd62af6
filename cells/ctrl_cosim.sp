* dldo_ctrl in d_cosim: Verilator model of rtl/dldo_ctrl.sv behind real bridges

.subckt dldo_ctrl VIN VSS CLK RST_N UP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 AZ PARKP PARKN

* Inputs: thresholds around mid-rail, 50 ps to the flip-flops
aclk [CLK RST_N UP] [d_clk d_rst_n d_up] ctrl_in

* Vectors run from the highest bit down: in = {up, rst_n, clk}
actrl [d_up d_rst_n d_clk]
+ [d_park_n d_park_p d_az d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ ctrl_logic

* Outputs: 100 ps edges to the rail; the bridge holds VIN's nominal level
aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_az d_park_p d_park_n]
+ [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 AZ PARKP PARKN] ctrl_out

.model ctrl_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
.model ctrl_logic d_cosim(simulation="$ROOT/build/ctrl/dldo_ctrl_cosim.so" delay=100p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.ends dldo_ctrl
