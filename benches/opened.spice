* ==============================================================================
* opened.spice : analog module with its ring opened, for loop and gain tests
* ==============================================================================
* One copy of the analog module for each loop. An output port pair (dN, oN)
* is the OTA's output and the core's node, joined by each instance or split by
* a probe. The ring is opened at one resistor by tying its input end to vcm.
* 1 MOhm across each integrating capacitor sets the operating point of the
* opened ring and loads nothing at the loops' crossover (a few MHz and up).
* The pairs (nN, gN) are an OTA's inverting input and the core's virtual
* ground, joined for a loop test and split for an open-loop gain.
.subckt opened vdd sel_mos sel_mim d1 o1 d2 o2 d3 o3 dp park in1 in2 in3 vcm
+ n1 g1 n2 g2 n3 g3
xbias vdd 0 0 ib1 ib2 ib3 ib4 ibc ibl kurtau_bias
xvcm  vdd 0 0 vcm kurtau_vcm
xint1 vdd 0 0 ib1 vcm n1   d1 kurtau_ota
xint2 vdd 0 0 ib2 vcm n2   d2 kurtau_ota
xinv  vdd 0 0 ib3 vcm n3   d3 kurtau_ota
xpark vdd 0 0 ib4 vcm park dp kurtau_ota
xcore vdd 0 vcm park sel_mos sel_mim 0 0 0 ibl g1 o1 g2 o2 g3 o3 in1 in2 in3 mid1 mid2 kurtau_core
xcmp  vdd 0 0 ibc o2 o3 cmp kurtau_cmp
xcmpl cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2
rdc1  o1 g1 1meg
rdc2  o2 g2 1meg
.ends opened
