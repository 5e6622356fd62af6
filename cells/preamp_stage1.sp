* stage 1 of the auto-zeroed preamplifier

* G is the inverter input and X the summing node. They are one node in the
* parent and are kept apart here so that a testbench can break the loop.
* The nMOS side is starved by a tail whose gate sits at VREF, which sets the
* current against supply and temperature without a bias branch. The pMOS then
* carries the whole gain, and the nMOS input device acts as a cascode of the
* tail.
.subckt preamp_stage1 VIN VSS VREF VREG SW SWB SWA SWAB X G VAP

* inverter
XP1 VAP G VIN VIN sg13_lv_pmos w=3u l=0.5u $ moderate inversion at about 5 uA, so VAP rests well below VIN and can still rise for an undershoot
XN1 VAP G T VSS sg13_lv_nmos w=2u l=1u $ weak inversion, cascodes the tail
XN2 T VREF VSS VSS sg13_lv_nmos w=0.6u l=9.5u $ tail of 3.6 to 5.4 uA over the corners with its gate at VREF, for a reset time constant near 10 ns

* reset switch
XN3 X SW VAP VSS sg13_lv_nmos w=1u l=0.13u $ weak near 0.7 V at slow, the pMOS does most of the work
XP3 X SWB VAP VIN sg13_lv_pmos w=2u l=0.13u $ keeps its pole well above the reset loop's crossover at slow

* input switches
XN4 A SWA VREF VSS sg13_lv_nmos w=0.5u l=0.13u $ helper only, an nMOS cannot pass 1 V at VIN 1.14 V, and 0.5 um is the narrowest the generator draws cleanly
XP4 A SWAB VREF VIN sg13_lv_pmos w=1u l=0.13u $ a few kohm against Cin
XN5 A SWAB VREG VSS sg13_lv_nmos w=0.5u l=0.13u $ helper only, matched to XN4
XP5 A SWA VREG VIN sg13_lv_pmos w=1u l=0.13u $ a few kohm against Cin

* gain setting capacitors
* Cin and Cf are made of one 6.8 um unit, seven for Cin and one for Cf, so the
* ratio holds against the MIM's spread.
XCIN1 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN2 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN3 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN4 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN5 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN6 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCIN7 X A cap_cmim w=6.8u l=6.8u $ Cin unit
XCF X VAP cap_cmim w=6.8u l=6.8u $ one unit, about 70 fF, with device overlap and finite loop gain G is about 6
.ends preamp_stage1
