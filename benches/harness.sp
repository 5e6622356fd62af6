* regulator harness: supply, reference, reset, clock select, trim, the macro and its load
* The including deck sets vin0 (supply at time 0), tsup (end of the supply
* ramp) and trst (reset release), and drives node prog with the load current
* in A.

vsup sup 0 pwl(0 {vin0} {tsup} {vdd})
rsup sup vin 0.2
cin vin 0 1n
vref_src ref 0 {vref}
rref ref vref 1k
cref vref 0 10p

vrst rst 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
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

* 500 pF with 1 ohm ESR, sink with compliance (none below 0.2 V)
resr vreg cap 1
cload cap 0 500p
bsink vreg 0 i = v(prog) * min(1, max(0, (v(vreg) - 0.2) / 0.1))
