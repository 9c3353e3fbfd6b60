yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output_dir build/synth

read_liberty -lib $liberty
read_verilog -sv rtl/riblattice_clock_gate.sv rtl/riblattice_seq.sv
hierarchy -check -top riblattice_seq

# clock gate onto the kit cell before flattening
techmap -map synth/clock_gate_map.v
hierarchy -top riblattice_seq

synth -top riblattice_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $output_dir/riblattice_seq_gates.json
write_verilog -noattr $output_dir/riblattice_seq_gates.v
