* ==============================================================================
* kurtau_cmp.spice : continuous-time comparator with hysteresis
* ==============================================================================

.subckt kurtau_cmp vdd vss pd ibias inp inn out

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 5 uA diode, 20 uA tail, L = 2 for mirror accuracy and low leakage
xbias    ibias  ibias  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.29   ad=0.58   ps=2.29   pd=4.58
xtail    tail   ibias  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4 as=0.3625 ad=0.29   ps=2.8625 pd=2.29

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* lvt for headroom at vcm = 0.9 V, 8/0.5 a side, drawn as four fingers of
* 2 um a side in the order A A B B B B A A between two dummies. Junction
* areas and perimeters throughout are those of the drawn shared diffusion.
xinp1    drainp inp    tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.87   ad=0.58   ps=6.87   pd=4.58
xinp2    drainp inp    tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.87   ad=0.58   ps=6.87   pd=4.58
xinn1    drainn inn    tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.58   ad=0.58   ps=4.58   pd=4.58
xinn2    drainn inn    tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.58   ad=0.58   ps=4.58   pd=4.58
xdum1    vss    vss    vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.87   ad=0.58   ps=6.87   pd=4.58
xdum2    vss    vss    vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=0.87   ad=0.58   ps=6.87   pd=4.58

* ------------------------------------------------------------------------------
* Hysteresis load
* ------------------------------------------------------------------------------
* The cross-coupled pair is 1.6 times the diodes, which gives +-12 to 15 mV.
* That keeps the window wider than 20 mV peak to peak of ripple at every corner.
xdiodep  drainp drainp vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5 nf=1 as=0.29   ad=0.435  ps=2.58   pd=3.87
xdioden  drainn drainn vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5 nf=1 as=0.29   ad=0.435  ps=2.58   pd=3.87
xcrossp  drainp drainn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 nf=1 as=0.696  ad=0.464  ps=5.67   pd=3.78
xcrossn  drainn drainp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 nf=1 as=0.696  ad=0.464  ps=5.67   pd=3.78

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* 1:1 copies of the diodes, so the stage draws the tail current once
xoutp    mirror drainp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58
xoutn    stage  drainn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58
xmirror  mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   nf=1 as=0.29   ad=0.58   ps=2.29   pd=4.58
xsink    stage  mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   nf=1 as=0.29   ad=0.58   ps=2.29   pd=4.58

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* L = 0.3 for leakage, last stage sized for a buf_2 input and its wire
xinv1n   buffer1 stage   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 as=0.0725 ad=0.145  ps=0.79   pd=1.58
xinv1p   buffer1 stage   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.3 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58
xinv2n   buffer2 buffer1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 nf=1 as=0.0725 ad=0.145  ps=0.79   pd=1.58
xinv2p   buffer2 buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.3 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58
xinv3n   out     buffer2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.3 nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58
xinv3p   out     buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.3 nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* small switches, L = 0.5 for leakage
xpdn     pdb    pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58
xpdp     pdb    pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58

* The tail is pulled to vdd rather than vss, so no current flows when the
* powered-down oscillator leaves the inputs high.
xofftail tail   pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58
xoffp    drainp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.145  ps=1.29   pd=1.29
xoffn    drainn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.145  ps=1.29   pd=1.29
xoffst   stage  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58
xoffmir  mirror pd  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58
xoffbias ibias  pd  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.5 nf=1 as=0.145  ad=0.29   ps=1.29   pd=2.58

.ends kurtau_cmp
