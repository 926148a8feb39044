kurtau stability testbench: each OTA's own loop with the ring opened
* ==============================================================================
* stability.sp : loop gain of every OTA by Tian's method, figures from kurtau.post
* ==============================================================================
.include ../spice/kurtau_analog.spice

* ------------------------------------------------------------------------------
* Opened ring
* ------------------------------------------------------------------------------
.include opened.spice

vsup vdd 0 {vdd}
vhi  hi  0 {vdd}
vlo  lo  0 0

* ------------------------------------------------------------------------------
* Open-loop gain of the integrator OTAs
* ------------------------------------------------------------------------------
* The core's virtual ground is held at ac ground by 1 F, and the OTA's input
* sits 1 V (ac) above it, so the output drives its own load: the feedback
* capacitor, the parked element, the next resistor and their wiring. The 1 F
* goes to ground, because into vcm the element currents moved the OTA's other
* input and read the gain 4% high.
xo1m vdd hi lo q1m q1m o2h o2h o3h o3h pkh pkh vch q1m o2h vch n1h g1h g2h g2h g3h g3h opened
vq1m n1h g1h dc 0 ac 1
cq1m g1h 0 1
xo1c vdd lo hi q1c q1c o2i o2i o3i o3i pki pki vci q1c o2i vci n1i g1i g2i g2i g3i g3i opened
vq1c n1i g1i dc 0 ac 1
cq1c g1i 0 1
xo2m vdd hi lo o1j o1j q2m q2m o3j o3j pkj pkj o3j vcj q2m vcj g1j g1j n2j g2j g3j g3j opened
vq2m n2j g2j dc 0 ac 1
cq2m g2j 0 1
xo2c vdd lo hi o1k o1k q2c q2c o3k o3k pkk pkk o3k vck q2c vck g1k g1k n2k g2k g3k g3k opened
vq2c n2k g2k dc 0 ac 1
cq2c g2k 0 1

* ------------------------------------------------------------------------------
* Loops under test
* ------------------------------------------------------------------------------
* first integrator, MOS and MIM paths, ring opened at its own input resistor
xi1m vdd hi lo p1m o1m o2a o2a o3a o3a pka pka vca o1m o2a vca
+ g1a g1a g2a g2a g3a g3a opened
vi1m o1m p1m dc 0 ac 0
ii1m 0 p1m dc 0 ac 0
xi1c vdd lo hi p1c o1c o2b o2b o3b o3b pkb pkb vcb o1c o2b vcb
+ g1b g1b g2b g2b g3b g3b opened
vi1c o1c p1c dc 0 ac 0
ii1c 0 p1c dc 0 ac 0

* second integrator, both paths
xi2m vdd hi lo o1d o1d p2m o2m o3d o3d pkd pkd o3d vcd o2m vcd
+ g1d g1d g2d g2d g3d g3d opened
vi2m o2m p2m dc 0 ac 0
ii2m 0 p2m dc 0 ac 0
xi2c vdd lo hi o1e o1e p2c o2c o3e o3e pke pke o3e vce o2c vce
+ g1e g1e g2e g2e g3e g3e opened
vi2c o2c p2c dc 0 ac 0
ii2c 0 p2c dc 0 ac 0

* inverter, ring opened at its input resistor
xinv vdd hi lo o1f o1f o2f o2f p3 o3f pkf pkf o3f o1f vcf vcf
+ g1f g1f g2f g2f g3f g3f opened
vi3  o3f p3 dc 0 ac 0
ii3  0 p3 dc 0 ac 0

* park buffer
xbuf vdd hi lo o1g o1g o2g o2g o3g o3g pb pkg vcg o1g o2g vcg
+ g1g g1g g2g g2g g3g g3g opened
vib  pkg pb dc 0 ac 0
iib  0 pb dc 0 ac 0

.control
* voltage injection
alter @vi1m[acmag] = 1
alter @vi1c[acmag] = 1
alter @vi2m[acmag] = 1
alter @vi2c[acmag] = 1
alter @vi3[acmag] = 1
alter @vib[acmag] = 1
ac dec 40 10k 2g
* current injection
alter @vi1m[acmag] = 0
alter @vi1c[acmag] = 0
alter @vi2m[acmag] = 0
alter @vi2c[acmag] = 0
alter @vi3[acmag] = 0
alter @vib[acmag] = 0
alter @ii1m[acmag] = 1
alter @ii1c[acmag] = 1
alter @ii2m[acmag] = 1
alter @ii2c[acmag] = 1
alter @ii3[acmag] = 1
alter @iib[acmag] = 1
ac dec 40 10k 2g
* driver-side voltage of the voltage run, probe current of the current run,
* and the open-loop outputs
let p1m_v1r = re(ac1.v(p1m))
let p1m_v1i = im(ac1.v(p1m))
let p1m_i2r = re(i(vi1m))
let p1m_i2i = im(i(vi1m))
let p1c_v1r = re(ac1.v(p1c))
let p1c_v1i = im(ac1.v(p1c))
let p1c_i2r = re(i(vi1c))
let p1c_i2i = im(i(vi1c))
let p2m_v1r = re(ac1.v(p2m))
let p2m_v1i = im(ac1.v(p2m))
let p2m_i2r = re(i(vi2m))
let p2m_i2i = im(i(vi2m))
let p2c_v1r = re(ac1.v(p2c))
let p2c_v1i = im(ac1.v(p2c))
let p2c_i2r = re(i(vi2c))
let p2c_i2i = im(i(vi2c))
let p3_v1r = re(ac1.v(p3))
let p3_v1i = im(ac1.v(p3))
let p3_i2r = re(i(vi3))
let p3_i2i = im(i(vi3))
let pb_v1r = re(ac1.v(pb))
let pb_v1i = im(ac1.v(pb))
let pb_i2r = re(i(vib))
let pb_i2i = im(i(vib))
let q1m_ar = re(ac1.v(q1m))
let q1m_ai = im(ac1.v(q1m))
let q1c_ar = re(ac1.v(q1c))
let q1c_ai = im(ac1.v(q1c))
let q2m_ar = re(ac1.v(q2m))
let q2m_ai = im(ac1.v(q2m))
let q2c_ar = re(ac1.v(q2c))
let q2c_ai = im(ac1.v(q2c))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stability.dat q1m_ar q1m_ai q1c_ar q1c_ai q2m_ar q2m_ai q2c_ar q2c_ai
+ p1m_v1r p1m_v1i p1m_i2r p1m_i2i p1c_v1r p1c_v1i p1c_i2r p1c_i2i p2m_v1r p2m_v1i
+ p2m_i2r p2m_i2i p2c_v1r p2c_v1i p2c_i2r p2c_i2i p3_v1r p3_v1i p3_i2r p3_i2i pb_v1r pb_v1i pb_i2r
+ pb_i2i
.endc
.end
