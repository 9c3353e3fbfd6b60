* p1db: input 1 dB compression at 10 GHz in each state, default trim codes
.include ../spice/riblattice_rf.spice

* 100 ohm differential source, available power stepped from -4 to +20 dBm in 3 dB steps
vsp srcp 0 dc 0 sin(0 0.1 10g)
vsn srcn 0 dc 0 sin(0 -0.1 10g)
rsp srcp in_p 50
rsn srcn in_n 50
rlp out_p 0 50
rln out_n 0 50
xdut in_p in_n out_p out_n en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 0 vdd 0 vdd 0 vdd vdd 0 riblattice_rf
vvdd vdd 0 {vdd}

* phase word
.param b0=0 b1=0 b2=0
vea0 en_a0 0 {vdd*(1-b0)}
veb0 en_b0 0 {vdd*b0}
vea1 en_a1 0 {vdd*(1-b1)}
veb1 en_b1 0 {vdd*b1}
vea2 en_a2 0 {vdd*(1-b2)}
veb2 en_b2 0 {vdd*b2}

.control
save v(out_p) v(out_n) v(srcp) v(srcn)
set appendwrite

alterparam b0=0
alterparam b1=0
alterparam b2=0
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w0.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=1
alterparam b1=0
alterparam b2=0
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w1.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=0
alterparam b1=1
alterparam b2=0
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w2.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=1
alterparam b1=1
alterparam b2=0
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w3.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w4.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=1
alterparam b1=0
alterparam b2=1
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w5.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=0
alterparam b1=1
alterparam b2=1
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w6.txt v(out_p) v(out_n) v(srcp) v(srcn)
end

alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
foreach amplitude 0.28217 0.39858 0.56301 0.79527 1.12335 1.58677 2.24138 3.16603 4.47214
  alter @vsp[sin] = [ 0 $amplitude 10g ]
  alter @vsn[sin] = [ 0 -$amplitude 10g ]
  tran 4p 1.6n 0.8n 4p
  wrdata p1db_w7.txt v(out_p) v(out_n) v(srcp) v(srcn)
end
.endc
.end
