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

RESULTS_TABLE

## Blocks

| block | source | function |
|---|---|---|
| preamp | cells/preamp.sp | Stage 1 with capacitive feedback (G = Cin/Cf = 10), auto-zeroed on SW; stage 2, a pMOS common source with an nMOS diode at the same inversion level (gain -1); a one-shot that turns each rising AZ edge into SW, held by RST_N. |
| vco | cells/vco.sp | Current-summing Schmitt-trigger relaxation oscillator. The pair's gates are AC-coupled from VAP and VAN and reset during SW to a replica that carries the rest current from an rppd reference. A limiter clamps the top rate. PARKP cuts the Ip device, PARKN the In device. Divide by two, and a mux to CLK_EXT. |
| comp | cells/comp.sp | StrongARM latch with nMOS inputs and an SR latch. It decides at the falling edge of CLK and holds UP (VREG below VREF) until the next one. 4-bit sign-magnitude trim, TRIM3 the sign. |
| pstage | cells/pstage.sp | Eight binary-weighted sg13_lv pMOS (1.1 um fingers, one device per bit) with three-stage drivers matched to about 180 ps. |
| dldo_ctrl | rtl/dldo_ctrl.sv | Captures UP at the rising edge in one flip-flop and steps the code at the falling edge, saturating at 0 and 255. Raises AZ for one clock at reset release, after five successive inversions, and 127 clocks after the last auto-zero. PARK_P at code 0, PARK_N at code 255. |
| dldo | cells/dldo.sp | Top level with estimated wire loads; the controller runs in ngspice through d_cosim and Verilator (cells/ctrl_cosim.sp). |

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.14 to 1.32 V |
| VSS | ground | |
| VREF | input | 1.0 V reference |
| VREG | output | regulated rail, 500 pF with its ESR outside the macro |
| RST_N | input | low holds the controller and the preamplifier in reset |
| CLK_EXT | input | external clock, used when CLK_SEL is high |
| CLK_SEL | input | selects CLK_EXT; it may change only while RST_N is low |
| TRIM0 to TRIM3 | input | comparator trim, sign-magnitude, TRIM3 the sign; 0000 adds no offset |

## Timing

The comparator decides at the falling edge of CLK. The controller captures UP
at the next rising edge in a single flip-flop and steps the code at the
falling edge after it, so one late decision can never split the code bits
between code + 1 and code - 1. The array thus acts one clock period after the
decision that moved it.

## Building and testing

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT,
and `signoff`, the project's sign-off tool. Only a run that ends with
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on
the pending list (signoff/pending).

    make          # builds the controller model and runs the loop bench at tt
    make test     # the project's own tests, then signoff run on each configuration

`make sim-BENCH CORNER=slow` runs one bench at one corner. CI runs
`.ci/run`, which installs the Python packages, runs `make test` and prints
the pending list.

## Documents

- doc/sizing.md: hand sizing of the loop
- doc/design_review.rst: review findings and what covers each
- doc/failures.md: design failures met on the way
