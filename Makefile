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

export PDK_ROOT PDK

STRUCTURES := $(basename $(notdir $(wildcard $(STRUCTURES_DIR)/*.tcl)))
CORE       := $(BUILD)/kit/npn13g2_core.gds
GDS        := $(STRUCTURES:%=$(BUILD)/gds/%.gds)
SPICE      := $(STRUCTURES:%=$(BUILD)/spice/%.spice)
LIBRARY    := $(wildcard lib/*.tcl)
STEP       := lib/step.sh
LOG        := $(BUILD)/log

.PHONY: all study test unit signoff budget clean
.DELETE_ON_ERROR:

all: $(GDS) $(SPICE)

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
# Tests and sign-off
# ---------------------------------------------------------------------------

test: unit signoff

unit: all study
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/qosc.toml

budget:
	bash lib/budget.sh

clean:
	rm -rf $(BUILD)
