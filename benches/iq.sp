iq: quiescent current at zero load and code 0, then a wake-up ramp to 5 mA

.include $ROOT/cells/dldo.sp
.include $ROOT/cells/ctrl_cosim.sp

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin 0.2
cin vin 0 1n
vref_src ref 0 {vref}
rref ref vref 1k
cref vref 0 10p

vrst rst 0 pwl(0 0 2u 0 2.0001u {vdd})
rrst rst rst_n 50
vclk_sel sel 0 0
rsel sel clk_sel 50
vclk_ext ext 0 0
rext ext clk_ext 50
vtrim tr 0 0
rtrim0 tr trim0 50
rtrim1 tr trim1 50
rtrim2 tr trim2 50
rtrim3 tr trim3 50

xdut vin 0 vref vreg rst_n clk_ext clk_sel trim0 trim1 trim2 trim3 dldo

* The loop starts at 5 mA, then the load is taken away slowly, so that the
* code walks down to 0 with VREG at VREF rather than stranded above it.
resr vreg cap 1
cload cap 0 500p
vprog prog 0 pwl(0 5m 4u 5m 5u 0 11u 0 11.5u 5m)
bsink vreg 0 i = v(prog) * min(1, max(0, (v(vreg) - 0.2) / 0.1))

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
