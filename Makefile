# papilla-steps

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic test regulate crossings antiphase strongcoil flow plots pictures clean

all: netlists logic layout

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Synthesise the logic and write it as kit cells
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: build/logic/rail_select.spice build/logic/rail_select_cosim.vvp

build/logic/rail_select.spice: rtl/rail_select.sv scripts/synth.tcl scripts/gates_to_spice.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth.tcl -- build/logic/rail_select.json
	tclsh scripts/gates_to_spice.tcl build/logic/rail_select.json $(STDCELLS) rail_select $@

# Compile the logic for d_cosim in the whole-macro benches. The wrapper goes first, because
# its timescale must reach rail_select.
build/logic/rail_select_cosim.vvp: benches/rail_select_cosim.sv rtl/rail_select.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Draw the layouts with the kit's device generators
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/drawing.tcl,$(wildcard layout/*.tcl)))

.PHONY: layout
layout: $(LAYOUTS)

# The stage places the leaves as they are drawn
build/layout/power_stage.gds: $(filter-out build/layout/power_stage.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
	  >build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# Run the regulation bench at typical
regulate: all
	signoff sim signoff/rectifier.toml regulate --corner tt

# Run each block's shortest bench at the crossing corners, outside CI
crossings: all
	tclsh scripts/crossings.tcl 4

# Take the logic through the OpenROAD flow by hand, in build/flow
flow:
	tclsh flow/flow.tcl

# Draw the layout pictures of the datasheet from the built GDS
LAYOUT_PICTURES := $(patsubst build/layout/%.gds,doc/%_layout.png,$(LAYOUTS))

pictures: $(LAYOUT_PICTURES)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $* $< $@

# Draw the datasheet's curves from the last signoff run of the rectifier (needs gnuplot)
plots:
	tclsh scripts/datasheet_plots.tcl build/signoff/rectifier/spec doc

# Run the coil dropout case, too long for CI
antiphase: all
	signoff sim signoff/rectifier.toml antiphase --corner tt

# Run the regulation bench at fast with the coil at its rated 1.3 V peak unloaded swing,
# outside CI. signoff sim also judges the quiescent power row here, which the specification
# sets at typical alone, so the target reports that row as missed.
strongcoil: all
	signoff sim signoff/rectifier.toml regulate --corner fast --at emf_peak=65m --out build/signoff/strongcoil

# Build, run the project's tests, then sign off every configuration
test: all
	tclsh tests/run.tcl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
