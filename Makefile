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
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT  ?= $(or $(PYTHON_EXE),python3)
LAYOUT   := $(BUILD)/layout/slice.gds

.PHONY: all netlists rtl layout rules picture test pytest signoff readout crossings clean

all: netlists rtl layout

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

# ------------------------------------------------------------------- layout
# Magic returns 0 after a script error, so its log is searched. It leaves the
# resistor marker layers out of the GDS, and gds_marks.py adds them.
layout: $(LAYOUT)

$(LAYOUT): layout/slice.tcl tools/gds_marks.py
	@rm -rf $(@D) && mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl </dev/null >$(@D)/magic.log 2>&1
	@! grep -i 'error' $(@D)/magic.log || (rm -f $@; false)
	@test -s $@ || (echo "$@: Magic wrote no GDS" >&2; false)
	$(KLAYOUT) tools/gds_marks.py $@

# Picture of the drawn slice for the documents, committed with its generator
picture: $(LAYOUT)
	$(KLAYOUT) tools/layout_png.py $(LAYOUT) doc/slice-layout.png

# Own measurements of LU.b and the wide-metal spacing on the drawn slice
rules: $(LAYOUT)
	$(KLAYOUT) tools/latchup.py $(LAYOUT)
	$(KLAYOUT) tools/widespace.py $(LAYOUT)

# ---------------------------------------------------------------------- tests
test: all pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run, and either one failing fails the target.
signoff: all
	@status=0; \
	signoff run signoff/slice.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# The main job: one readout run at the typical corner, then its reads and its time
readout: all
	signoff sim $(CONFIG) readout --corner tt
	cat $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/post.log
	@grep 'Total analysis time' $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/run.log

clean:
	rm -rf $(BUILD)
