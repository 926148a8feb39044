* the same netlist with one capacitor value garbled
.subckt cell a b c d
X0 a b d d sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 1.5e-15
Cw1 b a 2,0f
C2 a c 0.5p
.ends cell
