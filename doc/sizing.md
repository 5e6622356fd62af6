# Hand sizing of the loop

These are the first-order numbers that set the unit current, the preamplifier
gain, the resting and top clock rates, the timing capacitor and the energy per
clock. They were worked out before the transistors were tuned, and the block
figures quoted here come from the block benches at each corner (run named in
each table). The binding case is 1 mA at the fast corner (design review DR3),
and the top rate is bounded by the controller's timing (DR8).

## Array step and output time constant

With the array in deep triode, its output resistance at a fixed code is about
(VIN - VREG)/I_load. One LSB then moves VREG by

    dV_lsb = I_u (VIN - VREG) / I_load

and the output settles with tau = C (VIN - VREG) / I_load on the 500 pF.
The unit current is the power stage bench's iu_ua (VREG at 1.0 V).

| corner | VIN | I_u | load | R_out | dV_lsb | tau |
|---|---|---|---|---|---|---|
| tt | 1.20 V | 97.6 uA | 5 mA | 40 ohm | 3.9 mV | 20 ns |
| tt | 1.20 V | 97.6 uA | 1 mA | 200 ohm | 19.5 mV | 100 ns |
| slow | 1.14 V | 58.9 uA | 5 mA | 28 ohm | 1.6 mV | 14 ns |
| slow | 1.14 V | 58.9 uA | 1 mA | 140 ohm | 8.2 mV | 70 ns |
| fast | 1.32 V | 193.8 uA | 5 mA | 64 ohm | 12.4 mV | 32 ns |
| fast | 1.32 V | 193.8 uA | 1 mA | 320 ohm | 62.0 mV | 160 ns |

Full scale at slow is 255 I_u = 14.7 mA, above the 13 mA that the 10 mA step
needs with margin. I_u at fast is twice the tt value rather than the planned
1.6 times, because the dropout grows from 0.2 V to 0.32 V as well as the
drive. The power stage bench prints these as iu_ua and ifs_ma.

## Top clock rate

The array tracks the 10 uA/ns ramp only if I_u f_max >= 10 uA/ns:

| corner | I_u | f_max needed | f_max allowed |
|---|---|---|---|
| tt | 97.6 uA | 102 MHz | 250 MHz |
| slow | 58.9 uA | 170 MHz | 250 MHz |
| fast | 193.8 uA | 52 MHz | 250 MHz |

So the VCO's top rate (CLK, after the divide by two) has to sit between
170 MHz at slow and 250 MHz at fast. The pair's current is clamped by a
series limiter fed from the resistor reference, so f_max follows that
reference and not the pair's drive. The raw oscillator runs at twice f_max,
so with f = (Ip + In)/(Cc V_LH), a clamp of 20 uA and Cc V_LH of about 45 fC
give a raw 440 MHz. Cc is therefore a few tens of fF.

The clamp follows the reference over the corners by about 1.3 times, from
189 MHz at slow to 249.5 MHz at fast (vco bench), and the undershoot side at
slow tracks it at 176 MHz. That window is only just wide enough: the top rate
at fast and the slew at slow (10.06 uA/ns) each keep under 1 % of margin.

## Preamplifier gain and the slow band

The VCO law is f(e) = f_rest cosh(G k e / (n V_T)) until the clamp, with
e = VREG - VREF, k about 0.87 the coupling ratio and n V_T about 31, 36 and
43 mV at slow, tt and fast. The 30x row needs cosh(x) >= 30 at 50 mV, so
x = G |a2| k 50 mV / (n V_T) >= 4.1, and at fast that asks for G |a2| of at
least 4.1, or 5.4 once stage 2 may sit at 0.75. The first cut had G = 10. The
slow band, where f stays under twice f_rest, was then about +-5 mV wide, so the
fast corner's 12 mV LSB already left it at 5 mA.

The second cut uses G of about 6 (Cin/Cf = 7 units over 1), and the code steps
half a period after its decision instead of one and a half. With that timing
the code follows c(k) = c(k-1) + sign(target - c(k-1)), a period-2 cycle of
one LSB, where the first cut made a period-6 cycle of three LSB. At fast and
5 mA the cycle then spans +-6 mV, an argument of 0.73 and about 1.3 times
f_rest, so the clock rests between steps.

The discrete-time sketch (`python3 -m dldo.sketch`) runs the loop with a
triode array, the cosh law clamped at f_max and both timings. Its output:

| corner | load | timing | G | ripple (mV) | mean error (mV) | mean clock (MHz) |
|---|---|---|---|---|---|---|
| tt | 5 mA | first cut | 10 | 11.6 | 1.3 | 1.8 |
| tt | 5 mA | second cut | 6 | 3.9 | 1.0 | 1.3 |
| tt | 1 mA | first cut | 10 | 1178 | -134 | 120 |
| tt | 1 mA | second cut | 6 | 53.7 | 0.4 | 3.4 |
| slow | 5 mA | first cut | 10 | 5.0 | -0.7 | 1.0 |
| slow | 5 mA | second cut | 6 | 1.7 | -0.7 | 0.9 |
| slow | 1 mA | first cut | 10 | 1076 | -285 | 77 |
| slow | 1 mA | second cut | 6 | 16.5 | -0.1 | 1.2 |
| fast | 5 mA | first cut | 10 | 413 | 92 | 118 |
| fast | 5 mA | second cut | 6 | 12.7 | -3.9 | 2.3 |
| fast | 1 mA | first cut | 10 | 1295 | -58 | 127 |
| fast | 1 mA | second cut | 6 | 1063 | -72 | 58 |

