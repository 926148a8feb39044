* ==============================================================================
* kurtau_rbank.spice : 7-bit parallel res_high_po bank of the front end
* ==============================================================================

.subckt kurtau_rbank a b b0 b1 b2 b3 b4 b5 b6 vdd vss

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Each leg is two of the ring's 1.41 um x 43.45 um units in series (20.6 kOhm),
* so the bank follows the ring resistor with the poly line width of every
* corner. Bit k holds 2^k legs. A leg runs from a to its own node p<k>_<i>
* at its switch segment.

* bit 0
xr0_0a a m0_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr0_0b m0_0 p0_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 1
xr1_0a a m1_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_0b m1_0 p1_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1a a m1_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1b m1_1 p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 2
xr2_0a a m2_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_0b m2_0 p2_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1a a m2_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1b m2_1 p2_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2a a m2_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2b m2_2 p2_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3a a m2_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3b m2_3 p2_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 3
xr3_0a a m3_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_0b m3_0 p3_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1a a m3_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1b m3_1 p3_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2a a m3_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2b m3_2 p3_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3a a m3_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3b m3_3 p3_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4a a m3_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4b m3_4 p3_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5a a m3_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5b m3_5 p3_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6a a m3_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6b m3_6 p3_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7a a m3_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7b m3_7 p3_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 4
xr4_0a a m4_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_0b m4_0 p4_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1a a m4_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1b m4_1 p4_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2a a m4_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2b m4_2 p4_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3a a m4_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3b m4_3 p4_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4a a m4_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4b m4_4 p4_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5a a m4_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5b m4_5 p4_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6a a m4_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6b m4_6 p4_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7a a m4_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7b m4_7 p4_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8a a m4_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8b m4_8 p4_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9a a m4_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9b m4_9 p4_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10a a m4_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10b m4_10 p4_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11a a m4_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11b m4_11 p4_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12a a m4_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12b m4_12 p4_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13a a m4_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13b m4_13 p4_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14a a m4_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14b m4_14 p4_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15a a m4_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15b m4_15 p4_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 5
xr5_0a a m5_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_0b m5_0 p5_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1a a m5_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1b m5_1 p5_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2a a m5_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2b m5_2 p5_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3a a m5_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3b m5_3 p5_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4a a m5_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4b m5_4 p5_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5a a m5_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5b m5_5 p5_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6a a m5_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6b m5_6 p5_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7a a m5_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7b m5_7 p5_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8a a m5_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8b m5_8 p5_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9a a m5_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9b m5_9 p5_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10a a m5_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10b m5_10 p5_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11a a m5_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11b m5_11 p5_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12a a m5_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12b m5_12 p5_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13a a m5_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13b m5_13 p5_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14a a m5_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14b m5_14 p5_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15a a m5_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15b m5_15 p5_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16a a m5_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16b m5_16 p5_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17a a m5_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17b m5_17 p5_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18a a m5_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18b m5_18 p5_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19a a m5_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19b m5_19 p5_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20a a m5_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20b m5_20 p5_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21a a m5_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21b m5_21 p5_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22a a m5_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22b m5_22 p5_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23a a m5_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23b m5_23 p5_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24a a m5_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24b m5_24 p5_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25a a m5_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25b m5_25 p5_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26a a m5_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26b m5_26 p5_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27a a m5_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27b m5_27 p5_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28a a m5_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28b m5_28 p5_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29a a m5_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29b m5_29 p5_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30a a m5_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30b m5_30 p5_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31a a m5_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31b m5_31 p5_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 6
xr6_0a a m6_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_0b m6_0 p6_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1a a m6_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1b m6_1 p6_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2a a m6_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2b m6_2 p6_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3a a m6_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3b m6_3 p6_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4a a m6_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4b m6_4 p6_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5a a m6_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5b m6_5 p6_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6a a m6_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6b m6_6 p6_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7a a m6_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7b m6_7 p6_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8a a m6_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8b m6_8 p6_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9a a m6_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9b m6_9 p6_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10a a m6_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10b m6_10 p6_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11a a m6_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11b m6_11 p6_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12a a m6_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12b m6_12 p6_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13a a m6_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13b m6_13 p6_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14a a m6_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14b m6_14 p6_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15a a m6_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15b m6_15 p6_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16a a m6_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16b m6_16 p6_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17a a m6_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17b m6_17 p6_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18a a m6_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18b m6_18 p6_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19a a m6_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19b m6_19 p6_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20a a m6_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20b m6_20 p6_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21a a m6_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21b m6_21 p6_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22a a m6_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22b m6_22 p6_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23a a m6_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23b m6_23 p6_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24a a m6_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24b m6_24 p6_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25a a m6_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25b m6_25 p6_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26a a m6_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26b m6_26 p6_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27a a m6_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27b m6_27 p6_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28a a m6_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28b m6_28 p6_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29a a m6_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29b m6_29 p6_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30a a m6_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30b m6_30 p6_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31a a m6_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31b m6_31 p6_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32a a m6_32 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32b m6_32 p6_32 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33a a m6_33 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33b m6_33 p6_33 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34a a m6_34 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34b m6_34 p6_34 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35a a m6_35 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35b m6_35 p6_35 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36a a m6_36 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36b m6_36 p6_36 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37a a m6_37 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37b m6_37 p6_37 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38a a m6_38 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38b m6_38 p6_38 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39a a m6_39 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39b m6_39 p6_39 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40a a m6_40 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40b m6_40 p6_40 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41a a m6_41 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41b m6_41 p6_41 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42a a m6_42 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42b m6_42 p6_42 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43a a m6_43 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43b m6_43 p6_43 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44a a m6_44 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44b m6_44 p6_44 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45a a m6_45 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45b m6_45 p6_45 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46a a m6_46 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46b m6_46 p6_46 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47a a m6_47 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47b m6_47 p6_47 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48a a m6_48 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48b m6_48 p6_48 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49a a m6_49 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49b m6_49 p6_49 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50a a m6_50 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50b m6_50 p6_50 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51a a m6_51 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51b m6_51 p6_51 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52a a m6_52 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52b m6_52 p6_52 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53a a m6_53 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53b m6_53 p6_53 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54a a m6_54 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54b m6_54 p6_54 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55a a m6_55 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55b m6_55 p6_55 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56a a m6_56 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56b m6_56 p6_56 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57a a m6_57 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57b m6_57 p6_57 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58a a m6_58 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58b m6_58 p6_58 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59a a m6_59 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59b m6_59 p6_59 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60a a m6_60 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60b m6_60 p6_60 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61a a m6_61 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61b m6_61 p6_61 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62a a m6_62 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62b m6_62 p6_62 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63a a m6_63 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63b m6_63 p6_63 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* ------------------------------------------------------------------------------
* Switch segments
* ------------------------------------------------------------------------------
* Bit k's switch is 2^k equal segments, one at the end of each leg, so every
* leg with its segment is the same cell and no plate bus carries a bit's
* current. 288 um of pfet_01v8_lvt a leg keeps the switch at 0.26% of the leg
* at ss, 1.62 V, 70 C with low R (0.17% at tt), where vcm leaves the gate
* 0.9 V of drive. The n-well is on b, so the body effect is nil. Four
* fingers of 72 um, drains on the leg, xschem shared-diffusion areas.

