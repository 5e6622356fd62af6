* StrongARM comparator with sign-magnitude offset trim
.subckt comp VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP

* strobe, high while CLK is low
XSTROBE CLK STROBE VIN VSS comp_inv wn=1u wp=2u            ; fanout about 2 into tail and resets

* StrongARM latch, VREG side on X1 and OUT1
XTAIL TAIL STROBE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2   ; fast enough for 1 ns at 1 mV at slow
XIN1 X1 VREG TAIL VSS sg13_lv_nmos w=5u l=0.5u ng=2        ; 2.5 um2 for matching, wide for integration gain
XIN2 X2 VREF TAIL VSS sg13_lv_nmos w=5u l=0.5u ng=2        ; matches XIN1
XN1 OUT1 OUT2 X1 VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; latch nMOS, speed over matching
XN2 OUT2 OUT1 X2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1 OUT1 OUT2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1       ; latch pMOS, speed over matching
XP2 OUT2 OUT1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1

* precharge
* The reset devices still conduct while the integration starts, so their
* mismatch reaches the input. Longer channels keep them matched. At 1 um
* they did not finish the reset within a half period at slow.
XRO1 OUT1 STROBE VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1     ; long for matching, wide to reset at slow
XRO2 OUT2 STROBE VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XRX1 X1 STROBE VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=1   ; X carries the input pair's drains
XRX2 X2 STROBE VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=1

* trim devices beside the input pair
* A positive code adds width beside XIN2 (VREF side), so VREG must rise
* further before it wins. The minimum-width LSB has 3 % of the input pair's
* W/L, a step near 4.3 mV at tt that grows with overdrive (2.4 mV at slow,
* 7.3 mV at fast). Each device sits behind its own switch at the tail, and a
* disabled one leaves its source floating.
XTR0 X2 VREF SR0 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; one step
XTR1 X2 VREF SR1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1       ; two steps
XTR2 X2 VREF SR2 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1       ; four steps
XSR0 SR0 ENREF0 TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum, far stronger than the trim device
XSR1 SR1 ENREF1 TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSR2 SR2 ENREF2 TAIL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XTG0 X1 VREG SG0 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; mirror of XTR0
XTG1 X1 VREG SG1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XTG2 X1 VREG SG2 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1
XSG0 SG0 ENREG0 TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSG1 SG1 ENREG1 TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSG2 SG2 ENREG2 TAIL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* trim decode
XTB0 TRIM0 TRIMB0 VIN VSS comp_inv wn=0.3u wp=0.6u        ; static, minimum
XTB1 TRIM1 TRIMB1 VIN VSS comp_inv wn=0.3u wp=0.6u
XTB2 TRIM2 TRIMB2 VIN VSS comp_inv wn=0.3u wp=0.6u
XTB3 TRIM3 TRIMB3 VIN VSS comp_inv wn=0.3u wp=0.6u
XER0 TRIMB0 TRIM3 ENREF0 VIN VSS comp_nor2 wn=0.3u wp=1.2u   ; static, minimum
XER1 TRIMB1 TRIM3 ENREF1 VIN VSS comp_nor2 wn=0.3u wp=1.2u
XER2 TRIMB2 TRIM3 ENREF2 VIN VSS comp_nor2 wn=0.3u wp=1.2u
XEG0 TRIMB0 TRIMB3 ENREG0 VIN VSS comp_nor2 wn=0.3u wp=1.2u
XEG1 TRIMB1 TRIMB3 ENREG1 VIN VSS comp_nor2 wn=0.3u wp=1.2u
XEG2 TRIMB2 TRIMB3 ENREG2 VIN VSS comp_nor2 wn=0.3u wp=1.2u

* output buffers and set-reset latch
* The latch outputs see only inverter gates, whose load does not depend on
* the state that the previous decision left, so no hysteresis reaches OUT1 and OUT2.
XB1 OUT1 S1 VIN VSS comp_inv wn=0.5u wp=1u                 ; equal load on both sides, fanout about 2
XB2 OUT2 S2 VIN VSS comp_inv wn=0.5u wp=1u
XNQ S1 QB Q VIN VSS comp_nor2 wn=1u wp=2u                  ; strong pull-down, QB drives XUP
XNQB S2 Q QB VIN VSS comp_nor2 wn=1u wp=2u

* output
* UP is NOR(QB, S1), so S1 pulls it low directly and the falling decision
* skips two latch stages. XDUMMY mirrors it on Q and S2.
XUP QB S1 UP VIN VSS comp_nor2 wn=1u wp=4u                 ; drives 10 fF of wire and the controller flip-flop
XDUMMY Q S2 UPDUMMY VIN VSS comp_nor2 wn=1u wp=4u          ; loads Q and S2 like XUP loads QB and S1
.ends comp

.subckt comp_inv IN OUT VIN VSS wn=0.3u wp=0.6u
XP OUT IN VIN VIN sg13_lv_pmos w=wp l=0.13u ng=1   ; sized by the instance
XN OUT IN VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1   ; sized by the instance
.ends comp_inv

.subckt comp_nor2 A B OUT VIN VSS wn=0.3u wp=1.2u
XPA MID A VIN VIN sg13_lv_pmos w=wp l=0.13u ng=1   ; sized by the instance
XPB OUT B MID VIN sg13_lv_pmos w=wp l=0.13u ng=1
XNA OUT A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1
XNB OUT B VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1
.ends comp_nor2
