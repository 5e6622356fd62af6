* stage 2 of the auto-zeroed preamplifier

* Both devices of the pair sit near weak inversion at a similar current
* density, so the gain is close to the ratio of their slope factors, about -1.
* The sink beside the diode keeps VAN falling at its own current when VAP
* rises, where the diode alone would fade out.
.subckt preamp_stage2 VIN VSS VREF VAP VAN
XP6 VAN VAP VIN VIN sg13_lv_pmos w=2.4u l=0.5u $ four fifths of XP1, mirrors it at about 4 uA, so the sink stays a small share
XN6 VAN VAN VSS VSS sg13_lv_nmos w=1.2u l=1u $ weak inversion for a gain near -1, long enough to hold VAN above 0.3 V at fast
* A 0.15 um sink would be smaller, but the kit's generator draws it with a
* Metal1 notch, and two 0.3 um devices in series load VAN with their channel.
XN7 VAN VREF VSS VSS sg13_lv_nmos w=0.3u l=40u $ about 0.6 uA, a sixth of the stage current at slow, so the gain stays under 1.25
.ends preamp_stage2
