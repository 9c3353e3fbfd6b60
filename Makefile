PYTHON ?= build/venv/bin/python
PYTHON3 ?= python3
export PDK := ihp-sg13g2

.PHONY: all venv netlists synth cosim typical test check clean

all: venv netlists synth cosim build/layout/lattice45.gds

venv: build/venv/installed
build/venv/installed: requirements.txt
	$(PYTHON3) -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# the cascade at typical: trim search, eight states, per-cell match, the model and the logic bench
TYPICAL = sparam supply model logic
TYPICAL_RUN = build/signoff/riblattice.sim.$(subst $(space),+,$(TYPICAL))
space := $(subst ,, )

# signoff sim exits non-zero while a row stands in signoff/pending, so its figures are judged by measured.py
typical: all
	rm -f $(TYPICAL_RUN)/spec/values.csv
	@signoff sim signoff/riblattice.toml $(TYPICAL) --corner tt --samples 0 \
	  || echo "typical: signoff sim exit $$?, the figures are judged below"
	$(PYTHON) benches/measured.py signoff/riblattice.toml $(TYPICAL_RUN)/spec/values.csv \
	  signoff/pending $(TYPICAL) --corner tt --samples 0

# design state for the records of runs outside CI: date, commit, a hash of the tracked changes and the changed paths
define design_state
{ date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse HEAD; git diff HEAD | git hash-object --stdin; git status --porcelain; }
endef

include xschem/xschem.mk
include synth/synth.mk
include layout/layout.mk
include design/crossings.mk
include design/bands.mk
include design/em.mk
include flow/flow.mk

$(SEQ_GATES): | build/venv/installed

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, then the open items
check: test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/xschem build/synth build/cosim build/signoff build/layout build/crossings build/flow
