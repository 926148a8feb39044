* ==============================================================================
* kurtau_core.spice : oscillator core, resistors, references, switches, limiter
* ==============================================================================
* The input ends of the three ring resistors are ports of their own (in1, in2,
* in3), joined to o3, o1 and o2 one level up. The stability testbench needs
* them apart to open the ring at one resistor with every load kept.

.subckt kurtau_core vdd vss vcm park sel_mos sel_mim pd kick clamp ilim
+ vg1 o1 vg2 o2 vg3 o3 in1 in2 in3

* ------------------------------------------------------------------------------
* Ring resistors
* ------------------------------------------------------------------------------
* 4 x 23.1 kOhm of res_high_po, w = 1 um for matching, sets 500 kHz with 3.39 pF
xr1a in1  r1a  vss sky130_fd_pr__res_high_po w=1 l=70
xr1b r1a  r1b  vss sky130_fd_pr__res_high_po w=1 l=70
xr1c r1b  r1c  vss sky130_fd_pr__res_high_po w=1 l=70
xr1d r1c  vg1  vss sky130_fd_pr__res_high_po w=1 l=70
xr2a in2  r2a  vss sky130_fd_pr__res_high_po w=1 l=70
xr2b r2a  r2b  vss sky130_fd_pr__res_high_po w=1 l=70
xr2c r2b  r2c  vss sky130_fd_pr__res_high_po w=1 l=70
xr2d r2c  vg2  vss sky130_fd_pr__res_high_po w=1 l=70

* inverter: equal input and feedback strings, so the gain is -1 by matching.
* MIM capacitors across both strings lift the feedback factor above the pole
* of vg3's own capacitance, which would leave the inverter OTA with about 35
* degrees. The feedback one is 0.14 pF larger, for 0.04 rad of lag at 500 kHz.
* That lag is the ring's growth, which the limiter balances, and it is large
* against the switch and OTA terms that differ between the two paths.
xr3a in3  r3a  vss sky130_fd_pr__res_high_po w=1 l=70
xr3b r3a  r3b  vss sky130_fd_pr__res_high_po w=1 l=70
xr3c r3b  r3c  vss sky130_fd_pr__res_high_po w=1 l=70
xr3d r3c  vg3  vss sky130_fd_pr__res_high_po w=1 l=70
xr4a vg3  r4a  vss sky130_fd_pr__res_high_po w=1 l=70
xr4b r4a  r4b  vss sky130_fd_pr__res_high_po w=1 l=70
xr4c r4b  r4c  vss sky130_fd_pr__res_high_po w=1 l=70
xr4d r4c  o3   vss sky130_fd_pr__res_high_po w=1 l=70
xc3  vg3  in3  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc4  vg3  o3   sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25

* ------------------------------------------------------------------------------
* References and replicas
* ------------------------------------------------------------------------------
* Output plates stay on o1 and o2 at all times. Only the virtual-ground
* plates (m1, m2 for MOS, c1, c2 for MIM) are switched.
xmos1 o1 r1 vss clamp kurtau_cmos
xmos2 o2 r2 vss clamp kurtau_cmos
xmim1 c1 o1 vss kurtau_cmim
xmim2 c2 o2 vss kurtau_cmim

