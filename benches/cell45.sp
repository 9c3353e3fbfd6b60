* cell45: 10 GHz phase step of lattice45 with its arm inductors and port lines, trim code 2
.include ../spice/cell45.spice

vvdd vdd 0 {vdd}

* state A (en_a high) and state B (en_b high), both at trim code 2 (trim1 high, trim0 low);
* each copy is driven from a 100 ohm differential source and loaded by 2 x 50 ohm
vsa_p sa_p 0 dc 0 ac 0.5
vsa_n sa_n 0 dc 0 ac 0.5 180
rsa_p sa_p ia_p 50
rsa_n sa_n ia_n 50
rla_p oa_p 0 50
rla_n oa_n 0 50
xa ia_p ia_n oa_p oa_n vdd 0 0 vdd vdd 0 cell45

vsb_p sb_p 0 dc 0 ac 0.5
vsb_n sb_n 0 dc 0 ac 0.5 180
rsb_p sb_p ib_p 50
rsb_n sb_n ib_n 50
rlb_p ob_p 0 50
rlb_n ob_n 0 50
xb ib_p ib_n ob_p ob_n 0 vdd 0 vdd vdd 0 cell45

.control
save v(oa_p) v(oa_n) v(ob_p) v(ob_n)
ac lin 5 9.8g 10.2g
let step = 180 / pi * ph((v(ob_p) - v(ob_n)) / (v(oa_p) - v(oa_n)))
meas ac step_deg find step at=10g
let error = abs(step_deg - 45)
echo "step_error_deg = $&error"
.endc
.end
