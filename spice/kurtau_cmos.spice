* ==============================================================================
* kurtau_cmos.spice : MOS gate-capacitor reference, anti-series lvt pair
* ==============================================================================

.subckt kurtau_cmos a b vss clamp

* ------------------------------------------------------------------------------
* Gate capacitors
* ------------------------------------------------------------------------------
* Six instances a side, each 4 fingers of 8 um x 5.9 um, so 1133 um2 a side.
* L = 5.9 sets the cell to the code-64 replica at the typical corner (depletion
* and junction capacitance of mid included). Fingers this short keep the
* channel's own RC far above 500 kHz, and twelve instances average twelve
* mismatch draws. All five diffusion strips of a device are on mid (xschem
* shared-diffusion formulas, source on the outer strips).
xgatea1  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgatea2  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgatea3  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgatea4  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgatea5  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgatea6  mid a mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16

xgateb1  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgateb2  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgateb3  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgateb4  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgateb5  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
xgateb6  mid b mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=5.9 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16

* ------------------------------------------------------------------------------
* Middle node hold
* ------------------------------------------------------------------------------
* 4 x 330 um of 0.35 um res_high_po, 1.32 MOhm typical and 1.19 MOhm at the
* low corner, so mid floats at 500 kHz.
xhold1   mid   hold1 vss sky130_fd_pr__res_high_po w=0.35 l=330
xhold2   hold1 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=330
xhold3   hold2 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=330
xhold4   hold3 vss   vss sky130_fd_pr__res_high_po w=0.35 l=330

* The clamp supplies the inversion charge at power-up, which the hold resistor
* alone would take about 20 us to settle. Regular Vt and L = 0.5 for leakage.
xclamp   mid clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwirea   a   vss 10f
cwireb   b   vss 10f
cwiremid mid vss 10f

.ends kurtau_cmos
