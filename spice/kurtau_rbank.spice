* ==============================================================================
* kurtau_rbank.spice : 7-bit parallel res_high_po bank of the front end
* ==============================================================================

.subckt kurtau_rbank a b b0 b1 b2 b3 b4 b5 b6 vdd vss

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Each leg is four of the ring's 1.41 um x 43.45 um units in series (41 kOhm),
* so the bank follows the ring resistor with the poly line width of every
* corner, and is 643 Ohm at code 64. Bit k holds 2^k legs. Bit 0's leg ends
* on its own node p0_0, and the legs of the upper bits end in pairs on p<k>_<j>.

* bit 0
xr0_0a a      m0_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr0_0b m0_0a m0_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr0_0c m0_0b m0_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr0_0d m0_0c p0_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 1
xr1_0a a      m1_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_0b m1_0a m1_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_0c m1_0b m1_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_0d m1_0c p1_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1a a      m1_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1b m1_1a m1_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1c m1_1b m1_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr1_1d m1_1c p1_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 2
xr2_0a a      m2_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_0b m2_0a m2_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_0c m2_0b m2_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_0d m2_0c p2_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1a a      m2_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1b m2_1a m2_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1c m2_1b m2_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_1d m2_1c p2_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2a a      m2_2a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2b m2_2a m2_2b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2c m2_2b m2_2c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_2d m2_2c p2_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3a a      m2_3a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3b m2_3a m2_3b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3c m2_3b m2_3c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr2_3d m2_3c p2_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 3
xr3_0a a      m3_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_0b m3_0a m3_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_0c m3_0b m3_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_0d m3_0c p3_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1a a      m3_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1b m3_1a m3_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1c m3_1b m3_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_1d m3_1c p3_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2a a      m3_2a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2b m3_2a m3_2b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2c m3_2b m3_2c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_2d m3_2c p3_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3a a      m3_3a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3b m3_3a m3_3b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3c m3_3b m3_3c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_3d m3_3c p3_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4a a      m3_4a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4b m3_4a m3_4b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4c m3_4b m3_4c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_4d m3_4c p3_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5a a      m3_5a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5b m3_5a m3_5b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5c m3_5b m3_5c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_5d m3_5c p3_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6a a      m3_6a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6b m3_6a m3_6b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6c m3_6b m3_6c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_6d m3_6c p3_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7a a      m3_7a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7b m3_7a m3_7b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7c m3_7b m3_7c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr3_7d m3_7c p3_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 4
xr4_0a a      m4_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_0b m4_0a m4_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_0c m4_0b m4_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_0d m4_0c p4_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1a a      m4_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1b m4_1a m4_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1c m4_1b m4_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_1d m4_1c p4_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2a a      m4_2a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2b m4_2a m4_2b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2c m4_2b m4_2c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_2d m4_2c p4_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3a a      m4_3a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3b m4_3a m4_3b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3c m4_3b m4_3c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_3d m4_3c p4_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4a a      m4_4a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4b m4_4a m4_4b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4c m4_4b m4_4c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_4d m4_4c p4_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5a a      m4_5a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5b m4_5a m4_5b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5c m4_5b m4_5c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_5d m4_5c p4_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6a a      m4_6a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6b m4_6a m4_6b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6c m4_6b m4_6c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_6d m4_6c p4_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7a a      m4_7a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7b m4_7a m4_7b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7c m4_7b m4_7c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_7d m4_7c p4_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8a a      m4_8a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8b m4_8a m4_8b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8c m4_8b m4_8c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_8d m4_8c p4_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9a a      m4_9a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9b m4_9a m4_9b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9c m4_9b m4_9c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_9d m4_9c p4_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10a a      m4_10a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10b m4_10a m4_10b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10c m4_10b m4_10c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_10d m4_10c p4_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11a a      m4_11a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11b m4_11a m4_11b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11c m4_11b m4_11c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_11d m4_11c p4_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12a a      m4_12a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12b m4_12a m4_12b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12c m4_12b m4_12c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_12d m4_12c p4_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13a a      m4_13a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13b m4_13a m4_13b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13c m4_13b m4_13c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_13d m4_13c p4_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14a a      m4_14a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14b m4_14a m4_14b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14c m4_14b m4_14c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_14d m4_14c p4_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15a a      m4_15a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15b m4_15a m4_15b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15c m4_15b m4_15c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr4_15d m4_15c p4_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 5
xr5_0a a      m5_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_0b m5_0a m5_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_0c m5_0b m5_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_0d m5_0c p5_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1a a      m5_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1b m5_1a m5_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1c m5_1b m5_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_1d m5_1c p5_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2a a      m5_2a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2b m5_2a m5_2b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2c m5_2b m5_2c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_2d m5_2c p5_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3a a      m5_3a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3b m5_3a m5_3b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3c m5_3b m5_3c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_3d m5_3c p5_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4a a      m5_4a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4b m5_4a m5_4b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4c m5_4b m5_4c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_4d m5_4c p5_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5a a      m5_5a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5b m5_5a m5_5b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5c m5_5b m5_5c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_5d m5_5c p5_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6a a      m5_6a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6b m5_6a m5_6b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6c m5_6b m5_6c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_6d m5_6c p5_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7a a      m5_7a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7b m5_7a m5_7b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7c m5_7b m5_7c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_7d m5_7c p5_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8a a      m5_8a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8b m5_8a m5_8b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8c m5_8b m5_8c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_8d m5_8c p5_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9a a      m5_9a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9b m5_9a m5_9b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9c m5_9b m5_9c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_9d m5_9c p5_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10a a      m5_10a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10b m5_10a m5_10b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10c m5_10b m5_10c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_10d m5_10c p5_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11a a      m5_11a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11b m5_11a m5_11b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11c m5_11b m5_11c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_11d m5_11c p5_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12a a      m5_12a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12b m5_12a m5_12b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12c m5_12b m5_12c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_12d m5_12c p5_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13a a      m5_13a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13b m5_13a m5_13b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13c m5_13b m5_13c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_13d m5_13c p5_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14a a      m5_14a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14b m5_14a m5_14b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14c m5_14b m5_14c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_14d m5_14c p5_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15a a      m5_15a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15b m5_15a m5_15b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15c m5_15b m5_15c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_15d m5_15c p5_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16a a      m5_16a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16b m5_16a m5_16b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16c m5_16b m5_16c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_16d m5_16c p5_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17a a      m5_17a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17b m5_17a m5_17b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17c m5_17b m5_17c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_17d m5_17c p5_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18a a      m5_18a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18b m5_18a m5_18b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18c m5_18b m5_18c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_18d m5_18c p5_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19a a      m5_19a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19b m5_19a m5_19b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19c m5_19b m5_19c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_19d m5_19c p5_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20a a      m5_20a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20b m5_20a m5_20b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20c m5_20b m5_20c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_20d m5_20c p5_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21a a      m5_21a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21b m5_21a m5_21b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21c m5_21b m5_21c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_21d m5_21c p5_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22a a      m5_22a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22b m5_22a m5_22b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22c m5_22b m5_22c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_22d m5_22c p5_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23a a      m5_23a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23b m5_23a m5_23b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23c m5_23b m5_23c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_23d m5_23c p5_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24a a      m5_24a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24b m5_24a m5_24b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24c m5_24b m5_24c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_24d m5_24c p5_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25a a      m5_25a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25b m5_25a m5_25b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25c m5_25b m5_25c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_25d m5_25c p5_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26a a      m5_26a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26b m5_26a m5_26b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26c m5_26b m5_26c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_26d m5_26c p5_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27a a      m5_27a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27b m5_27a m5_27b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27c m5_27b m5_27c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_27d m5_27c p5_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28a a      m5_28a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28b m5_28a m5_28b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28c m5_28b m5_28c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_28d m5_28c p5_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29a a      m5_29a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29b m5_29a m5_29b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29c m5_29b m5_29c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_29d m5_29c p5_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30a a      m5_30a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30b m5_30a m5_30b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30c m5_30b m5_30c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_30d m5_30c p5_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31a a      m5_31a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31b m5_31a m5_31b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31c m5_31b m5_31c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr5_31d m5_31c p5_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* bit 6
xr6_0a a      m6_0a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_0b m6_0a m6_0b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_0c m6_0b m6_0c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_0d m6_0c p6_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1a a      m6_1a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1b m6_1a m6_1b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1c m6_1b m6_1c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_1d m6_1c p6_0 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2a a      m6_2a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2b m6_2a m6_2b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2c m6_2b m6_2c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_2d m6_2c p6_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3a a      m6_3a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3b m6_3a m6_3b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3c m6_3b m6_3c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_3d m6_3c p6_1 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4a a      m6_4a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4b m6_4a m6_4b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4c m6_4b m6_4c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_4d m6_4c p6_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5a a      m6_5a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5b m6_5a m6_5b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5c m6_5b m6_5c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_5d m6_5c p6_2 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6a a      m6_6a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6b m6_6a m6_6b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6c m6_6b m6_6c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_6d m6_6c p6_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7a a      m6_7a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7b m6_7a m6_7b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7c m6_7b m6_7c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_7d m6_7c p6_3 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8a a      m6_8a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8b m6_8a m6_8b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8c m6_8b m6_8c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_8d m6_8c p6_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9a a      m6_9a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9b m6_9a m6_9b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9c m6_9b m6_9c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_9d m6_9c p6_4 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10a a      m6_10a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10b m6_10a m6_10b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10c m6_10b m6_10c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_10d m6_10c p6_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11a a      m6_11a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11b m6_11a m6_11b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11c m6_11b m6_11c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_11d m6_11c p6_5 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12a a      m6_12a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12b m6_12a m6_12b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12c m6_12b m6_12c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_12d m6_12c p6_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13a a      m6_13a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13b m6_13a m6_13b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13c m6_13b m6_13c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_13d m6_13c p6_6 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14a a      m6_14a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14b m6_14a m6_14b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14c m6_14b m6_14c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_14d m6_14c p6_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15a a      m6_15a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15b m6_15a m6_15b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15c m6_15b m6_15c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_15d m6_15c p6_7 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16a a      m6_16a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16b m6_16a m6_16b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16c m6_16b m6_16c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_16d m6_16c p6_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17a a      m6_17a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17b m6_17a m6_17b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17c m6_17b m6_17c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_17d m6_17c p6_8 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18a a      m6_18a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18b m6_18a m6_18b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18c m6_18b m6_18c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_18d m6_18c p6_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19a a      m6_19a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19b m6_19a m6_19b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19c m6_19b m6_19c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_19d m6_19c p6_9 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20a a      m6_20a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20b m6_20a m6_20b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20c m6_20b m6_20c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_20d m6_20c p6_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21a a      m6_21a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21b m6_21a m6_21b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21c m6_21b m6_21c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_21d m6_21c p6_10 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22a a      m6_22a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22b m6_22a m6_22b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22c m6_22b m6_22c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_22d m6_22c p6_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23a a      m6_23a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23b m6_23a m6_23b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23c m6_23b m6_23c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_23d m6_23c p6_11 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24a a      m6_24a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24b m6_24a m6_24b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24c m6_24b m6_24c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_24d m6_24c p6_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25a a      m6_25a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25b m6_25a m6_25b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25c m6_25b m6_25c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_25d m6_25c p6_12 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26a a      m6_26a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26b m6_26a m6_26b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26c m6_26b m6_26c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_26d m6_26c p6_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27a a      m6_27a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27b m6_27a m6_27b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27c m6_27b m6_27c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_27d m6_27c p6_13 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28a a      m6_28a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28b m6_28a m6_28b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28c m6_28b m6_28c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_28d m6_28c p6_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29a a      m6_29a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29b m6_29a m6_29b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29c m6_29b m6_29c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_29d m6_29c p6_14 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30a a      m6_30a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30b m6_30a m6_30b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30c m6_30b m6_30c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_30d m6_30c p6_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31a a      m6_31a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31b m6_31a m6_31b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31c m6_31b m6_31c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_31d m6_31c p6_15 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32a a      m6_32a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32b m6_32a m6_32b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32c m6_32b m6_32c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_32d m6_32c p6_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33a a      m6_33a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33b m6_33a m6_33b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33c m6_33b m6_33c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_33d m6_33c p6_16 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34a a      m6_34a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34b m6_34a m6_34b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34c m6_34b m6_34c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_34d m6_34c p6_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35a a      m6_35a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35b m6_35a m6_35b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35c m6_35b m6_35c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_35d m6_35c p6_17 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36a a      m6_36a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36b m6_36a m6_36b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36c m6_36b m6_36c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_36d m6_36c p6_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37a a      m6_37a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37b m6_37a m6_37b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37c m6_37b m6_37c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_37d m6_37c p6_18 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38a a      m6_38a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38b m6_38a m6_38b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38c m6_38b m6_38c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_38d m6_38c p6_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39a a      m6_39a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39b m6_39a m6_39b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39c m6_39b m6_39c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_39d m6_39c p6_19 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40a a      m6_40a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40b m6_40a m6_40b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40c m6_40b m6_40c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_40d m6_40c p6_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41a a      m6_41a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41b m6_41a m6_41b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41c m6_41b m6_41c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_41d m6_41c p6_20 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42a a      m6_42a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42b m6_42a m6_42b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42c m6_42b m6_42c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_42d m6_42c p6_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43a a      m6_43a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43b m6_43a m6_43b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43c m6_43b m6_43c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_43d m6_43c p6_21 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44a a      m6_44a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44b m6_44a m6_44b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44c m6_44b m6_44c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_44d m6_44c p6_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45a a      m6_45a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45b m6_45a m6_45b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45c m6_45b m6_45c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_45d m6_45c p6_22 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46a a      m6_46a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46b m6_46a m6_46b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46c m6_46b m6_46c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_46d m6_46c p6_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47a a      m6_47a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47b m6_47a m6_47b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47c m6_47b m6_47c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_47d m6_47c p6_23 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48a a      m6_48a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48b m6_48a m6_48b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48c m6_48b m6_48c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_48d m6_48c p6_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49a a      m6_49a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49b m6_49a m6_49b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49c m6_49b m6_49c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_49d m6_49c p6_24 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50a a      m6_50a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50b m6_50a m6_50b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50c m6_50b m6_50c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_50d m6_50c p6_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51a a      m6_51a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51b m6_51a m6_51b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51c m6_51b m6_51c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_51d m6_51c p6_25 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52a a      m6_52a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52b m6_52a m6_52b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52c m6_52b m6_52c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_52d m6_52c p6_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53a a      m6_53a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53b m6_53a m6_53b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53c m6_53b m6_53c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_53d m6_53c p6_26 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54a a      m6_54a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54b m6_54a m6_54b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54c m6_54b m6_54c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_54d m6_54c p6_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55a a      m6_55a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55b m6_55a m6_55b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55c m6_55b m6_55c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_55d m6_55c p6_27 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56a a      m6_56a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56b m6_56a m6_56b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56c m6_56b m6_56c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_56d m6_56c p6_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57a a      m6_57a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57b m6_57a m6_57b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57c m6_57b m6_57c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_57d m6_57c p6_28 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58a a      m6_58a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58b m6_58a m6_58b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58c m6_58b m6_58c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_58d m6_58c p6_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59a a      m6_59a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59b m6_59a m6_59b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59c m6_59b m6_59c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_59d m6_59c p6_29 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60a a      m6_60a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60b m6_60a m6_60b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60c m6_60b m6_60c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_60d m6_60c p6_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61a a      m6_61a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61b m6_61a m6_61b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61c m6_61b m6_61c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_61d m6_61c p6_30 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62a a      m6_62a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62b m6_62a m6_62b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62c m6_62b m6_62c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_62d m6_62c p6_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63a a      m6_63a vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63b m6_63a m6_63b vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63c m6_63b m6_63c vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xr6_63d m6_63c p6_31 vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* Two units at each end of every row of the layout, and four in the free half
* of bit 0's slot, with every terminal on vss.

