kurtau start-up testbench: supply ramp, then power-up with the sequencer timing
* ==============================================================================
* startup.sp : bias settling and amplitude after a supply ramp of {tramp}
* ==============================================================================

.param tramp = 1u
.param pdhold = 1

* ------------------------------------------------------------------------------
* Supply ramp and control lines
* ------------------------------------------------------------------------------
* The supply ramps with pd, kick and clamp high. pd falls at the end of the
* ramp, clamp 5 us later and kick 6 us later, as the sequencer does, each
* from a 50 Ohm source with a 1 ns edge into the module's kit buffers. With
* pdhold = 0, pd stays low through the ramp, to show that bias and vcm start
* without help.
vsup  sup   0 pwl(0 0 {tramp} {vdd})
rsup  sup   vdd 0.5
vpd   pd_s  0 pwl(0 0 {tramp} {vdd * pdhold} {tramp + 1n} 0)
rpd   pd_s  pd 50
vcl   cl_s  0 pwl(0 0 {tramp} {vdd} {tramp + 5u} {vdd} {tramp + 5.001u} 0)
rcl   cl_s  clamp 50
vkk   kk_s  0 pwl(0 0 {tramp} {vdd} {tramp + 6u} {vdd} {tramp + 6.001u} 0)
rkk   kk_s  kick 50
vsm   sm_s  0 pwl(0 0 {tramp} {vdd})
rsm   sm_s  sel_mos 50
vsi   si_s  0 0
rsi   si_s  sel_mim 50
xdut  vdd 0 pd sel_mos sel_mim kick clamp cmp kurtau_probed
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Module with a probe on the first integrator's bias
* ------------------------------------------------------------------------------
* The OTA is drawn and extracted flat, so its bias diode has no name to probe.
* This copy of the module netlist (spice/kurtau_analog.spice) carries a 0 V
* source between the bias cell's ibias_int1 and the first integrator's ibias
* instead, whose current is the bias current that the OTA mirrors.
.subckt kurtau_probed vdd vss pd sel_mos sel_mim kick clamp cmp
xbpd  pd       vss vss vdd vdd pd_a       sky130_fd_sc_hd__buf_2
xbsm  sel_mos  vss vss vdd vdd sel_mos_a  sky130_fd_sc_hd__buf_2
xbsi  sel_mim  vss vss vdd vdd sel_mim_a  sky130_fd_sc_hd__buf_2
xbkk  kick     vss vss vdd vdd kick_a     sky130_fd_sc_hd__buf_2
xbcl  clamp    vss vss vdd vdd clamp_a    sky130_fd_sc_hd__buf_2
xbcm  cmp_a    vss vss vdd vdd cmp        sky130_fd_sc_hd__buf_2
xbias vdd vss pd_a ib_int1 ib_int2 ib_inv ib_buf ib_cmp ib_lim kurtau_bias
xvcm  vdd vss pd_a vcm kurtau_vcm
vib   ib_int1 ib_probe 0
xint1 vdd vss pd_a ib_probe vcm vg1 o1 kurtau_ota
xint2 vdd vss pd_a ib_int2 vcm vg2  o2   kurtau_ota
xinv  vdd vss pd_a ib_inv  vcm vg3  o3   kurtau_ota
xpark vdd vss pd_a ib_buf  vcm park park kurtau_ota
xcore vdd vss vcm park sel_mos_a sel_mim_a pd_a kick_a clamp_a ib_lim
+ vg1 o1 vg2 o2 vg3 o3 o3 o1 o2 mid1 mid2 kurtau_core
xcmp  vdd vss pd_a ib_cmp o2 o3 cmp_a kurtau_cmp
.ends kurtau_probed

* The current through a 0 V source is not a state of the integration, and the
* trapezoidal rule lets it ring from step to step by a quarter while every
* node stays flat, so the run integrates by the gear method.
.option method=gear
.tran 5n {tramp + 30u} 0 10n

.control
save v(xdut.o2) v(pd) i(v.xdut.vib)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(pd) v(xdut.o2) i(v.xdut.vib)
.endc
.end
