* ==============================================================================
* kurtau_cmos.spice : MOS gate-capacitor reference, anti-series lvt pair
* ==============================================================================

.subckt kurtau_cmos a b mid vss clamp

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
* 16 x 165 um of 0.35 um res_high_po, 2.6 MOhm typical. With the references'
* 13.6 pF on mid, the hold is a phase lag of about R/(4 Rhold) in the
* integrator, 9 mrad, on the MOS path alone. At half this length it raised
* the MOS path's amplitude by another 6 to 10 mV over the MIM path's.
xhold1   mid    hold1  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold2   hold1  hold2  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold3   hold2  hold3  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold4   hold3  hold4  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold5   hold4  hold5  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold6   hold5  hold6  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold7   hold6  hold7  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold8   hold7  hold8  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold9   hold8  hold9  vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold10  hold9  hold10 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold11  hold10 hold11 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold12  hold11 hold12 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold13  hold12 hold13 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold14  hold13 hold14 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold15  hold14 hold15 vss sky130_fd_pr__res_high_po w=0.35 l=165
xhold16  hold15 vss    vss sky130_fd_pr__res_high_po w=0.35 l=165

* The clamp supplies the inversion charge at power-up, which the hold resistor
* alone would take about 20 us to settle. Regular Vt and L = 0.5 for leakage.
xclamp   mid clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends kurtau_cmos
