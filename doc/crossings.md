# Block figures at the corner crossings

The locked corners pair the slow process with the lowest supply and the cold
end, and the fast process with the highest supply and the hot end. The
specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them with `make crossings`
(runs/crossings.toml, signoff run on the schematic of the VCO, comparator and
power stage and the extracted preamplifier leaves). The run ended
SIGNOFF PASS, with all eight of its rows met at every crossing; it took 39
CPU-minutes.

| crossing | process | VIN | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_high | ss | 1.32 V | -20 C | worst case |
| fast_low | ff | 1.14 V | 85 C | best case |
| slow_fast_passives | ss | 1.14 V | -20 C | best case |
| fast_slow_passives | ff | 1.32 V | 85 C | worst case |

## Figures

| figure | row | slow_high | fast_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| preamplifier phase margin (pm_deg) | at least 60 deg | 97.7 | 96.9 | 86.1 | 97.4 |
| stage 1 gain (gain) | 4.8 to 7.2 in CI | 5.81 | 5.57 | 5.68 | 5.69 |
| stage 2 gain (a2) | -0.75 to -1.25 | -1.07 | -1.10 | -1.15 | -1.09 |
| reset time constant (tau_ns) | | 11.6 | 12.2 | 8.6 | 14.0 |
| auto-zero pulse (sw_ns) | | 86 | 61 | 67 | 84 |
| VAN at rest (van_rest_v) | at least 0.3 V in CI | 0.445 | 0.306 | 0.414 | 0.324 |
| VCO resting rate (f0_mhz) | | 1.01 | 1.61 | 1.12 | 1.42 |
| VCO ratio at 50 mV (ratio_min) | at least 30 | 147 | 51.3 | 128 | 64.4 |
| VCO symmetry (sym10) | 0.5 to 2 in CI | 0.95 | 0.89 | 1.34 | 0.85 |
| top rate, overshoot and undershoot (fmax_p_mhz, fmax_n_mhz) | at most 250 MHz | 219, 202 | 216, 134 | 224, 203 | 211, 133 |
| unit current times the weaker top rate (slew_ua_ns) | at least 10 uA/ns | 29.5 | 10.9 | 12.0 | 25.7 |
| comparator decision (tdec_ns) | at most 1 ns | 0.62 | 0.62 | 0.94 | 0.49 |
| comparator trim step and range (step_mv, range_mv) | range at least 24 mV in CI | 4.30, 22.9 | 6.64, 36.7 | 3.78, 19.6 | 6.90, 38.2 |
| array unit and full-scale current (iu_ua, ifs_ma) | full scale at least 13 mA | 146, 36.2 | 81.4, 20.0 | 58.9, 14.7 | 194, 47.7 |
| driver skew (skew_ps) | at most 50 ps | 11.1 | 24.0 | 23.9 | 27.9 |

## Where the margin is thin

The fast process at the lowest supply is the tightest case for the undershoot
side. The array's unit current falls to 81 uA there while the In device's top
rate stays near 134 MHz, so the array gains 10.9 uA/ns against the 10 uA/ns
ramp, and VAN rests only 6 mV above its 0.3 V floor. The comparator's trim
range is short of the 24 mV row at both slow crossings, as it is at the
locked slow corner (pending list). Nothing stopped working at a crossing, so
no crossing was added as a row.
