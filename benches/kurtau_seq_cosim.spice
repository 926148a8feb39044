* ==============================================================================
* kurtau_seq_cosim.spice : kurtau_seq in d_cosim between XSPICE bridges
* ==============================================================================

* The image build/rtl/kurtau_seq_cosim.vvp is made by its rule in rtl/Makefile.inc.
* The bridges are referenced to node 0, so vss must be the bench's ground. The
* vdd port draws no current, and the logic levels follow the parameter vdd.

.subckt kurtau_logic vdd vss clk rst_n start test shift cmp
+ pd sel_mos sel_mim kick clamp valid error overflow sdo
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9

* ------------------------------------------------------------------------------
* Inputs, switching at vdd/2
* ------------------------------------------------------------------------------

* The bit order matches the wrapper's input vector {clk rst_n start test shift cmp}.
* clk is an event-driven node already (a digital clock in the testbench), so
* the 32 MHz edges cost the analog solver no time points.
ain [rst_n start test shift cmp]
+ [d_rst_n d_start d_test d_shift d_cmp] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* The delay stands for a flop's clock-to-output time at the typical corner.
aseq [clk d_rst_n d_start d_test d_shift d_cmp]
+ [d_pd_n d_sel_mos_n d_sel_mim d_kick_n d_clamp_n d_valid d_error d_overflow d_sdo
+  d_cm9 d_cm8 d_cm7 d_cm6 d_cm5 d_cm4 d_cm3 d_cm2 d_cm1 d_cm0
+  d_cn9 d_cn8 d_cn7 d_cn6 d_cn5 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kurtau_seq_cosim.vvp"]
+ delay=0.4n

* ------------------------------------------------------------------------------
* Outputs, 1 ns edges into the kit buffers of the module
* ------------------------------------------------------------------------------

* pd, sel_mos, kick and clamp arrive inverted and are inverted back here, so
* that they stand high in the operating point, before Icarus has run.

aout [~d_pd_n ~d_sel_mos_n d_sel_mim ~d_kick_n ~d_clamp_n d_valid d_error d_overflow d_sdo
+     d_cm0 d_cm1 d_cm2 d_cm3 d_cm4 d_cm5 d_cm6 d_cm7 d_cm8 d_cm9
+     d_cn0 d_cn1 d_cn2 d_cn3 d_cn4 d_cn5 d_cn6 d_cn7 d_cn8 d_cn9]
+ [pd sel_mos sel_mim kick clamp valid error overflow sdo
+  cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9
+  cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1n t_fall=1n

.ends kurtau_logic
