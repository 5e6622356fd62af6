# Block figures at the corner crossings

The locked corners pair the slow process with the lowest supply and the cold
end, and the fast process with the highest supply and the hot end. The
specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them with `make crossings`
(runs/crossings.toml, signoff run on the schematic of the VCO, comparator and
power stage and the extracted preamplifier leaves). The run ended
SIGNOFF FAIL on one row: the undershoot slew at fast_low, 9.23 uA/ns against
10 uA/ns (pending list). The other seven rows were met at every crossing.

| crossing | process | VIN | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_high | ss | 1.32 V | -20 C | worst case |
| fast_low | ff | 1.14 V | 85 C | best case |
| slow_fast_passives | ss | 1.14 V | -20 C | best case |
| fast_slow_passives | ff | 1.32 V | 85 C | worst case |

## Figures

| figure | row | slow_high | fast_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| preamplifier phase margin (pm_deg) | at least 60 deg | 97.8 | 96.9 | 86.2 | 97.4 |
| stage 1 gain (gain) | 4.8 to 7.2 in CI | 5.81 | 5.56 | 5.68 | 5.69 |
| stage 2 gain (a2) | -0.75 to -1.25 | -1.06 | -1.04 | -1.17 | -1.02 |
| reset time constant (tau_ns) | | 11.6 | 12.2 | 8.7 | 14.0 |
| auto-zero pulse (sw_ns) | | 86 | 61 | 67 | 84 |
| VAN at rest (van_rest_v) | at least 0.3 V in CI | 0.454 | 0.313 | 0.423 | 0.330 |
| VCO resting rate (f0_mhz) | | 1.02 | 1.61 | 1.12 | 1.42 |
| VCO ratio at 50 mV (ratio_min) | at least 30 | 147 | 51.0 | 129 | 63.7 |
| VCO symmetry (sym10) | 0.5 to 2 in CI | 1.00 | 0.85 | 1.50 | 0.81 |
| top rate, overshoot and undershoot (fmax_p_mhz, fmax_n_mhz) | at most 250 MHz | 217, 202 | 228, 116 | 222, 204 | 223, 114 |
| unit current times the weaker top rate (slew_ua_ns) | at least 10 uA/ns | 29.1 | 9.23 | 11.7 | 22.0 |
| comparator decision (tdec_ns) | at most 1 ns | 0.62 | 0.62 | 0.94 | 0.49 |
| comparator trim step and range (step_mv, range_mv) | range at least 24 mV in CI | 4.30, 22.9 | 6.64, 36.7 | 3.78, 19.6 | 6.90, 38.2 |
| array unit and full-scale current (iu_ua, ifs_ma) | full scale at least 13 mA | 144, 36.2 | 79.9, 20.0 | 57.2, 14.7 | 192, 47.7 |
| driver skew (skew_ps) | at most 50 ps | 11.1 | 24.0 | 23.8 | 27.9 |

## Where the margin is thin

The fast process at the lowest supply is the tightest case for the undershoot
side, and it misses. The array's unit current falls to 80 uA there while the
In device's top rate is 116 MHz, so the array gains 9.2 uA/ns against the
10 uA/ns ramp, and VAN rests only 13 mV above its 0.3 V floor. The vco bench
takes that rate from a -300 mV step that follows a +300 mV step and an
auto-zero, and the auto-zero ends before VAN has settled back, so what is
left of the overshoot pulls GN down and flatters the undershoot side. With
the -300 mV step first the schematic reaches 124 MHz at fast (signoff sim
vco at fast, steps swapped by hand), so the miss is real.
The comparator's trim range is short of the 24 mV row at both slow
crossings, as it is at the locked slow corner (pending list).
