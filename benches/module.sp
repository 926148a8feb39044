kurtau module testbench: START to VALID with the sequencer in co-simulation
* ==============================================================================
* module.sp : whole module at one corner, figures from kurtau.post module
* ==============================================================================
.include ../spice/kurtau_analog.spice
.include kurtau_seq_cosim.spice

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------
* START and the reset come from 50 Ohm sources with 1 ns edges. The 32 MHz
* clock reaches only the logic, which runs event-driven, so it is an
* event-driven clock too. An analog clock with real edges would need some
* 60,000 extra time points in the 72 us run and take ten times as long.
vsup  sup   0 {vdd}
rsup  sup   vdd 0.5
cdec  vdd   0 100p
vclk  clk_c 0 1
aclk  clk_c clk clock32
.model clock32 d_osc(cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5
+ init_phase=0 rise_delay=0.1n fall_delay=0.1n)
vrst  rst_s 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst  rst_s rst_n 50
vst   st_s  0 pwl(0 0 0.5u 0 0.501u {vdd})
rst   st_s  start 50
vtst  tst_s 0 0
rtst  tst_s test 50
vsh   sh_s  0 0
rsh   sh_s  shift 50

* ------------------------------------------------------------------------------
* Module
* ------------------------------------------------------------------------------
xlogic vdd 0 clk rst_n start test shift cmp pd sel_mos sel_mim kick clamp
+ valid error overflow sdo cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 kurtau_logic
xdut vdd 0 pd sel_mos sel_mim kick clamp cmp kurtau_analog

* ------------------------------------------------------------------------------
* Reference capacitors for the ac capacitances
* ------------------------------------------------------------------------------
* A separate MOS reference and replica, biased as in the core. With mismatch
* they are other draws than the core's own, and the MOS reference's gate area
* keeps its own spread below 0.02%.
* A 10 mV sine at 500 kHz on the output plate, and the current into the held
* plate, give each ac capacitance from its quadrature part (kurtau.post).
vam  am 0 dc 0 sin({0.556*vdd} 10m 500k)
vbm  bm 0 dc {0.556*vdd}
vcl  cl 0 0
xrefm am bm midm 0 cl kurtau_cmos
var  ar 0 dc 0 sin({0.556*vdd} 10m 500k)
vbr  br 0 dc {0.556*vdd}
xrefr br ar 0 kurtau_cmim

* ------------------------------------------------------------------------------
* Front-end bank for C_bank(M)
* ------------------------------------------------------------------------------
* A separate kurtau_bank on its own supply, with the same 10 mV sine on bot
* and top held at the common mode. It holds code 0 for the first 9 us and then
* each bit alone for 9 us, and kurtau.post superposes the eight capacitances
* at the run's own code. An ac analysis after the transient would restart the
* co-simulated sequencer, which cannot run twice.
* Every bit is on at the operating point and turns off at 20 ns. An off
* bit's plate then keeps the common mode, where leakage through its switch
* holds it on the chip; solved as a floating node it could settle anywhere
* within the solver's current tolerance.
vkt  kt  0 dc {0.556*vdd}
vkb  kb  0 dc 0 sin({0.556*vdd} 10m 500k)
vkd  kd  0 {vdd}
vk0  k0s 0 pwl(0 {vdd} 10n {vdd} 20n 0 9u 0 9.01u {vdd} 18u {vdd} 18.01u 0)
vk1  k1s 0 pwl(0 {vdd} 10n {vdd} 20n 0 18u 0 18.01u {vdd} 27u {vdd} 27.01u 0)
vk2  k2s 0 pwl(0 {vdd} 10n {vdd} 20n 0 27u 0 27.01u {vdd} 36u {vdd} 36.01u 0)
vk3  k3s 0 pwl(0 {vdd} 10n {vdd} 20n 0 36u 0 36.01u {vdd} 45u {vdd} 45.01u 0)
vk4  k4s 0 pwl(0 {vdd} 10n {vdd} 20n 0 45u 0 45.01u {vdd} 54u {vdd} 54.01u 0)
vk5  k5s 0 pwl(0 {vdd} 10n {vdd} 20n 0 54u 0 54.01u {vdd} 63u {vdd} 63.01u 0)
vk6  k6s 0 pwl(0 {vdd} 10n {vdd} 20n 0 63u 0 63.01u {vdd} 72u {vdd} 72.01u 0)
rk0  k0s k0 50
rk1  k1s k1 50
rk2  k2s k2 50
rk3  k3s k3 50
rk4  k4s k4 50
rk5  k5s k5 50
rk6  k6s k6 50
xbank kt kb k0 k1 k2 k3 k4 k5 k6 kd 0 kurtau_bank

* ------------------------------------------------------------------------------
* Front-end resistor bank for R_rbank(code)
* ------------------------------------------------------------------------------
* A separate kurtau_rbank on the MIM bank's code lines and supply, with 10 mV
* across it at the common mode. kurtau.post takes its DC conductance over the
* same windows as the bank's and superposes it at the run's own resistor code.
* A DC analysis after the transient would restart the sequencer, as an ac one
* does.
vra  ra  0 dc {0.556*vdd + 0.01}
vrb  rb  0 dc {0.556*vdd}
xrbank ra rb k0 k1 k2 k3 k4 k5 k6 kd 0 kurtau_rbank

* ------------------------------------------------------------------------------
* Ring resistor for R/R_nom
* ------------------------------------------------------------------------------
* Nine of the ring's units in series, as each ring resistor, with 10 mV across
* at the common mode, so that gamma can be set against the resistance that it
* stands for.
vga  ga  0 dc {0.556*vdd + 0.01}
vgb  gb  0 dc {0.556*vdd}
xg1  ga  g1  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg2  g1  g2  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg3  g2  g3  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg4  g3  g4  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg5  g4  g5  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg6  g5  g6  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg7  g6  g7  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg8  g7  g8  0 sky130_fd_pr__res_high_po w=1.41 l=43.45
xg9  g8  gb  0 sky130_fd_pr__res_high_po w=1.41 l=43.45

.control
save v(start) v(valid) v(cmp) v(sel_mim) v(xdut.o1) v(xdut.o2) v(xdut.vcm)
+ v(xdut.mid1) i(vsup) i(vbm) i(vbr) i(vkt) i(vrb) i(vgb) v(ra) v(rb) v(xrbank.p6_0)
+ v(cm0) v(cm1) v(cm2) v(cm3) v(cm4) v(cm5) v(cm6) v(cm7) v(cm8) v(cm9)
+ v(cn0) v(cn1) v(cn2) v(cn3) v(cn4) v(cn5) v(cn6) v(cn7) v(cn8) v(cn9)
tran 2n 72u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata module.dat v(start) v(valid) v(cmp) v(sel_mim) v(xdut.o1) v(xdut.o2)
+ v(xdut.vcm) v(xdut.mid1) i(vsup) i(vbm) i(vbr) i(vkt) i(vrb) i(vgb) v(ra) v(rb) v(xrbank.p6_0)
+ v(cm0) v(cm1) v(cm2) v(cm3) v(cm4) v(cm5) v(cm6) v(cm7) v(cm8) v(cm9)
+ v(cn0) v(cn1) v(cn2) v(cn3) v(cn4) v(cn5) v(cn6) v(cn7) v(cn8) v(cn9)
.endc
.end
