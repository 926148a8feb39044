known two-pole loop for the Tian probe
* ==============================================================================
* tian_loop.sp : T = 500 / ((1 + s/2pi 10 kHz) (1 + s/2pi 10 MHz))
* ==============================================================================
* The probe sits between two finite impedances, R1 || C1 on the driver side
* and Rl on the load side, as it does at an OTA output.
e1 a   0 0 fb 1000
r1 a   n2 1k
c1 n2  0  31.831n
vi n2b n2 dc 0 ac 0
ii 0   n2 dc 0 ac 0
rl n2b 0  1k
e2 n3  0  n2b 0 1
r2 n3  fb 1k
c2 fb  0  15.915p

.control
alter @vi[acmag] = 1
ac dec 40 10 1g
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 1g
let p_v1r = re(ac1.v(n2))
let p_v1i = im(ac1.v(n2))
let p_i2r = re(i(vi))
let p_i2i = im(i(vi))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tian.dat p_v1r p_v1i p_i2r p_i2i
.endc
.end
