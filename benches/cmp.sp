kurtau comparator testbench: delay on the oscillator's 500 kHz sine
* ==============================================================================
* cmp.sp : comparator delay from input crossing to buffered output
* ==============================================================================

vsup  vdd  0 {vdd}
.csparam half = {vdd/2}
vcm   vcm  0 {0.556*vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The bias cell's 5 uA mirror is taken as an ideal source. Its output
* resistance (several MOhm) is far above that of the diode xbias, which the
* current meets at ibias, so it is left out.
iib   vdd  ibias 5u

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* o2 and o3 in antiphase about vcm, 150 mV each, from the OTAs' outputs
* through 1 kOhm
bsp   sp   0 v = v(vcm) + 0.15 * sin(2 * pi * 500e3 * time)
bsn   sn   0 v = v(vcm) - 0.15 * sin(2 * pi * 500e3 * time)
rsp   sp   inp 1k
rsn   sn   inn 1k

* ------------------------------------------------------------------------------
* Comparator and its buffer
* ------------------------------------------------------------------------------
xdut  vdd  0 0 ibias inp inn cmp kurtau_cmp
xbuf  cmp  0 0 vdd vdd out sky130_fd_sc_hd__buf_2

* Differential input, read only by the measures
bdiff diff 0 v = v(inp) - v(inn)

* ------------------------------------------------------------------------------
* Delay
* ------------------------------------------------------------------------------
* The second period is measured, after the bias and the latch have settled.
* The input crossings fall at 2 and 3 us. Hysteresis holds the output until
* the difference passes the window, and that wait is part of the delay.
.control
tran 0.2n 4u 0 0.2n
meas tran rise_s trig v(diff) val=0 td=1.5u rise=1 targ v(out) val=$&half td=1.5u rise=1
meas tran fall_s trig v(diff) val=0 td=2.5u fall=1 targ v(out) val=$&half td=2.5u fall=1
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns delay_fall_ns delay_ns
.endc
.end
