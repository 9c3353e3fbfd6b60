# EM runs of the spirals outside CI, in a venv of their own: Palace takes half a minute to six minutes a
# spiral on six ranks and up to 7 GB, one run at a time
EM_PYTHON = build/em/bin/python

build/em/installed: design/em_requirements.txt
	$(PYTHON3) -m venv build/em
	$(EM_PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r design/em_requirements.txt
	touch $@

.PHONY: em-spirals spiral-fit
em-spirals: build/em/installed
	$(EM_PYTHON) -u design/em_spirals.py

spiral-fit: build/venv/installed
	$(PYTHON) design/fit_spiral.py
