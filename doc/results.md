# Results of the runs outside CI

Some whole-regulator runs take longer than CI's budget allows, so they run in
`make extra` (runs/extra.toml) and their figures are kept here. Every figure
below comes from signoff run or signoff sim on that configuration, with the
preamplifier's leaves extracted and the VCO, comparator and power stage as
schematics. The rows are the project's, except vco_min_sigma, which is the
specification's row that CI cannot afford (see the pending list).

## Load ramp at an auto-zero pulse (loopsw)

The loop bench in CI starts its 5 to 10 mA ramp at 5 us, at whatever phase the
auto-zero pulses have. The loopsw bench waits instead for the rising edge of
SW, where the VCO rests for the pulse and the droop should be worst.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| ramp starts on SW (ramp_on_sw) | 1 | 1 | 1 | 1 |
| droop (droop_mv) | at most 150 mV | 55.2 | 46.0 | 84.6 |
| overshoot (overshoot_mv) | | 57.6 | 57.5 | 34.0 |
| settling (settle_us) | | 0.64 | 1.01 | 0.74 |
| peak clock (fclk_peak_mhz) | | 170 | 179 | 121 |

At tt and slow the droop at the pulse is close to the droop at a free phase
in the CI loop bench, because the pulse is now 55 to 95 ns and the undershoot
side reaches its top rate within about 50 to 85 ns. At fast the 5 mA limit
cycle runs 0011 and gives no five successive inversions, so the first pulse
after 5 us is the one 127 clocks after the last, at 17.5 us. The first run
waited only until 15 us and ramped without a pulse (ramp_on_sw = 0), so the
bench now waits until 20 us; the fast figures come from `signoff sim
runs/extra.toml loopsw --corner fast` on that bench. The droop at fast is
larger with the pulse (84.6 mV against 45.9 mV at a free phase), because its
clock rests near 9 MHz and the undershoot side reaches only 147 MHz.

## Steady 1 mA (loop1ma)

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| mean VREG - VREF (err1_mv) | within +-10 mV | -2.99 | -0.27 | 7.60 |
| ripple (ripple1_mv) | at most 60 mV at tt and slow | 219 | 19.4 | 265 (printed) |
| mean clock (fclk1_mhz) | | 104 | 2.17 | 116 |

The mean error holds at every corner, and at slow the cycle rests at 2 MHz
with 19 mV of ripple. At tt and fast the cycle races at about 100 MHz with
more than 200 mV peak to peak, where the discrete-time sketch in
doc/sizing.md expected a slow cycle at tt and a racing one only at fast. At tt
the waveform is a relaxation cycle of about 0.35 us, in which the code slews
at the top rate on both sides. The sketch starts at VREF and leaves out the
preamplifier's poles and the auto-zero pulses, so the large cycle may be a
second stable mode that the start-up transient enters; that is not shown yet
(pending list, light_load).

## Wake from zero load (wake)

The wake bench runs the loop at 5 mA, takes the load away over 1 us, so that
the code walks down to 0 and the clock parks, and 6 us after the load has gone
ramps it back to 5 mA in 500 ns. err_rest_mv is the mean of VREG - VREF over
the 2 us before the ramp, while the bleeder is still drawing VREG down. The
figures come from `signoff sim runs/extra.toml wake --corner C` at each corner.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| VREG above VREF before the ramp (err_rest_mv) | | 14.2 | 34.1 | 52.2 |
| droop on the 0 to 5 mA ramp (wake_droop_mv) | at most 180 mV | 191 | 264 | 187 |

## VCO minimum under mismatch (vcomin)

The vcomin bench finds the error at which the VCO runs slowest from its rate
at 0, -5 and +5 mV, each after a fresh auto-zero, one period in each step.
Thirty mismatch samples a corner (`signoff sim runs/extra.toml vcomin
--corner tt,slow,fast --samples 30`, 179 CPU-minutes on a shared machine):

| corner | samples | mean (mV) | sigma (mV) | row |
|---|---|---|---|---|
| tt | 30 | -0.74 | 0.159 | at most 3 mV |
| slow | 30 | -0.17 | 0.161 | at most 3 mV |
| fast | 29 of 30 | -1.20 | 0.174 | at most 3 mV |

One fast sample stopped with "timestep too small" at 0.48 us, at a firing of
the VCO (the simulator's limit in the tool notes), so signoff reports the row
as not measured at fast; the sigma there is taken over the 29 samples that
ran, by hand from their printed figures. The mean offset is the stage 2 gain
of about -1.1, which makes the undershoot side a little steeper.

The whole `signoff run runs/extra.toml`, before the vcomin samples were
added to it and with loopsw waiting only until 15 us, took 171 CPU-minutes
and ended SIGNOFF FAIL on ramp_on_sw at fast (since rerun as above),
ripple_1ma at tt and wake_droop at tt and slow.
