# Design failures

Each entry names what failed, why, and what fixed it. Figures come from the
runs named in each entry.

## Preamplifier

**Closed-loop gain 8.1 instead of 10.** The overlap capacitance of the stage 1
devices adds about 8 fF to Cf, and the finite loop gain costs another 5 %.
Cf was cut to 39 fF so that Cin/Cf, with both effects, gives 10.

**Reset overshoot of 9 mV at slow.** A 0.3 um reset switch was too resistive
near 0.7 V at ss and -20 C, and its pole came close to the loop's crossover.
The switch was widened to 1 um (pMOS) and 0.5 um (nMOS).

**One-shot width spread of 84 to 214 ns.** The rhigh resistor varies by about
25 % over corners and has a large negative temperature coefficient. The timing
resistor is now rppd, which gives 118 to 174 ns over the three corners.

**VAP drifted 0.29 mV/us at fast.** Gate tunnelling of the 20u/1u stage 1 pMOS
put about 14 pA on the summing node at 85 C. The device was resized to
10u/0.5u (two fingers), which cut the drift to 0.11 mV/us.

**Loop-gain bench stopped with "timestep too small".** A loop break made of a
kilohenry inductor and a farad capacitor left a stiff, badly conditioned
matrix, and the AC results above 2 MHz were noise. The loop is now broken by a
series AC source, with 1 Gohm from VAP holding the bias.

**Reset time constant read from the wrong interval.** The fit window ran into
the kick on VAP when the switch opens. The window now ends 2 ns before SW
falls.

## VCO

**Oscillator never started.** The operating point landed on the metastable
point of the reset loop (internal nodes near 0.62 V, 27 uA drawn), and the
transient stayed there. A hold device now clamps the detector while SW is
high, so the VCO stops during every auto-zero and starts from a defined state.

**"Timestep too small" at a firing.** Every bench that contains the VCO
stopped at a firing of the Schmitt trigger whenever the maximum time step was
0.2 ns or more. A six-transistor Schmitt relaxation oscillator with any
flip-flop behind it reproduces it, and no simulator option (iteration limit,
gmin, tolerances, cshunt, rshunt, trap or gear order) cured it. The benches run
with a 0.1 ns maximum step, which makes them slow; the cause is not found.

**Stall at a low rest current.** The detector's 50 nA keeper was larger than
the pair's rest current, so Cc never reached the threshold. The keeper is now
about 6 nA.

**Resting rate of 2.4 to 5.5 MHz.** Drain-induced barrier lowering puts the
pair about five times above the replica's current, because the pair's drains
sit far lower than the diode-connected replica's. The replica sink was cut to
about 8 nA.

**Weak undershoot side (fn50 of 38 to 51 MHz against fp50 of 158 to 245 MHz,
ratio_min 29 to 31).** The preamplifier's outputs rested at VAP 0.84 V and
VAN 0.30 V at tt, so VAP could rise only 0.36 V and VAN fall only 0.3 V, and
the In device got too little gate drive. Stage 1's pMOS was cut from 10u/0.5u
to 3u/0.5u, which moves it towards moderate inversion and lowers VAP's rest
level by 50 to 60 mV, and stage 2's diode was narrowed to 0.15u/0.6u, which
raises VAN's rest level by about 40 mV. ratio_min is now 40 to 43 and fn50
51 MHz at tt. Two bolder steps were rejected: stage 1's pMOS at 0.5u/2u pushed
the tail into triode and stretched the reset time constant to about 55 ns, and
2u/1u gave 43 ns at slow. A 0.15u/1u diode took stage 2's gain to -1.35.

**Top rate of 260 to 302 MHz.** The series limiter clamped too softly. It is
now 14 units of the reference, which gives 231, 193 and 236 MHz at tt, slow
and fast.

**The firing problem is not a circuit structure.** With the gate drives
stepped from sources, a VCO-only deck stalls within 2 us at a 1 ns step. The
stall moved but stayed when the snap-back feedback was removed, when the
flip-flop was clocked from an ideal pulse, with 2 fF on every stack node, with
an ideal supply, and with trap. Every stall starts at a fast edge reached with
steps near 1 ns, and Newton then fails down to delmin. The 0.1 ns maximum step
stays in every bench that holds the VCO.

