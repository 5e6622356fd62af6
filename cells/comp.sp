* StrongARM comparator with sign-magnitude offset trim
.subckt comp VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP

* strobe buffer
* Two inverters keep STROBE in phase with CLK, so the latch evaluates while
* CLK is high and precharges while it is low.
XCKP1 CLKB CLK VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1     ; fanout about 4 into the second stage
XCKN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1      ; half of XCKP1 for a centred threshold
XCKP2 STROBE CLKB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2    ; rising STROBE starts the decision, 0.12 ns at slow
XCKN2 STROBE CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2    ; precharge edge, not critical

* StrongARM latch, VREG side on X1 and OUT1
XTAIL TAIL STROBE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; fast enough for 1 ns at 1 mV at slow
XIN1 X1 VREG TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4        ; 5 um2, about 1.9 mV of offset sigma at slow
XIN2 X2 VREF TAIL VSS sg13_lv_nmos w=10u l=0.5u ng=4        ; matches XIN1
* The latch nMOS set most of the offset. Longer channels helped more than
* width, and 8u/0.35u cut their share by a third but missed 1 ns at slow.
XN1 OUT1 OUT2 X1 VSS sg13_lv_nmos w=6u l=0.25u ng=2         ; longest that still decides in 1 ns at slow
XN2 OUT2 OUT1 X2 VSS sg13_lv_nmos w=6u l=0.25u ng=2          ; mirror of XN1
XP1 OUT1 OUT2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1        ; latch pMOS, speed over matching
XP2 OUT2 OUT1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1         ; mirror of XP1

* precharge
* The resets add only about 0.5 mV of offset sigma at slow even at
* L = 0.2 um, so they are kept short to lighten STROBE.
XRO1 OUT1 STROBE VIN VIN sg13_lv_pmos w=0.6u l=0.2u ng=1    ; resets OUT within 0.3 ns at slow
XRO2 OUT2 STROBE VIN VIN sg13_lv_pmos w=0.6u l=0.2u ng=1     ; mirror of XRO1
XRX1 X1 STROBE VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1      ; X carries the input pair's drains
XRX2 X2 STROBE VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1         ; mirror of XRX1

* trim devices beside the input pair
* Each bit has a mirror pair of 0.3/0.5 um unit fingers, one beside each
* input device, and the sign switch enables exactly one side. Code 0000 thus
* leaves both sides alike. A positive code (TRIM3 low) adds width beside
* XIN2, so VREG must rise further before it wins. The step still follows
* the pair's overdrive, but 0.45 um units keep clear of the narrow-channel
* shift that halved the old 0.15 um step at slow.
XTR0 X2 VREF SR0 VSS sg13_lv_nmos w=0.45u l=0.5u ng=1       ; one unit, 4.5 % of XIN2, about 4.5 mV at tt
XTR1 X2 VREF SR1 VSS sg13_lv_nmos w=0.9u l=0.5u ng=2       ; two units
XTR2 X2 VREF SR2 VSS sg13_lv_nmos w=1.8u l=0.5u ng=4       ; four units
XTG0 X1 VREG SG0 VSS sg13_lv_nmos w=0.45u l=0.5u ng=1       ; mirror of XTR0
XTG1 X1 VREG SG1 VSS sg13_lv_nmos w=0.9u l=0.5u ng=2         ; mirror of XTR1
XTG2 X1 VREG SG2 VSS sg13_lv_nmos w=1.8u l=0.5u ng=4         ; mirror of XTR2

* trim switches
* The bit switch and the sign switch are in series, so no decode gates are
* needed. A disabled unit leaves its source floating.
XSR0 SR0 TRIM0 NREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; narrowest whose contacts and gate via clear each other
XSR1 SR1 TRIM1 NREF VSS sg13_lv_nmos w=0.9u l=0.13u ng=1    ; scaled with the bit
XSR2 SR2 TRIM2 NREF VSS sg13_lv_nmos w=1.8u l=0.13u ng=1     ; scaled with the bit
XSREF NREF TRIMB3 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; carries up to seven units
XSG0 SG0 TRIM0 NREG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; mirror of XSR0
XSG1 SG1 TRIM1 NREG VSS sg13_lv_nmos w=0.9u l=0.13u ng=1     ; mirror of XSR1
XSG2 SG2 TRIM2 NREG VSS sg13_lv_nmos w=1.8u l=0.13u ng=1     ; mirror of XSR2
XSREG NREG TRIM3 TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; mirror of XSREF

* sign inverter
XSP TRIMB3 TRIM3 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1   ; static, minimum
XSN TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; static, narrowest drawn without spacing errors

* output buffers
* The latch outputs see only inverter gates, whose load does not depend on
* the state that the previous decision left, so no hysteresis reaches OUT1 and OUT2.
XB1P S1 OUT1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1         ; equal load on both sides, fanout about 2
XB1N S1 OUT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; half of XB1P
XB2P S2 OUT2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1          ; mirror of XB1P
XB2N S2 OUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; mirror of XB1N

* set-reset latch, Q = NOR(S1, QB) and QB = NOR(S2, Q)
XQPA QM S1 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1           ; strong pull-down, QB drives XUP
XQPB Q QB QM VIN sg13_lv_pmos w=2u l=0.13u ng=1              ; two in series, so twice the nMOS width
XQNA Q S1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; S1 and S2 pull the latch over quickly
XQNB Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; feedback only, minimum drive
XQBPA QBM S2 VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1         ; mirror of the Q gate
XQBPB QB Q QBM VIN sg13_lv_pmos w=2u l=0.13u ng=1            ; mirror of XQPB
XQBNA QB S2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; mirror of XQNA
XQBNB QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; mirror of XQNB

* output, UP = NOR(QB, S1)
* S1 pulls UP low directly, so the falling decision skips two latch stages.
* The dummy gate loads Q and S2 as UP's gate loads QB and S1.
XUPPA UPM QB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2         ; drives 10 fF of wire and the controller flip-flop
XUPPB UP S1 UPM VIN sg13_lv_pmos w=4u l=0.13u ng=2           ; two in series, four times the nMOS
XUPNA UP QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; a single device pulls UP low
XUPNB UP S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; falling UP straight from S1
XDUPA DUM Q VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2          ; mirror of XUPPA
XDUPB UPDUMMY S2 DUM VIN sg13_lv_pmos w=4u l=0.13u ng=2      ; mirror of XUPPB
XDUNA UPDUMMY Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; mirror of XUPNA
XDUNB UPDUMMY S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; mirror of XUPNB
.ends comp
