PYTHON ?= build/venv/bin/python
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SEQ_RTL = rtl/riblattice_seq.sv rtl/riblattice_clock_gate.sv
SEQ_GATES = build/synth/riblattice_seq_gates.spice
SEQ_COSIM = build/cosim/riblattice_seq_cosim.vvp

.PHONY: synth cosim

synth: $(SEQ_GATES)

cosim: $(SEQ_COSIM)

build/synth/riblattice_seq_gates.json: synth/synth.tcl synth/clock_gate_map.v $(SEQ_RTL) $(STDCELL_LIBERTY)
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c synth/synth.tcl

$(SEQ_GATES): build/synth/riblattice_seq_gates.json synth/gates_to_spice.py $(STDCELL_SPICE)
	$(PYTHON) synth/gates_to_spice.py $< $(STDCELL_SPICE) $@

# the wrapper goes first, so its timescale is the one that d_cosim sees
$(SEQ_COSIM): rtl/riblattice_seq_cosim.sv $(SEQ_RTL)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s riblattice_seq_cosim -o $@ $^
