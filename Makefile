# ============================================================================
# Makefile  netlists, tests and sign-off of the ASDM macro
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder holding ihp-sg13g2)
endif
export PDK := ihp-sg13g2

CELLS    := asdm_bias asdm_ota asdm_osc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/asdm.toml
CONFIGS  := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)

.PHONY: all netlists layout layout-plot extracted wiring tcltest signoff sim test plots crossings \
        blocks records model-check model-params datasheet-plots readout-scan readout-clocks \
        readout-flow readout-power readout-plot clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists from the xschem sources
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Top cells
# ----------------------------------------------------------------------------
# The benches simulate the top cell with the wiring of the drawn top beside
# its instances.  LVS reads the top cell alone, joined with the leaf cells.
TOPS := build/spice/asdm.spice build/macro/asdm.spice

netlists: $(TOPS)

build/spice/asdm.spice: spice/asdm.spice spice/asdm_wiring.spice
	@mkdir -p build/spice
	awk 'FNR == NR { wiring = wiring $$0 "\n"; next } \
	     /^\.ends asdm/ { printf "%s", wiring } { print }' \
	    spice/asdm_wiring.spice spice/asdm.spice > $@
	@grep -q '^cw' $@ || { echo "no wiring in $@"; exit 1; }

build/macro/asdm.spice: spice/asdm.spice $(NETLISTS)
	@mkdir -p build/macro
	cat $(NETLISTS) spice/asdm.spice > $@

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every script but the shared helpers draws one cell of its own name
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS      := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

# Magic runs in the build folder, where any file it leaves belongs.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl > $*.log 2>&1 </dev/null
	@grep -q '^$*: ' build/layout/$*.log && test -s $@ \
	    || { cat build/layout/$*.log; exit 1; }
	@grep '^$*: ' build/layout/$*.log

# The macro places the drawn blocks, so it is drawn after them.  Its run
# also writes the LEF abstract beside the GDS.
build/layout/asdm.gds: $(filter-out build/layout/asdm.gds,$(LAYOUTS))

layout-plot: layout
	klayout -zz -r doc/plot_layout.py \
	    -rd gds=build/layout/asdm_osc.gds -rd png=doc/asdm_osc_layout.png
	klayout -zz -r doc/plot_layout.py \
	    -rd gds=build/layout/asdm.gds -rd png=doc/asdm_layout.png

# ----------------------------------------------------------------------------
# Extracted blocks with their fingers folded back
# ----------------------------------------------------------------------------
# Drawn cells with a configuration of kind analog.  Magic extracts every
# finger and dummy as a device of its own, so each is simulated from a
# netlist whose fingers are folded back into the schematic's instances.
FOLDED_CELLS := asdm_osc asdm_ota asdm_bias

extracted: $(FOLDED_CELLS:%=build/folded/%.spice)

# signoff extract writes the netlist that the extracted key names, once a
# configuration has one, so Magic's own netlist comes from a copy without it.
build/folded/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml tcl/fold.tcl
	@mkdir -p build/folded
	grep -v '^[[:space:]]*extracted[[:space:]]*=' signoff/$*.toml > build/folded/$*.magic.toml
	signoff extract build/folded/$*.magic.toml $*
	tclsh tcl/fold.tcl build/extracted/$*.spice build/xschem/$*.spice $@

# The macro's flat extraction folds against its joined schematic.
extracted: build/folded/asdm.spice

build/folded/asdm.spice: build/layout/asdm.gds build/macro/asdm.spice signoff/asdm_macro.toml \
                         tcl/fold.tcl
	@mkdir -p build/folded
	grep -v '^[[:space:]]*extracted[[:space:]]*=' signoff/asdm_macro.toml \
	    > build/folded/asdm_macro.magic.toml
	signoff extract build/folded/asdm_macro.magic.toml asdm
	tclsh tcl/fold.tcl build/extracted/asdm.spice build/macro/asdm.spice $@

# ----------------------------------------------------------------------------
# Wiring of the drawn top
# ----------------------------------------------------------------------------
# The flat extraction of the macro less the blocks' own extractions gives
# the capacitors that the benches put beside the blocks.  The file is
# committed, so this runs after the top or a block is redrawn.
wiring: extracted
	tclsh tcl/wiring.tcl build/extracted/asdm.spice spice/asdm.spice spice/asdm_wiring.spice \
	    $(FOLDED_CELLS:%=build/extracted/%.spice)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
tcltest:
	tclsh tests/run.tcl

# Every configuration runs, and any failing fails the target.
signoff: netlists layout extracted
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

test: netlists tcltest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

