* ==============================================================================
* kurtau_bank.spice : 7-bit binary MIM bank of the front end
* ==============================================================================

.subckt kurtau_bank top bot b0 b1 b2 b3 b4 b5 b6 vdd vss

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* The replica's 5 um x 5 um unit, 2^k of them on bit k's plate p<k>, each its
* own instance so that each draws its own mismatch. Pin c0 is the capm top
* plate and c1 the metal3 bottom plate, as in the replica.

* bit 0
xu0_0    p0 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 1
xu1_0    p1 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu1_1    p1 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 2
xu2_0    p2 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_1    p2 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_2    p2 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_3    p2 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 3
xu3_0    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_1    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_2    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_3    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_4    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_5    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_6    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_7    p3 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 4
xu4_0    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_1    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_2    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_3    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_4    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_5    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_6    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_7    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_8    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_9    p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_10   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_11   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_12   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_13   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_14   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_15   p4 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 5
xu5_0    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_1    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_2    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_3    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_4    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_5    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_6    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_7    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_8    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_9    p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_10   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_11   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_12   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_13   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_14   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_15   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_16   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_17   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_18   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_19   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_20   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_21   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_22   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_23   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_24   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_25   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_26   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_27   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_28   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_29   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_30   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu5_31   p5 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 6
xu6_0    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_1    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_2    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_3    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_4    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_5    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_6    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_7    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_8    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_9    p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_10   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_11   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_12   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_13   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_14   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_15   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_16   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_17   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_18   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_19   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_20   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_21   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_22   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_23   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_24   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_25   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_26   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_27   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_28   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_29   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_30   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_31   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_32   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_33   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_34   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_35   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_36   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_37   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_38   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_39   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_40   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_41   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_42   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_43   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_44   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_45   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_46   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_47   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_48   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_49   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_50   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_51   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_52   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_53   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_54   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_55   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_56   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_57   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_58   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_59   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_60   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_61   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_62   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu6_63   p6 bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------
* Width 2^k/64 of the replica's 40 um switch, so every bit has the replica's
* on-state time constant and bit 6 is the replica exactly. The n-well is on
* top, as in the replica, so an off bit's plate hangs from top only through
* its switch. Scaled drains keep each off bit's junction near its share of the
* bank, and the off bits then add offset and gain rather than DNL. Bits 4 to 6
* keep the replica's 10 um fingers and the lower bits are one finger each.
* Bits 5 and 6 share their drains between fingers, with half the drain area
* per um of the others, which lifts the steps into codes 32, 64 and 96 by
* about 0.08 LSB. Drain on the plate, xschem shared-diffusion areas.
xs0  p0 g0 top top sky130_fd_pr__pfet_01v8_lvt w=0.625 l=0.35 nf=1 ad=0.18125 as=0.18125 pd=1.83 ps=1.83
xs1  p1 g1 top top sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xs2  p2 g2 top top sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs3  p3 g3 top top sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs4  p4 g4 top top sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs5  p5 g5 top top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs6  p6 g6 top top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------
* One inverter a bit, so a high code line pulls the switch gate to vss. The
* gates are static while the front end runs, so minimum devices serve, and the
* pfet is twice the nfet for a mid-supply threshold.
xn0  g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp0  g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn1  g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1  g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn2  g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2  g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn3  g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp3  g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn4  g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp4  g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn5  g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp5  g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn6  g6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp6  g6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends kurtau_bank
