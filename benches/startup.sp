kurtau start-up testbench: supply ramp, then power-up with the sequencer timing
* ==============================================================================
* startup.sp : bias settling and amplitude after a supply ramp of {tramp}
* ==============================================================================
.include ../spice/kurtau_analog.spice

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
xdut  vdd 0 pd sel_mos sel_mim kick clamp cmp kurtau_analog
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2

.tran 5n {tramp + 30u} 0 10n

.control
save v(xdut.o2) v(pd) @m.xdut.xint1.xbias.msky130_fd_pr__nfet_01v8[id]
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(pd) v(xdut.o2) @m.xdut.xint1.xbias.msky130_fd_pr__nfet_01v8[id]
.endc
.end
