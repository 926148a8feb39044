* ==============================================================================
* kurtau_core.spice : oscillator core, resistors, references, switches, limiter
* ==============================================================================
* The input ends of the three ring resistors are ports of their own (in1, in2,
* in3), joined to o3, o1 and o2 one level up, so that the stability testbench
* can open the ring at one resistor with every load kept. The references'
* middle nodes are ports too (mid1, mid2), because the extracted core is flat
* and a probe into a child no longer exists. The core is drawn, so it carries
* no estimated wire load; its parasitics come from extraction.

.subckt kurtau_core vdd vss vcm park sel_mos sel_mim pd kick clamp ilim
+ vg1 o1 vg2 o2 vg3 o3 in1 in2 in3 mid1 mid2

* ------------------------------------------------------------------------------
* Ring resistors
* ------------------------------------------------------------------------------
* One unit for every resistor of the core: res_high_po at the kit's 1.41 um
* width, 43.45 um long, 10.27 kOhm. Nine in series make 92.5 kOhm, which sets
* 500 kHz with 3.39 pF.
xr1a in1   r11   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1b r11   r12   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1c r12   r13   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1d r13   r14   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1e r14   r15   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1f r15   r16   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1g r16   r17   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1h r17   r18   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1i r18   vg1   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2a in2   r21   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2b r21   r22   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2c r22   r23   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2d r23   r24   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2e r24   r25   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2f r25   r26   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2g r26   r27   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2h r27   r28   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2i r28   vg2   vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* inverter: equal input and feedback strings, so the gain is -1 by matching.
* MIM capacitors across both strings lift the feedback factor above the pole
* of vg3's own capacitance, which would leave the inverter OTA with about 35
* degrees. The feedback one is 0.28 pF larger, for 0.08 rad of lag at
* 500 kHz. That lag is most of the ring's growth, which the limiter balances,
* and it keeps the growth large against the switch, hold and OTA terms that
* move with the corner and differ between the two paths.
xr3a in3   r31   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3b r31   r32   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3c r32   r33   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3d r33   r34   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3e r34   r35   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3f r35   r36   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3g r36   r37   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3h r37   r38   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3i r38   vg3   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4a vg3   r41   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4b r41   r42   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4c r42   r43   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4d r43   r44   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4e r44   r45   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4f r45   r46   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4g r46   r47   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4h r47   r48   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4i r48   o3    vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xc3  vg3  in3  sky130_fd_pr__cap_mim_m3_1 w=14   l=14
xc4  vg3  o3   sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* ------------------------------------------------------------------------------
* References and replicas
* ------------------------------------------------------------------------------
* Output plates stay on o1 and o2 at all times. Only the virtual-ground
* plates (m1, m2 for MOS, c1, c2 for MIM) are switched.
xmos1 o1 r1 mid1 vss clamp kurtau_cmos
xmos2 o2 r2 mid2 vss clamp kurtau_cmos
xmim1 c1 o1 vss kurtau_cmim
xmim2 c2 o2 vss kurtau_cmim

* A copy of the replica's own bank switch in series with each MOS reference,
* so both paths carry the same on-state resistance.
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
* Transmission gates at vcm. A gate to a virtual ground is in the ring: its
* resistance is a phase lead of Rsw/R in the integrator and a pole with the
* virtual ground's capacitance in the OTA's loop. Those gates are five times
* the size that conduction alone would need, about 0.25 kOhm at tt. At a
* fifth of the width the ring decayed at slow transistors with low-R
* passives. A gate to park only holds the parked element, and its 1.2 kOhm
* isolates the park buffer from that element's 3.4 pF, which at the wider
* size cost the buffer 11 degrees of margin.
xg1mn  m1 sel_mos   vg1  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 as=2.9   ad=1.45 ps=21.16 pd=10.58
xg1mp  m1 sel_mos_n vg1  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16
xp1mn  m1 sel_mos_n park vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 as=0.58  ad=0.58 ps=4.58  pd=4.58
xp1mp  m1 sel_mos   park vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 as=1.74  ad=1.74 ps=12.58 pd=12.58
xg1cn  c1 sel_mim   vg1  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 as=2.9   ad=1.45 ps=21.16 pd=10.58
xg1cp  c1 sel_mim_n vg1  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16
xp1cn  c1 sel_mim_n park vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 as=0.58  ad=0.58 ps=4.58  pd=4.58
xp1cp  c1 sel_mim   park vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 as=1.74  ad=1.74 ps=12.58 pd=12.58
xg2mn  m2 sel_mos   vg2  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 as=2.9   ad=1.45 ps=21.16 pd=10.58
xg2mp  m2 sel_mos_n vg2  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16
xp2mn  m2 sel_mos_n park vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 as=0.58  ad=0.58 ps=4.58  pd=4.58
xp2mp  m2 sel_mos   park vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 as=1.74  ad=1.74 ps=12.58 pd=12.58
xg2cn  c2 sel_mim   vg2  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 as=2.9   ad=1.45 ps=21.16 pd=10.58
xg2cp  c2 sel_mim_n vg2  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16
xp2cn  c2 sel_mim_n park vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 as=0.58  ad=0.58 ps=4.58  pd=4.58
xp2cp  c2 sel_mim   park vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 as=1.74  ad=1.74 ps=12.58 pd=12.58

