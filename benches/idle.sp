* idle: driver-supply current with the word and trim held, clock running and then stopped
.include ../spice/riblattice_rf.spice
.include ../build/synth/riblattice_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reset released at 10 ns, word 101 held, clock runs 20 cycles and stops low at 82 ns
.param tr=50p
vvdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 {10n+tr} {vdd})
vph2 ph2 0 {vdd}
vph1 ph1 0 0
vph0 ph0 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {tr} {tr} {2n-tr} 4n 20)
xseq clk rst_n ph0 ph1 ph2 en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 delayed vdd 0 riblattice_seq_gates

* RF pins terminated in 50 ohm, trim at the default code 2
rl1 in_p 0 50
rl2 in_n 0 50
rl3 out_p 0 50
rl4 out_n 0 50
xrf in_p in_n out_p out_n en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 0 vdd 0 vdd 0 vdd vdd 0 riblattice_rf

* clocked: eight whole cycles after delayed fell; stopped: from 80 ns after the last edge
.tran 0.1n 300n 0 1n
.meas tran word_made avg v(en_b2) from=160n to=300n
.meas tran delayed_level avg v(delayed) from=160n to=300n
.meas tran current_running avg i(vvdd) from=50n to=82n
.meas tran current_stopped avg i(vvdd) from=160n to=300n
.meas tran supply_clocked_ua param='-current_running*1e6'
.meas tran supply_ua param='-current_stopped*1e6'
.end
