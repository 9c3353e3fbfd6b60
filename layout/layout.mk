LAYOUT_DIR ?= build/layout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot vss-resistance
layout: $(LAYOUT_DIR)/lattice45.gds
layout-plot: doc/lattice45_layout.png
vss-resistance: $(LAYOUT_DIR)/vss/vss_resistance.txt
	@cat $<

# Magic writes its GDS into the folder that it runs in
$(LAYOUT_DIR)/lattice45_magic.gds: layout/lattice45.tcl
	@test -f "$(MAGICRC)" || { echo "no magicrc at '$(MAGICRC)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 \
	  || { tail -20 magic.log >&2; exit 1; }
	@test -s $@

# the fix-up checks the layout's rhigh cells against the schematic's rhigh devices
$(LAYOUT_DIR)/lattice45.gds: $(LAYOUT_DIR)/lattice45_magic.gds layout/gds_fixup.py $(NETLIST_DIR)/lattice45.spice
	rhigh=$$(awk '/^[Xx]/ { found = 0; count = 1; for (i = 2; i <= NF; i++) { if ($$i == "rhigh") found = 1; \
	  if ($$i ~ /^m=/) count = substr($$i, 3) } if (found) n += count } END { print n + 0 }' \
	  $(NETLIST_DIR)/lattice45.spice) && \
	klayout -zz -r layout/gds_fixup.py -rd input=$< -rd output=$@ -rd rhigh=$$rhigh

# extresist writes beside the cell it reads, so each run starts in an empty folder
$(LAYOUT_DIR)/vss/vss_resistance.txt: $(LAYOUT_DIR)/lattice45.gds layout/vss_resistance.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && GDS=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/vss_resistance.tcl) > magic.log 2>&1 || { tail -5 magic.log >&2; exit 1; }

doc/lattice45_layout.png: $(LAYOUT_DIR)/lattice45.gds doc/layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r doc/layout.py -rd gds=$< -rd png=$@
