# SEQUENCER VIEWS

STDCELL_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

.PHONY: sequencer-views
sequencer-views: build/rtl/porlune_sequencer.vvp build/rtl/porlune_sequencer_cells.sp

build/rtl/porlune_sequencer.vvp: rtl/porlune_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# abc writes its temporary files under TMPDIR
build/rtl/porlune_sequencer_cells.json: rtl/porlune_sequencer.sv flow/synth_cells.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth_cells.log -c flow/synth_cells.tcl

build/rtl/porlune_sequencer_cells.sp: build/rtl/porlune_sequencer_cells.json flow/cells_to_spice.py
	$(PYTHON) flow/cells_to_spice.py $< $(STDCELL_SPICE) porlune_sequencer $@
