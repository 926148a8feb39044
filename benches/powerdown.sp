kurtau power-down testbench: analog module held in power-down
* ==============================================================================
* powerdown.sp : supply current of the powered-down analog module
* ==============================================================================
.include ../spice/kurtau_analog.spice

* ------------------------------------------------------------------------------
* Supply and control lines
* ------------------------------------------------------------------------------
* The lines sit where the sequencer leaves them after a measurement: pd, kick
* and clamp high, MOS path selected.
vsup  sup  0 {vdd}
rsup  sup  vdd 0.5
vhi   hi_s 0 {vdd}
rhi   hi_s hi 50
vlo   lo_s 0 0
rlo   lo_s lo 50
xdut  vdd 0 hi hi lo hi hi cmp kurtau_analog
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2

.control
save i(vsup)
tran 10n 20u
meas tran idd_avg avg i(vsup) from=10u to=20u
let idd_pd_ua = -1e6 * idd_avg
print idd_pd_ua
.endc
.end
