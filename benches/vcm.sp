kurtau common-mode testbench: vcm over vdd once pd falls
* ==============================================================================
* vcm.sp : divider ratio of kurtau_vcm after power-down is released
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and pd line
* ------------------------------------------------------------------------------
* The supply comes through 0.5 Ohm, as in the power-down testbench. pd is
* rebuffered by a kit cell as in the module, from a 50 Ohm source that falls
* at 1 us.
vsup  sup   0 {vdd}
rsup  sup   vdd 0.5
vpd   pd_s  0 pulse({vdd} 0 1u 2n 2n 1 2)
rpd   pd_s  pd_a 50
xbpd  pd_a  0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------------------
* vcm drives the non-inverting half of each OTA's input pair, eight lvt
* devices of 5/1 um, each half carrying half of its tail current. The core
* takes vcm through its port alone.
xdut  vdd   0 pd vcm kurtau_vcm

.subckt pairhalf vdd vcm tail
xin1  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin2  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin3  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin4  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin5  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin6  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin7  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xin8  vdd   vcm tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends pairhalf

* half tails: integrators, inverter, park buffer
xint1 vdd   vcm tail1 pairhalf
xint2 vdd   vcm tail2 pairhalf
xinv  vdd   vcm tail3 pairhalf
xpark vdd   vcm tail4 pairhalf
itail1 tail1 0 23u
itail2 tail2 0 23u
itail3 tail3 0 12u
itail4 tail4 0 5u

* ------------------------------------------------------------------------------
* Ratio
* ------------------------------------------------------------------------------
* Read 5 us after pd falls, where the sequencer releases the clamp.
.control
tran 5n 6u
meas tran vcm_end find v(vcm) at=6u
meas tran vdd_end find v(vdd) at=6u
let ratio = vcm_end / vdd_end
print ratio
.endc
.end
