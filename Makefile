# Louvik build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER = build/rtl/wake_sequencer.vvp
LAYOUT_GDS = build/gds/louvik_core.gds
FLOW_RESULTS = build/flow/results/ihp-sg13g2/wake_sequencer_core/base
BLOCK_GDS = build/gds/wake_sequencer_core.gds
BLOCK_SPICE = build/gds/wake_sequencer_core.sp
SUPPLY_GDS = build/gds/sequencer_supply.gds
MACRO_GDS = build/gds/louvik.gds
MACRO_LEF = build/lef/louvik.lef
MAGIC_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
REQUIREMENTS = build/requirements.stamp
SEQUENCER_SOURCES = rtl/wake_sequencer_cosim.sv rtl/wake_sequencer.sv rtl/wake_sequencer_core.sv \
	$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

.PHONY: all requirements rtl sequencer layout tables pytest signoff test sine flow layout-rules crossings pd-edge mismatch-sine long-spectrum clean

all: rtl layout

# Python packages, installed again when requirements.txt changes
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# Sequencer for d_cosim
# The kit's cell models draw many "sorry: ifnone" warnings from iverilog.
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/wake_sequencer.sv rtl/wake_sequencer_core.sv rtl/wake_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s wake_sequencer_cosim -o $@ $(SEQUENCER_SOURCES) 2> $@.log \
		|| { grep -v "sorry: ifnone" $@.log; rm -f $@; exit 1; }

# Sequencer testbenches in Icarus
sequencer:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m louvik.sequencer build/sequencer

# Drawn core
# Device cells are made again on every build, so a changed PCell call never
# leaves a stale cell behind.
LAYOUT_SOURCES = layout/louvik_core.py layout/leaves.py layout/draw.py layout/cells.py
LEAVES = clock_driver level_shifter dvdd_detector
LEAF_GDS = $(LEAVES:%=build/gds/%.gds)
layout: $(LAYOUT_GDS) $(LEAF_GDS) $(BLOCK_GDS) $(BLOCK_SPICE) $(SUPPLY_GDS) $(MACRO_GDS) $(MACRO_LEF) \
	doc/layout.png doc/core.png

# Core and leaves in one recipe, so the device cells are shared and made fresh
$(LAYOUT_GDS) $(LEAF_GDS) &: $(LAYOUT_SOURCES) | $(REQUIREMENTS)
	rm -rf build/gds/cells
	$(PYTHON) layout/louvik_core.py
	$(PYTHON) layout/leaves.py

# Sequencer registers routed by the stock flow, and their kit-cell view
# The view is typed from the routed netlist, so it holds the clock tree and
# the port buffers that the layout holds.
FLOW_SOURCES = rtl/wake_sequencer_core.sv flow/config.mk flow/constraint.sdc flow/pdn.tcl flow/pins.tcl \
	flow/run.sh flow/timing.tcl louvik/flow.py
$(BLOCK_GDS): $(FLOW_SOURCES) | $(REQUIREMENTS)
	flow/run.sh build/flow
	mkdir -p build/gds
	cp $(FLOW_RESULTS)/6_final.gds $@

$(BLOCK_SPICE): $(BLOCK_GDS) louvik/gates.py
	$(PYTHON) -m louvik.gates --cells $(KIT_SPICE) --supplies VDDL VSS --subckt wake_sequencer_core \
		$(FLOW_RESULTS)/6_final.v $@

# Sequencer supply cell
# It reads the device cells that the core's build makes.
$(SUPPLY_GDS): layout/sequencer_supply.py layout/draw.py $(LAYOUT_GDS) | $(REQUIREMENTS)
	$(PYTHON) layout/sequencer_supply.py

# Whole macro, placed and wired from the drawn cells
$(MACRO_GDS): layout/louvik.py layout/route.py layout/draw.py $(LAYOUT_GDS) $(LEAF_GDS) $(BLOCK_GDS) \
		$(SUPPLY_GDS) | $(REQUIREMENTS)
	$(PYTHON) layout/louvik.py

# LEF abstract of the macro, written from its GDS by Magic
$(MACRO_LEF): $(MACRO_GDS) layout/lef.tcl
	mkdir -p $(dir $@)
	rm -f $@
	GDS=$(MACRO_GDS) CELL=louvik LEF=$@ magic -dnull -noconsole -T $(MAGIC_TECH) layout/lef.tcl \
		> $(basename $@).log 2>&1 || { tail -20 $(basename $@).log; exit 1; }
	@test -s $@ || { tail -20 $(basename $@).log; echo "make: Magic wrote no $@"; exit 1; }

# Layout pictures for the documents
doc/layout.png: $(MACRO_GDS) layout/render.py
	$(PYTHON) layout/render.py $(MACRO_GDS) $@

doc/core.png: $(LAYOUT_GDS) layout/render.py
	$(PYTHON) layout/render.py $(LAYOUT_GDS) $@

# Sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m louvik.sizing

pytest: $(REQUIREMENTS) $(MACRO_LEF)
	$(PYTHON) -m pytest -q tests

