* ==============================================================================
* kurtau_vcm.spice : res_high_po divider for the common mode, 0.556 vdd
* ==============================================================================

.subckt kurtau_vcm vdd vss pd vcm

* ------------------------------------------------------------------------------
* Supply switch and power-down clamp
* ------------------------------------------------------------------------------
* l = 0.5 because a minimum-length switch of this width leaks about 0.2 uA
* at ff_hot
xsw   top  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.5  nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xclp  vcm  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* 18 units of about 20 kOhm, 8 above vcm and 10 below, so the ratio is set by
* unit count and holds over the resistor corners. The top unit is 2.52 um
* short to make up for the on-resistance of the supply switch (about 1.2 kOhm
* at tt). The switch is wide to keep that share small, because it moves with
* the transistor corner and the supply rather than with the resistor corner.
xr1   top  t1   vss  sky130_fd_pr__res_high_po w=0.69 l=39.48
xr2   t1   t2   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr3   t2   t3   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr4   t3   t4   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr5   t4   t5   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr6   t5   t6   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr7   t6   t7   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr8   t7   vcm  vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr9   vcm  b1   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr10  b1   b2   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr11  b2   b3   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr12  b3   b4   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr13  b4   b5   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr14  b5   b6   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr15  b6   b7   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr16  b7   b8   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr17  b8   b9   vss  sky130_fd_pr__res_high_po w=0.69 l=42
xr18  b9   vss  vss  sky130_fd_pr__res_high_po w=0.69 l=42

* one dummy unit at each end of the row
xdum1 vss  vss  vss  sky130_fd_pr__res_high_po w=0.69 l=42
xdum2 vss  vss  vss  sky130_fd_pr__res_high_po w=0.69 l=42

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* about 1.5 pF, for a time constant near 0.15 us with the 89 kOhm source
xdec  vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends kurtau_vcm
