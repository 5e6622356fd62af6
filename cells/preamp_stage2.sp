* stage 2 of the auto-zeroed preamplifier

* Both devices of the pair sit near weak inversion at a similar current
* density, so the gain is close to the ratio of their slope factors, about -1.
* The sink beside the diode keeps VAN falling at its own current when VAP
* rises, where the diode alone would fade out.
* XP8 caps the stage current when VREG stays above VREF and VAP falls towards
* ground, since the In device that VAN drives is off by then anyway. It
* mirrors a diode fed from a VREF-biased sink, so the cap holds however far
* stage 1 saturates.
.subckt preamp_stage2 VIN VSS VREF VAP VAN
XN9 PB VREF VSS VSS sg13_lv_nmos w=0.3u l=40u $ about 0.6 uA, a copy of the sink XN7
XP9 PB PB VIN VIN sg13_lv_pmos w=0.6u l=0.5u $ one unit of the cap mirror
XP8 S6 PB VIN VIN sg13_lv_pmos w=20u l=0.5u ng=2 $ 33 units, caps the stage near 20 uA, about five times its rest current
XP6 VAN VAP S6 VIN sg13_lv_pmos w=2.4u l=0.5u $ four fifths of XP1, mirrors it at about 4 uA, so the sink stays a small share
XN6 VAN VAN VSS VSS sg13_lv_nmos w=0.9u l=1u $ weak inversion; narrower than for XP6 alone, to make up for XP8's drop, so the gain stays near -1
* A 0.15 um sink would be smaller, but the kit's generator draws it with a
* Metal1 notch, and two 0.3 um devices in series load VAN with their channel.
XN7 VAN VREF VSS VSS sg13_lv_nmos w=0.3u l=40u $ about 0.6 uA, a sixth of the stage current at slow, so the gain stays under 1.25
.ends preamp_stage2
