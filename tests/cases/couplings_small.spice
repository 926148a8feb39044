* small extracted netlist with known couplings
.subckt cell a b c d
X0 a b d d sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 c d 1k
C0 a b 1.5e-15
Cw1 b a 2f
C2 A C 0.5p
C3 c
+ b 250aF
C4 a 0 1e-15
.ends cell