sim: netlists layout extracted
	signoff sim $(CONFIG) modulate --corner tt
	signoff sim $(CONFIG) power --corner tt
	signoff sim $(CONFIG) trim --corner tt --samples 0

# The plot needs matplotlib, which CI does not install.
plots: netlists layout extracted
	signoff sim $(CONFIG) waveform --corner tt
	python3 doc/plot_waveform.py \
	    build/signoff/asdm.sim.waveform/spec/waveform/tt/waveform.txt doc/waveform_tt.png

# The test file builds the model with Icarus and with Verilator.
model-check:
	tclsh tests/run.tcl tests/model.test

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# The model bench fits the parameters from block runs at each corner, as
# it does in CI, and the files it writes are kept under model/.
model-params: netlists layout extracted
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/signoff/model
	for corner in tt ss_cold ff_hot; do \
	    cp build/signoff/model/spec/model/$$corner/asdm_$$corner.par model/ || exit 1; \
	done

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The plots read the runs of make model-params and the last whole sign-off
# of the macro, and need matplotlib, which CI does not install.
MODEL_RUNS     ?= build/signoff/model/spec/model
SIGNOFF_VALUES ?= build/signoff/asdm/spec/values.csv

datasheet-plots:
	python3 doc/plot_datasheet.py $(MODEL_RUNS) $(SIGNOFF_VALUES) doc

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in the design notes
# ----------------------------------------------------------------------------
CROSSINGS := ss_cold_high,ff_hot_low,ss_passive_bcs,ff_passive_wcs

# each block's shortest testbench, the whole macro and the drawn core at
# the crossings
crossings: netlists layout extracted
	signoff sim benches/crossings.toml osc ota bias modulate \
	    --corner $(CROSSINGS) --out build/signoff/crossings
	signoff sim benches/crossings.toml osc_devices --schematic \
	    --corner $(CROSSINGS) --out build/signoff/crossings_osc
	signoff sim benches/crossings_core.toml osc \
	    --corner $(CROSSINGS) --out build/signoff/crossings_core

# the oscillator's first-stage terms and the bias block's settling
blocks: netlists
	signoff sim benches/crossings.toml osc_devices --schematic \
	    --at vdd=0.55,0.65 --at temp=0,70 --out build/signoff/blocks
	signoff sim benches/crossings.toml osc_devices bias_startup --schematic \
	    --out build/signoff/blocks_nominal

# one-cycle records of the sessions and of the modulate deck against
# longer records
records: netlists layout extracted
	signoff sim benches/crossings.toml records plain_records \
	    --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/records

# ----------------------------------------------------------------------------
# Read-out runs outside CI, recorded in the design notes
# ----------------------------------------------------------------------------
READOUT_CORNERS ?= tt,ss_cold,ff_hot

# every lock point of each corner's trim, the model's seeded noise on
readout-scan: netlists layout extracted
	signoff sim benches/readout.toml readout_scan --corner $(READOUT_CORNERS) -j 3 \
	    --out build/signoff/readout_scan

# sndr_db and dc_error_uv at 2.048, 4.096 and 8.192 MHz, 250 S/s at each,
# beside the flow's power at the same clocks
readout-clocks: netlists layout extracted readout-power
	signoff sim benches/readout.toml readout_2mhz readout readout_8mhz \
	    --corner $(READOUT_CORNERS) -j 3 --out build/signoff/readout_clocks

# ----------------------------------------------------------------------------
# Read-out through the stock flow
# ----------------------------------------------------------------------------
# The stock flow tracks files, not settings, so a change of the RTL, the
# constraints or the flow's own files starts it afresh in build/flow.  The
# power target runs the flow bench on that routed design, with its
# activity scaled to each clock.
READOUT_SOURCES := $(wildcard rtl/*.sv rtl/*.sdc flow/*.mk flow/*.tcl)
READOUT_GDS     := build/flow/results/ihp-sg13g2/asdm_readout/base/6_final.gds
READOUT_CLOCKS  := 2.048,4.096,8.192

readout-flow: $(READOUT_GDS)

$(READOUT_GDS): $(READOUT_SOURCES)
	rm -rf build/flow
	tclsh flow/run.tcl

readout-power: $(READOUT_GDS)
	tclsh benches/readout_flow.tcl --work build/flow --clocks $(READOUT_CLOCKS) \
	    > build/readout_power.txt
	cat build/readout_power.txt

# The plot reads the runs of make readout-clocks and make readout-power,
# and needs matplotlib, which CI does not install.
readout-plot:
	python3 doc/plot_readout.py build/signoff/readout_clocks/spec build/readout_power.txt \
	    doc/readout_clocks.png

clean:
	rm -rf build