# Print the open items, then run every check
signoff: rtl layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@mkdir -p build/signoff
	@echo "signoff: louvik_core and louvik_macro run beside louvik (logs in build/signoff/*.log)"
	@signoff run signoff/louvik_core.toml > build/signoff/louvik_core.log 2>&1 & core=$$!; \
	signoff run signoff/louvik_macro.toml > build/signoff/louvik_macro.log 2>&1 & macro=$$!; \
	status=0; signoff run signoff/louvik.toml || status=1; \
	wait $$core || status=1; wait $$macro || status=1; \
	cat build/signoff/louvik_core.log build/signoff/louvik_macro.log; \
	exit $$status

# The test command: unit tests, the own layout rules, then the whole sign-off
test: pytest layout-rules signoff

# Main job: the sine bench at typical, on the drawn core
sine: $(REQUIREMENTS) rtl layout
	signoff sim signoff/louvik.toml sine --corner tt

# Sequencer registers through the stock OpenROAD flow, slow and fast corners
flow:
	flow/run.sh build/flow

# LU.b and the wide metal spacing, measured by the project's own scripts
# Run both scripts before failing, so that one report shows both rules.
layout-rules: $(LAYOUT_GDS) $(LEAF_GDS) $(SUPPLY_GDS) $(MACRO_GDS)
	@status=0; \
	for cell in louvik_core $(LEAVES) sequencer_supply louvik; do \
		$(PYTHON) layout/check_latchup.py build/gds/$$cell.gds --cell $$cell || status=1; \
		$(PYTHON) layout/check_wide_spacing.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; \
	exit $$status

# Crossings of the supply, temperature and passive ranges, outside CI
# Every run has its own folder and one core, and two run at a time, except
# that a ramp run takes two cores for its two supply orders. All runs finish
# before the target fails, so one log shows every miss.
CROSSINGS = benches/crossings.toml
CROSSING_CORNERS = slow fast_3v0 slow_3v6 fast_cold slow_small_passives fast_large_passives
CROSSING_BENCHES = transfer noise settling stress sine
CROSSING_JOBS ?= 2
RAMP_CORNERS = tt slow fast $(filter-out slow,$(CROSSING_CORNERS))

crossings: rtl $(LAYOUT_GDS) $(LEAF_GDS)
	@mkdir -p build/crossings/logs
	@echo "crossings: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes')"
	@status=0; \
	runs=$$(for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner 0; done; done; \
		for corner in $(RAMP_CORNERS); do echo ramp $$corner 0; done; echo ramp tt 5); \
	echo "$$runs" | xargs -L 1 -P $(CROSSING_JOBS) sh -c 'run=$$0_$$1_$$2; echo "crossings: $$0 at $$1, $$2 mismatch samples"; \
		signoff sim $(CROSSINGS) $$0 --corner $$1 --samples $$2 -j 1 --out build/crossings/runs/$$run \
		> build/crossings/logs/$$run.log 2>&1 || { echo "crossings: $$0 at $$1 failed"; exit 1; }' || status=1; \
	echo "$$runs" | while read bench corner samples; do \
		echo "== $$bench at $$corner, $$samples mismatch samples"; \
		grep -v "^Not a sign-off" build/crossings/logs/$${bench}_$${corner}_$$samples.log; \
	done; \
	exit $$status

# PD rising near a rising clock edge, with the sequencer as kit cells
# Thirteen leads of PD at fast and at slow, then up to three rounds of four
# more inside the bracket where the gated clock first passes a pulse; both
# corners at once and four runs at a time in each, every run in its own
# folder with one thread.
pd-edge: rtl $(LAYOUT_GDS) $(LEAF_GDS) $(BLOCK_SPICE)
	@mkdir -p build/crossings/logs
	@echo "pd-edge: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes')"
	@status=0; \
	printf 'fast\nslow\n' | xargs -P 2 -I CORNER sh -c 'JOBS=4 signoff sim $(CROSSINGS) pd_edge --corner CORNER \
		--out build/crossings/runs/pd_edge_CORNER > build/crossings/logs/pd_edge_CORNER.log 2>&1' || status=1; \
	for corner in fast slow; do cat build/crossings/logs/pd_edge_$$corner.log; done; exit $$status

# Sine bench at typical and slow with five fixed mismatch seeds each, one
# ngspice thread a corner
mismatch-sine: rtl $(LAYOUT_GDS) $(LEAF_GDS)
	@mkdir -p build/crossings/logs
	@echo "mismatch-sine: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes')"
	@status=0; \
	printf 'tt\nslow\n' | xargs -P 2 -I CORNER sh -c 'signoff sim $(CROSSINGS) sine --corner CORNER --samples 5 -j 1 \
		--out build/crossings/runs/sine_mismatch_CORNER > build/crossings/logs/sine_mismatch_CORNER.log 2>&1' || status=1; \
	for corner in tt slow; do cat build/crossings/logs/sine_mismatch_$$corner.log; done; exit $$status

# Long spectrum and full transfer error from the model, outside CI
# The model bench runs first, so the model's parameters come from its own
# block runs of the extracted core at the typical corner.
long-spectrum: $(LAYOUT_GDS) $(LEAF_GDS)
	signoff sim signoff/louvik.toml model --corner tt --out build/model
	$(PYTHON) -m louvik.model long build/model/spec/model/tt/model.json > build/model/long.txt; \
		status=$$?; cat build/model/long.txt; exit $$status

clean:
	rm -rf build spec
