ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed PDKs)
endif
export PDK_ROOT
PDK ?= sky130A
JOBS ?= $(shell nproc)
export PDK

BUILD   := build
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS   := readout_cell bias_mirror readout_tile row_decoder hitor_keeper column_mux
# Cells drawn as schematics whose layout is not generated yet
SHEETS  := readout_column bias_column vref_divider
BENCHES := pixel read column idle
MODELS  := spad_model

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice) $(SHEETS:%=$(BUILD)/netlist/%.spice) $(BENCHES:%=$(BUILD)/netlist/%.spice) $(MODELS:%=$(BUILD)/netlist/%.spice)
SVGS     := $(CELLS:%=$(BUILD)/doc/%.svg) $(SHEETS:%=$(BUILD)/doc/%.svg)
LAYOUTS  := $(CELLS:%=$(BUILD)/gds/%.gds)
SIZING   := sizing/lib.tcl sizing/keeper.tcl sizing/decoder.tcl
SIZED    := $(BUILD)/netlist/readout_cell.spice $(BUILD)/gds/readout_cell.gds signoff/readout_column.limits.toml

.PHONY: all netlist layout sized sizing check test misses signoff lock clean enclosure enclosure-magic enclosure-klayout kit-rules schematics svg xor

all: netlist layout sized svg

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# NETLISTS
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) --tcl "set top_is_subckt 1" -o $(@D) -N $*.spice $<
	@test -s $@

