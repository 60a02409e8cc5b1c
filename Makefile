# ---------------------------------------------------------------------------
# Makefile
# Felqo views, tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT       ?= /opt/pdk
PDK            := ihp-sg13g2
KIT            := $(PDK_ROOT)/$(PDK)
MAGICRC        ?= $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_KIT    ?= $(KIT)/libs.tech/klayout
STRUCTURES_DIR ?= structures
BUILD          ?= build
PYTHON_EXE     ?= python3

export PDK_ROOT PDK PYTHON_EXE

STRUCTURES := $(basename $(notdir $(wildcard $(STRUCTURES_DIR)/*.tcl)))
CORE       := $(BUILD)/kit/npn13g2_core.gds
GDS        := $(STRUCTURES:%=$(BUILD)/gds/%.gds)
SPICE      := $(STRUCTURES:%=$(BUILD)/spice/%.spice)
LIBRARY    := $(wildcard lib/*.tcl)
CHECK_TOOLS := $(wildcard checks/*.tcl checks/*.py)
STEP       := lib/step.sh
LOG        := $(BUILD)/log

.PHONY: all help study test unit checks centroids rings latchup widemetal conveyors signoff budget characterise clean
.DELETE_ON_ERROR:

all: $(GDS) $(SPICE)

help:
	@echo "make               GDS and LVS SPICE of every tiling (build/gds, build/spice)"
	@echo "make test          unit tests, own layout checks and the sign-off run, as CI runs them"
	@echo "make unit          unit tests (tests/run.tcl), after the views and studies"
	@echo "make checks        centroid, guard-ring, LU.b, wide-metal and conveyor-pair checks"
	@echo "make study         study decks of benches/study and the quad gradient study"
	@echo "make signoff       signoff run signoff/qosc.toml"
	@echo "make characterise  conveyor sweeps and corner runs on the schematic, for doc/ccii.rst"
	@echo "make budget        wall time of build, checks, tests and sign-off (build/budget/times.txt)"
	@echo "make clean         remove build/"
	@echo "Single checks: make centroids, rings, latchup, widemetal or conveyors."

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

$(CORE): lib/npn13g2_core.py
	@$(STEP) npn13G2_core pcell $@ $(LOG)/npn13G2_core.pcell.log -- \
	    env KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r lib/npn13g2_core.py -rd out=$@

$(BUILD)/gds/%.gds: $(STRUCTURES_DIR)/%.tcl $(LIBRARY) $(CORE)
	@$(STEP) $* layout $@ $(LOG)/$*.layout.log -- \
	    env FELQO_DESCRIPTION=$< FELQO_CORE=$(CORE) FELQO_MAG=$(BUILD)/mag/$* FELQO_GDS=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) lib/layout.tcl

$(BUILD)/spice/%.spice: $(STRUCTURES_DIR)/%.tcl $(LIBRARY)
	@$(STEP) $* netlist $@ $(LOG)/$*.netlist.log -- tclsh lib/netlist_main.tcl $< $@

# ---------------------------------------------------------------------------
# Studies: decks with ideal bias, run outside the signed-off blocks
# ---------------------------------------------------------------------------

STUDIES := $(basename $(notdir $(wildcard benches/study/*.sp)))

study: $(STUDIES:%=$(BUILD)/study/%/figures)

$(BUILD)/study/%/figures: benches/study/%.sp benches/run_deck.sh
	@$(STEP) $* study $@ $(LOG)/$*.study.log -- benches/run_deck.sh $< $(BUILD)/study/$*

# ---------------------------------------------------------------------------
# Matching study: loop offset of the quad and of a one-line arrangement
# under a Vbe gradient, from unit positions in the built GDS
# ---------------------------------------------------------------------------

MATCHING := benches/matching
LINE_GDS := $(BUILD)/matching/gds/hbt_quad_line.gds

$(LINE_GDS): $(MATCHING)/hbt_quad_line.tcl $(LIBRARY) $(CORE)
	@$(STEP) hbt_quad_line layout $@ $(LOG)/hbt_quad_line.layout.log -- \
	    env FELQO_DESCRIPTION=$< FELQO_CORE=$(CORE) FELQO_MAG=$(BUILD)/matching/mag/hbt_quad_line FELQO_GDS=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) lib/layout.tcl

$(BUILD)/study/quad_gradient/figures: $(BUILD)/gds/hbt_quad.gds $(LINE_GDS) $(MATCHING)/quad_gradient.sp \
	    $(MATCHING)/offsets.tcl $(MATCHING)/run.sh benches/run_deck.sh $(CHECK_TOOLS)
	@$(STEP) quad_gradient study $@ $(LOG)/quad_gradient.study.log -- \
	    $(MATCHING)/run.sh $(BUILD)/study/quad_gradient $(BUILD)/gds/hbt_quad.gds $(LINE_GDS)

study: $(BUILD)/study/quad_gradient/figures

# ---------------------------------------------------------------------------
# Own layout checks on every tiling
# ---------------------------------------------------------------------------

CENTROIDS   := $(STRUCTURES:%=$(BUILD)/checks/%.centroid)
RINGS       := $(STRUCTURES:%=$(BUILD)/checks/%.guard_ring)
LATCHUP     := $(STRUCTURES:%=$(BUILD)/checks/%.lu_b)
WIDE_METAL  := $(STRUCTURES:%=$(BUILD)/checks/%.wide_metal)
CCII_PAIR   := $(BUILD)/checks/ccii.pair

checks: centroids rings latchup widemetal conveyors
	@cat $(CENTROIDS) $(RINGS) $(LATCHUP) $(WIDE_METAL) $(CCII_PAIR)

centroids: $(CENTROIDS)
rings: $(RINGS)
latchup: $(LATCHUP)
widemetal: $(WIDE_METAL)
conveyors: $(CCII_PAIR)

$(BUILD)/checks/%.centroid: $(BUILD)/gds/%.gds $(STRUCTURES_DIR)/%.tcl $(CHECK_TOOLS) $(LIBRARY)
	@$(STEP) $* centroid $@ $(LOG)/$*.centroid.log -- \
	    tclsh checks/centroid.tcl -report $@ $< $(STRUCTURES_DIR)/$*.tcl

$(BUILD)/checks/%.guard_ring: $(BUILD)/gds/%.gds $(STRUCTURES_DIR)/%.tcl $(CHECK_TOOLS) $(LIBRARY)
	@$(STEP) $* ring $@ $(LOG)/$*.guard_ring.log -- \
	    tclsh checks/guard_ring.tcl -report $@ $< $(STRUCTURES_DIR)/$*.tcl

$(BUILD)/checks/%.lu_b: $(BUILD)/gds/%.gds $(CHECK_TOOLS)
	@$(STEP) $* lu_b $@ $(LOG)/$*.lu_b.log -- \
	    $(PYTHON_EXE) checks/lu_b.py gds=$< cell=$* report=$@

$(BUILD)/checks/%.wide_metal: $(BUILD)/gds/%.gds $(CHECK_TOOLS)
	@$(STEP) $* wide_metal $@ $(LOG)/$*.wide_metal.log -- \
	    $(PYTHON_EXE) checks/wide_metal.py gds=$< cell=$* report=$@

# ccii_lz differs from ccii only in its Z source
$(CCII_PAIR): cells/ccii.spice cells/ccii_lz.spice $(CHECK_TOOLS)
	@$(STEP) ccii pair $@ $(LOG)/ccii.pair.log -- \
	    tclsh checks/ccii_pair.tcl -report $@ cells/ccii.spice cells/ccii_lz.spice

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: unit checks signoff

unit: all study
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/qosc.toml

budget:
	bash lib/budget.sh

# ---------------------------------------------------------------------------
# Conveyor characterisation on the schematic, for doc/ccii.rst
# ---------------------------------------------------------------------------

CHARACTERISE := $(BUILD)/characterise
SWEEP        := ic_fixed=100e-6,200e-6,300e-6,500e-6,700e-6

# signoff sim exits 1 when a row misses; its last line tells a finished run.
# Each run's folders (run.log, post.log) are kept beside its summary.
CHARACTERISE_SIM = signoff sim signoff/qosc.toml $(1) $(2) > $(CHARACTERISE)/$(3).txt; \
	tail -1 $(CHARACTERISE)/$(3).txt | grep -q '^Not a sign-off' && \
	rm -rf $(CHARACTERISE)/$(3) && cp -r $(BUILD)/signoff/qosc.sim.$(1)/spec/$(1) $(CHARACTERISE)/$(3)

characterise:
	@mkdir -p $(CHARACTERISE)
	$(call CHARACTERISE_SIM,ccii_ac,--corner tt --schematic --samples 0 --at $(SWEEP),ccii_ac_sweep)
	$(call CHARACTERISE_SIM,ccii_op,--corner tt --schematic --samples 0 --at $(SWEEP),ccii_op_sweep)
	$(call CHARACTERISE_SIM,ccii_ac,--schematic,ccii_ac)
	$(call CHARACTERISE_SIM,ccii_op,--schematic,ccii_op)

clean:
	rm -rf $(BUILD)