* bit 0
xs0_0 p0_0 g0 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 1
xs1_0 p1_0 g1 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs1_1 p1_1 g1 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 2
xs2_0 p2_0 g2 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs2_1 p2_1 g2 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs2_2 p2_2 g2 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs2_3 p2_3 g2 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 3
xs3_0 p3_0 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_1 p3_1 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_2 p3_2 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_3 p3_3 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_4 p3_4 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_5 p3_5 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_6 p3_6 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs3_7 p3_7 g3 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 4
xs4_0 p4_0 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_1 p4_1 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_2 p4_2 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_3 p4_3 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_4 p4_4 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_5 p4_5 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_6 p4_6 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_7 p4_7 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_8 p4_8 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_9 p4_9 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_10 p4_10 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_11 p4_11 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_12 p4_12 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_13 p4_13 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_14 p4_14 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs4_15 p4_15 g4 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 5
xs5_0 p5_0 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_1 p5_1 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_2 p5_2 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_3 p5_3 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_4 p5_4 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_5 p5_5 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_6 p5_6 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_7 p5_7 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_8 p5_8 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_9 p5_9 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_10 p5_10 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_11 p5_11 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_12 p5_12 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_13 p5_13 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_14 p5_14 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_15 p5_15 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_16 p5_16 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_17 p5_17 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_18 p5_18 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_19 p5_19 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_20 p5_20 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_21 p5_21 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_22 p5_22 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_23 p5_23 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_24 p5_24 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_25 p5_25 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_26 p5_26 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_27 p5_27 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_28 p5_28 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_29 p5_29 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_30 p5_30 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs5_31 p5_31 g5 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* bit 6
xs6_0 p6_0 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_1 p6_1 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_2 p6_2 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_3 p6_3 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_4 p6_4 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_5 p6_5 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_6 p6_6 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_7 p6_7 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_8 p6_8 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_9 p6_9 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_10 p6_10 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_11 p6_11 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_12 p6_12 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_13 p6_13 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_14 p6_14 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_15 p6_15 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_16 p6_16 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_17 p6_17 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_18 p6_18 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_19 p6_19 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_20 p6_20 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_21 p6_21 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_22 p6_22 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_23 p6_23 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_24 p6_24 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_25 p6_25 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_26 p6_26 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_27 p6_27 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_28 p6_28 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_29 p6_29 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_30 p6_30 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_31 p6_31 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_32 p6_32 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_33 p6_33 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_34 p6_34 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_35 p6_35 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_36 p6_36 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_37 p6_37 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_38 p6_38 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_39 p6_39 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_40 p6_40 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_41 p6_41 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_42 p6_42 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_43 p6_43 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_44 p6_44 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_45 p6_45 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_46 p6_46 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_47 p6_47 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_48 p6_48 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_49 p6_49 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_50 p6_50 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_51 p6_51 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_52 p6_52 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_53 p6_53 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_54 p6_54 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_55 p6_55 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_56 p6_56 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_57 p6_57 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_58 p6_58 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_59 p6_59 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_60 p6_60 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_61 p6_61 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_62 p6_62 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74
xs6_63 p6_63 g6 b b sky130_fd_pr__pfet_01v8_lvt w=288 l=0.35 nf=4 ad=41.76 as=62.64 pd=289.16 ps=433.74

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------
* One inverter a bit, so a high code line pulls the switch gate to vss. Bit k
* drives 2^k x 288 um of gate (about 1 pF a leg), so the upper drivers grow
* with the bit to settle in well under a microsecond at ss.
xn0  g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp0  g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn1  g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1  g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn2  g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2  g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn3  g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3  g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4  g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5  g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5  g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn6  g6 b6 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp6  g6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends kurtau_rbank