$(BENCHES:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: benches/%.sch benches/spad_model.sch benches/spad_model.sym xschem/*.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@test -s $@

# The monoflop study includes this netlist, so the pixel bench and the study
# share the one SPAD model drawn in benches/spad_model.sch.
$(BUILD)/netlist/spad_model.spice: benches/spad_model.sch benches/spad_model.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) --tcl "set top_is_subckt 1" -o $(@D) -N spad_model.spice $<
	@test -s $@

# SCHEMATIC DRAWINGS
# `make schematics` redraws the committed sheets from xschem/draw/.
schematics:
	python3 xschem/draw/readout_cell.py
	python3 xschem/draw/bias_mirror.py
	python3 xschem/draw/readout_tile.py
	python3 xschem/draw/row_decoder.py
	python3 xschem/draw/hitor_keeper.py
	python3 xschem/draw/column_mux.py
	python3 xschem/draw/readout_column.py
	python3 benches/draw.py
	python3 xschem/draw/bias_column.py
	python3 xschem/draw/vref_divider.py

svg: $(SVGS)

# xschem looks a relative schematic name up in its library path first, so the
# paths it gets here are absolute.
$(BUILD)/doc/%.svg: xschem/%.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D)
	rm -f $@
	xschem -q -x --rcfile xschem/xschemrc --tcl "set dark_colorscheme 0" --svg --plotfile $(abspath $@) $(abspath $<)
	@grep -q '</svg>' $@ || { echo "xschem wrote no SVG for $<"; exit 1; }

# LAYOUT
$(BUILD)/gds/%.gds: layout/%.tcl layout/build.tcl layout/kaklet/*.tcl $(BUILD)/netlist/%.spice
	@mkdir -p $(@D) $(BUILD)/mag
	CELL=$* $(MAGIC) layout/build.tcl < /dev/null > $(BUILD)/gds/$*.log 2>&1 || { tail -20 $(BUILD)/gds/$*.log; exit 1; }
	@test -s $@

$(BUILD)/netlist/readout_tile.spice: xschem/readout_cell.sch

# The column's netlist carries a copy of every cell below it.
$(BUILD)/netlist/readout_column.spice: $(filter-out xschem/readout_column.sch,$(wildcard xschem/*.sch))

# Cells read their own edges file, and the tile places copies of the built cell
# against it. The decoder brings its row lines out on the cell's row tracks.
$(BUILD)/gds/readout_cell.gds: layout/readout_cell.edges
$(BUILD)/gds/hitor_keeper.gds: layout/hitor_keeper.edges
$(BUILD)/gds/readout_tile.gds: $(BUILD)/gds/readout_cell.gds layout/readout_cell.edges
$(BUILD)/gds/row_decoder.gds: layout/row_decoder.edges layout/readout_cell.edges
$(BUILD)/gds/column_mux.gds: layout/column_mux.edges layout/readout_cell.edges

# SIZING
# `make sizing` rewrites the committed size table and report; the build makes
# its own copies, which signoff compares with them.
sizing: $(SIZED)
	tclsh sizing/keeper.tcl -jobs $(JOBS)
	tclsh sizing/decoder.tcl -jobs $(JOBS)

sized: $(BUILD)/sizing/sizes.tcl

$(BUILD)/sizing/sizes.tcl: $(SIZING) $(SIZED)
	rm -f $(BUILD)/sizing/sizes.tcl $(BUILD)/sizing/sizing.rst
	tclsh sizing/keeper.tcl -jobs $(JOBS) -table $(BUILD)/sizing/sizes.tcl -report $(BUILD)/sizing/sizing.rst
	tclsh sizing/decoder.tcl -jobs $(JOBS) -table $(BUILD)/sizing/sizes.tcl -report $(BUILD)/sizing/sizing.rst

# CHECKS
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)
PROBE := $(BUILD)/gds/readout_cell_probe.gds
TILE  := $(BUILD)/gds/readout_tile.gds
ENCLOSURE_MAGIC   = $(MAGIC) checks/enclosure.tcl < /dev/null
ENCLOSURE_KLAYOUT = $(PYTHON_EXE) checks/enclosure_klayout.py

$(PROBE): $(BUILD)/gds/readout_cell.gds checks/probe_top.tcl
	CELL=readout_cell $(MAGIC) checks/probe_top.tcl < /dev/null > $(BUILD)/gds/probe.log 2>&1 || { cat $(BUILD)/gds/probe.log; exit 1; }

# Each method checks both layouts even when the first fails, and `make
# enclosure` runs both methods, so that each one stands on its own.
enclosure-magic: $(PROBE) $(TILE)
	@status=0; \
	LAYOUT=$(PROBE) TOP=readout_cell_probe CELL=readout_cell COUNT=1 $(ENCLOSURE_MAGIC) || status=1; \
	LAYOUT=$(TILE) TOP=readout_tile CELL=readout_cell COUNT=4 $(ENCLOSURE_MAGIC) || status=1; \
	exit $$status

enclosure-klayout: $(PROBE) $(TILE)
	@status=0; \
	$(ENCLOSURE_KLAYOUT) $(PROBE) readout_cell_probe readout_cell 1 || status=1; \
	$(ENCLOSURE_KLAYOUT) $(TILE) readout_tile readout_cell 4 || status=1; \
	exit $$status

enclosure: $(PROBE) $(TILE)
	@status=0; \
	$(MAKE) --no-print-directory enclosure-magic || status=1; \
	$(MAKE) --no-print-directory enclosure-klayout || status=1; \
	exit $$status

# KIT FRONT-END RULES
# signoff's DRC does not report poly.7, one of the front-end rules that the
# kit's KLayout deck ships switched off, so the rules listed here are checked
# on every built layout.
KIT_RULES := poly.7

kit-rules: $(LAYOUTS)
	@status=0; for cell in $(CELLS); do \
		python3 checks/kit_rules.py $(BUILD)/gds/$$cell.gds $$cell $(KIT_RULES) || status=1; \
	done; exit $$status

# LAYOUT COMPARISON
# `make xor BASE=<commit>` builds the layouts of that commit in build/xor/ and
# compares them with this tree's, shapes and labels, layer by layer.
XOR_CELLS := readout_cell bias_mirror readout_tile

xor: layout
	@test -n "$(BASE)" || { echo "set BASE to the commit to compare with"; exit 1; }
	rm -rf $(BUILD)/xor && mkdir -p $(BUILD)/xor/base
	git archive $(BASE) | tar -x -C $(BUILD)/xor/base
	$(MAKE) --no-print-directory -C $(BUILD)/xor/base layout > $(BUILD)/xor/base.log 2>&1 || { tail -20 $(BUILD)/xor/base.log; exit 1; }
	@echo "layout comparison with $$(git rev-parse --short $(BASE))"
	@status=0; for cell in $(XOR_CELLS); do \
		result=$$($(PYTHON_EXE) checks/layout_xor.py $(BUILD)/xor/base/$(BUILD)/gds/$$cell.gds $(BUILD)/gds/$$cell.gds $$cell) || status=1; \
		echo "$$cell: $$(echo "$$result" | tail -1)"; \
	done; exit $$status

lock:
	signoff lock

test:
	tclsh tests/all.tcl

# Listed misses are tests that fail on the present design. They are skipped by
# `make test` and stand as kaklet rows in signoff/pending.
misses:
	tclsh tests/all.tcl -constraints miss -file "stack.test edges.test hitor.test"

# signoff run starts one simulation per core and does not count memory. A
# column run on the schematic peaks at 1.74 GiB (Readout column note, section
# Run time and memory), so the runs are held to what the machine's memory
# holds with SPARE_GIB left over, and never to more than the cores. The
# extracted column will need more, so COLUMN_RUN_GIB must be measured again
# when the benches run on it.
COLUMN_RUN_GIB ?= 1.8
SPARE_GIB ?= 3
SIGNOFF_JOBS ?= $(shell awk -v cores=$(JOBS) -v run=$(COLUMN_RUN_GIB) -v spare=$(SPARE_GIB) \
	'/^MemTotal:/ { jobs = int(($$2 / 1048576 - spare) / run); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

signoff: all
	signoff run -j $(SIGNOFF_JOBS) signoff/readout_column.toml

check: all test enclosure kit-rules
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
