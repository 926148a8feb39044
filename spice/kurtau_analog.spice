* ==============================================================================
* kurtau_analog.spice : kurtau analog module with its digital line buffers
* ==============================================================================
* Every line from the sequencer is rebuffered by a kit cell next to the analog
* block, so no bridge or logic model drives an analog node.

.subckt kurtau_analog vdd vss pd sel_mos sel_mim kick clamp cmp

* ------------------------------------------------------------------------------
* Digital line buffers
* ------------------------------------------------------------------------------
xbpd  pd       vss vss vdd vdd pd_a       sky130_fd_sc_hd__buf_2
xbsm  sel_mos  vss vss vdd vdd sel_mos_a  sky130_fd_sc_hd__buf_2
xbsi  sel_mim  vss vss vdd vdd sel_mim_a  sky130_fd_sc_hd__buf_2
xbkk  kick     vss vss vdd vdd kick_a     sky130_fd_sc_hd__buf_2
xbcl  clamp    vss vss vdd vdd clamp_a    sky130_fd_sc_hd__buf_2
xbcm  cmp_a    vss vss vdd vdd cmp        sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias and common mode
* ------------------------------------------------------------------------------
xbias vdd vss pd_a ib_int1 ib_int2 ib_inv ib_buf ib_cmp ib_lim kurtau_bias
xvcm  vdd vss pd_a vcm kurtau_vcm

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------
xint1 vdd vss pd_a ib_int1 vcm vg1  o1   kurtau_ota
xint2 vdd vss pd_a ib_int2 vcm vg2  o2   kurtau_ota
xinv  vdd vss pd_a ib_inv  vcm vg3  o3   kurtau_ota
xpark vdd vss pd_a ib_buf  vcm park park kurtau_ota

* ------------------------------------------------------------------------------
* Core and comparator
* ------------------------------------------------------------------------------
xcore vdd vss vcm park sel_mos_a sel_mim_a pd_a kick_a clamp_a ib_lim
+ vg1 o1 vg2 o2 vg3 o3 o3 o1 o2 mid1 mid2 kurtau_core
xcmp  vdd vss pd_a ib_cmp o2 o3 cmp_a kurtau_cmp
.ends kurtau_analog
