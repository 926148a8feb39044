kurtau OTA testbench: open-loop gain-bandwidth and follower margin on 4 pF
* ==============================================================================
* ota.sp : OTA gain at 1 MHz and follower phase margin on its MIM load
* ==============================================================================
.include ../spice/kurtau_vcm.spice

* ------------------------------------------------------------------------------
* Supply, bias and common mode
* ------------------------------------------------------------------------------
* The OTA gets 10 uA into ibias, as the bias block gives an integrator, and
* inp sits on the common-mode divider that feeds it in the module.
vsup  vdd  0 {vdd}
vpd   pd   0 0
xvcm  vdd  0 pd vcm kurtau_vcm
iib   vdd  ibias 10u

* ------------------------------------------------------------------------------
* OTA under test
* ------------------------------------------------------------------------------
* 1 GOhm and 1 F close the loop at DC only, which holds inn at its operating
* point and puts the 1 V ac drive on inn across the whole sweep. The open-loop
* gain is then -v(out) / v(inn).
xdut  vdd  0 pd ibias vcm inn out kurtau_ota
rsv   out  inn 1g
csv   inn  drive 1
vdrv  drive vcm dc 0 ac 1

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* Four MIM units of 22.2 um, 4 pF at tt, which is what an integrator drives.
* A copy of the four on its own 1 V ac source reads the load at the corner.
xl1   out  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xl2   out  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xl3   out  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xl4   out  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcap  cap  0 dc 0 ac 1
xc1   cap  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2   cap  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3   cap  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4   cap  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Gain, crossing and margin
* ------------------------------------------------------------------------------
* gbw_mhz is the gain's magnitude at 1 MHz times 1 MHz. In a follower the loop
* gain is the open-loop gain itself, so the margin is 180 degrees plus its
* phase where it crosses unity. The figures start at -1 and are set only from
* the analysis, so a failed run cannot pass.
.control
let gbw_mhz = -1
let pm_follower_deg = -1
let cload_pf = -1
ac dec 50 1k 1g
let gain = -v(out) / v(inn)
let gain_mag = mag(gain)
let gain_deg = cph(gain) * 180 / pi
meas ac gain_1m find gain_mag at=1e6
meas ac f_unity when gain_mag=1 fall=1
meas ac phase_unity find gain_deg at=f_unity
let cap_pf = 1e12 * abs(imag(i(vcap))) / (2 * pi * frequency)
meas ac cload_1m find cap_pf at=1e6
let gbw_mhz = gain_1m
let pm_follower_deg = 180 + phase_unity
let cload_pf = cload_1m
let f_unity_mhz = f_unity / 1e6
print gbw_mhz pm_follower_deg f_unity_mhz cload_pf
.endc
.end
