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
| droop (droop_mv) | at most 150 mV | 55.1 | 45.7 | 85.9 |
| overshoot (overshoot_mv) | | 56.9 | 57.6 | 33.9 |
| settling (settle_us) | | 0.64 | 1.01 | 0.74 |
| peak clock (fclk_peak_mhz) | | 173 | 178 | 122 |

At tt and slow the droop at the pulse is close to the droop at a free phase
in the CI loop bench, because the pulse is 59 to 93 ns (sw_ns, preamp bench)
and the undershoot side reaches its top rate within 45 to 99 ns (tfmax_n_ns,
vco bench). At fast the 5 mA limit cycle runs 0011 and gives no five
successive inversions, so the first pulse after 5 us is the one 127 clocks
after the last, and the bench waits up to 20 us for it. The droop at fast is
the largest, because the undershoot side there reaches only 126 MHz
(fmax_n_mhz, vco bench).

## Steady 1 mA (loop1ma)

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| mean VREG - VREF (err1_mv) | within +-10 mV | -6.13 | -0.35 | -9.63 |
| ripple (ripple1_mv) | at most 60 mV at tt and slow | 221 | 19.4 | 291 (printed) |
| mean clock (fclk1_mhz) | | 104 | 2.16 | 98 |

The mean error holds at every corner, by 0.4 mV at fast, and at slow the
cycle rests at 2 MHz with 19 mV of ripple. At tt and fast the cycle races at
about 100 MHz with more than 200 mV peak to peak, where the discrete-time
sketch in doc/sizing.md expected a slow cycle at tt and a racing one only at
fast. At tt the waveform is a relaxation cycle of about 0.35 us, in which the
code slews at the top rate on both sides. The sketch starts at VREF and leaves
out the preamplifier's poles and the auto-zero pulses, so the large cycle may
be a second stable mode that the start-up transient enters; that is not shown
yet (pending list, light_load).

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
Thirty mismatch samples at tt (`signoff run runs/extra.toml`) give a sigma of
0.166 mV against the row's 3 mV. The same samples at slow and fast, run
before stage 2 got its current cap and the VCO's limiter its 1 % trim, gave
0.161 mV (30 samples) and 0.174 mV (29 of 30; one sample stopped with
"timestep too small" at a firing of the VCO); they have not been rerun.

The whole `signoff run runs/extra.toml` took about 56 minutes on the shared
machine and ended SIGNOFF FAIL on ripple_1ma at tt and on wake_droop, whose
figures in the table above come from the wake bench as it stands now, run
afterwards at each corner with `signoff sim runs/extra.toml wake`.
