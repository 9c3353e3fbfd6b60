CROSSINGS_CONFIG = design/crossings.toml
CROSSINGS_DIR = build/crossings
CROSSINGS = slow_cold_high fast_hot_low slow_bcs fast_wcs

# two lanes side by side, at most two simulations at once
# signoff keeps one run folder for each bench, so a bench stays in one lane to avoid two runs sharing it.
# Each run is the nominal one on one core (--samples 0 -j 1), since signoff otherwise runs the mismatch
# samples of the tt-only row as well, all in parallel.
CROSSINGS_LANE_1 = $(foreach corner,$(CROSSINGS),sparam:$(corner)) $(foreach corner,$(CROSSINGS),supply:$(corner)) \
  $(foreach corner,$(CROSSINGS),model:$(corner))
CROSSINGS_LANE_2 = settle:fast_hot_low $(foreach corner,$(CROSSINGS),idle:$(corner)) $(foreach corner,$(CROSSINGS),spiral:$(corner))
CROSSINGS_RUNS = $(CROSSINGS_LANE_1) $(CROSSINGS_LANE_2)

# the next run of a bench empties its folder, so its tables, logs and the first line of each netlist
# (schematic or extracted) are kept right after each run
define crossings_lane
for run in $(1); do \
  bench=$${run%%:*}; corner=$${run#*:}; kept=$(CROSSINGS_DIR)/$$bench.$$corner; \
  folder=build/signoff/crossings.sim.$$bench/spec; \
  mkdir -p $$kept; touch $$kept/started; \
  echo "crossings: $$bench at $$corner"; \
  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 > $$kept/sim.log 2>&1; \
  echo $$? > $$kept/exit; \
  for file in $$folder/values.csv $$folder/table.md $$folder/$$bench/$$corner/*.log; do \
    if [ -f $$file ] && [ $$file -nt $$kept/started ]; then cp $$file $$kept/; fi; \
  done; \
  for file in $$folder/../netlists/*.spice; do \
    if [ -f $$file ] && [ $$file -nt $$kept/started ]; then echo "$${file##*/} $$(head -n 1 $$file)"; fi; \
  done > $$kept/netlists; \
done
endef

.PHONY: crossings
crossings: all
	@rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	@$(design_state) > $(CROSSINGS_DIR)/state
	@for run in $(CROSSINGS_RUNS); do echo "$${run%%:*} $${run#*:}"; done > $(CROSSINGS_DIR)/runs
	@( $(call crossings_lane,$(CROSSINGS_LANE_1)) ) & ( $(call crossings_lane,$(CROSSINGS_LANE_2)) ); wait
	@$(design_state) > $(CROSSINGS_DIR)/state.end

# signoff sim exits 1 on a missed row too, so a run counts as failed when a row of its bench got no value
	@failed=0; for run in $(CROSSINGS_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; kept=$(CROSSINGS_DIR)/$$bench.$$corner; \
	  grep -E '^row [^,]+, missed ' $$kept/sim.log 2>/dev/null | sed "s/^/crossings: $$bench at $$corner: /"; \
	  $(PYTHON) benches/measured.py $(CROSSINGS_CONFIG) $$kept/values.csv signoff/pending $$bench --samples 0 \
	    > $$kept/measured.log 2>&1 \
	    || { echo "crossings: $$bench at $$corner failed, see $$kept/sim.log and $$kept/measured.log" >&2; failed=1; }; \
	done; \
	exit $$failed
