# ==============================================================================
# Makefile.inc : build and test rules for the sequencer RTL
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_RTL := rtl/kurtau_seq.sv
HARNESS := tests/logic/kurtau_seq_harness.svh

# ------------------------------------------------------------------------------
# Co-simulation image for ngspice d_cosim (ivlng)
# ------------------------------------------------------------------------------

# The path stays lower case, because ngspice lowers the case of sim_args.
build/rtl/kurtau_seq_cosim.vvp: rtl/kurtau_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s kurtau_seq_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Self-checking testbench
# ------------------------------------------------------------------------------

build/rtl/kurtau_seq_tb.vvp: tests/logic/kurtau_seq_tb.sv $(SEQ_RTL) $(HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -grelative-include -s kurtau_seq_tb -o $@ $(filter %.sv,$^)

.PHONY: test-seq
test-seq: build/rtl/kurtau_seq_tb.vvp
	$(VVP) -n $<

# ------------------------------------------------------------------------------
# Test-mode records
# ------------------------------------------------------------------------------

build/rtl/kurtau_seq_records.vvp: tests/logic/kurtau_seq_records_tb.sv $(SEQ_RTL) $(HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -grelative-include -s kurtau_seq_records_tb -o $@ $(filter %.sv,$^)

.PHONY: records
records: build/rtl/kurtau_seq_records.vvp
	$(VVP) -n $< +records=tests/cases/records.txt
