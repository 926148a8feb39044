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
* unit 2/1; diode 2 units, tail 10 units (5x ibias), sink 24 units (12x ibias)
xbias ibias ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58  m=2
xtail tail  ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58  m=10
xsink out   ibias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58  m=24

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* pair 40/1 near weak inversion for gm per current; l = 1 halves the gate
* capacitance at the virtual ground, which costs the loop phase at 40 MHz.
* Eight separate devices a side, because copies made with m share one
* mismatch draw and would give the offset of a single 5/1 device.
xinn1  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn2  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn3  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn4  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn5  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn6  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn7  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinn8  mir   inn   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp1  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp2  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp3  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp4  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp5  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp6  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp7  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
xinp8  first inp   tail vss  sky130_fd_pr__nfet_01v8_lvt w=5   l=1    nf=1 as=1.45  ad=1.45  ps=10.58 pd=10.58
* lvt load keeps first at vdd - 0.7 V at ss_cold; l = 0.8 puts the mirror pole
* well above the loop's crossing
xldm  mir   mir   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=9   l=0.8  nf=1 as=2.61  ad=2.61  ps=18.58 pd=18.58
xldf  first mir   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=9   l=0.8  nf=1 as=2.61  ad=2.61  ps=18.58 pd=18.58

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* driver 50/0.5 sets gm2 for the second pole into about 4 pF
xdrv  out   first vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5  nf=1 as=2.436 ad=2.436 ps=17.38 pd=17.38 m=6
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

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw1   tail  vss   5f
cw2   mir   vss   5f
cw3   first vss   10f
cw4   out   vss   10f

.ends kurtau_ota
