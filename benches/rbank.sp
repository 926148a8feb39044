kurtau resistor bank testbench: DC conductance of the bank at every code
* ==============================================================================
* rbank.sp : bank conductance at codes 0 to 127, figures from kurtau.rbank
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* a and b sit at the ring's common mode, as in the front end, with 10 mV
* across the bank. The current into the source that holds b gives the
* conductance.
.csparam vlogic = {vdd}
vsup  vdd  0 {vdd}
va    a    0 dc {0.556*vdd + 0.01}
vb    b    0 dc {0.556*vdd}

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------
* Kit buffers as in the module netlist, each fed from a 50 Ohm source that the
* control loop sets to the code's bit.
vc0   c0   0 0
rc0   c0   a0 50
xb0   a0   0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vc1   c1   0 0
rc1   c1   a1 50
xb1   a1   0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vc2   c2   0 0
rc2   c2   a2 50
xb2   a2   0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vc3   c3   0 0
rc3   c3   a3 50
xb3   a3   0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vc4   c4   0 0
rc4   c4   a4 50
xb4   a4   0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
vc5   c5   0 0
rc5   c5   a5 50
xb5   a5   0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
vc6   c6   0 0
rc6   c6   a6 50
xb6   a6   0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------
xdut  a    b    b0 b1 b2 b3 b4 b5 b6 vdd 0 kurtau_rbank

* ------------------------------------------------------------------------------
* Every code
* ------------------------------------------------------------------------------
* One operating point a code. The switch's share of a leg is read at code 127
* from the end nodes of bit 0's and bit 6's first legs, labelled in the layout.
* The tables start at -1, an impossible value, and each entry is assigned
* straight from its analysis, so a failed analysis leaves -1 behind and the
* post refuses the file.
.control
let codes = vector(128)
let g_us = vector(128) * 0 - 1
let share0 = vector(128) * 0 - 1
let share6 = vector(128) * 0 - 1
let level0 = vector(128) * 0 - 1
let level1 = vector(128) * 0 - 1
let level2 = vector(128) * 0 - 1
let level3 = vector(128) * 0 - 1
let level4 = vector(128) * 0 - 1
let level5 = vector(128) * 0 - 1
let level6 = vector(128) * 0 - 1

let code = 0
while code < 128
  alter vc0 dc = vlogic * (floor(code / 1) - 2 * floor(code / 2))
  alter vc1 dc = vlogic * (floor(code / 2) - 2 * floor(code / 4))
  alter vc2 dc = vlogic * (floor(code / 4) - 2 * floor(code / 8))
  alter vc3 dc = vlogic * (floor(code / 8) - 2 * floor(code / 16))
  alter vc4 dc = vlogic * (floor(code / 16) - 2 * floor(code / 32))
  alter vc5 dc = vlogic * (floor(code / 32) - 2 * floor(code / 64))
  alter vc6 dc = vlogic * (floor(code / 64) - 2 * floor(code / 128))

  op
  let g_us[code] = 1e6 * i(vb) / (v(a) - v(b))
  let share0[code] = 100 * (v(xdut.p0_0) - v(b)) / (v(a) - v(b))
  let share6[code] = 100 * (v(xdut.p6_0) - v(b)) / (v(a) - v(b))
  let level0[code] = v(b0)
  let level1[code] = v(b1)
  let level2[code] = v(b2)
  let level3[code] = v(b3)
  let level4[code] = v(b4)
  let level5[code] = v(b5)
  let level6[code] = v(b6)
  destroy

  let code = code + 1
end

* Table in a plot of its own, with the code as its scale
setplot new
let code = codes
let g = g_us
let share0_pct = share0
let share6_pct = share6
let b0 = level0
let b1 = level1
let b2 = level2
let b3 = level3
let b4 = level4
let b5 = level5
let b6 = level6
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rbank.dat g share0_pct share6_pct b0 b1 b2 b3 b4 b5 b6
.endc
.end
