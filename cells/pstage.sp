* binary-weighted pMOS power stage with per-bit drivers
.subckt pstage VIN VSS VREF VREG CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7

* pMOS array
* A unit is a 2.2 um switch behind a 6.6 um series device whose gate VB the
* servo below sets. Both sit in triode at 0.14 to 0.32 V of dropout, and VB
* trims the unit to about 65 uA at every corner, where a bare switch spreads
* 3.3 times from slow to fast. At slow the series device is nearly fully on
* (VB about 0.3 V), which keeps 255 units above 13 mA there.
XB0 S0 VB VIN VIN sg13_lv_pmos w=6.6u l=0.13u ng=6   ; series, LSB
XP0 VREG G0 S0 VIN sg13_lv_pmos w=2.2u l=0.13u ng=2   ; switch, LSB
XB1 S1 VB VIN VIN sg13_lv_pmos w=13.2u l=0.13u ng=12   ; series, 2 units
XP1 VREG G1 S1 VIN sg13_lv_pmos w=4.4u l=0.13u ng=4   ; switch, 2 units
XB2 S2 VB VIN VIN sg13_lv_pmos w=26.4u l=0.13u ng=24   ; series, 4 units
XP2 VREG G2 S2 VIN sg13_lv_pmos w=8.8u l=0.13u ng=8   ; switch, 4 units
XB3 S3 VB VIN VIN sg13_lv_pmos w=52.8u l=0.13u ng=48   ; series, 8 units
XP3 VREG G3 S3 VIN sg13_lv_pmos w=17.6u l=0.13u ng=16   ; switch, 8 units
XB4 S4 VB VIN VIN sg13_lv_pmos w=105.6u l=0.13u ng=96   ; series, 16 units
XP4 VREG G4 S4 VIN sg13_lv_pmos w=35.2u l=0.13u ng=32   ; switch, 16 units
XB5 S5 VB VIN VIN sg13_lv_pmos w=211.2u l=0.13u ng=192   ; series, 32 units
XP5 VREG G5 S5 VIN sg13_lv_pmos w=70.4u l=0.13u ng=64   ; switch, 32 units
XB6 S6 VB VIN VIN sg13_lv_pmos w=422.4u l=0.13u ng=384   ; series, 64 units
XP6 VREG G6 S6 VIN sg13_lv_pmos w=140.8u l=0.13u ng=128   ; switch, 64 units
XB7 S7 VB VIN VIN sg13_lv_pmos w=844.8u l=0.13u ng=768   ; series, MSB
XP7 VREG G7 S7 VIN sg13_lv_pmos w=281.6u l=0.13u ng=256   ; switch, MSB

* Drivers, three inversions per bit
* Bits 5 to 7 are tapered to their load. The small bits cannot be tapered
* below minimum width, so their chains use a longer channel instead, which
* brings every bit to about 180 ps at tt and keeps the skew small at a carry.
* Every width is twice that of a 1.1 um switch's driver, for the 2.2 um switch.
XD0A CODE0 A0 VIN VSS pstage_inv wn=0.6u wp=1.7u l=0.27u   ; small, long L for delay
XD0B A0 B0 VIN VSS pstage_inv wn=0.64u wp=1.52u l=0.27u
XD0C B0 G0 VIN VSS pstage_inv wn=0.6u wp=1.7u l=0.27u

XD1A CODE1 A1 VIN VSS pstage_inv wn=0.6u wp=1.72u l=0.25u   ; small, long L for delay
XD1B A1 B1 VIN VSS pstage_inv wn=0.64u wp=1.5u l=0.25u
XD1C B1 G1 VIN VSS pstage_inv wn=0.6u wp=1.72u l=0.25u

XD2A CODE2 A2 VIN VSS pstage_inv wn=0.6u wp=1.74u l=0.22u   ; small, long L for delay
XD2B A2 B2 VIN VSS pstage_inv wn=0.66u wp=1.46u l=0.22u
XD2C B2 G2 VIN VSS pstage_inv wn=0.6u wp=1.74u l=0.22u

