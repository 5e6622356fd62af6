* binary-weighted pMOS power stage with per-bit drivers
.subckt pstage VIN VSS VREG CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7

* pMOS array
* 1.1 um fingers give I_u of about 98 uA at tt and keep 255 I_u above 13 mA at slow.
* Every bit repeats the same finger, so the weights are binary by construction.
XP0 VREG G0 VIN VIN sg13_lv_pmos w=1.1u l=0.13u ng=1        ; LSB, one finger
XP1 VREG G1 VIN VIN sg13_lv_pmos w=2.2u l=0.13u ng=2        ; 2 fingers
XP2 VREG G2 VIN VIN sg13_lv_pmos w=4.4u l=0.13u ng=4        ; 4 fingers
XP3 VREG G3 VIN VIN sg13_lv_pmos w=8.8u l=0.13u ng=8        ; 8 fingers
XP4 VREG G4 VIN VIN sg13_lv_pmos w=17.6u l=0.13u ng=16      ; 16 fingers
XP5 VREG G5 VIN VIN sg13_lv_pmos w=35.2u l=0.13u ng=32      ; 32 fingers
XP6 VREG G6 VIN VIN sg13_lv_pmos w=70.4u l=0.13u ng=64      ; 64 fingers
XP7 VREG G7 VIN VIN sg13_lv_pmos w=140.8u l=0.13u ng=128    ; MSB, 128 fingers

* Bleeder
* At code 0 the array still leaks into VREG (4 nA at tt, 0.54 uA at fast), and
* with no load nothing else draws it off, so VREG would drift up towards VIN.
XBLEED VREG VREG VSS VSS sg13_lv_nmos w=0.3u l=20u            ; about 1.6 uA at every corner, three times the leakage at fast

* Drivers, three inversions per bit
* Bits 5 to 7 are tapered to their load. The small bits cannot be tapered
* below minimum width, so their chains use a longer channel instead, which
* brings every bit to about 180 ps at tt and keeps the skew small at a carry.
XD0A CODE0 A0 VIN VSS pstage_inv wn=0.3u wp=0.85u l=0.27u   ; minimum, long L for delay
XD0B A0 B0 VIN VSS pstage_inv wn=0.32u wp=0.76u l=0.27u
XD0C B0 G0 VIN VSS pstage_inv wn=0.3u wp=0.85u l=0.27u

XD1A CODE1 A1 VIN VSS pstage_inv wn=0.3u wp=0.86u l=0.25u   ; minimum, long L for delay
XD1B A1 B1 VIN VSS pstage_inv wn=0.32u wp=0.75u l=0.25u
XD1C B1 G1 VIN VSS pstage_inv wn=0.3u wp=0.86u l=0.25u

XD2A CODE2 A2 VIN VSS pstage_inv wn=0.3u wp=0.87u l=0.22u   ; minimum, long L for delay
XD2B A2 B2 VIN VSS pstage_inv wn=0.33u wp=0.73u l=0.22u
XD2C B2 G2 VIN VSS pstage_inv wn=0.3u wp=0.87u l=0.22u

XD3A CODE3 A3 VIN VSS pstage_inv wn=0.3u wp=0.84u l=0.19u   ; minimum, long L for delay
XD3B A3 B3 VIN VSS pstage_inv wn=0.31u wp=0.76u l=0.19u
XD3C B3 G3 VIN VSS pstage_inv wn=0.57u wp=1.67u l=0.19u     ; twice minimum for 8.8 um load

XD4A CODE4 A4 VIN VSS pstage_inv wn=0.3u wp=0.83u l=0.16u   ; minimum input
XD4B A4 B4 VIN VSS pstage_inv wn=0.62u wp=1.55u l=0.16u     ; fanout about 2
XD4C B4 G4 VIN VSS pstage_inv wn=1.16u wp=3.31u l=0.16u     ; fanout about 2

XD5A CODE5 A5 VIN VSS pstage_inv wn=0.3u wp=0.81u l=0.14u   ; minimum input
XD5B A5 B5 VIN VSS pstage_inv wn=0.74u wp=1.94u l=0.14u     ; fanout about 2.4
XD5C B5 G5 VIN VSS pstage_inv wn=1.78u wp=4.84u l=0.14u     ; fanout about 2.4

XD6A CODE6 A6 VIN VSS pstage_inv wn=0.59u wp=1.62u l=0.14u  ; twice minimum input
XD6B A6 B6 VIN VSS pstage_inv wn=1.48u wp=3.88u l=0.14u     ; fanout about 2.4
XD6C B6 G6 VIN VSS pstage_inv wn=3.57u wp=9.69u l=0.14u     ; fanout about 2.4

XD7A CODE7 A7 VIN VSS pstage_inv wn=1.1u wp=3.48u l=0.13u   ; 4.6 um input, about 7 fF on CODE7
XD7B A7 B7 VIN VSS pstage_inv wn=3.56u wp=8.03u l=0.13u     ; fanout about 2.5
XD7C B7 G7 VIN VSS pstage_inv wn=8.22u wp=25.87u l=0.13u    ; fanout about 3, wide pMOS for the turn-off edge
.ends pstage

.subckt pstage_inv IN OUT VIN VSS wn=0.3u wp=0.8u l=0.13u
XP OUT IN VIN VIN sg13_lv_pmos w=wp l=l ng=1   ; sized by the instance
XN OUT IN VSS VSS sg13_lv_nmos w=wn l=l ng=1   ; sized by the instance
.ends pstage_inv
