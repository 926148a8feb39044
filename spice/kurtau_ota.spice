* ==============================================================================
* kurtau_ota.spice : two-stage Miller OTA, lvt input pair
* ==============================================================================

.subckt kurtau_ota vdd vss pd ibias inp inn out

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
* l = 0.5 because a minimum-length pfet leaks tens of nA at ff_hot
xpdp  pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
xpdn  pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* unit 2/1 on one diffusion with shared strips; diode 2 units, tail 10 units
* (5x ibias, the two end fingers with whole drains), sink 24 units (12x ibias)
xbias    ibias ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.29  ad=0.29  ps=2.29  pd=2.29  m=2
xtail    tail  ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.29  ad=0.29  ps=2.29  pd=2.29  m=8
xtailend tail  ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.29  ad=0.58  ps=2.29  pd=4.58  m=2
xsink    out   ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.29  ad=0.29  ps=2.29  pd=2.29  m=24
xdum3    vss   vss   vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xdum4    vss   vss   vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* pair 40/1 near weak inversion for gm per current; l = 1 halves the gate
* capacitance at the virtual ground, which costs the loop phase at 40 MHz.
* Eight separate devices a side, because copies made with m share one
* mismatch draw and would give the offset of a single 5/1 device. The 16
* fingers share drain and source strips, and xinp1 and xinn8 hold the end
* strips whole. xdum1 and xdum2 are the row's end dummies.
xinn1  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn2  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn3  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn4  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn5  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn6  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn7  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinn8  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=0.725 ps=10.58 pd=5.29
xinp1  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=0.725 ps=10.58 pd=5.29
xinp2  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp3  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp4  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp5  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp6  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp7  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xinp8  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=0.725 ad=0.725 ps=5.29  pd=5.29
xdum1  vss   vss   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xdum2  vss   vss   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
* lvt load keeps first at vdd - 0.7 V at ss_cold; l = 0.8 puts the mirror pole
* well above the loop's crossing
xldm  mir   mir   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=9   l=0.8  nf=1 as=1.305 ad=2.61  ps=9.29  pd=18.58
xldf  first mir   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=9   l=0.8  nf=1 as=1.305 ad=2.61  ps=9.29  pd=18.58

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* driver 50/0.5 sets gm2 for the second pole into about 4 pF; six fingers on
* one diffusion, the two end fingers with whole source strips
xdrv    out first vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5  nf=1 as=1.218 ad=1.218 ps=8.69  pd=8.69  m=4
xdrvend out first vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5  nf=1 as=2.436 ad=1.218 ps=17.38 pd=8.69  m=2
* Rz (about 4.6 kOhm) tracks 1/gm2 through the constant-gm bias; Cc about
* 0.93 pF, for 46 MHz of GBW on the core's load at ss_cold
xrz   first zero  vss  sky130_fd_pr__res_high_po  w=0.35 l=4.5
xcc   zero  out   sky130_fd_pr__cap_mim_m3_1      w=21.3 l=21.3

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* out goes to vdd, not vss, so the wide lvt driver sees no drain bias and
* does not leak (it leaked 0.17 uA at ff_hot with out at vss)
xoff1 ibias pd    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xoff2 mir   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xoff3 first pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xoff4 tail  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xoff5 out   pdb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

.ends kurtau_ota
