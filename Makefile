# ------------------------------------------------------------------ Makefile
# suktree build: netlists, sequencer, tests
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := xschem/xschemrc
BUILD    := build
SCHEMS   := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMS))
CONFIG   := signoff/suktree.toml

.PHONY: all netlists rtl test pytest signoff readout clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: $(BUILD)/readseq.vvp

# ----------------------------------------------------------------- schematics
# A parent netlist holds its children, so every netlist follows every schematic.
# xschem exits 1 with no netlist when several runs start without ~/.xschem
$(BUILD)/xschem/%.spice: $(SCHEMS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) xschem/$*.sch
	@test -s $@
	@! grep -q 'IS MISSING' $@ || (echo "$@: a symbol is missing" >&2; rm -f $@; false)

# ------------------------------------------------------------------ sequencer
$(BUILD)/readseq.vvp: rtl/readseq.sv benches/readseq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s readseq_cosim $^

# ---------------------------------------------------------------------- tests
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# The main job: one readout run at the typical corner, then its reads and its time
readout: all
	signoff sim $(CONFIG) readout --corner tt
	cat $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/post.log
	@grep 'Total analysis time' $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/run.log

clean:
	rm -rf $(BUILD)