## Comparator

**Flip points not monotonic in the trim code.** The first NAND latch loaded
OUT1 and OUT2 differently depending on the last decision. Equal inverters now
buffer both sides into a NOR latch.

**Trim step above 20 mV.** The 0.3/0.5 um trim devices were too strong at the
input's overdrive. They are now minimum width with the length set against the
step.

**Decision time of 1.10 ns at slow.** The falling UP path ran through four
gates. UP is now NOR(QB, S1), two gates from the latch.

**Offset sigma of 15.9 mV over 30 samples.** The minimum-length reset devices
mismatched, and the input pair had too little integration gain. Resets at
L = 0.5 um and a 5 um input pair give 6.2 mV.

**Trim lost at slow.** Resets at L = 1 um did not finish within the half
period, so decisions stuck. They are now wider at L = 0.5 um.

**Offset read 4.7 mV off at fast.** The first decision after the operating
point starts with the tail and trim sources floating. The bench's bisection
reads the second decision.

**Noise analysis does not converge.** The latch's balanced point is unstable,
so .noise fails, and an ngspice error voids the run. The noise estimate is
still missing.

**Offset sigma of 8.0 to 8.8 mV after the move to the rising edge.** The
trim range at slow (19.5 mV) is short of four sigma (35 mV), and at tt
(26 mV against 32 mV). Runs with mismatch on one group of devices at a time
(10 to 12 samples at slow) put most of it on the latch nMOS, about 5 mV,
against 1.9 mV for the 10 um input pair and 0.5 mV for the resets. Longer
latch channels helped more than width (8u/0.35u gave 3.3 mV), but they and a
wider latch pMOS pushed the decision at slow past 1 ns, so 6u/0.25u is kept.
Not fixed.

**Trim step still follows the overdrive.** Any trim that adds current beside
one input device shifts the flip point by about the current ratio times
I/gm, so the step at slow is about 0.75 of the step at tt and 1.4 times at
fast, even with 0.45 um units. At 0.15 um the narrow-channel shift made it
0.56 of tt.

**Slower decisions from a weaker tail or a wider pair.** A 1.5 um tail gave
1.10 ns at slow and a 20 um pair gave 1.00 ns with half the trim step, so
both were dropped.

**More integration gain cost the decision time.** We tried to raise the
input pair's gm/I so that the latch nMOS offset is divided by a larger gain.
All runs were at slow with 1 mV of input, and the results are in the table.

| Change | tdec_ns | Mean step to code 7, 0.45 um units | Sigma, 12 samples |
|---|---|---|---|
| none | 0.93 | 3.1 mV | |
| tail 1.5 um | 1.09 | 2.1 mV | |
| pair 20u/0.5u, units doubled | 1.09 | 1.9 mV | |
| latch nMOS 2u/0.13u, tail 1.5 um | 1.15 | 2.0 mV | |
| latch nMOS 3u/0.13u | 1.00 | 3.6 mV | |
| pair 14u/0.35u | 0.91 | 1.3 mV | 8.95 mV |
| pair 20u/0.25u | 0.90 | 0.7 mV | 7.01 mV |
| pair 20u/0.25u, latch nMOS 8u/0.35u | 1.02 | 1.5 mV (1u/0.25u units) | |

The short pair is faster and has the smaller trim step that a higher gm/I
predicts, but 12 samples showed no clear drop in sigma, and its trim units
would have to be about 2u/0.25u each. It was not adopted, so sigma stays near
8 to 9 mV. A double-tail latch or a trim whose step is set by a resistor
divider was not tried.

**Spacing errors in narrow fingers.** The generator's gate via on a
0.13 um finger of 0.5 um or less is under 0.21 um from the drain's Metal2.
The layout draws its own gate via 0.5 um above the contact, and XSN, XSR0 and
XSG0 are 0.5 um wide.

