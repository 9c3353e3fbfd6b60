BANDS_CONFIG = design/bands.toml
BANDS_DIR = build/bands
BANDS_CORNERS = bands_tt,bands_ss,bands_ff
BANDS_TABLE = doc/bands.md

# the cell levels, which the benches read from spice/ as each deck starts
define bands_spice
find spice -type f | LC_ALL=C sort | xargs sha256sum
endef

# Two corners run at once, each on one core and at the nominal mismatch sample. The table is written only when
# doc/bands.py has read every figure, so a failed run leaves the committed table as it was.
.PHONY: bands
bands: all
	@rm -rf $(BANDS_DIR)
	@mkdir -p $(BANDS_DIR)
	@$(design_state) > $(BANDS_DIR)/state
	@$(bands_spice) > $(BANDS_DIR)/spice
	@start=$$(date +%s); \
	signoff sim $(BANDS_CONFIG) bands --corner $(BANDS_CORNERS) --samples 0 -j 2 --out $(BANDS_DIR)/sim \
	  > $(BANDS_DIR)/sim.log 2>&1; \
	echo $$? > $(BANDS_DIR)/exit; \
	echo $$(( $$(date +%s) - start )) > $(BANDS_DIR)/seconds; \
	echo "bands: signoff sim exit $$(cat $(BANDS_DIR)/exit) after $$(cat $(BANDS_DIR)/seconds) s, see $(BANDS_DIR)/sim.log"
	@$(design_state) > $(BANDS_DIR)/state.end
	@$(bands_spice) > $(BANDS_DIR)/spice.end
	$(PYTHON) doc/bands.py $(BANDS_DIR) > $(BANDS_DIR)/table.md
	cp $(BANDS_DIR)/table.md $(BANDS_TABLE)