* ------------------------------------------------------------------------------
* Limiter bias
* ------------------------------------------------------------------------------
* ilim (about 2 uA, set by a resistor from the supply in kurtau_bias) is
* divided by 8 into the replica. The replica diode stands on node ref, a tap
* one sixteenth of park below park, so its gate knee sits one limiter drop
* above that tap. A limiter device whose source dips to ref then runs at the
* replica's current density and body bias, so the knee follows Vth, and the
* amplitude is the tap plus a few Vt.
xld  ilim ilim vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 as=2.9 ad=2.32 ps=22.9 pd=18.32
xlna lpg  ilim vss vss sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* The knee stands within 0.15 V of the supply at 1.62 V. The pfet mirror runs
* near weak inversion and is 4 um long, because at 2 um drain-induced barrier
* lowering cost a quarter of the replica's current at the fs corner.
xlpd lpg  lpg  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlpa knee lpg  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* replica: same type and length as the limiter devices and 9.4 times wider,
* so a limiter at ref carries 27 nA. Ten fingers, shared diffusion.
xlr  knee knee ref vss sky130_fd_pr__nfet_01v8 w=95 l=3 nf=10 as=15.2 ad=13.8 ps=108.6 pd=98.8
xclk knee vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tap: one unit from park to ref and fifteen to the foot switch, 6.1 uA
xrta park  ref   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtb ref   rt1   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtc rt1   rt2   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtd rt2   rt3   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrte rt3   rt4   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtf rt4   rt5   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtg rt5   rt6   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrth rt6   rt7   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrti rt7   rt8   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtj rt8   rt9   vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtk rt9   rt10  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtl rt10  rt11  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtm rt11  rt12  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtn rt12  rt13  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrto rt13  rt14  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xrtp rt14  foot  vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xfoot foot pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* power-down clamps. The knee is held at vdd, so that at release the replica
* pulls it down within 2 us. Charged from vss by the replica's 0.25 uA into
* some 3 pF of gates, it took 8 us, and the ring, kicked before the limiter
* had its knee, overshot to twice its amplitude.
xlpdn ilim pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xlpdp lpg  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xlpdk knee pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpdn  pd_n pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpdp  pd_n pd   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------
* Each device pulls current out of a virtual ground while its output dips
* below ref, which is a loss in that integrator. One limiter on each
* integrator damps both halves of the cycle between them. They are wide, so
* that at the peak current the growth needs they are still in weak inversion,
* where the current rises e-fold for each Vt that the source falls. The
* amplitude then moves by about 26 mV for each e-fold of growth.
xlim1 vg1 knee o1 vss sky130_fd_pr__nfet_01v8 w=10.08 l=3 nf=4 as=2.19 ad=1.46 ps=16.86 pd=11.24
xlim2 vg2 knee o2 vss sky130_fd_pr__nfet_01v8 w=10.08 l=3 nf=4 as=2.19 ad=1.46 ps=16.86 pd=11.24

* ------------------------------------------------------------------------------
* Start kick
* ------------------------------------------------------------------------------
* The falling kick edge (vdd to 0) pulls 0.27 pF x vdd out of vg1, which
* steps o1 by about 150 mV, so the ring starts near its final amplitude.
xck vg1 kick sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
.ends kurtau_core
