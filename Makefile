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
DRAWN    := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
LAYOUTS  := $(DRAWN:%=$(BUILD)/layout/%.gds)

.PHONY: all netlists rtl seq layout extract rules picture pairnode plots test pytest signoff readout crossings stress deadtime clean

all: netlists rtl layout extract

netlists: $(NETLISTS)

rtl: $(BUILD)/readseq.vvp $(BUILD)/seqtb.vvp $(BUILD)/seqreset.vvp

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

$(BUILD)/seqtb.vvp $(BUILD)/seqreset.vvp: $(BUILD)/%.vvp: rtl/readseq.sv benches/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s $* $^

# Both testbenches, as signoff runs them
seq: rtl
	bash benches/seqrun.sh seqtb failures
	bash benches/seqrun.sh seqreset unknowns

# ------------------------------------------------------------------- layout
# Magic returns 0 after a script error, so its log is searched. It leaves the
# resistor marker layers out of the GDS, and gds_marks.py adds them.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl tools/gds_marks.py
	@rm -rf $(@D)/$* && mkdir -p $(@D)/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >$(@D)/$*/magic.log 2>&1
	@! grep -i 'error' $(@D)/$*/magic.log || (rm -f $@; false)
	@test -s $@ || (echo "$@: Magic wrote no GDS" >&2; false)
	$(KLAYOUT) tools/gds_marks.py $@

# Extracted cells for the whole-circuit decks: the matched netlist from
# signoff, with the fingers of each device merged into one. One extraction
# at a time, because they share signoff's work folder.
MERGED := $(DRAWN:%=$(BUILD)/extracted/%.merged.spice)

extract: $(MERGED)

.NOTPARALLEL: extract
$(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds $(NETLISTS) tools/merge_fingers.py
	signoff extract signoff/core.toml $*
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# Trial pair node of the floorplan, outside the product cells: drawn from
# the slice and tgsw GDS and extracted by Magic, capacitance only
pairnode: $(BUILD)/layout/slice.gds $(BUILD)/layout/tgsw.gds
	@rm -rf $(BUILD)/layout/pairnode && mkdir -p $(BUILD)/layout/pairnode
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trial/pairnode.tcl </dev/null >$(BUILD)/layout/pairnode/magic.log 2>&1
	@! grep -i 'error' $(BUILD)/layout/pairnode/magic.log || false
	@test -s $(BUILD)/layout/pairnode/pairnode.flat.spice || (echo "pairnode: Magic wrote no netlist" >&2; false)
	$(PYTHON) layout/trial/pairnode_caps.py $(BUILD)/layout/pairnode

# Pictures of the drawn cells for the documents, committed with their generator
picture: $(LAYOUTS)
	$(KLAYOUT) tools/layout_png.py doc/slice-layout.png $(BUILD)/layout/slice.gds
	$(KLAYOUT) tools/layout_png.py doc/cells-analog.png $(addprefix $(BUILD)/layout/,slice.gds buffer.gds bias.gds)
	$(KLAYOUT) tools/layout_png.py doc/cells-logic.png $(addprefix $(BUILD)/layout/,arbnode.gds chctl.gds addrenc.gds tgsw.gds prech.gds)

# Datasheet curves from the outputs of a whole signoff run of suktree.toml
RUN ?= signoff run of this checkout
plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/suktree doc/plots "$(RUN)"

# Own measurements of LU.b and the wide-metal spacing on every drawn cell
rules: $(LAYOUTS)
	@status=0; for gds in $(LAYOUTS); do \
	    $(KLAYOUT) tools/latchup.py $$gds || status=1; \
	    $(KLAYOUT) tools/widespace.py $$gds || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------- tests
test: all pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run, and either one failing fails the target.
signoff: all
	@status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# The main job: one readout run at the typical corner, then its reads and its time
readout: all
	signoff sim $(CONFIG) readout --corner tt
	cat $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/post.log
	@grep 'Total analysis time' $(BUILD)/signoff/suktree.sim.readout/spec/readout/tt/run.log

# A recorded run outside CI: signoff run of signoff/NAME.toml, its table
# written to doc/NAME.md even when a row misses, and the target failing then.
# Arguments: NAME, title, the sentence that introduces the table.
define recorded
	@status=0; \
	signoff run signoff/$(1).toml -j $(JOBS) >$(BUILD)/$(1).log 2>&1 || status=$$?; \
	{ echo "# $(2)"; echo; \
	  echo "Generated by \`make $(1)\` (\`signoff run signoff/$(1).toml\`); not edited by hand."; echo; \
	  echo "$(3)"; echo; \
	  cat $(BUILD)/signoff/$(1)/spec/table.md && echo && \
	  echo "Verdict: $$(tail -n 1 $(BUILD)/$(1).log)"; } >doc/$(1).md || status=1; \
	tail -n 1 $(BUILD)/$(1).log; exit $$status
endef

# Shortest block benches at the crossings of the corners
crossings: all
	$(call recorded,crossings,suktree crossings of the corners,The table below gives every row of the crossings configuration at its worst corner.)

# Dead time over 40 mismatch samples at ff
deadtime: all
	$(call recorded,deadtime,suktree dead time over mismatch,The table below gives the baseline bench's rows over 40 mismatch samples at ff.)

# Seeded stress runs of the whole circuit, outside CI: five seeds at tt, ss
# and ff, the first at ff with 1.08 V, and the recovery case after a
# full-scale pile-up at tt, ss and ff. The table lists every run,
# failures too, and the target fails when a run did not end with a table.
JOBS   ?= 2
SEEDS  := 1 2 3 4 5
STRESS := $(BUILD)/stress
stress: all
	-signoff sim signoff/stress.toml $(SEEDS:%=stress%) --corner tt,ss,ff -j $(JOBS) --out $(STRESS)/main >$(BUILD)/stress.log 2>&1
	-signoff sim signoff/stress.toml stress1 --corner ff_low --out $(STRESS)/low >>$(BUILD)/stress.log 2>&1
	-signoff sim signoff/stress.toml recovery --corner tt,ss,ff -j $(JOBS) --out $(STRESS)/recovery >>$(BUILD)/stress.log 2>&1
	$(PYTHON) benches/stress.py table --out doc/stress.md --command "make stress" --run "$(RUN)" \
	    $(foreach s,$(SEEDS),$(foreach c,tt:1.2 ss:1.08 ff:1.32,$(s):$(subst :,:,$(c)):$(STRESS)/main/spec/stress$(s)/$(word 1,$(subst :, ,$(c))))) \
	    1:ff_low:1.08:$(STRESS)/low/spec/stress1/ff_low \
	    $(foreach c,tt:1.2 ss:1.08 ff:1.32,recovery:$(c):$(STRESS)/recovery/spec/recovery/$(word 1,$(subst :, ,$(c))))

clean:
	rm -rf $(BUILD)
