SCHEMATIC_DIR ?= xschem
NETLIST_DIR ?= build/xschem
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard $(SCHEMATIC_DIR)/*.sch)))
NETLISTS := $(foreach cell,$(CELLS),$(NETLIST_DIR)/$(cell).spice $(NETLIST_DIR)/$(cell).subckt.spice)

# the kit's xschemrc takes the kit name from PDK, which this shell may set to another kit
export PDK := ihp-sg13g2

# xschem crashes without a HOME and keeps its state in HOME/.xschem
ifeq ($(strip $(HOME)),)
export HOME := $(abspath $(NETLIST_DIR))/home
endif

.DELETE_ON_ERROR:
.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 0 after a missing symbol, so its log and netlist are checked too
$(NETLIST_DIR)/%.spice: $(SCHEMATIC_DIR)/%.sch
	@test -f "$(XSCHEMRC)" || { echo "no xschemrc at '$(XSCHEMRC)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -l $(@:.spice=.log) -o $(@D) -N $(@F) $< || { cat $(@:.spice=.log) >&2; exit 1; }
	@! grep -v -e '^Using run time directory' -e '^Sourcing ' $(@:.spice=.log) >&2 \
	  || { echo "xschem reported problems netlisting $<" >&2; exit 1; }
	@! grep -H 'IS MISSING' $@ >&2

# restore the top .subckt and .ends that xschem leaves commented out
$(NETLIST_DIR)/%.subckt.spice: $(NETLIST_DIR)/%.spice
	awk '/^\*\*\.subckt /{ sub(/^\*\*/, ""); top++ } /^\*\*\.ends$$/{ sub(/^\*\*/, ""); ends++ } { print } \
	  END { if (top != 1 || ends != 1) { print FILENAME ": no single top subckt" > "/dev/stderr"; exit 1 } }' $< > $@
