* dldo: adaptive-clock digital LDO, top level

.subckt dldo VIN VSS VREF VREG RST_N CLK_EXT CLK_SEL TRIM0 TRIM1 TRIM2 TRIM3

xpreamp VIN VSS VREF VREG AZ RST_N VAP VAN SW preamp
xvco VIN VSS VAP VAN SW PARKP PARKN CLK_EXT CLK_SEL CLK vco
xcomp VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP comp
xpstage VIN VSS VREG CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 pstage
xctrl VIN VSS CLK RST_N UP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 AZ PARKP PARKN dldo_ctrl

* Estimated wire loads on the nets that no drawn cell holds yet
* The clock, code and control nets run about 100 to 300 um to the controller
* and the array.
cwclk CLK VSS 25f
cwup UP VSS 15f
cwaz AZ VSS 15f
cwparkp PARKP VSS 15f
cwparkn PARKN VSS 15f
cwref VREF VSS 20f
cwcode0 CODE0 VSS 30f
cwcode1 CODE1 VSS 30f
cwcode2 CODE2 VSS 30f
cwcode3 CODE3 VSS 30f
cwcode4 CODE4 VSS 30f
cwcode5 CODE5 VSS 30f
cwcode6 CODE6 VSS 30f
cwcode7 CODE7 VSS 30f

.ends dldo
