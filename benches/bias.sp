kurtau bias testbench: output currents after the release of power-down
* ==============================================================================
* bias.sp : bias currents and settling after pd falls
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and power-down line
* ------------------------------------------------------------------------------
* pd comes through a kit buffer from a 50 Ohm source, as in the module, and
* falls at 2 us.
.param trelease = 2u
vsup  sup  0 {vdd}
rsup  sup  vdd 0.5
vpd   pd_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rpd   pd_s pd_in 50
xbpd  pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
xdut  vdd 0 pd int1 int2 inv buf cmp lim kurtau_bias

* ------------------------------------------------------------------------------
* Receivers
* ------------------------------------------------------------------------------
* Each output sees its receiver's diode, the gates of the mirrors that the
* diode drives (drains held at vdd) and the receiver's power-down clamp. The
* 0 V sources read the currents.
vm1   int1 d1 0
xd1   d1 d1 0 0    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xg1   vdd d1 0 0   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=34
xc1   d1 pd 0 0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

vm2   int2 d2 0
xd2   d2 d2 0 0    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xg2   vdd d2 0 0   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=34
xc2   d2 pd 0 0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

vm3   inv d3 0
xd3   d3 d3 0 0    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xg3   vdd d3 0 0   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=34
xc3   d3 pd 0 0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

vm4   buf d4 0
xd4   d4 d4 0 0    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2
xg4   vdd d4 0 0   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=34
xc4   d4 pd 0 0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

vm5   cmp d5 0
xd5   d5 d5 0 0    sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg5   vdd d5 0 0   sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4
xc5   d5 pd 0 0    sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

vm6   lim d6 0
xd6   d6 d6 0 0    sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 as=2.9 ad=2.32 ps=22.9 pd=18.32
xg6   vdd d6 0 0   sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc6   d6 pd 0 0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Release and settling
* ------------------------------------------------------------------------------
* The settled current is the mean over 15 to 20 us. The settling time runs from
* the release to the last time step (10 ns at most) at which the integrator
* current lies outside 5% of it.
* Gear integration, because the trapezoidal rule rings in the current of a
* source that feeds a gate node, by a quarter from step to step.
.option method=gear

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6)
tran 10n 20u 0 10n
meas tran i1 avg i(vm1) from=15u to=20u
meas tran i2 avg i(vm2) from=15u to=20u
meas tran i3 avg i(vm3) from=15u to=20u
meas tran i4 avg i(vm4) from=15u to=20u
meas tran i5 avg i(vm5) from=15u to=20u
meas tran i6 avg i(vm6) from=15u to=20u
let int1_ua = 1e6 * i1
let int2_ua = 1e6 * i2
let inv_ua  = 1e6 * i3
let buf_ua  = 1e6 * i4
let cmp_ua  = 1e6 * i5
let lim_ua  = 1e6 * i6

let current = i(vm1)
let outside = abs(current - i1) gt 0.05 * abs(i1)
let last = -1
let k = 0
while k < length(time)
  if outside[k] > 0
    let last = time[k]
  end
  let k = k + 1
end
let settle_us = 1e6 * (last - 2u)
print int1_ua int2_ua inv_ua buf_ua cmp_ua lim_ua settle_us
.endc
.end
