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
