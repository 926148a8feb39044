kurtau model block: open-loop gain and input admittance of each ring OTA
* ==============================================================================
* model_ota.sp : OTA open-loop gain on the core's load, both paths
* ==============================================================================
.include ../spice/kurtau_analog.spice
.include opened.spice

vsup vdd 0 {vdd}
vhi  hi  0 {vdd}
vlo  lo  0 0

* ------------------------------------------------------------------------------
* Integrator OTAs
* ------------------------------------------------------------------------------
* The core's virtual ground is held at ac ground by 1 F and the OTA's input
* sits 1 V (ac) above it, so the output drives its own load. The 1 F goes to
* ground, not to vcm, because the element currents would otherwise flow into
* vcm and move the OTA's other input. The probe's current is the OTA's own
* input admittance.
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
* Inverter OTA
* ------------------------------------------------------------------------------
* The ring stays closed, so at dc the integrators' 1 MOhm and the inverter's
* own feedback string hold the operating point. At ac the 1 F on vg3 opens
* it, and the inverter drives its feedback string, the next integrator's
* input resistor and the comparator.
xo3  vdd hi lo o1l o1l o2l o2l q3 q3 pkl pkl q3 o1l o2l vcl g1l g1l g2l g2l n3l g3l opened
vq3  n3l g3l dc 0 ac 1
cq3  g3l 0 1

.control
ac dec 20 10k 1g
let q1m_ar = re(v(q1m))
let q1m_ai = im(v(q1m))
let q1c_ar = re(v(q1c))
let q1c_ai = im(v(q1c))
let q2m_ar = re(v(q2m))
let q2m_ai = im(v(q2m))
let q2c_ar = re(v(q2c))
let q2c_ai = im(v(q2c))
let q3_ar  = re(v(q3))
let q3_ai  = im(v(q3))
let q1m_yr = -re(i(vq1m))
let q1m_yi = -im(i(vq1m))
let q1c_yr = -re(i(vq1c))
let q1c_yi = -im(i(vq1c))
let q2m_yr = -re(i(vq2m))
let q2m_yi = -im(i(vq2m))
let q2c_yr = -re(i(vq2c))
let q2c_yi = -im(i(vq2c))
let q3_yr  = -re(i(vq3))
let q3_yi  = -im(i(vq3))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_ota.dat q1m_ar q1m_ai q1c_ar q1c_ai q2m_ar q2m_ai q2c_ar q2c_ai q3_ar q3_ai
+ q1m_yr q1m_yi q1c_yr q1c_yi q2m_yr q2m_yi q2c_yr q2c_yi q3_yr q3_yi
.endc
.end
