.PHONY: flow

# the stock OpenROAD flow on the sequencer, in build/flow
flow: | build/venv/installed
	$(PYTHON) benches/flow.py
