* stage 2 of the auto-zeroed preamplifier

* Both devices of the pair sit near weak inversion at a similar current
* density, so the gain is close to the ratio of their slope factors, about -1.
* The sink beside the diode keeps VAN falling at its own current when VAP
* rises, where the diode alone would fade out.
.subckt preamp_stage2 VIN VSS VREF VAP VAN
XP6 VAN VAP VIN VIN sg13_lv_pmos w=1.2u l=0.5u $ two fifths of XP1, mirrors it at about 2.4 uA
XN6 VAN VAN VSS VSS sg13_lv_nmos w=0.6u l=1u $ weak inversion for a gain near -1, long enough to hold VAN above 0.3 V at fast
* The sink is two 0.3 um devices in series, because the kit's generator draws
* a 0.15 um device with a Metal1 notch.
XN7A VAN VREF SINK VSS sg13_lv_nmos w=0.3u l=40u $ with XN7B about 0.3 uA, a seventh of the stage current at slow, so the gain stays under 1.25
XN7B SINK VREF VSS VSS sg13_lv_nmos w=0.3u l=40u $ lower half of the sink
.ends preamp_stage2
