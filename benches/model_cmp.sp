kurtau model block: comparator delay at two input slopes
* ==============================================================================
* model_cmp.sp : comparator delay, nominal and half amplitude at 500 kHz
* ==============================================================================
.include ../spice/kurtau_analog.spice

vsup vdd 0 {vdd}
vcm  vcm 0 {0.556*vdd}

* ------------------------------------------------------------------------------
* Two comparators, each with its own bias cell and output buffer
* ------------------------------------------------------------------------------
* The inputs swing in antiphase about vcm, as o2 and o3 do, from 1 kOhm, at
* 150 mV and at 75 mV. The buffered output is the node that the sequencer
* samples.
.subckt driven vdd vcm amp inp inn out
xbias vdd 0 0 ib1 ib2 ib3 ib4 ibc ibl kurtau_bias
xcmp  vdd 0 0 ibc inp inn cmp kurtau_cmp
xbuf  cmp 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
bsp   sp 0 v = v(vcm) + v(amp) * sin(2 * pi * 500e3 * time)
bsn   sn 0 v = v(vcm) - v(amp) * sin(2 * pi * 500e3 * time)
rsp   sp inp 1k
rsn   sn inn 1k
.ends driven

vfull full 0 150m
vhalf half 0 75m
xfull vdd vcm full pf nf outf driven
xhalf vdd vcm half ph nh outh driven

.control
tran 1n 10u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_cmp.dat v(pf) v(nf) v(outf) v(ph) v(nh) v(outh)
.endc
.end
