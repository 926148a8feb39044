kurtau model block: output noise of the opened ring
* ==============================================================================
* model_noise.sp : output noise of the ring with the ring opened
* ==============================================================================
.include ../spice/kurtau_analog.spice
.include opened.spice

vsup vdd 0 dc {vdd} ac 1
vhi  hi  0 {vdd}
vlo  lo  0 0

* ------------------------------------------------------------------------------
* Opened ring, MOS path
* ------------------------------------------------------------------------------
* The ring is opened at the first integrator's input resistor, so every OTA,
* resistor and element makes its noise at a stable operating point. Near the
* oscillation o3 carries the noise of both integrators and the inverter, each
* referred to an integrator's output. ngspice has no periodic noise analysis,
* so the model takes the oscillator's jitter from this density as an estimate.
xn vdd hi lo o1 o1 o2 o2 o3 o3 pk pk vc o1 o2 vc g1 g1 g2 g2 g3 g3 opened

.control
noise v(o3, vc) vsup lin 41 200k 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_noise.dat onoise_spectrum
.endc
.end
