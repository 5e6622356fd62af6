* StrongARM comparator with sign-magnitude offset trim
.subckt comp VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP

* strobe buffer
* Two inverters keep STROBE in phase with CLK, so the latch evaluates while
* CLK is high and precharges while it is low.
XCKP1 CLKB CLK VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1     ; small first stage, light load on CLK
XCKN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XCKP2 STROBE CLKB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2    ; fanout about 3 into tail and resets
XCKN2 STROBE CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* StrongARM latch, VREG side on X1 and OUT1
XTAIL TAIL STROBE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; fast enough for 1 ns at 1 mV at slow
XIN1 X1 VREG TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4        ; 5 um2 for matching, 2.5 um fingers
XIN2 X2 VREF TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4        ; matches XIN1
XN1 OUT1 OUT2 X1 VSS sg13_lv_nmos w=6u l=0.25u ng=2         ; latch nMOS, speed over matching
XN2 OUT2 OUT1 X2 VSS sg13_lv_nmos w=6u l=0.25u ng=2
XP1 OUT1 OUT2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1        ; latch pMOS, speed over matching
XP2 OUT2 OUT1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1

* precharge
* The reset devices still conduct while the integration starts, so their
* mismatch reaches the input. Longer channels keep them matched. At 1 um
* they did not finish the reset within a half period at slow.
XRO1 OUT1 STROBE VIN VIN sg13_lv_pmos w=0.6u l=0.2u ng=1      ; long for matching, wide to reset at slow
XRO2 OUT2 STROBE VIN VIN sg13_lv_pmos w=0.6u l=0.2u ng=1
XRX1 X1 STROBE VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1      ; X carries the input pair's drains
XRX2 X2 STROBE VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1

* trim devices beside the input pair
* Each bit has a mirror pair of 0.3/0.5 um unit fingers, one beside each
* input device, and the sign switch enables exactly one side. Code 0000 thus
* leaves both sides alike. A positive code (TRIM3 low) adds width beside
* XIN2, so VREG must rise further before it wins. Units at 0.3 um keep clear
* of the narrow-channel shift that made the old 0.15 um step fall at slow.
XTR0 X2 VREF SR0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1        ; one unit, 3 % of XIN2
XTR1 X2 VREF SR1 VSS sg13_lv_nmos w=1u l=0.5u ng=2        ; two units
XTR2 X2 VREF SR2 VSS sg13_lv_nmos w=2u l=0.5u ng=4        ; four units
XTG0 X1 VREG SG0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1        ; mirror of XTR0
XTG1 X1 VREG SG1 VSS sg13_lv_nmos w=1u l=0.5u ng=2
XTG2 X1 VREG SG2 VSS sg13_lv_nmos w=2u l=0.5u ng=4

* trim switches
* The bit switch and the sign switch are in series, so no decode gates are
* needed. A disabled unit leaves its source floating.
XSR0 SR0 TRIM0 NREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, far stronger than one unit
XSR1 SR1 TRIM1 NREF VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; scaled with the bit
XSR2 SR2 TRIM2 NREF VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSREF NREF TRIMB3 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; carries up to seven units
XSG0 SG0 TRIM0 NREG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; mirror of XSR0
XSG1 SG1 TRIM1 NREG VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSG2 SG2 TRIM2 NREG VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSREG NREG TRIM3 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; mirror of XSREF

* sign inverter
XSP TRIMB3 TRIM3 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1   ; static, minimum
XSN TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffers
* The latch outputs see only inverter gates, whose load does not depend on
* the state that the previous decision left, so no hysteresis reaches OUT1 and OUT2.
XB1P S1 OUT1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1         ; equal load on both sides, fanout about 2
XB1N S1 OUT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2P S2 OUT2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XB2N S2 OUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* set-reset latch, Q = NOR(S1, QB) and QB = NOR(S2, Q)
XQPA QM S1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1           ; strong pull-down, QB drives XUP
XQPB Q QB QM VIN sg13_lv_pmos w=2u l=0.13u ng=1
XQNA Q S1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQNB Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQBPA QBM S2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1         ; mirror of the Q gate
XQBPB QB Q QBM VIN sg13_lv_pmos w=2u l=0.13u ng=1
XQBNA QB S2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQBNB QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output, UP = NOR(QB, S1)
* S1 pulls UP low directly, so the falling decision skips two latch stages.
* The dummy gate loads Q and S2 as UP's gate loads QB and S1.
XUPPA UPM QB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2         ; drives 10 fF of wire and the controller flip-flop
XUPPB UP S1 UPM VIN sg13_lv_pmos w=4u l=0.13u ng=2
XUPNA UP QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XUPNB UP S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDUPA DUM Q VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2          ; mirror of XUPPA
XDUPB UPDUMMY S2 DUM VIN sg13_lv_pmos w=4u l=0.13u ng=2
XDUNA UPDUMMY Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDUNB UPDUMMY S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends comp
