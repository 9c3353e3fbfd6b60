* switch_current: rms current of lattice45's switches at +10 dBm available in 100 ohm differential, 10 GHz
.include ../spice/cell45.spice

vvdd vdd 0 {vdd}

* 1 V rms a side in antiphase behind 50 ohm a side is +10 dBm available; copy a in state A, b in state B,
* both at trim code 2
vsa_p sa_p 0 dc 0 ac 1
vsa_n sa_n 0 dc 0 ac 1 180
rsa_p sa_p ia_p 50
rsa_n sa_n ia_n 50
rla_p oa_p 0 50
rla_n oa_n 0 50
xa ia_p ia_n oa_p oa_n vdd 0 0 vdd vdd 0 cell45

vsb_p sb_p 0 dc 0 ac 1
vsb_n sb_n 0 dc 0 ac 1 180
rsb_p sb_p ib_p 50
rsb_n sb_n ib_n 50
rlb_p ob_p 0 50
rlb_n ob_n 0 50
xb ib_p ib_n ob_p ob_n 0 vdd 0 vdd vdd 0 cell45

* the bus into the core's msp carries S2's current in state A, the one into its inp S1's in state B and S3's
* with the off S1's in state A, and the one into its mxp S4's in state B
.control
ac lin 1 10g 10g
let s2_a = 1000 * mag(i(l.xa.lbsp))
let inp_a = 1000 * mag(i(l.xa.lbip))
let s1_b = 1000 * mag(i(l.xb.lbip))
let s4_b = 1000 * mag(i(l.xb.lbxp))
echo "s2_state_a_ma = $&s2_a"
echo "inp_state_a_ma = $&inp_a"
echo "s1_state_b_ma = $&s1_b"
echo "s4_state_b_ma = $&s4_b"
.endc
.end
