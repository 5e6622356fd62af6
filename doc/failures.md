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

**Stage 2 gain of -2.9 at slow with a constant sink.** The first sink
(0.15u/20u, gate at VREF) took about 0.65 uA of a 1.2 uA stage at ss and
-20 C, because the tail of stage 1 sits in triode there while the sink does
not, so the two currents do not track. The diode then carried little current
and its transconductance fell. Stage 2 now runs at about 4 uA and the sink
takes about a sixth of it, which gives a2 of -1.07 to -1.14.

**Undershoot slowed by the sink's own channel.** Drawn as two 0.3u/40u devices
in series (a 0.15 um device comes out of the generator with a Metal1 notch),
the sink loaded VAN with about 24 um2 of gate. fn50_mhz at tt fell from 138 to
86 MHz and tfmax_n_ns rose from 102 to 234 ns against the single 0.15u/40u
device. The sink is now one 0.3u/40u device with the stage current raised to
match.

**Extracted gain 5.46 to 5.65 against 5.87 to 6.01 on the schematic.** In the
first stage 1 layout the VAP track ran next to the X and G tracks, and the
coupling added to Cf. With VAP moved beside T and VSS the extracted gain is
5.57 to 5.77.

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

**The vco bench stopped at fast with a 0.1 ns step.** With the second-cut
preamplifier the fast corner stopped with "timestep too small" at a firing near
13.4 us, at the end of the -50 mV window. The cause is the simulator's
handling of a rejected step with the kit's PSP103 (see the tool notes and the
bench_cpu row of the pending list), not the circuit. The bench now runs with a
0.07 ns maximum step, which passed at fast (signoff sim, vco bench at fast).