The sketch reproduces the first cut's failures (the fast corner at 5 mA and
every corner at 1 mA), and the second cut holds every case except 1 mA at
fast. There one LSB is 62 mV and the output time constant 160 ns, so half an
LSB already gives an argument of 3.8 and a rate of about 36 MHz, and the code
overshoots by several LSB within one time constant. No G that still meets the
30x row keeps that cycle slow, and a servo that cuts the unit current at fast
costs the array its triode self-regulation (design review R3-A). The case is
judged on transistors by the loop1ma bench. The sketch ignores the ESR, the
preamplifier's own poles and the auto-zero pulses, so its figures size the
fix and do not replace the benches.

## Resting clock

The rest rate is f_rest = 2 I_rest / (2 Cc V_LH) for CLK. With I_rest of
50 nA per device and Cc V_LH of 45 fC, f_rest is about 1.1 MHz. The plan's
window is 0.3 to 2 MHz at tt and a spread of at most 5x across corners; the
reference resistor is rppd for its small spread.

## Zero load

At code 0 every array device is off, but together they still leak into VREG,
4.4 nA at tt and 0.54 uA at fast with VREG at 1.0 V. The bleeder in the power
stage, a 0.3u/20u nMOS diode on VREG, draws about 1.6 uA at every corner, so
with no load VREG drifts down by about 2 to 4 mV/us (2.3, 3.4 and 3.7 mV/us at
fast, tt and slow in the wake bench) until the comparator asks for code 1. The
loop then rests at the comparator's flip point and steps between codes 0 and 1
now and then, and the bleeder is its whole load. The quiescent current is the
front end's plus that 1.6 uA.

After a load goes away, the bleeder needs tens of microseconds to bring VREG
back from some tens of millivolts above VREF, where the walk to code 0 leaves
it, and stage 1 amplifies that offset all the while. Stage 2's current grows
steeply as VAP falls, so XP8 caps it. The preamplifier alone draws 9.2 uA at
rest and 25.8 uA at +160 mV at tt, against 74 uA without the cap (schematic,
all three corners within 24 to 26 uA).

## Energy per clock and efficiency

| part | budget | block figure (tt) |
|---|---|---|
| controller | 0.35 pJ | not measured (d_cosim draws no current) |
| VCO and Schmitt | 0.15 pJ | vco bench |
| comparator | 0.05 pJ | 0.25 pJ (comp bench, e_fj) |
| drivers, per code step | 0.05 pJ | 0.024 pJ (power stage bench, e_step_fj) |

The comparator is five times its budget, so a clock costs about 0.8 pJ
instead of 0.6 pJ. The clocked current is E f / VIN. At 1 mA the efficiency
of 95 % allows 52 uA of quiescent current; with 6 uA static and 0.8 pJ per
clock at 1.2 V, the mean clock must stay under about 70 MHz. At 10 mA the
99.5 % row allows 50 uA, the same bound. Whether the 1 mA, fast limit cycle
keeps its mean rate under that bound is for the model (efficiency rows), which
is not built yet.

## Droop

The droop has three parts: the ESR (1 ohm times 5 mA, 5 mV), the drop on
R_out while the array lags the ramp, and the auto-zero pulse when one falls at
the start of the ramp. With the ramp at the rising edge of SW, the VCO rests
for the pulse (55 to 95 ns over the corners in the second cut, against 118 to
174 ns in the first) and then needs a few clocks to reach its top rate, so the
reaction time t_d is about 150 ns. The lag is then 10 uA/ns times 150 ns,
1.5 mA, and at the settled 5 mA code the array's triode resistance turns it
into about 1.5 mA times (VIN - VREG)/5 mA: 60 mV at tt and 100 mV at fast,
plus the ESR. Once the clock runs at its top rate the array gains I_u f_max,
12 to 38 uA/ns over the corners (vco bench, slew_ua_ns on the weaker side),
more than the ramp's 10 uA/ns, so the lag is repaid before the ramp ends.

The first cut missed this because its undershoot side never reached the ramp's
rate: stage 2 pulled VAN down only through its diode, and the clock on an
undershoot stayed near 60 MHz. Its droop was the array's own drop at a frozen
code, 161 to 180 mV.

A ramp that wakes the array from code 0 at zero load gets no triode help,
because R_out at a low code is large. Its droop is the charge lost while the
clock climbs from rest to its top rate. Where the last small load left VREG
some millivolts above VREF, the In device rests nearly off and the clock
starts only once VREG has fallen through VREF, so that offset adds to the
droop (wake_droop on the pending list).