xd0  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd1  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd2  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd3  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd4  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd5  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd6  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd7  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd8  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd9  vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd10 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd11 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd12 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd13 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd14 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd15 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd16 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd17 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd18 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45
xd19 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=43.45

* ------------------------------------------------------------------------------
* Switch segments
* ------------------------------------------------------------------------------
* Bit k's switch is split into one segment a pair of legs (bit 0's into one
* of half the width), so that each pair with its segment is the same cell and
* no plate bus carries a bit's current. 160 um of pfet_01v8_lvt a leg keeps
* the switch at 0.24% of the leg at ss, 1.62 V, 70 C with low R, and at 0.29%
* at sf, 1.62 V, 0 C with low R, where vcm leaves the gate 0.9 V of drive
* (0.14% at tt). The n-well is on b, so the body effect is nil. One finger a
* segment: the extracted bank then holds 64 transistors, each a full
* evaluation in every time step of the module run.

* bit 0
xs0_0 p0_0 g0 b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* bit 1
xs1_0 p1_0 g1 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* bit 2
xs2_0 p2_0 g2 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs2_1 p2_1 g2 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* bit 3
xs3_0 p3_0 g3 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs3_1 p3_1 g3 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs3_2 p3_2 g3 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs3_3 p3_3 g3 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* bit 4
xs4_0 p4_0 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_1 p4_1 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_2 p4_2 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_3 p4_3 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_4 p4_4 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_5 p4_5 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_6 p4_6 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs4_7 p4_7 g4 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* bit 5
xs5_0 p5_0 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_1 p5_1 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_2 p5_2 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_3 p5_3 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_4 p5_4 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_5 p5_5 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_6 p5_6 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_7 p5_7 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_8 p5_8 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_9 p5_9 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_10 p5_10 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_11 p5_11 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_12 p5_12 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_13 p5_13 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_14 p5_14 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs5_15 p5_15 g5 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* bit 6
xs6_0 p6_0 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_1 p6_1 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_2 p6_2 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_3 p6_3 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_4 p6_4 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_5 p6_5 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_6 p6_6 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_7 p6_7 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_8 p6_8 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_9 p6_9 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_10 p6_10 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_11 p6_11 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_12 p6_12 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_13 p6_13 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_14 p6_14 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_15 p6_15 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_16 p6_16 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_17 p6_17 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_18 p6_18 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_19 p6_19 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_20 p6_20 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_21 p6_21 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_22 p6_22 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_23 p6_23 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_24 p6_24 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_25 p6_25 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_26 p6_26 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_27 p6_27 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_28 p6_28 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_29 p6_29 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_30 p6_30 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xs6_31 p6_31 g6 b b sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------
* One inverter a bit, so a high code line pulls the switch gate to vss. Bit k
* drives 2^k x 160 um of gate (about 0.5 pF a leg), so the upper drivers grow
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