* A copy of the replica's own bank switch in series with each MOS reference,
* so both paths carry the same on-state resistance. Its phase lead would
* otherwise lower the ring's growth on the MIM path alone, and with it the
* amplitude at which the limiter holds the MIM count.
xsw1 r1 vss m1 m1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsw2 r2 vss m2 m2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ------------------------------------------------------------------------------
* Path select drivers
* ------------------------------------------------------------------------------
xsmn sel_mos_n sel_mos vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsmp sel_mos_n sel_mos vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsin sel_mim_n sel_mim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsip sel_mim_n sel_mim vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------
* While clamp is high the MOS references couple only to ground, so the
* integrators have no feedback capacitor. These gates close each integrator
* to a follower over that time, so o1 and o2 wait at vcm. Otherwise they rail,
* and the step at clamp release drives the middle nodes some 0.4 V below vss.
xcln clamp_n clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclp clamp_n clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1n o1 clamp   vg1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1p o1 clamp_n vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr2n o2 clamp   vg2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2p o2 clamp_n vg2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Path switches
* ------------------------------------------------------------------------------
* Transmission gates at vcm. The lvt pfet carries most of the conduction at
* ss_cold, where the nfet sees only 0.72 V of drive with body effect. Each
* gate is about 1.2 kOhm at tt, a 0.8% phase lead on 100 kOhm.
xg1mn  m1 sel_mos   vg1  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg1mp  m1 sel_mos_n vg1  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp1mn  m1 sel_mos_n park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1mp  m1 sel_mos   park vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg1cn  c1 sel_mim   vg1  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg1cp  c1 sel_mim_n vg1  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp1cn  c1 sel_mim_n park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1cp  c1 sel_mim   park vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg2mn  m2 sel_mos   vg2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg2mp  m2 sel_mos_n vg2  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2mn  m2 sel_mos_n park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2mp  m2 sel_mos   park vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xg2cn  c2 sel_mim   vg2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xg2cp  c2 sel_mim_n vg2  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2cn  c2 sel_mim_n park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2cp  c2 sel_mim   park vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ------------------------------------------------------------------------------
* Limiter bias
* ------------------------------------------------------------------------------
* The replica diode stands on node ref, a tap 10% below park, so its gate knee
* sits one limiter drop above vcm less that tap. A limiter device whose source
* dips to ref then runs at the replica's current density and body bias, so
* the knee follows Vth and the tap is a resistor ratio of vcm (0.055 vdd).
xld  ilim ilim vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlna lpg  ilim vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlpd lpg  lpg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlpa knee lpg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* replica: same type and length as the limiter devices and 75 times wider,
* so a limiter at ref carries 27 nA. The ring's growth needs a few hundred nA
* at the peaks, which puts the amplitude about 60 mV beyond the tap. Ten
* fingers, shared diffusion.
xlr  knee knee ref vss sky130_fd_pr__nfet_01v8 w=95 l=3 nf=10 as=15.2 ad=13.8 ps=108.6 pd=98.8
xclk knee vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tap: 10.0 kOhm from park, 4 x 22.75 kOhm to the foot switch, 10 uA from park
xrta park ref  vss sky130_fd_pr__res_high_po w=1 l=29.6
xrtb ref  rt1  vss sky130_fd_pr__res_high_po w=1 l=68.9
xrtc rt1  rt2  vss sky130_fd_pr__res_high_po w=1 l=68.9
xrtd rt2  rt3  vss sky130_fd_pr__res_high_po w=1 l=68.9
xrte rt3  rt4  vss sky130_fd_pr__res_high_po w=1 l=68.9
xrtf rt4  pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* power-down clamps
xlpdn ilim pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xlpdp lpg  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xlpdk knee pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpdn  pd_n pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpdp  pd_n pd   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------
* Each device pulls current out of a virtual ground while its output dips
* below ref, which is a loss in that integrator. One limiter on each
* integrator damps both halves of the cycle between them. 1.26/3 rather than
* 0.42/1, because the knee, and with it the amplitude, moves with their Vth
* mismatch (8 mV sigma at 0.42/1).
xlim1 vg1 knee o1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=3 nf=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
xlim2 vg2 knee o2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=3 nf=1 as=0.37 ad=0.37 ps=3.1 pd=3.1

* ------------------------------------------------------------------------------
* Start kick
* ------------------------------------------------------------------------------
* The falling kick edge (vdd to 0) pulls 0.27 pF x vdd out of vg1, which
* steps o1 by about 150 mV, so the ring starts at its final amplitude.
xck vg1 kick sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_o1  o1   vss 60f
cw_o2  o2   vss 60f
cw_o3  o3   vss 40f
cw_vg1 vg1  vss 20f
cw_vg2 vg2  vss 20f
cw_vg3 vg3  vss 20f
cw_pk  park vss 40f
cw_rf  ref  vss 10f
cw_m1  m1   vss 10f
cw_r1  r1   vss 5f
cw_m2  m2   vss 10f
cw_r2  r2   vss 5f
cw_c1  c1   vss 10f
cw_c2  c2   vss 10f
.ends kurtau_core
