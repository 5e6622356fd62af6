* stage 2 of the auto-zeroed preamplifier

* Stage 2. Both devices sit near weak inversion at a similar current density,
* so the gain is close to the ratio of their slope factors, about -1.
.subckt preamp_stage2 VIN VSS VAP VAN
XP6 VAN VAP VIN VIN sg13_lv_pmos w=0.6u l=0.5u $ a fifth of XP1, mirrors it at 0.3 uA
XN6 VAN VAN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ narrow, so VAN rests higher and can fall further. The gain rises to about 1.1, inside the 25 % window
.ends preamp_stage2
