# odisym-dldo: adaptive-clock digital LDO in IHP SG13G2

A hard digital LDO macro that holds a 1.0 V rail for retimer logic from VIN
1.14 to 1.32 V over -20 to 85 C, for loads up to 10 mA on 500 pF. A
binary-weighted pMOS array carries the load, and a controller steps its code by
one LSB per clock. The clock comes from a VCO whose rate grows as the
hyperbolic cosine of the error VREG - VREF: a subthreshold sg13_lv pMOS pair,
driven differentially by an auto-zeroed preamplifier, sums currents that grow
as exp(+x) and exp(-x). So the loop rests at a slow clock near regulation and
speeds up on undershoot and overshoot alike. The technique follows "Low-Power
Design of Digital LDO With Non-linear Symmetric Frequency Generation"
(Yamaguchi et al., IEEE brief, Sec. II and III).

```
 VREF ──────────────┬──────────────────────────────────────┐
                    │                                      │
 VREG ─┬──► preamp ─┴── VAP, VAN, SW ──► vco ── CLK ──┬──► comp ◄── TRIM[3:0]
       │     ▲    ▲                       ▲   ▲       │     │ UP
       │     AZ   RST_N           PARKP,N   CLK_EXT,  │     ▼
       │     │                              CLK_SEL   └──► dldo_ctrl ◄── RST_N
       │     └──────────────────────────────┴──────────────┤
       │                                                   │ CODE[7:0]
       └──────────────────────── pstage (drivers + array, VIN to VREG) ◄┘
```

## Results

The figures below come from one CI run of this commit's circuits (`.ci/run`
on a clean clone, signoff run signoff/dldo.toml), except where the table names
the extra runs (doc/results.md) or the crossings (doc/crossings.md). The
preamplifier's leaves are simulated extracted; the VCO, comparator and power
stage are schematics with estimated wire loads, because the drawn VCO and
comparator are not good enough yet to go into the loop (pending list). The
limits are the specification's rows, or the project's own where marked
"project". The model, the trim procedure and the controller's flow are not
built yet.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| mean VREG - VREF at 5 mA (err_mv) | within +-10 mV | -0.89 | -0.04 | 0.02 | loop |
| droop, 5 to 10 mA in 500 ns (droop_mv) | at most 180 mV (project 150, stretch 120) | 45.1 | 40.7 | 72.1 | loop |
| droop with the ramp at an auto-zero pulse | at most 150 mV (project) | 55.1 | 45.7 | 85.9 | loopsw, extra |
| limit-cycle ripple at 5 mA (ripple_mv) | at most 20 mV at tt (project 40 at every corner) | 5.3 | 2.3 | 31.3 | loop |
| settling after each step (settle_us) | at most 5 us | 0.63 | 0.92 | 0.73 | loop |
| start-up from reset release (startup_us) | at most 10 us | 0.61 | 0.60 | not settled | loop |
| resting and peak clock (fclk_rest_mhz, fclk_peak_mhz) | | 2.4, 169 | 1.3, 178 | 17.0, 125 | loop |
| mean error and ripple at a steady 1 mA (err1_mv, ripple1_mv) | +-10 mV, 60 mV at tt and slow (project) | -6.1, 221 | -0.4, 19.4 | -9.6, 291 | loop1ma, extra |
| VCO rate at 50 mV over rest (ratio_min) | at least 30 | 98 | 147 | 54 | vco |
| VCO symmetry f(-10 mV)/f(+10 mV) (sym10) | 0.5 to 2 (project) | 0.91 | 1.66 | 0.74 | vco |
| top rate, overshoot and undershoot (fmax_p_mhz, fmax_n_mhz) | at most 250 MHz (project) | 228, 178 | 189, 176 | 249.5, 126 | vco |
| time to the undershoot top rate (tfmax_n_ns) | | 85 | 45 | 99 | vco |
| unit current times the weaker top rate (slew_ua_ns) | at least 10 uA/ns (project) | 17.1 | 10.06 | 24.2 | vco |
| VCO resting rate (f0_mhz) | | 1.22 | 0.93 | 1.66 | vco |
| sigma of the error at the slowest rate (dv_fmin_mv) | at most 3 mV, 30 samples | 0.166 | 0.161 (earlier circuit, not rerun) | 0.174 (29 samples, earlier circuit, not rerun) | vcomin, extra |
| preamplifier phase margin (pm_deg) | at least 60 deg | 97.0 | 86.2 | 97.6 | preamp |
| stage 1 gain (gain), stage 2 gain (a2) | 4.8 to 7.2, -0.75 to -1.25 (project) | 5.70, -1.05 | 5.78, -1.18 | 5.60, -1.02 | preamp |
| reset time constant, SW width (tau_ns, sw_ns) | | 11.8, 74 | 10.5, 93 | 11.7, 59 | preamp |
| VAN at rest (van_rest_v) | at least 0.3 V (project) | 0.383 | 0.423 | 0.331 | preamp |
| quiescent current at zero load, VREG held 1 mV above VREF (iq_ua) | at most 40 uA (stretch 20) at tt | 12.3 | 9.9 | 17.3 | iq |
| VREG - VREF in the zero-load state (err_rest_mv) | within +-10 mV (project) | 0.99 | 0.99 | 1.37 | iq |
| droop on waking from code 0 (wake_droop_mv) | at most 180 mV (project) | 191 | 264 | 187 | wake, extra |
| comparator offset sigma (30 samples) | at most 6 mV (project) | 8.0 | 8.8 | 8.5 | compmc |
| comparator trim step and range (step_mv, range_mv) | 3 to 5 mV at tt, range at least 24 mV (project) | 4.99, 26.2 | 3.78, 19.6 | 6.90, 38.2 | comp |
| comparator decision at 1 mV (tdec_ns) | at most 1 ns (project) | 0.66 | 0.94 | 0.49 | comp |
| array unit and full-scale current (iu_ua, ifs_ma) | full scale at least 13 mA (project) | 97.6, 24.2 | 58.9, 14.7 | 194, 47.7 | pstage |
| driver skew (skew_ps) | at most 50 ps (project) | 7.3 | 23.9 | 27.9 | pstage |
| controller bench (failures, checks), reset test (reset_unknown) | 0, at least 1000, 0 | 0, 45017, 0 | | | ctrl |