XD3A CODE3 A3 VIN VSS pstage_inv wn=0.6u wp=1.68u l=0.19u   ; small, long L for delay
XD3B A3 B3 VIN VSS pstage_inv wn=0.62u wp=1.52u l=0.19u
XD3C B3 G3 VIN VSS pstage_inv wn=1.14u wp=3.34u l=0.19u     ; doubled for the 17.6 um switch

XD4A CODE4 A4 VIN VSS pstage_inv wn=0.6u wp=1.66u l=0.16u   ; small input
XD4B A4 B4 VIN VSS pstage_inv wn=1.24u wp=3.1u l=0.16u     ; fanout about 2
XD4C B4 G4 VIN VSS pstage_inv wn=2.32u wp=6.62u l=0.16u     ; fanout about 2

XD5A CODE5 A5 VIN VSS pstage_inv wn=0.6u wp=1.62u l=0.14u   ; small input
XD5B A5 B5 VIN VSS pstage_inv wn=1.48u wp=3.88u l=0.14u     ; fanout about 2.4
XD5C B5 G5 VIN VSS pstage_inv wn=3.56u wp=9.68u l=0.14u     ; fanout about 2.4

XD6A CODE6 A6 VIN VSS pstage_inv wn=1.18u wp=3.24u l=0.14u  ; four times minimum input
XD6B A6 B6 VIN VSS pstage_inv wn=2.96u wp=7.76u l=0.14u     ; fanout about 2.4
XD6C B6 G6 VIN VSS pstage_inv wn=7.14u wp=19.38u l=0.14u     ; fanout about 2.4

XD7A CODE7 A7 VIN VSS pstage_inv wn=3.3u wp=10.4u l=0.13u   ; 13.7 um input, about 20 fF on CODE7
XD7B A7 B7 VIN VSS pstage_inv wn=13u wp=20u l=0.13u     ; fanout about 2.5
XD7C B7 G7 VIN VSS pstage_inv wn=16.44u wp=68u l=0.13u    ; fanout about 3, wide pMOS for the turn-off edge

* Unit current servo
* The replica is one eighth of a unit. The OTA moves VB until the replica's
* drain sits at VREF, where the units' drains sit in regulation, so the
* replica carries VREF/R and each unit eight times that.
XRB RS VB VIN VIN sg13_lv_pmos w=0.83u l=0.13u     ; one eighth of a unit's series device
XRW RD VSS RS VIN sg13_lv_pmos w=0.28u l=0.13u     ; one eighth of a unit's switch, always on
XRR RD VSS VSS rppd w=0.5u l=246u                   ; about 123 kohm, 8.1 uA at VREF, rppd for its small spread and TC

* symmetrical OTA, VB rises when the replica carries too much
XT TAIL VREF VSS VSS sg13_lv_nmos w=0.15u l=16u      ; about 0.5 uA with its gate at VREF, no bias branch
XM1 D1 VREF TAIL VSS sg13_lv_nmos w=4u l=1u         ; weak inversion, low Vgs leaves the loads room at slow
XM2 D2 RD TAIL VSS sg13_lv_nmos w=4u l=1u           ; matches XM1
XL1 D1 D1 VIN VIN sg13_lv_pmos w=2u l=0.5u          ; diode load, low Vsg for headroom at 1.14 V
XL2 D2 D2 VIN VIN sg13_lv_pmos w=2u l=0.5u          ; matches XL1
XO2 VB D2 VIN VIN sg13_lv_pmos w=2u l=0.5u          ; sources into VB, 1:1
XO1 N1 D1 VIN VIN sg13_lv_pmos w=2u l=0.5u          ; matches XO2
XN1 N1 N1 VSS VSS sg13_lv_nmos w=0.5u l=2u          ; long for output resistance
XN2 VB N1 VSS VSS sg13_lv_nmos w=0.5u l=2u          ; sinks from VB, 1:1
XCB VB VSS cap_cmim w=20u l=20u                     ; about 0.6 pF beside 3 pF of series gates, holds VB through a carry
.ends pstage

.subckt pstage_inv IN OUT VIN VSS wn=0.3u wp=0.8u l=0.13u
XP OUT IN VIN VIN sg13_lv_pmos w=wp l=l ng=1   ; sized by the instance
XN OUT IN VSS VSS sg13_lv_nmos w=wn l=l ng=1   ; sized by the instance
.ends pstage_inv
