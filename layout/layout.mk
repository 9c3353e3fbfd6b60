LAYOUT_DIR ?= build/layout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot
layout: $(LAYOUT_DIR)/lattice45.gds
layout-plot: doc/lattice45_layout.png

# Magic writes its GDS into the folder that it runs in
$(LAYOUT_DIR)/lattice45_magic.gds: layout/lattice45.tcl
	@test -f "$(MAGICRC)" || { echo "no magicrc at '$(MAGICRC)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 \
	  || { tail -20 magic.log >&2; exit 1; }
	@test -s $@

$(LAYOUT_DIR)/lattice45.gds: $(LAYOUT_DIR)/lattice45_magic.gds layout/gds_fixup.py
	klayout -zz -r layout/gds_fixup.py -rd input=$< -rd output=$@

doc/lattice45_layout.png: $(LAYOUT_DIR)/lattice45.gds doc/layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r doc/layout.py -rd gds=$< -rd png=$@