The comparator's sigma at slow and fast comes from 30-sample runs of the
compmc bench on the same circuit before its switch widths were raised for
drawing (signoff sim at the three corners); CI samples it at tt.

At fast the 5 mA cycle settles into a 0011 pattern after an auto-zero and
runs about 20 mV either side of VREF, so VREG leaves the 20 mV start-up band
and startup_us is not measurable there (pending list). Where in that cycle
the ramp starts sets the droop at fast: the same bench with the
preamplifier's schematic, which shifts the cycle's phase, droops 46.1 mV
(signoff sim loop at fast) against 72.1 mV extracted. The droop keeps
two to four times its margin at every corner, because the undershoot side
reaches 126 to 178 MHz within 45 to 100 ns.

At zero load a bleeder in the power stage draws about 1.6 uA from VREG, more
than the array leaks at code 0 at any corner (0.54 uA at fast), so VREG
settles at the comparator's flip point and the loop steps between codes 0 and
1. The iq bench starts from the operating point with the code held at 0 and
holds VREG 1 mV above VREF with a one-sided floor, whose current stands in for
the array's and is counted in iq_ua (1.6 uA at tt). In the free zero-load
cycle VREG rises above VREF after each step to code 1, and the front end draws
more there, so the average current is somewhat higher than iq_ua. After a load
goes away VREG can stay tens of millivolts above VREF for tens of
microseconds. The wake bench takes 5 mA away over 1 us and starts its ramp
back 6 us later, while the bleeder is still drawing VREG down (err_rest_mv:
14.2, 34.1 and 52.2 mV at tt, slow and fast).

The whole `.ci/run` took 18 minutes on a clean clone with ../shared beside it
and an empty HOME, and 89 CPU-minutes, on the machine's 8 cores. The loop
bench takes about 12 to 15 CPU-minutes a corner, the vco bench 6 to 8, the iq
bench about 2 a corner and the 30 comparator samples about 5.
The extra runs (doc/results.md) take about 170 CPU-minutes without the
vcomin samples and about 145 more with them.

## Blocks

