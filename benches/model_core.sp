kurtau model block: admittances of the drawn core at the ring's ports
* ==============================================================================
* model_core.sp : ring resistors, path elements and node loads of the core
* ==============================================================================
.include ../spice/kurtau_analog.spice

vsup vdd 0 {vdd}
vcm  vcm 0 {0.556*vdd}
vhi  hi  0 {vdd}
vlo  lo  0 0

* ------------------------------------------------------------------------------
* One core on each path
* ------------------------------------------------------------------------------
* Every ring port sits at the common mode through its own 0 V source, as the
* amplifiers hold it in operation, and the limiter has its own bias cell. One
* source at a time carries 1 V of ac. The current into a virtual-ground
* source then gives the transfer admittance from the driven port, and the
* driven source's own current the port's total admittance.
.subckt held vdd sel_mos sel_mim vcm vg1 o1 vg2 o2 vg3 o3 in1 in2 in3
xbias vdd 0 0 ib1 ib2 ib3 ib4 ibc ilim kurtau_bias
xcore vdd 0 vcm vcm sel_mos sel_mim 0 0 0 ilim vg1 o1 vg2 o2 vg3 o3 in1 in2 in3
+ mid1 mid2 kurtau_core
.ends held

xm vdd hi lo vcm mvg1 mo1 mvg2 mo2 mvg3 mo3 min1 min2 min3 held
vmvg1 mvg1 vcm dc 0 ac 0
vmo1  mo1  vcm dc 0 ac 0
vmvg2 mvg2 vcm dc 0 ac 0
vmo2  mo2  vcm dc 0 ac 0
vmvg3 mvg3 vcm dc 0 ac 0
vmo3  mo3  vcm dc 0 ac 0
vmin1 min1 vcm dc 0 ac 0
vmin2 min2 vcm dc 0 ac 0
vmin3 min3 vcm dc 0 ac 0

xc vdd lo hi vcm cvg1 co1 cvg2 co2 cvg3 co3 cin1 cin2 cin3 held
vcvg1 cvg1 vcm dc 0 ac 0
vco1  co1  vcm dc 0 ac 0
vcvg2 cvg2 vcm dc 0 ac 0
vco2  co2  vcm dc 0 ac 0
vcvg3 cvg3 vcm dc 0 ac 0
vco3  co3  vcm dc 0 ac 0
vcin1 cin1 vcm dc 0 ac 0
vcin2 cin2 vcm dc 0 ac 0
vcin3 cin3 vcm dc 0 ac 0

.control
* one ac run for each driven port, ac1 to ac9 in this order
alter @vmo1[acmag] = 1
alter @vco1[acmag] = 1
ac lin 11 300k 800k
alter @vmo1[acmag] = 0
alter @vco1[acmag] = 0
alter @vmin1[acmag] = 1
alter @vcin1[acmag] = 1
ac lin 11 300k 800k
alter @vmin1[acmag] = 0
alter @vcin1[acmag] = 0
alter @vmvg1[acmag] = 1
alter @vcvg1[acmag] = 1
ac lin 11 300k 800k
alter @vmvg1[acmag] = 0
alter @vcvg1[acmag] = 0
alter @vmo2[acmag] = 1
alter @vco2[acmag] = 1
ac lin 11 300k 800k
alter @vmo2[acmag] = 0
alter @vco2[acmag] = 0
alter @vmin2[acmag] = 1
alter @vcin2[acmag] = 1
ac lin 11 300k 800k
alter @vmin2[acmag] = 0
alter @vcin2[acmag] = 0
alter @vmvg2[acmag] = 1
alter @vcvg2[acmag] = 1
ac lin 11 300k 800k
alter @vmvg2[acmag] = 0
alter @vcvg2[acmag] = 0
alter @vmin3[acmag] = 1
alter @vcin3[acmag] = 1
ac lin 11 300k 800k
alter @vmin3[acmag] = 0
alter @vcin3[acmag] = 0
alter @vmo3[acmag] = 1
alter @vco3[acmag] = 1
ac lin 11 300k 800k
alter @vmo3[acmag] = 0
alter @vco3[acmag] = 0
alter @vmvg3[acmag] = 1
alter @vcvg3[acmag] = 1
ac lin 11 300k 800k
alter @vmvg3[acmag] = 0
alter @vcvg3[acmag] = 0
* transfer admittances into the virtual grounds, and total ones at them
let m_yf1_r = re(ac1.i(vmvg1))
let m_yf1_i = im(ac1.i(vmvg1))
let c_yf1_r = re(ac1.i(vcvg1))
let c_yf1_i = im(ac1.i(vcvg1))
let m_yr1_r = re(ac2.i(vmvg1))
let m_yr1_i = im(ac2.i(vmvg1))
let c_yr1_r = re(ac2.i(vcvg1))
let c_yr1_i = im(ac2.i(vcvg1))
let m_yt1_r = -re(ac3.i(vmvg1))
let m_yt1_i = -im(ac3.i(vmvg1))
let c_yt1_r = -re(ac3.i(vcvg1))
let c_yt1_i = -im(ac3.i(vcvg1))
let m_yf2_r = re(ac4.i(vmvg2))
let m_yf2_i = im(ac4.i(vmvg2))
let c_yf2_r = re(ac4.i(vcvg2))
let c_yf2_i = im(ac4.i(vcvg2))
let m_yr2_r = re(ac5.i(vmvg2))
let m_yr2_i = im(ac5.i(vmvg2))
let c_yr2_r = re(ac5.i(vcvg2))
let c_yr2_i = im(ac5.i(vcvg2))
let m_yt2_r = -re(ac6.i(vmvg2))
let m_yt2_i = -im(ac6.i(vmvg2))
let c_yt2_r = -re(ac6.i(vcvg2))
let c_yt2_i = -im(ac6.i(vcvg2))
let m_y3_r = re(ac7.i(vmvg3))
let m_y3_i = im(ac7.i(vmvg3))
let c_y3_r = re(ac7.i(vcvg3))
let c_y3_i = im(ac7.i(vcvg3))
let m_y4_r = re(ac8.i(vmvg3))
let m_y4_i = im(ac8.i(vmvg3))
let c_y4_r = re(ac8.i(vcvg3))
let c_y4_i = im(ac8.i(vcvg3))
let m_yt3_r = -re(ac9.i(vmvg3))
let m_yt3_i = -im(ac9.i(vmvg3))
let c_yt3_r = -re(ac9.i(vcvg3))
let c_yt3_i = -im(ac9.i(vcvg3))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_core.dat m_yf1_r m_yf1_i m_yr1_r m_yr1_i m_yt1_r m_yt1_i m_yf2_r m_yf2_i
+ m_yr2_r m_yr2_i m_yt2_r m_yt2_i m_y3_r m_y3_i m_y4_r m_y4_i m_yt3_r m_yt3_i c_yf1_r
+ c_yf1_i c_yr1_r c_yr1_i c_yt1_r c_yt1_i c_yf2_r c_yf2_i c_yr2_r c_yr2_i c_yt2_r
+ c_yt2_i c_y3_r c_y3_i c_y4_r c_y4_i c_yt3_r c_yt3_i
.endc
.end
