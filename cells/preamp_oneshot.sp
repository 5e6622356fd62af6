* one-shot of the auto-zeroed preamplifier

* logic gates
.subckt preamp_inv A Y VIN VSS
XP Y A VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width for a mid-rail trip
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load, small gate
.ends preamp_inv

.subckt preamp_slowinv A Y VIN VSS
XP Y A VIN VIN sg13_lv_pmos w=0.3u l=2u $ long channel to stretch the edge pulse
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=4u $ long channel to stretch the edge pulse, 0.3 um since the generator draws a 0.15 um device with a Metal1 notch
.ends preamp_slowinv

.subckt preamp_nand2 A B Y VIN VSS
XPA Y A VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ same pull-up as the inverter
XPB Y B VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ same pull-up as the inverter
XNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u $ doubled for the two-high stack
XNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ doubled for the two-high stack
.ends preamp_nand2

.subckt preamp_nand3 A B C Y VIN VSS
XPA Y A VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ same pull-up as the inverter
XPB Y B VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ same pull-up as the inverter
XPC Y C VIN VIN sg13_lv_pmos w=0.6u l=0.13u $ same pull-up as the inverter
XNA Y A MID1 VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the three-high stack
XNB MID1 B MID2 VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the three-high stack
XNC MID2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ tripled for the three-high stack
.ends preamp_nand3

.subckt preamp_buffer A Y VIN VSS
XP Y A VIN VIN sg13_lv_pmos w=2u l=0.13u $ drives the VCO reset switches and our own gates, about 60 fF
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the VCO reset switches and our own gates, about 60 fF
.ends preamp_buffer

* One-shot. A rising AZ edge sets the latch through a short edge pulse, so an
* AZ that stays high for many clocks still gives one pulse. The RC node D then
* resets the latch. D is discharged by a plain nMOS, so it is ready again a few
* ns after SW falls. RSTB low holds the latch set.
.subckt preamp_oneshot VIN VSS AZ RSTB SW SWB SWA SWAB

* edge pulse
XD1 AZ AZ1 VIN VSS preamp_slowinv
XD2 AZ1 AZ2 VIN VSS preamp_slowinv
XD3 AZ2 AZDB VIN VSS preamp_slowinv
XEDGE AZ AZDB PB VIN VSS preamp_nand2

* set-dominant latch
XSET RSTB PB QB Q VIN VSS preamp_nand3
XRST RB Q QB VIN VSS preamp_nand2

* output drive
XB1 Q SWB VIN VSS preamp_buffer
XB2 SWB SW VIN VSS preamp_buffer

* The input switches follow SW two gates later, so X already floats when A
* moves to VREG and Cin keeps the charge taken at VREF.
XB3 SW SWAB VIN VSS preamp_inv
XB4 SWAB SWA VIN VSS preamp_inv

* pulse width
XPT RTOP SWB VIN VIN sg13_lv_pmos w=0.3u l=0.13u $ switch only, far below the resistor
* The timing resistor is eight straight rppd segments in series, as drawn.
XR1 RTOP R1 VSS rppd w=0.5u l=20u $ 8 x 10.6 kohm, about 85 kohm for 1 pF
XR2 R1 R2 VSS rppd w=0.5u l=20u $ timing segment
XR3 R2 R3 VSS rppd w=0.5u l=20u $ timing segment
XR4 R3 R4 VSS rppd w=0.5u l=20u $ timing segment
XR5 R4 R5 VSS rppd w=0.5u l=20u $ timing segment
XR6 R5 R6 VSS rppd w=0.5u l=20u $ timing segment
XR7 R6 R7 VSS rppd w=0.5u l=20u $ timing segment
XR8 R7 D VSS rppd w=0.5u l=20u $ timing segment
XC D VSS cap_cmim w=26u l=26u $ 1 pF timing capacitor
XND D SWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast discharge of D after the pulse
XRD D RB VIN VSS preamp_inv
.ends preamp_oneshot