| block | source | function |
|---|---|---|
| preamp | cells/preamp.sp with leaves cells/preamp_stage1.sp, preamp_stage2.sp, preamp_oneshot.sp | Stage 1 with capacitive feedback (G = Cin/Cf, seven MIM units over one, about 6), auto-zeroed on SW; stage 2, a pMOS common source with an nMOS diode and a small sink beside it (gain -1), its current capped near 25 uA by a pMOS mirrored from a VREF-biased diode; a one-shot that turns each rising AZ edge into SW (about 55 to 95 ns), held by RST_N. Drawn, each leaf its own cell. |
| vco | cells/vco.sp | Current-summing Schmitt-trigger relaxation oscillator. The pair's gates are AC-coupled from VAP and VAN and reset during SW to a replica that carries the rest current from an rppd reference. A limiter clamps the top rate. PARKP cuts the Ip device, PARKN the In device. Divide by two, and a mux to CLK_EXT. Drawn, but the loop still simulates its schematic (see Layout). |
| comp | cells/comp.sp | StrongARM latch with nMOS inputs and an SR latch. It decides at the rising edge of CLK and holds UP (VREG below VREF) until the next one. 4-bit sign-magnitude trim of mirrored unit fingers beside the input pair, TRIM3 the sign. |
| pstage | cells/pstage.sp | Eight binary-weighted sg13_lv pMOS (1.1 um fingers, one device per bit) with three-stage drivers matched to about 180 ps, and a bleeder of about 1.6 uA on VREG that outdraws the array's leakage at code 0. |
| dldo_ctrl | rtl/dldo_ctrl.sv | Captures UP at the falling edge in one flip-flop; the code is a latch, open while CLK is low, that shows the stored code stepped by one towards that decision, saturating at 0 and 255. AZ moves at the rising edge: one clock at reset release, after five successive inversions, and 127 clocks after the last auto-zero. PARK_P at code 0, PARK_N at code 255. |
| dldo | cells/dldo.sp | Top level with estimated wire loads on the nets that no drawn cell holds; the controller runs in ngspice through d_cosim and Verilator (cells/ctrl_cosim.sp). |

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.14 to 1.32 V |
| VSS | ground | |
| VREF | input | 1.0 V reference, driven through 1 kohm or less with 10 pF to VSS at the pin. The comparator draws a current pulse from VREF at each decision. |
| VREG | output | regulated rail, 500 pF with its ESR outside the macro |
| RST_N | input | low holds the controller and the preamplifier in reset |
| CLK_EXT | input | external clock, used when CLK_SEL is high |
| CLK_SEL | input | selects CLK_EXT; it may change only while RST_N is low |
| TRIM0 to TRIM3 | input | comparator trim, sign-magnitude, TRIM3 the sign; 0000 adds no offset |

## Timing

The comparator decides at the rising edge of CLK and UP settles within 1 ns
at slow. The controller captures UP at the falling edge in a single
flip-flop, and the code latch, open while CLK is low, moves to the stored code
plus or minus one at once. The array therefore acts half a period after the
decision that moved it, and the next decision sees the new code. Because only
that flip-flop samples the comparator, half a period after the decision, a
late decision can never split the code bits between code + 1 and code - 1.
The stored code takes the latch's value at the rising edge, as the latch
closes. The top clock is held under 250 MHz, so the half period is at least
2 ns.

After RST_N rises the controller raises AZ at the first rising edge, and the
preamplifier's one-shot gives one SW pulse. The VCO rests while SW is high.

## Layout

The core is drawn by one short Magic Tcl script a cell (layout/), which places
the kit's own device generators and wires them at explicit coordinates.
`make layout` writes the GDS into build/gds; no GDS is committed. Each drawn
cell has a configuration of kind analog (signoff/preamp.toml, vco.toml,
comp.toml) with DRC in the kit's KLayout deck, LVS in netgen and one row on
the block alone.

| cell | matching | DRC, LVS | in the loop |
|---|---|---|---|
| preamp_stage1 | Cin and Cf from equal 6.8 um MIM units, 3 x 3 with Cf in the centre; inverter fingers interleaved | clean, match | extracted |
| preamp_stage2 | pMOS and diode side by side; the cap's mirror pair in one well | clean, match | extracted |
| preamp_oneshot | | clean, match | extracted |
| vco | pair interdigitated with its replica and end dummies; coupling capacitors side by side | clean, match | schematic: the extracted VCO reaches about 0.6 of the schematic's rates |
| comp | two mirror-image halves; input pair common-centroid with dummies; trim units common-centroid per bit | clean, match | schematic: with its wiring the latch does not finish its precharge in a 2 ns low phase at tt and slow; with a full precharge its trim steps are uneven, and its trim range is smaller than the schematic's and fails the trim-range row at every corner |

![preamplifier leaves](doc/preamp_layout.png)
![VCO](doc/vco_layout.png)
![comparator](doc/comp_layout.png)

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Magic, netgen, KLayout with its Python module, Python 3 with numpy
and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off tool. Only a run that ends with
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on
the pending list (signoff/pending).

    make          # builds the controller model and runs the loop bench at tt
    make test     # the project's own tests, then signoff run on each configuration
    make layout   # the drawn cells' GDS, into build/gds
    make pictures # the layout pictures in doc/, from that GDS
    make extra    # VCO minimum samples, ramp at an auto-zero pulse, 1 mA and wake-up
    make crossings  # each block's shortest bench at the corner crossings

`make sim-BENCH CORNER=slow` runs one bench at one corner. CI runs
`.ci/run`, which installs the Python packages, runs `make test` and prints
the pending list.

## Documents

- doc/sizing.md: hand sizing of the loop, with the discrete-time sketch of the limit cycle
- doc/results.md: figures of the extra runs outside CI
- doc/crossings.md: block figures at the corner crossings
- doc/design_review.rst: review findings and what covers each
- doc/failures.md: design failures met on the way
