riblattice_seq d_cosim smoke test

* run from the repository root, sim_args is relative to it
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/riblattice_seq_cosim.vvp"] delay=10p

* one threshold, so a slow edge never reaches the logic as x (0 to x to 1 would clock twice)
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

* 250 MHz clock, reset released between edges, phase0 changed at 41 ns
vclk clk 0 pulse(0 1.2 2n 50p 50p 1.95n 4n)
vrst rst_n 0 pwl(0 0 5n 0 5.05n 1.2)
vphase0 phase0 0 pwl(0 0 41n 0 41.05n 1.2)
vphase1 phase1 0 0
vphase2 phase2 0 0

abridge_in [clk rst_n phase2 phase1 phase0] [d_clk d_rst_n d_phase2 d_phase1 d_phase0] to_digital
asequencer [d_clk d_rst_n d_phase2 d_phase1 d_phase0]
+ [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0 d_delayed] sequencer
abridge_out [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0 d_delayed]
+ [en_a2 en_a1 en_a0 en_b2 en_b1 en_b0 delayed] to_analog

.control
set num_threads=1
save en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 delayed
tran 5p 80n
meas tran a0_make when v(en_a0)=0.6 rise=1
meas tran a0_break when v(en_a0)=0.6 fall=1
meas tran b0_make when v(en_b0)=0.6 rise=1
meas tran delayed_first_fall when v(delayed)=0.6 fall=1
meas tran delayed_rise when v(delayed)=0.6 rise=1 td=30n
meas tran delayed_fall when v(delayed)=0.6 fall=1 td=30n
meas tran final_a0 find v(en_a0) at=79n
meas tran final_a1 find v(en_a1) at=79n
meas tran final_a2 find v(en_a2) at=79n
meas tran final_b0 find v(en_b0) at=79n
meas tran final_b1 find v(en_b1) at=79n
meas tran final_b2 find v(en_b2) at=79n
meas tran final_delayed find v(delayed) at=79n
.endc

.end
