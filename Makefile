# ------------------------------------------------------------------ Makefile
# suktree build: netlists, sequencer, tests
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := xschem/xschemrc
BUILD    := build
SCHEMS   := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMS))

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# ----------------------------------------------------------------- schematics
# xschem exits 1 with no netlist when several runs start without ~/.xschem
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf $(BUILD)
