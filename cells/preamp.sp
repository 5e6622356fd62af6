* auto-zeroed preamplifier

.subckt preamp VIN VSS VREF VREG AZ RSTB VAP VAN SW
XONESHOT VIN VSS AZ RSTB SW SWB SWA SWAB preamp_oneshot
XSTAGE1 VIN VSS VREF VREG SW SWB SWA SWAB X X VAP preamp_stage1
XSTAGE2 VIN VSS VREF VAP VAN preamp_stage2
.ends preamp
