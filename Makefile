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
LEF        := $(STRUCTURES:%=$(BUILD)/lef/%.lef)
SPICE      := $(STRUCTURES:%=$(BUILD)/spice/%.spice)
BLOCKS     := ccii
BLOCK_GDS  := $(BLOCKS:%=$(BUILD)/gds/%.gds)
LIBRARY    := $(wildcard lib/*.tcl)
CHECK_TOOLS := $(wildcard checks/*.tcl checks/*.py)
STEP       := lib/step.sh
LOG        := $(BUILD)/log

.PHONY: all help study test unit checks centroids rings latchup widemetal conveyors signoff budget characterise path-units parasitics clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(SPICE) $(BLOCK_GDS)

help:
	@echo "make               GDS, LEF and LVS SPICE of every tiling, and each block's GDS and LEF"
	@echo "make test          unit tests, own layout checks and the sign-off run, as CI runs them"
	@echo "make unit          unit tests (tests/run.tcl), after the views and studies"
	@echo "make checks        centroid, guard-ring, LU.b, wide-metal and conveyor-pair checks"
	@echo "make study         study decks of benches/study and the quad gradient study"
	@echo "make signoff       signoff run signoff/qosc.toml"
	@echo "make characterise  conveyor sweeps and corner runs on the schematic, for doc/ccii.rst"
	@echo "make path-units    path conveyor with 1 to 4 output mirror units (build/path_units/table.txt)"
	@echo "make parasitics    extracted capacitance on the conveyor's inner nodes (build/parasitics/ccii.txt)"
	@echo "make budget        wall time of build, checks, tests and sign-off (build/budget/times.txt)"
	@echo "make clean         remove build/"
	@echo "Single checks: make centroids, rings, latchup, widemetal or conveyors."

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

$(CORE): lib/npn13g2_core.py
	@$(STEP) npn13G2_core pcell $@ $(LOG)/npn13G2_core.pcell.log -- \
	    env KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r lib/npn13g2_core.py -rd out=$@

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(STRUCTURES_DIR)/%.tcl $(LIBRARY) $(CORE)
	@$(STEP) $* layout $(BUILD)/gds/$*.gds $(LOG)/$*.layout.log -- \
	    env FELQO_DESCRIPTION=$< FELQO_CORE=$(CORE) FELQO_MAG=$(BUILD)/mag/$* FELQO_GDS=$(BUILD)/gds/$*.gds \
	    FELQO_LEF=$(BUILD)/lef/$*.lef magic -dnull -noconsole -rcfile $(MAGICRC) lib/layout.tcl

# blocks: structures placed and routed by the block's own script in cells/
$(BUILD)/gds/ccii.gds: cells/ccii.tcl $(STRUCTURES_DIR)/ccii_pbias.tcl $(STRUCTURES_DIR)/ccii_hbt.tcl \
	    $(STRUCTURES_DIR)/ccii_nbias.tcl $(LIBRARY) $(CORE)
	@$(STEP) ccii block $@ $(LOG)/ccii.block.log -- \
	    env FELQO_CORE=$(CORE) FELQO_STRUCTURES=$(STRUCTURES_DIR) FELQO_MAG=$(BUILD)/mag/ccii FELQO_GDS=$@ \
	    FELQO_LEF=$(BUILD)/lef/ccii.lef FELQO_REPORT=$(BUILD)/blocks/ccii.routes \
	    magic -dnull -noconsole -rcfile $(MAGICRC) cells/ccii.tcl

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
	    FELQO_LEF=$(BUILD)/matching/lef/hbt_quad_line.lef magic -dnull -noconsole -rcfile $(MAGICRC) lib/layout.tcl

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
CCII_PAIR   := $(BUILD)/checks/ccii.pair $(BUILD)/checks/ccii_p.pair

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

# ccii_lz and ccii_p_lz differ from ccii and ccii_p only in the Z source
$(BUILD)/checks/%.pair: cells/%.spice cells/%_lz.spice $(CHECK_TOOLS)
	@$(STEP) $* pair $@ $(LOG)/$*.pair.log -- \
	    tclsh checks/ccii_pair.tcl -report $@ cells/$*.spice cells/$*_lz.spice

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
	$(call CHARACTERISE_SIM,ccii_ac,--samples 0,ccii_ac_extracted)
	$(call CHARACTERISE_SIM,ccii_op,--samples 0,ccii_op_extracted)
	$(call CHARACTERISE_SIM,ccii_lz_ac,--schematic,ccii_lz_ac)
	$(call CHARACTERISE_SIM,ccii_lz_op,--schematic,ccii_lz_op)
	$(call CHARACTERISE_SIM,ccii_p_ac,--schematic,ccii_p_ac)
	$(call CHARACTERISE_SIM,ccii_p_op,--schematic,ccii_p_op)
	$(call CHARACTERISE_SIM,ccii_p_lz_ac,--schematic,ccii_p_lz_ac)
	$(call CHARACTERISE_SIM,ccii_p_lz_op,--schematic,ccii_p_lz_op)
	$(call CHARACTERISE_SIM,ccii_path,--schematic,ccii_path)

# ---------------------------------------------------------------------------
# Output mirror unit study of the path conveyor, on the schematic
# ---------------------------------------------------------------------------

PATH_UNITS    := $(BUILD)/path_units
PATH_UNITS_AT := --at rx_target=502

# signoff sim exits 1 when a row misses; its last line tells a finished run.
# Each run empties its own --out folder, so the cells of nN sit above them.
PATH_UNITS_SIM = signoff sim signoff/qosc.toml $(1) --schematic -j 3 --out $(PATH_UNITS)/$(2) \
	> $(PATH_UNITS)/$(2).txt; tail -1 $(PATH_UNITS)/$(2).txt | grep -q '^Not a sign-off' \
	|| { tail -3 $(PATH_UNITS)/$(2).txt; exit 1; }

# signoff refuses a parameter that a deck never uses: ccii_p_op takes no
# mirror_units and ccii_path no mirror_units, so each bench runs alone
define PATH_UNITS_RUN
	tclsh benches/path_units.tcl $(1) $(PATH_UNITS)/n$(1)
	$(call PATH_UNITS_SIM,ccii_p_op -D path_cells=$(PATH_UNITS)/n$(1) --corner tt --samples 40 \
	    $(PATH_UNITS_AT),n$(1)/mc_op)
	$(call PATH_UNITS_SIM,ccii_p_ac -D path_cells=$(PATH_UNITS)/n$(1) --corner tt --samples 40 \
	    $(PATH_UNITS_AT) --at mirror_units=$(1),n$(1)/mc_ac)
	$(call PATH_UNITS_SIM,ccii_p_ac -D path_cells=$(PATH_UNITS)/n$(1) --samples 0 \
	    $(PATH_UNITS_AT) --at mirror_units=$(1),n$(1)/ac)
	$(call PATH_UNITS_SIM,ccii_path -D path_cells=$(PATH_UNITS)/n$(1) --samples 0 $(PATH_UNITS_AT) --at path=1,n$(1)/path)
endef

path-units:
	@mkdir -p $(PATH_UNITS)
	$(call PATH_UNITS_RUN,1)
	$(call PATH_UNITS_RUN,2)
	$(call PATH_UNITS_RUN,3)
	$(call PATH_UNITS_RUN,4)
	$(call PATH_UNITS_SIM,ccii_ac --corner tt --samples 40 --schematic --at rx_target=502,plain)
	tclsh benches/path_units_table.tcl $(PATH_UNITS) $(PATH_UNITS)/table.txt
	@cat $(PATH_UNITS)/table.txt

# ---------------------------------------------------------------------------
# Extracted capacitance on the conveyor's nodes, for doc/ccii.rst
# ---------------------------------------------------------------------------

PARASITIC_NODES := a b c x z y pg n2 d1 d3 ibias

parasitics: $(BLOCK_GDS) $(GDS) $(SPICE)
	@mkdir -p $(BUILD)/parasitics
	signoff extract signoff/qosc.toml ccii > $(BUILD)/parasitics/ccii.extract.txt
	tclsh benches/node_caps.tcl $(BUILD)/extracted/ccii.spice ccii $(PARASITIC_NODES) > $(BUILD)/parasitics/ccii.txt
	@cat $(BUILD)/parasitics/ccii.txt

clean:
	rm -rf $(BUILD)
