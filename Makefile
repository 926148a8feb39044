# ==============================================================================
# Makefile : kurtau build, simulation and test targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kurtau.toml
RECORDS := doc/records
BLOCKS  := kurtau_ota kurtau_cmp kurtau_bias kurtau_vcm

export PYTHONPATH := $(CURDIR)

include rtl/Makefile.inc

.PHONY: all rtl typ corners mc nominal model datasheet test signoff gds layout layout-plot flow clean

all: rtl

rtl: build/rtl/kurtau_seq_cosim.vvp

# ------------------------------------------------------------------------------
# Module runs
# ------------------------------------------------------------------------------

typ: rtl gds
	$(SIGNOFF) sim $(CONFIG) module --corner tt --samples 0
	@$(PYTHON) tools/show_run.py build/signoff/kurtau.sim.module/spec/module/tt

JOBS        ?= $(shell nproc)
CORNERS_RUN := $(SIGNOFF) sim $(CONFIG) module --corner tt,ss_cold,ff_hot,ss_cold_low_rc --samples 0 -j $(JOBS)
MC_RUN      := $(SIGNOFF) sim $(CONFIG) module --corner tt,ss_cold,ff_hot --samples 10 -j $(JOBS)

corners: rtl gds
	@mkdir -p $(RECORDS)
	{ echo "make corners ($(CORNERS_RUN))"; echo; $(CORNERS_RUN); } | tee $(RECORDS)/corners.txt

mc: rtl gds
	@mkdir -p $(RECORDS)
	{ echo "make mc ($(MC_RUN))"; echo; $(MC_RUN); } | tee $(RECORDS)/mc.txt

# The typical run misses its firmware rows until the constants exist, so its
# exit status is left to the generator, which fails on any missing figure.
nominal: rtl gds
	-$(SIGNOFF) sim $(CONFIG) module --corner tt --samples 0
	$(PYTHON) tools/nominal.py build/signoff/kurtau.sim.module/spec/module/tt kurtau/nominal.py

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

MODEL_CORNERS := tt ss_cold ff_hot ss_cold_low_rc
MODEL_RUN     := $(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot,ss_cold_low_rc -j 4

model: rtl gds
	@mkdir -p $(RECORDS)
	{ echo "make model ($(MODEL_RUN))"; echo; $(MODEL_RUN); } | tee $(RECORDS)/model_bench.txt
	$(PYTHON) tools/model_records.py build/signoff/kurtau.sim.model/spec/model $(MODEL_CORNERS)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# The datasheet reads the spec tables of the last sign-off runs, and runs them
# once where there are none.
MODULE_TABLE := build/signoff/kurtau/spec/values.csv
CORE_TABLE   := build/signoff/kurtau_core/spec/values.csv
BANK_TABLE   := build/signoff/kurtau_bank/spec/values.csv
RBANK_TABLE  := build/signoff/kurtau_rbank/spec/values.csv

$(MODULE_TABLE):
	$(SIGNOFF) run -j $(shell nproc) $(CONFIG)

$(CORE_TABLE):
	$(SIGNOFF) run signoff/kurtau_core.toml

$(BANK_TABLE):
	$(SIGNOFF) run signoff/kurtau_bank.toml

$(RBANK_TABLE):
	$(SIGNOFF) run signoff/kurtau_rbank.toml

build/signoff/%/spec/values.csv:
	$(SIGNOFF) run signoff/$*.toml

datasheet: rtl gds $(MODULE_TABLE) $(CORE_TABLE) $(BANK_TABLE) $(RBANK_TABLE) $(BLOCKS:%=build/signoff/%/spec/values.csv)
	$(PYTHON) tools/datasheet.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := build/layout/kurtau_core.gds
DRAWN   := $(CORE) build/layout/kurtau_bank.gds build/layout/kurtau_rbank.gds $(BLOCKS:%=build/layout/%.gds)

# Magic goes on after an error in a batch script, so the old GDS is removed
# first and a missing one stops the build.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -f $@ || { tail -20 $(@D)/$*.log; exit 1; }
	@grep written $(@D)/$*.log

gds: $(DRAWN)

layout: rtl $(DRAWN)
	$(SIGNOFF) run signoff/kurtau_core.toml
	$(SIGNOFF) run signoff/kurtau_bank.toml
	$(SIGNOFF) run signoff/kurtau_rbank.toml
	for block in $(BLOCKS); do $(SIGNOFF) run signoff/$$block.toml || exit 1; done
	$(SIGNOFF) sim $(CONFIG) extracted --corner tt --samples 0

layout-plot: $(DRAWN)
	$(PYTHON) tools/plot_layout.py $(CORE) doc/layout.png
	$(PYTHON) tools/plot_layout.py build/layout/kurtau_bank.gds doc/bank_layout.png
	$(PYTHON) tools/plot_layout.py build/layout/kurtau_rbank.gds doc/rbank_layout.png
	for block in $(BLOCKS); do $(PYTHON) tools/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# ------------------------------------------------------------------------------
# Sequencer flow
# ------------------------------------------------------------------------------

FLOW_RUN  := $(SIGNOFF) sim $(CONFIG) flow
FLOW_TIME := run time: %e s wall, %U s user, %S s system

# The record is written first and shown after, so that make sees the exit
# status of the run and not that of a pipe.
flow:
	@mkdir -p $(RECORDS)
	{ echo "make flow ($(FLOW_RUN))"; echo; /usr/bin/time -f "$(FLOW_TIME)" $(FLOW_RUN) 2>&1; } >$(RECORDS)/flow.txt; \
	status=$$?; cat $(RECORDS)/flow.txt; exit $$status

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: rtl test-seq
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