**Offset of about -25 mV on the extracted layout.** The first wired layout
ran OUT1 next to OUT2, Q next to QB and S1 next to S2 over 70 um, with 27 fF
between each pair, and no decision finished. Shields between the tracks
did not cure it, because the pins of each side spread differently along the
row and the two sides still differed by 2.6 fF on X and 2.8 fF on OUT.
The layout is now drawn as two mirror images about x = 0. Every finger on
the left is flipped onto the right with its partner nets, and a pair of
nets whose pins lie on both halves swaps tracks at the centre line. The
latch pMOS and the clock buffers sit in a well at the centre. X1 and X2 now
extract at 24.21 and 24.18 fF, and OUT1 and OUT2 at 20.19 and 20.09 fF.
With VSS on both sides of each pair track, OUT had extracted at 35.6 fF
against 16.8 fF without, so an empty track separates the pairs instead.
Fixed.

**Decisions at 1 mV too slow on the extracted layout.** With the sides
equal, the extracted comparator still misses comp_decision at tt and slow.

| Corner | offset_mv | step_mv | range_mv | tdec_ns | e_fj |
|---|---|---|---|---|---|
| tt | 3.93 | 3.84 | 14.94 | none | 758 |
| slow | 3.83 | 2.48 | 6.84 | none | none |
| fast | 6.34 | 5.18 | 20.99 | 0.97 | 977 |

The wiring is the cause, not the balance. The loser's OUT and X take most
of the 2 ns precharge, so the next decision starts 10 to 20 mV apart on
OUT and repeats the last one at 1 mV. We reran the slow bench at code 0000
on the extracted netlist with the wiring capacitance scaled.

| Wiring kept | offset_mv | tdec_ns |
|---|---|---|
| none | 0.16 | 0.83 |
| a quarter of all | 2.81 | 1.11 |
| only on X and OUT | 1.70 | none |
| all but X and OUT | 2.99 | 1.69 |

The clock and logic nets (STROBE 37 fF, CLKB 27 fF, S1 46 fF, Q 50 fF)
cost as much as the latch nodes, because the row is about 120 um wide.
Moving the set-reset latch and the UP gate into the centre well brought S1
and Q to 30 fF but raised X to 29 fF, OUT to 27 fF and STROBE to 54 fF, so
it was dropped. Not fixed. A floor plan of several short rows, or stronger
resets and output buffers in the schematic, is needed.

## Power stage

**Driver delays spread from 95 to 194 ps.** One three-stage taper cannot serve
loads from 1 to 128 um. The low bits now use longer channels, and each bit's
widths were tuned, which gives 7 ps of skew at tt.

## Whole loop

**Transient stopped 0.4 us after reset release.** This is the VCO's firing
problem above. The loop bench now runs with a 0.1 ns maximum step, at about
18 CPU-minutes a corner against the plan's 8.

**Droop of 214 mV at tt.** The first complete run regulated (err_mv -2.2,
ripple 14.7 mV, start-up 1.5 us), but the ramp drew 214 mV. The clock peaked
at 147 MHz and only on the overshoot side; on undershoot the In device reaches
just 38 MHz (the weak undershoot side of the VCO above), so the array slewed at
about 4 uA/ns against the load's 10 uA/ns.

**No auto-zero pulse within 8 us of steady state.** At 5 mA the limit cycle
rarely gives five inversions in a row, so the next auto-zero comes only
127 clocks after the last one, about 60 us at the resting clock. The bench
waits 4 us for a pulse and otherwise ramps without one, and says so in
ramp_on_sw.

**Limit cycle of 112 mV at fast and 5 mA.** At fast one LSB moves VREG by
about 12 mV at 5 mA, wider than the VCO's slow band of a few millivolts, so
every step drives the clock fast (46 MHz on average) and the code overshoots
by several LSB. The mean error is -9.98 mV, just inside the limit, and
start-up and settling never meet the 20 mV band there. No fix yet; a smaller
unit current at fast or a lower preamplifier gain would both trade against
the droop, and the model is the place to size them.

**Start-up read 6.0 us at fast from a window that ended in the band.** The
first measurement took the last excursion before the ramp, so a limit cycle
that happened to be inside the band at the window's end counted as settled.
Settling now needs 1 us inside the band before the window ends, and one
unsettled step voids settle_us.