**vcomin samples stopped at a 0.2 ns step.** To fit the 90 mismatch samples
into CI the vcomin bench was tried at a 0.2 ns maximum step (about 55 CPU-s a
sample against 95 at 0.1 ns). Three nominal runs passed, but 21 of the 90
samples stopped with "timestep too small" at a firing of the VCO (signoff sim
of the extra runs' vcomin bench at the three corners). The bench is back at
0.1 ns and runs in the extra runs.

**vcomin windows too short under mismatch.** With two periods in each 2 us
window, the slowest samples put their third edge after the window's end, so
25 of 30 samples at tt printed no figure. Each window now holds one period
(the first two rising edges after the auto-zero) and lasts 3.4 us.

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

**A unit-current servo made the droop collapse.** To shrink the LSB at fast,
each unit got a series pMOS whose gate a replica servo set, which held the
unit current to 56, 64 and 72 uA at slow, tt and fast (pstage bench). To cut
the current threefold at 0.32 V of dropout the series device must run near
saturation, so a unit's current rose only 7 % at fast and 17 % at tt when VREG
fell by 100 mV, against about 30 to 45 % for a bare switch in triode. The
array lost the self-regulation that carries the first part of a droop, and one
LSB at light load moved VREG by more, not less, because the output resistance
grew faster than the unit current fell. The loop bench at tt with the first
preamplifier drooped 713 mV (VREG down to 0.29 V). The servo was taken out,
and the fast corner's limit cycle is held by the half-period step and the
lower preamplifier gain instead.

## Whole loop

**Start-up not measurable at fast in the second cut.** At fast the 5 mA cycle
runs at +-8 mV until the auto-zero at 3.4 us and then settles into a 0011
cycle from -20.5 to +18.5 mV, about 2.5 LSB of 12 mV (CI run, loop bench at
fast). Its clock runs near 18 MHz, and VREG settles only about 0.85 of its
32 ns time constant between a code step and the next decision. VREG then
leaves the 20 mV start-up band by 0.5 mV, and startup_us is not printed. Not
fixed: a smaller unit would cost the undershoot slew at slow, which has 4 %
of margin.

**A racing cycle at 1 mA and tt.** The steady 1 mA run at tt (extra runs)
settles into a relaxation cycle of about 0.35 us and 219 mV in which the code
slews at the top rate on both sides, while slow holds a 19 mV cycle at 2 MHz.
The discrete-time sketch, started at VREF, keeps a slow cycle at tt. Not
fixed; the start-up transient may be what enters the large cycle.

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

**Quiescent current of 75 uA at zero load.** At code 0 the array still leaks
into VREG (4.4 nA at tt and 0.54 uA at fast with VREG at 1.0 V, power stage
alone), and nothing in the macro drew it off. At zero load VREG therefore kept
rising after the code reached 0 and settled near VIN. With the clock parked
no auto-zero followed, stage 1 amplified the whole rise, VAP fell to ground,
and stage 2's pMOS drove its diode far beyond its bias. The iq bench of the
time read the current 2 to 6 us after the load went away, while VREG was
still rising 31 mV above VREF, and passed at 25.9 uA. Started from the
operating point at code 0, the same design read 78.7 uA at tt with VREG at
1.1995 V. Fix: a bleeder of about 1.6 uA on VREG in the power stage, and a
cap on stage 2's current (XP8). The iq bench now reads 12.3 uA at tt.

**A cap biased from the summing node folded back.** The first cap had its
gate on stage 1's summing node X, at XP1's bias. As a 16u/0.5u device its gate
load on X cut the extracted gain to 5.26 to 5.42, and once stage 1 saturated
on a large overshoot X rose and shut stage 2 off. With a 10u/0.25u device the
preamplifier's current fell from 21.6 uA at +60 mV to 12.3 uA at +160 mV
(schematic, tt), and VAN fell back. The cap now
mirrors a diode fed by a copy of the VREF-gated sink, which holds however far
stage 1 saturates.

**Top rate at fast reached the clamp.** Before the cap, VAN rose 0.63 V on a
+300 mV step at fast. That lifted GN 0.3 V above VIN, turned on the pMOS of
its reset gate and pumped charge through VR into GP, so Ip stayed below the
limiter's clamp (236 MHz on the schematic). With VAN capped GN stays within
0.1 V of VIN, Ip reaches the clamp, and the top rate read 250.4 MHz against
250. XLIM was trimmed by 1 %, to 249.5 MHz. The undershoot side at slow
follows the same clamp, so its slew fell from 10.16 to 10.06 uA/ns. Both ends
of the clamp now have under 1 % of margin; a reference with less spread over
the corners would widen it.

**Wake-up from the operating point took its first decision in the ramp.**
Started at VREF with the code held at 0, the VCO rested at In alone and gave
no rising edge for 10 us, so the controller's first decision, and with it
the auto-zero after reset release, fell into the load ramp at tt and the
droop read 514 mV. A ceiling 1 mV above VREF, meant to stand in for the
bleeder's slow pull-down, did not help either, because the comparator flips
above it and the code stepped between 0 and 1 against it. The wake bench
keeps the earlier sequence instead: 5 mA, the load taken away over 1 us, a
rest at code 0 and the ramp back.

**The zero-load time scale was written a thousand times too slow.** The
sizing notes, the README and the wake bench's comment said that the bleeder
draws VREG down over milliseconds. Its 1.6 uA on 500 pF gives 3.2 mV/us, and
the wake bench's waveform falls 2.3 to 3.7 mV/us. Cause: a unit slip in the
estimate, not held against a waveform. Fix: the documents give the rate in
mV/us from the wake bench. The README and the pending list also carried wake
figures from an earlier form of the wake bench; they now give the committed
bench's, and iq_ua is named with the level at which the bench holds VREG.

**The vco bench flattered the undershoot side.** Its -300 mV step follows a
+300 mV step and an auto-zero, and the auto-zero ends before VAN has settled
back, so the leftover pulls GN below VR and strengthens the In device. Before
stage 2 was capped, VAN rose 0.63 V on the overshoot and the effect was large:
on the schematic at fast the undershoot top rate read 152 MHz in the usual
order and 130 MHz with the -300 mV step first. With the cap it reads 124 MHz
with the step first.
The fast_low crossing, which read 10.9 uA/ns of slew, now reads 9.23. Not
fixed; the bench needs a longer settling before each auto-zero, and the
undershoot side at fast a few percent more rate.

## VCO layout

**Bent rppd extracted with both terminals on one net.** Magic extracts the
PCell's snake form of XR0 (w = 0.5 um) as one device with its two ends shorted
and a meaningless l and w. XR0 is drawn as 32 straight segments of 50 um with
Metal1 jumpers, which LVS merges back into the schematic's 1600 um.

**DRC errors from the MOS generator at minimum width.** The drain and source
stripes of devices under about 0.75 um wide break Metal1 and Metal2 minimum
area (M1.d, M2.d), and so do the rppd end pads. The script adds Metal1 and
Metal2 over each stripe and a larger Metal2 pad on each resistor end. Gate
vias are turned off (viagate 0) because their Metal2 sits too close to the
stripes at L = 0.13 um.

**Top rate of 34 MHz on the extracted netlist.** The first cut put every
device in one row over a channel with one Metal2 track per net, 40 tracks
deep, and the logic and detector nets carried 13 to 35 fF. The layout now has
a pMOS row over one channel and an nMOS row under it, with the gate contacts
facing the channel. Inverters stack their pMOS over their nMOS, the long bias
nMOS sit in a row under the VSS rail, and nets that do not overlap share a
track. The channel is 10 tracks deep, the logic nets carry 4 to 9 fF and the
whole wiring is 380 fF (592 fF before).

**Still well under the schematic's top rate.** The cell testbench steps the
coupling inputs through 10 kohm for each error sign and takes the lesser top
rate. Its row asks for 140 MHz, about 0.85 of the schematic's worst corner.
The rest lasts 3 us, so two rising edges fit at every corner of the extracted
netlist.

Since the first cut the flip-flop's transmission gates and the reset
switches are drawn as stacked columns (pMOS over nMOS, with the two gate
drops 0.5 um either side of the centre), and XPD, XNHOLD, XPFB and XNPRE
share two such columns, so A spans three columns. The reset switches sit
between the pair and the CC lead instead of between XE and the flip-flop.
Right of the CC lead each pMOS column comes down to the highest track that
passes it, which shortens the drops of the logic nets by 2 to 4 um. RST fell
from 12.3 to 9.1 fF, CKB from 8.3 to 6.5 fF, QB from 8.5 to 6.1 fF, GN from
18.4 to 16.9 fF and A from 5.5 to 4.7 fF. The whole wiring is 357 fF
(380 fF before). The top rate and the resting rate both stay under their
marks (0.85 and 0.8 of the schematic) at every corner.

| corner | f0 schematic | f0 extracted | fmax schematic | fmax extracted |
|---|---|---|---|---|
| tt | 1.19 MHz | 0.76 MHz | 190 MHz | 112 MHz |
| slow | 0.91 MHz | 0.58 MHz | 176 MHz | 106 MHz |
| fast | 1.62 MHz | 1.05 MHz | 165 MHz | 97 MHz |

**The detector node A sets both rates.** At the top rate a raw cycle took
4.6 ns on the tt netlist (109 MHz, before the detector was stacked) against
2.5 ns in the schematic. From the end of the reset pulse to A crossing half
the supply took 3.6 ns against 2.3 ns, and the pulse itself 0.95 ns against
0.49 ns. Near the threshold XPD steers only a few microamps into A, so A's
wiring weighs far more than its size. Removing capacitors from that netlist
gave these rates:

| capacitors removed | f0 | fmax |
|---|---|---|
| none | 0.75 MHz | 109 MHz |
| A's, 5.1 fF | 0.98 MHz | 161 MHz |
| GN's and GP's, 29 fF | 0.78 MHz | 118 MHz |
| CC's, 14 fF | 0.78 MHz | 112 MHz |
| K's, VG's, VR's and NB's, 56 fF | 0.77 MHz | 111 MHz |

In a variant with A at 4.0 fF (below), A's part to the rails (2.2 fF) was
still worth 12 MHz and its coupling to RST, B, CC and SW (1.8 fF) 16 MHz.
Most of what is left belongs to the stripes and drops of the devices on A,
XNK's riser from the lower row included, so the drawing alone will not
reach 140 MHz.

**Changes that did not help.** Doubling XB's nMOS to lower its trip point
cost 1 MHz at tt, because its gate adds to A, so cells/vco.sp is unchanged.
Keeping empty tracks beside RST, or beside CC and RST, lowered the top rate
by 2 to 3 MHz although both nets lost 1.5 to 2.5 fF. We have not explained
that yet. A faster RST edge may empty Cc further during the pulse. Keeping
empty tracks beside A, B, GN and GP and packing A first took A to 4.0 fF and
GN to 13.3 fF but gave 110 MHz against 112 MHz, while the channel grew from
9 to 15 tracks and CC gained 1.2 fF.

The next step is in the circuit at A, for example a smaller XNPRE or a
first inverter with a smaller gate and a lower trip point. Such a change
moves the VCO's law, so it has to be checked on the law testbench at every
corner.
