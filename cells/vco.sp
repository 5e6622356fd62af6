* symmetric relaxation VCO with a subthreshold pMOS pair

* minimum inverter
.subckt vco_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; about twice the nMOS for equal edges
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum-width logic device
.ends vco_inv

* transmission gate, on while EN is high
.subckt vco_tg A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum-width logic device
XP A ENB B VDD sg13_lv_pmos w=0.6u l=0.13u ; matched to the nMOS
.ends vco_tg

* static master-slave toggle flip-flop, Q changes on rising CK
.subckt vco_tff CK Q VDD VSS
XCKB CK CKB VDD VSS vco_inv
XMASTER_IN QB M1 CKB CK VDD VSS vco_tg
XM1 M1 M2 VDD VSS vco_inv
XM2 M2 M3 VDD VSS vco_inv
XMASTER_KEEP M3 M1 CK CKB VDD VSS vco_tg
XSLAVE_IN M2 S1 CK CKB VDD VSS vco_tg
XS1 S1 Q VDD VSS vco_inv
XS2 Q S3 VDD VSS vco_inv
XSLAVE_KEEP S3 S1 CKB CK VDD VSS vco_tg
XQB Q QB VDD VSS vco_inv
.ends vco_tff

.subckt vco VIN VSS VAP VAN SW PARKP PARKN CLK_EXT CLK_SEL CLK

* reference current, about 1 uA into the resistor
XP0 PB PB VIN VIN sg13_lv_pmos w=2u l=0.5u ; unit of the limiter mirror, moderate inversion at 1 uA
XR0 PB VSS VSS rppd w=0.5u l=1600u ; about 800 kohm, rppd for its small corner spread and tempco

* nMOS bias
XP1 NB PB VIN VIN sg13_lv_pmos w=0.4u l=0.5u ; one fifth of the reference, 0.2 uA
XN0 NB NB VSS VSS sg13_lv_nmos w=1u l=2u ; long to keep the sinks matched and saturated

* replica of the pair at the rest current
XREP VR VR VIN VIN sg13_lv_pmos w=8u l=0.5u ng=2 ; same W/L as the pair, so the pair rests at I_rest
XNREP VR NB VSS VSS sg13_lv_nmos w=0.3u l=16u ; about 8 nA, the pair rests about five times higher at its larger drain bias

* detector threshold, two units below VIN
XPS1 ST1 ST1 VIN VIN sg13_lv_pmos w=0.4u l=0.5u ; one fifth of XP0, close to its current density
XPS2 VG VG ST1 VIN sg13_lv_pmos w=0.4u l=0.5u ; well at VIN like XPD, so their body effects cancel
XNS VG NB VSS VSS sg13_lv_nmos w=1u l=4u ; about 0.1 uA

* reset of the pair gates
XSWB SW SWB VIN VSS vco_inv
XRESETP GP VR SW SWB VIN VSS vco_tg
XRESETN GN VR SW SWB VIN VSS vco_tg

* coupling from the preamplifier
XCKP GP VAP cap_cmim w=10u l=10u ; about 150 fF, k near 0.87 with the gate and switch
XCKN GN VAN cap_cmim w=10u l=10u ; matched to XCKP

* current limiter and park switches
XLIM S PB VIN VIN sg13_lv_pmos w=27.72u l=0.5u ng=7 ; 13.9 units of XP0, holds the top rate under 250 MHz at fast and the undershoot side above 175 MHz at slow
XPARKP SP PARKP S VIN sg13_lv_pmos w=4u l=0.13u ; series switch, small drop at I_max
XPARKN SN PARKN S VIN sg13_lv_pmos w=4u l=0.13u ; matched to XPARKP

* the pair
XIP CC GP SP VIN sg13_lv_pmos w=8u l=0.5u ng=2 ; W/L of 16 keeps it exponential up to a few uA
XIN CC GN SN VIN sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to XIP

* timing capacitor and its reset
XCC CC VSS cap_cmim w=5u l=5u ; about 38 fF, plus about 15 fF of devices
XNRST CC RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties Cc within the reset pulse

* detector
* XPD has its source on Cc and its gate one unit below the reference level, so
* it turns on as Cc reaches VIN minus one Vsg and steers the charging current
* into A. The threshold tracks the reference current, so the rate is set by
* the resistor and Cc. XNHOLD stops the oscillator while SW is high. The
* operating point is then defined, and the VCO rests during an auto-zero.
XPD A VG CC VIN sg13_lv_pmos w=0.4u l=0.5u ; matched to the threshold stack
XNK A NB K VSS sg13_lv_nmos w=0.3u l=20u ; keeper, about 6 nA, well below the pair's rest current or the VCO stalls
XNKS K B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; drops the keeper once fired
XNPRE A RST VSS VSS sg13_lv_nmos w=1u l=0.13u ; clears the detector during reset
XPFB A B VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; snaps A up once B starts to fall, weak against XNPRE
XNHOLD A SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; outruns the pair's rest current

* reset pulse
XB A B VIN VSS vco_inv
XC B C VIN VSS vco_inv
XD C D VIN VSS vco_inv
XE D RST VIN VSS vco_inv

* divide by two
XTFF RST Q VIN VSS vco_tff

* clock select
XSELB CLK_SEL SELB VIN VSS vco_inv
XMUXI Q M SELB CLK_SEL VIN VSS vco_tg
XMUXE CLK_EXT M CLK_SEL SELB VIN VSS vco_tg
XO1 M MB VIN VSS vco_inv
XO2P CLK MB VIN VIN sg13_lv_pmos w=2.4u l=0.13u ; drives about 30 fF
XO2N CLK MB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; drives about 30 fF

.ends vco
