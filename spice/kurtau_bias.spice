* ==============================================================================
* kurtau_bias.spice : beta-multiplier bias with start-up and power-down
* ==============================================================================

.subckt kurtau_bias vdd vss pd ibias_int1 ibias_int2 ibias_inv ibias_buf ibias_cmp ibias_lim

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
xpdp  pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
xpdn  pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ------------------------------------------------------------------------------
* Supply header
* ------------------------------------------------------------------------------
* Every pmos source sits on vddi behind one regular-Vt switch, because the lvt
* mirrors leak tens of nA at ff_hot in power-down. The drop (about 20 mV) is
* common to core and outputs, so the ratios hold.
* Four fingers of 5 um, sources outside.
xhdr  vddi pd   vdd  vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.5  nf=4 as=4.35  ad=2.9   ps=31.74 pd=21.16

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* pmos unit 2/4 lvt at 1 uA; long so the outputs hold over 1.62 to 1.98 V.
* The core nfets are large and every core device a separate instance, because
* the current of a beta multiplier moves by about 2 dVth / (Vgs1 - Vgs2), some
* 40 times their Vth mismatch, and copies made with m share one mismatch draw.
xmpd1 pg   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpd2 pg   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpd3 pg   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpd4 pg   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpd5 pg   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpm1 ng   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpm2 ng   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpm3 ng   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpm4 ng   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
xmpm5 ng   pg   vddi vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
* K = 4; Rs (about 18 kOhm) sets 5 uA a branch at tt
xmn1  ng   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=8    l=8    nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xmn21 pg   ng   src  vss  sky130_fd_pr__nfet_01v8     w=8    l=8    nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xmn22 pg   ng   src  vss  sky130_fd_pr__nfet_01v8     w=8    l=8    nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xmn23 pg   ng   src  vss  sky130_fd_pr__nfet_01v8     w=8    l=8    nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xmn24 pg   ng   src  vss  sky130_fd_pr__nfet_01v8     w=8    l=8    nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xrs   src  vss  vss  sky130_fd_pr__res_high_po        w=0.69 l=38

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* st is pulled up by a weak long pfet while ng is low; xsu3 then pulls pg down
* and feeds ng until the core conducts and xsu2 takes st back to vss
xsu1  st   pd   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
xsu2  st   ng   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
xsu3  pg   st   ng   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* 10, 10, 5, 5 and 5 uA at tt, same 2/4 unit as the core
xoi1  ibias_int1 pg vddi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=10
xoi2  ibias_int2 pg vddi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=10
xoin  ibias_inv  pg vddi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=5
xobf  ibias_buf  pg vddi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=5
xocp  ibias_cmp  pg vddi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=5

* ------------------------------------------------------------------------------
* Limiter reference current
* ------------------------------------------------------------------------------
* (vdd - Vgs)/R into the limiter's diode, about 2 uA at tt. The current that
* the limiter must carry goes as 1/R of the ring, so a reference of 1/R keeps
* the amplitude off the resistor corner, where a beta-multiplier copy (1/R^2)
* moved it by 12 mV. Its rise with the supply also offsets that of the tap.
* 600 um in all, drawn as twelve series segments of 50 um.
xrlim1  vddi      lim1      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim2  lim1      lim2      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim3  lim2      lim3      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim4  lim3      lim4      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim5  lim4      lim5      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim6  lim5      lim6      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim7  lim6      lim7      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim8  lim7      lim8      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim9  lim8      lim9      vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim10 lim9      lim10     vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim11 lim10     lim11     vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlim12 lim11     ibias_lim vss sky130_fd_pr__res_high_po w=0.35 l=50

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* the outputs are left to the receivers, which pull their diodes to vss
xof1  pg   pdb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xof2  ng   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xof3  st   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
xof4  vddi pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* ends of the core row and of both output rows
xdum_c0  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdum_c1  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdum_1l  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdum_1r  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdum_2l  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdum_2r  vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ends of the core nfet group
xdum_n0  vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdum_n1  vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends kurtau_bias
