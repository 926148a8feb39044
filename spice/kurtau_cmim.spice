* ==============================================================================
* kurtau_cmim.spice : code-64 replica of the MIM bank
* ==============================================================================

.subckt kurtau_cmim top bot vss

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* 5 um x 5 um units, 53 fF each at the typical corner (the kit's edge term adds
* about 6%). Pin c1 is the metal3 bottom plate and c0 the capm top plate, as
* Magic extracts the device. The bottom plates go to bot, the integrator output,
* because that low-impedance node can carry the larger plate parasitic.

xunit0   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit1   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit2   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit3   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit4   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit5   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit6   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit7   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit8   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9   plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit10  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit11  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit12  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit13  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit14  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit15  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit16  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit17  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit18  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit19  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit20  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit21  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit22  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit23  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit24  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit25  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit26  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit27  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit28  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit29  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit30  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit31  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit32  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit33  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit34  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit35  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit36  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit37  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit38  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit39  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit40  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit41  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit42  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit43  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit44  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit45  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit46  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit47  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit48  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit49  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit50  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit51  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit52  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit53  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit54  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit55  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit56  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit57  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit58  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit59  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit60  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit61  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit62  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit63  plate bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------------------------
* Bank switch, MSB in the on state
* ------------------------------------------------------------------------------
* Gate at vss and n-well on top, so the switch is on without a supply. 40 um
* gives 232 Ohm typical and 363 Ohm at ss_cold in series with 3.4 pF. Four
* fingers of 10 um, xschem shared-diffusion formulas, drain on the plates.
xswitch  plate vss top top sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends kurtau_cmim
