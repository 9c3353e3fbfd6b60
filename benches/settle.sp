* settle: word changes at the pins with a 10 GHz carrier through the cascade; the output phase is demodulated by the post script
.include ../spice/riblattice_rf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sequencer RTL in Icarus, behind bridges with one threshold, so that an edge never reaches it as x
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/riblattice_seq_cosim.vvp"] delay=10p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* clock and word with 50 ps edges; each word changes 0.1 ns after a clock edge, 40 ns apart
* words: 0, 1, 3, 2, 6, 7, 5, 4, 0, 7
.param tr=50p
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {tr} {tr} {2n-tr} 4n)
vrst rst_n 0 pwl(0 0 10n 0 {10n+tr} {vdd})
vph0 phase0 0 pwl(0 0 42.1n 0 {42.1n+tr} {vdd} 122.1n {vdd} {122.1n+tr} 0 202.1n 0 {202.1n+tr} {vdd} 282.1n {vdd} {282.1n+tr} 0 362.1n 0 {362.1n+tr} {vdd})
vph1 phase1 0 pwl(0 0 82.1n 0 {82.1n+tr} {vdd} 242.1n {vdd} {242.1n+tr} 0 362.1n 0 {362.1n+tr} {vdd})
vph2 phase2 0 pwl(0 0 162.1n 0 {162.1n+tr} {vdd} 322.1n {vdd} {322.1n+tr} 0 362.1n 0 {362.1n+tr} {vdd})

abridge_in [clk rst_n phase2 phase1 phase0] [d_clk d_rst_n d_phase2 d_phase1 d_phase0] to_digital
asequencer [d_clk d_rst_n d_phase2 d_phase1 d_phase0]
+ [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0 d_delayed] sequencer
abridge_out [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0 d_delayed]
+ [q_en_a2 q_en_a1 q_en_a0 q_en_b2 q_en_b1 q_en_b0 q_delayed] to_analog

* the sequencer's output stage, as kit cells on vdd, drives the macro's enable pins
xbuf_en_a0 en_a0 q_en_a0 vdd 0 sg13g2_buf_2
xbuf_en_a1 en_a1 q_en_a1 vdd 0 sg13g2_buf_2
xbuf_en_a2 en_a2 q_en_a2 vdd 0 sg13g2_buf_2
xbuf_en_b0 en_b0 q_en_b0 vdd 0 sg13g2_buf_2
xbuf_en_b1 en_b1 q_en_b1 vdd 0 sg13g2_buf_2
xbuf_en_b2 en_b2 q_en_b2 vdd 0 sg13g2_buf_2
xbuf_delayed delayed q_delayed vdd 0 sg13g2_buf_2

* 10 GHz carrier, 100 ohm differential source and load; trim at the default code 2
vsp srcp 0 dc 0 sin(0 0.1 10g)
vsn srcn 0 dc 0 sin(0 -0.1 10g)
rsp srcp in_p 50
rsn srcn in_n 50
rlp out_p 0 50
rln out_n 0 50
xrf in_p in_n out_p out_n en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 0 vdd 0 vdd 0 vdd vdd 0 riblattice_rf

* KLU takes a fifth off the run time of this transient against the default solver, with the same figures
.options klu
.tran 4.9p 402n 0 4.9p
.save v(out_p) v(out_n) v(srcp) v(srcn) v(delayed)
.control
run
wrdata settle.txt v(out_p) v(out_n) v(srcp) v(srcn) v(delayed)
.endc
.end
