v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=msp sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=msn sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=mxp sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=mxn sim_pinnumber=8}
C {ipin.sym} 0 320 0 0 {name=p9 lab=en_a sim_pinnumber=9}
C {ipin.sym} 0 360 0 0 {name=p10 lab=en_b sim_pinnumber=10}
C {ipin.sym} 0 400 0 0 {name=p11 lab=trim0 sim_pinnumber=11}
C {ipin.sym} 0 440 0 0 {name=p12 lab=trim1 sim_pinnumber=12}
C {iopin.sym} 0 480 0 0 {name=p13 lab=vdd_drv sim_pinnumber=13}
C {iopin.sym} 0 520 0 0 {name=p14 lab=vss sim_pinnumber=14}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=S1p model=sg13_lv_nmos w=150u l=0.13u ng=30 m=1 spiceprefix=X}
N 320 -30 320 -60 {lab=inp}
C {lab_pin.sym} 320 -60 0 1 {name=p15 sig_type=std_logic lab=inp}
N 280 0 250 0 {lab=g1p}
C {lab_pin.sym} 250 0 0 0 {name=p16 sig_type=std_logic lab=g1p}
N 320 30 320 60 {lab=msp}
C {lab_pin.sym} 320 60 0 1 {name=p17 sig_type=std_logic lab=msp}
N 320 0 410 0 {lab=vss}
C {lab_pin.sym} 410 0 0 1 {name=p18 sig_type=std_logic lab=vss}
T {shorts L_s in state B; Ron in series with
C_s sets its loss} 240 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=S2p model=sg13_lv_nmos w=150u l=0.13u ng=30 m=1 spiceprefix=X}
N 740 -30 740 -60 {lab=msp}
C {lab_pin.sym} 740 -60 0 1 {name=p19 sig_type=std_logic lab=msp}
N 700 0 670 0 {lab=g2p}
C {lab_pin.sym} 670 0 0 0 {name=p20 sig_type=std_logic lab=g2p}
N 740 30 740 60 {lab=outp}
C {lab_pin.sym} 740 60 0 1 {name=p21 sig_type=std_logic lab=outp}
N 740 0 830 0 {lab=vss}
C {lab_pin.sym} 830 0 0 1 {name=p22 sig_type=std_logic lab=vss}
T {shorts C_s in state A; Ron in series with
L_s} 660 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=S3p model=sg13_lv_nmos w=20u l=0.13u ng=16 m=1 spiceprefix=X}
N 1160 -30 1160 -60 {lab=inp}
C {lab_pin.sym} 1160 -60 0 1 {name=p23 sig_type=std_logic lab=inp}
N 1120 0 1090 0 {lab=g3p}
C {lab_pin.sym} 1090 0 0 0 {name=p24 sig_type=std_logic lab=g3p}
N 1160 30 1160 60 {lab=mxp}
C {lab_pin.sym} 1160 60 0 1 {name=p25 sig_type=std_logic lab=mxp}
N 1160 0 1250 0 {lab=vss}
C {lab_pin.sym} 1250 0 0 1 {name=p26 sig_type=std_logic lab=vss}
T {shorts L_x in state A; Ron small against the
C_x reactance} 1080 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=S4p model=sg13_lv_nmos w=20u l=0.13u ng=16 m=1 spiceprefix=X}
N 1580 -30 1580 -60 {lab=mxp}
C {lab_pin.sym} 1580 -60 0 1 {name=p27 sig_type=std_logic lab=mxp}
N 1540 0 1510 0 {lab=g4p}
C {lab_pin.sym} 1510 0 0 0 {name=p28 sig_type=std_logic lab=g4p}
N 1580 30 1580 60 {lab=outn}
C {lab_pin.sym} 1580 60 0 1 {name=p29 sig_type=std_logic lab=outn}
N 1580 0 1670 0 {lab=vss}
C {lab_pin.sym} 1670 0 0 1 {name=p30 sig_type=std_logic lab=vss}
T {shorts the cross arm's mid node to the
output in state B; its Coff is C_x of state A,
as the least cap_cmim beside it cost 0.6 dB of
match} 1500 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1980 0 0 0 {name=CSp model=cap_cmim w=22.370e-6 l=22.370e-6 m=1 spiceprefix=X}
N 1980 -30 1980 -60 {lab=msp}
C {lab_pin.sym} 1980 -60 0 0 {name=p31 sig_type=std_logic lab=msp}
N 1980 30 1980 60 {lab=outp}
C {lab_pin.sym} 1980 60 0 0 {name=p32 sig_type=std_logic lab=outp}
T {with the supply leg and the bank it puts
the ideal step between codes 1 and 2 at
typical} 1920 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 680 0 0 {name=S1n model=sg13_lv_nmos w=150u l=0.13u ng=30 m=1 spiceprefix=X}
N 740 650 740 620 {lab=inn}
C {lab_pin.sym} 740 620 0 1 {name=p53 sig_type=std_logic lab=inn}
N 700 680 670 680 {lab=g1n}
C {lab_pin.sym} 670 680 0 0 {name=p54 sig_type=std_logic lab=g1n}
N 740 710 740 740 {lab=msn}
C {lab_pin.sym} 740 740 0 1 {name=p55 sig_type=std_logic lab=msn}
N 740 680 830 680 {lab=vss}
C {lab_pin.sym} 830 680 0 1 {name=p56 sig_type=std_logic lab=vss}
T {shorts L_s in state B; Ron in series with
C_s sets its loss} 660 770 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 680 0 0 {name=S2n model=sg13_lv_nmos w=150u l=0.13u ng=30 m=1 spiceprefix=X}
N 1160 650 1160 620 {lab=msn}
C {lab_pin.sym} 1160 620 0 1 {name=p57 sig_type=std_logic lab=msn}
N 1120 680 1090 680 {lab=g2n}
C {lab_pin.sym} 1090 680 0 0 {name=p58 sig_type=std_logic lab=g2n}
N 1160 710 1160 740 {lab=outn}
C {lab_pin.sym} 1160 740 0 1 {name=p59 sig_type=std_logic lab=outn}
N 1160 680 1250 680 {lab=vss}
C {lab_pin.sym} 1250 680 0 1 {name=p60 sig_type=std_logic lab=vss}
T {shorts C_s in state A; Ron in series with
L_s} 1080 770 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 680 0 0 {name=S3n model=sg13_lv_nmos w=20u l=0.13u ng=16 m=1 spiceprefix=X}
N 1580 650 1580 620 {lab=inn}
C {lab_pin.sym} 1580 620 0 1 {name=p61 sig_type=std_logic lab=inn}
N 1540 680 1510 680 {lab=g3n}
C {lab_pin.sym} 1510 680 0 0 {name=p62 sig_type=std_logic lab=g3n}
N 1580 710 1580 740 {lab=mxn}
C {lab_pin.sym} 1580 740 0 1 {name=p63 sig_type=std_logic lab=mxn}
N 1580 680 1670 680 {lab=vss}
C {lab_pin.sym} 1670 680 0 1 {name=p64 sig_type=std_logic lab=vss}
T {shorts L_x in state A; Ron small against the
C_x reactance} 1500 770 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 680 0 0 {name=S4n model=sg13_lv_nmos w=20u l=0.13u ng=16 m=1 spiceprefix=X}
N 2000 650 2000 620 {lab=mxn}
C {lab_pin.sym} 2000 620 0 1 {name=p65 sig_type=std_logic lab=mxn}
N 1960 680 1930 680 {lab=g4n}
C {lab_pin.sym} 1930 680 0 0 {name=p66 sig_type=std_logic lab=g4n}
N 2000 710 2000 740 {lab=outp}
C {lab_pin.sym} 2000 740 0 1 {name=p67 sig_type=std_logic lab=outp}
N 2000 680 2090 680 {lab=vss}
C {lab_pin.sym} 2090 680 0 1 {name=p68 sig_type=std_logic lab=vss}
T {shorts the cross arm's mid node to the
output in state B; its Coff is C_x of state A,
as the least cap_cmim beside it cost 0.6 dB of
match} 1920 770 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2400 680 0 0 {name=CSn model=cap_cmim w=22.370e-6 l=22.370e-6 m=1 spiceprefix=X}
N 2400 650 2400 620 {lab=msn}
C {lab_pin.sym} 2400 620 0 0 {name=p69 sig_type=std_logic lab=msn}
N 2400 710 2400 740 {lab=outn}
C {lab_pin.sym} 2400 740 0 0 {name=p70 sig_type=std_logic lab=outn}
T {with the supply leg and the bank it puts
the ideal step between codes 1 and 2 at
typical} 2340 770 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 1360 0 0 {name=RG2p model=rhigh w=0.5e-6 l=1.18e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 1330 1140 1300 {lab=en_a_d}
C {lab_pin.sym} 1140 1300 0 0 {name=p91 sig_type=std_logic lab=en_a_d}
N 1140 1390 1140 1420 {lab=g2p}
C {lab_pin.sym} 1140 1420 0 0 {name=p92 sig_type=std_logic lab=g2p}
T {C_g 241 fF on, R_g 4.14 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 1080 1450 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 1360 0 0 {name=RG2n model=rhigh w=0.5e-6 l=1.18e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 1330 1560 1300 {lab=en_a_d}
C {lab_pin.sym} 1560 1300 0 0 {name=p93 sig_type=std_logic lab=en_a_d}
N 1560 1390 1560 1420 {lab=g2n}
C {lab_pin.sym} 1560 1420 0 0 {name=p94 sig_type=std_logic lab=g2n}
T {C_g 241 fF on, R_g 4.14 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 1500 1450 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1980 1360 0 0 {name=RG3p model=rhigh w=0.5e-6 l=9.38e-6 b=0 m=1 body=vss spiceprefix=X}
N 1980 1330 1980 1300 {lab=en_a_d}
C {lab_pin.sym} 1980 1300 0 0 {name=p95 sig_type=std_logic lab=en_a_d}
N 1980 1390 1980 1420 {lab=g3p}
C {lab_pin.sym} 1980 1420 0 0 {name=p96 sig_type=std_logic lab=g3p}
T {C_g 32.6 fF on, R_g 30.7 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 1920 1450 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 2400 1360 0 0 {name=RG3n model=rhigh w=0.5e-6 l=9.38e-6 b=0 m=1 body=vss spiceprefix=X}
N 2400 1330 2400 1300 {lab=en_a_d}
C {lab_pin.sym} 2400 1300 0 0 {name=p97 sig_type=std_logic lab=en_a_d}
N 2400 1390 2400 1420 {lab=g3n}
C {lab_pin.sym} 2400 1420 0 0 {name=p98 sig_type=std_logic lab=g3n}
T {C_g 32.6 fF on, R_g 30.7 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 2340 1450 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 300 1700 0 0 {name=RG1p model=rhigh w=0.5e-6 l=1.18e-6 b=0 m=1 body=vss spiceprefix=X}
N 300 1670 300 1640 {lab=en_b_d}
C {lab_pin.sym} 300 1640 0 0 {name=p99 sig_type=std_logic lab=en_b_d}
N 300 1730 300 1760 {lab=g1p}
C {lab_pin.sym} 300 1760 0 0 {name=p100 sig_type=std_logic lab=g1p}
T {C_g 241 fF on, R_g 4.14 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 240 1790 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 720 1700 0 0 {name=RG1n model=rhigh w=0.5e-6 l=1.18e-6 b=0 m=1 body=vss spiceprefix=X}
N 720 1670 720 1640 {lab=en_b_d}
C {lab_pin.sym} 720 1640 0 0 {name=p101 sig_type=std_logic lab=en_b_d}
N 720 1730 720 1760 {lab=g1n}
C {lab_pin.sym} 720 1760 0 0 {name=p102 sig_type=std_logic lab=g1n}
T {C_g 241 fF on, R_g 4.14 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 660 1790 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 1700 0 0 {name=RG4p model=rhigh w=0.5e-6 l=9.38e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 1670 1140 1640 {lab=en_b_d}
C {lab_pin.sym} 1140 1640 0 0 {name=p103 sig_type=std_logic lab=en_b_d}
N 1140 1730 1140 1760 {lab=g4p}
C {lab_pin.sym} 1140 1760 0 0 {name=p104 sig_type=std_logic lab=g4p}
T {C_g 32.6 fF on, R_g 30.7 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 1080 1790 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 1700 0 0 {name=RG4n model=rhigh w=0.5e-6 l=9.38e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 1670 1560 1640 {lab=en_b_d}
C {lab_pin.sym} 1560 1640 0 0 {name=p105 sig_type=std_logic lab=en_b_d}
N 1560 1730 1560 1760 {lab=g4n}
C {lab_pin.sym} 1560 1760 0 0 {name=p106 sig_type=std_logic lab=g4n}
T {C_g 32.6 fF on, R_g 30.7 kohm, R_g C_g 1.00 ns
at typical: the largest R_g, for loss, within
the settle budget} 1500 1790 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2040 0 0 {name=BENA1N model=sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1 spiceprefix=X}
N 1160 2010 1160 1980 {lab=en_a_b}
C {lab_pin.sym} 1160 1980 0 1 {name=p115 sig_type=std_logic lab=en_a_b}
N 1120 2040 1090 2040 {lab=en_a}
C {lab_pin.sym} 1090 2040 0 0 {name=p116 sig_type=std_logic lab=en_a}
N 1160 2070 1160 2100 {lab=vss}
C {lab_pin.sym} 1160 2100 0 1 {name=p117 sig_type=std_logic lab=vss}
N 1160 2040 1250 2040 {lab=vss}
C {lab_pin.sym} 1250 2040 0 1 {name=p118 sig_type=std_logic lab=vss}
T {minimum input load on the sequencer} 1080 2130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2040 0 0 {name=BENA1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 1580 2070 1580 2100 {lab=en_a_b}
C {lab_pin.sym} 1580 2100 0 1 {name=p119 sig_type=std_logic lab=en_a_b}
N 1540 2040 1510 2040 {lab=en_a}
C {lab_pin.sym} 1510 2040 0 0 {name=p120 sig_type=std_logic lab=en_a}
N 1580 2010 1580 1980 {lab=vdd_drv}
C {lab_pin.sym} 1580 1980 0 1 {name=p121 sig_type=std_logic lab=vdd_drv}
N 1580 2040 1670 2040 {lab=vdd_drv}
C {lab_pin.sym} 1670 2040 0 1 {name=p122 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2040 0 0 {name=BENA2N model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 2000 2010 2000 1980 {lab=en_a_d}
C {lab_pin.sym} 2000 1980 0 1 {name=p123 sig_type=std_logic lab=en_a_d}
N 1960 2040 1930 2040 {lab=en_a_b}
C {lab_pin.sym} 1930 2040 0 0 {name=p124 sig_type=std_logic lab=en_a_b}
N 2000 2070 2000 2100 {lab=vss}
C {lab_pin.sym} 2000 2100 0 1 {name=p125 sig_type=std_logic lab=vss}
N 2000 2040 2090 2040 {lab=vss}
C {lab_pin.sym} 2090 2040 0 1 {name=p126 sig_type=std_logic lab=vss}
T {edge well under R_g C_g} 1920 2130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2040 0 0 {name=BENA2P model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 2420 2070 2420 2100 {lab=en_a_d}
C {lab_pin.sym} 2420 2100 0 1 {name=p127 sig_type=std_logic lab=en_a_d}
N 2380 2040 2350 2040 {lab=en_a_b}
C {lab_pin.sym} 2350 2040 0 0 {name=p128 sig_type=std_logic lab=en_a_b}
N 2420 2010 2420 1980 {lab=vdd_drv}
C {lab_pin.sym} 2420 1980 0 1 {name=p129 sig_type=std_logic lab=vdd_drv}
N 2420 2040 2510 2040 {lab=vdd_drv}
C {lab_pin.sym} 2510 2040 0 1 {name=p130 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2380 0 0 {name=BENB1N model=sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1 spiceprefix=X}
N 320 2350 320 2320 {lab=en_b_b}
C {lab_pin.sym} 320 2320 0 1 {name=p131 sig_type=std_logic lab=en_b_b}
N 280 2380 250 2380 {lab=en_b}
C {lab_pin.sym} 250 2380 0 0 {name=p132 sig_type=std_logic lab=en_b}
N 320 2410 320 2440 {lab=vss}
C {lab_pin.sym} 320 2440 0 1 {name=p133 sig_type=std_logic lab=vss}
N 320 2380 410 2380 {lab=vss}
C {lab_pin.sym} 410 2380 0 1 {name=p134 sig_type=std_logic lab=vss}
T {minimum input load on the sequencer} 240 2470 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2380 0 0 {name=BENB1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 740 2410 740 2440 {lab=en_b_b}
C {lab_pin.sym} 740 2440 0 1 {name=p135 sig_type=std_logic lab=en_b_b}
N 700 2380 670 2380 {lab=en_b}
C {lab_pin.sym} 670 2380 0 0 {name=p136 sig_type=std_logic lab=en_b}
N 740 2350 740 2320 {lab=vdd_drv}
C {lab_pin.sym} 740 2320 0 1 {name=p137 sig_type=std_logic lab=vdd_drv}
N 740 2380 830 2380 {lab=vdd_drv}
C {lab_pin.sym} 830 2380 0 1 {name=p138 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2380 0 0 {name=BENB2N model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 1160 2350 1160 2320 {lab=en_b_d}
C {lab_pin.sym} 1160 2320 0 1 {name=p139 sig_type=std_logic lab=en_b_d}
N 1120 2380 1090 2380 {lab=en_b_b}
C {lab_pin.sym} 1090 2380 0 0 {name=p140 sig_type=std_logic lab=en_b_b}
N 1160 2410 1160 2440 {lab=vss}
C {lab_pin.sym} 1160 2440 0 1 {name=p141 sig_type=std_logic lab=vss}
N 1160 2380 1250 2380 {lab=vss}
C {lab_pin.sym} 1250 2380 0 1 {name=p142 sig_type=std_logic lab=vss}
T {edge well under R_g C_g} 1080 2470 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2380 0 0 {name=BENB2P model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 1580 2410 1580 2440 {lab=en_b_d}
C {lab_pin.sym} 1580 2440 0 1 {name=p143 sig_type=std_logic lab=en_b_d}
N 1540 2380 1510 2380 {lab=en_b_b}
C {lab_pin.sym} 1510 2380 0 0 {name=p144 sig_type=std_logic lab=en_b_b}
N 1580 2350 1580 2320 {lab=vdd_drv}
C {lab_pin.sym} 1580 2320 0 1 {name=p145 sig_type=std_logic lab=vdd_drv}
N 1580 2380 1670 2380 {lab=vdd_drv}
C {lab_pin.sym} 1670 2380 0 1 {name=p146 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2380 0 0 {name=BTRIM01N model=sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1 spiceprefix=X}
N 2000 2350 2000 2320 {lab=trim0_b}
C {lab_pin.sym} 2000 2320 0 1 {name=p147 sig_type=std_logic lab=trim0_b}
N 1960 2380 1930 2380 {lab=trim0}
C {lab_pin.sym} 1930 2380 0 0 {name=p148 sig_type=std_logic lab=trim0}
N 2000 2410 2000 2440 {lab=vss}
C {lab_pin.sym} 2000 2440 0 1 {name=p149 sig_type=std_logic lab=vss}
N 2000 2380 2090 2380 {lab=vss}
C {lab_pin.sym} 2090 2380 0 1 {name=p150 sig_type=std_logic lab=vss}
T {minimum input load on the sequencer} 1920 2470 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2380 0 0 {name=BTRIM01P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 2420 2410 2420 2440 {lab=trim0_b}
C {lab_pin.sym} 2420 2440 0 1 {name=p151 sig_type=std_logic lab=trim0_b}
N 2380 2380 2350 2380 {lab=trim0}
C {lab_pin.sym} 2350 2380 0 0 {name=p152 sig_type=std_logic lab=trim0}
N 2420 2350 2420 2320 {lab=vdd_drv}
C {lab_pin.sym} 2420 2320 0 1 {name=p153 sig_type=std_logic lab=vdd_drv}
N 2420 2380 2510 2380 {lab=vdd_drv}
C {lab_pin.sym} 2510 2380 0 1 {name=p154 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=BTRIM02N model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 320 2690 320 2660 {lab=trim0_d}
C {lab_pin.sym} 320 2660 0 1 {name=p155 sig_type=std_logic lab=trim0_d}
N 280 2720 250 2720 {lab=trim0_b}
C {lab_pin.sym} 250 2720 0 0 {name=p156 sig_type=std_logic lab=trim0_b}
N 320 2750 320 2780 {lab=vss}
C {lab_pin.sym} 320 2780 0 1 {name=p157 sig_type=std_logic lab=vss}
N 320 2720 410 2720 {lab=vss}
C {lab_pin.sym} 410 2720 0 1 {name=p158 sig_type=std_logic lab=vss}
T {edge well under R_g C_g} 240 2810 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2720 0 0 {name=BTRIM02P model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 740 2750 740 2780 {lab=trim0_d}
C {lab_pin.sym} 740 2780 0 1 {name=p159 sig_type=std_logic lab=trim0_d}
N 700 2720 670 2720 {lab=trim0_b}
C {lab_pin.sym} 670 2720 0 0 {name=p160 sig_type=std_logic lab=trim0_b}
N 740 2690 740 2660 {lab=vdd_drv}
C {lab_pin.sym} 740 2660 0 1 {name=p161 sig_type=std_logic lab=vdd_drv}
N 740 2720 830 2720 {lab=vdd_drv}
C {lab_pin.sym} 830 2720 0 1 {name=p162 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2720 0 0 {name=BTRIM11N model=sg13_lv_nmos w=0.500u l=0.13u ng=1 m=1 spiceprefix=X}
N 1160 2690 1160 2660 {lab=trim1_b}
C {lab_pin.sym} 1160 2660 0 1 {name=p163 sig_type=std_logic lab=trim1_b}
N 1120 2720 1090 2720 {lab=trim1}
C {lab_pin.sym} 1090 2720 0 0 {name=p164 sig_type=std_logic lab=trim1}
N 1160 2750 1160 2780 {lab=vss}
C {lab_pin.sym} 1160 2780 0 1 {name=p165 sig_type=std_logic lab=vss}
N 1160 2720 1250 2720 {lab=vss}
C {lab_pin.sym} 1250 2720 0 1 {name=p166 sig_type=std_logic lab=vss}
T {minimum input load on the sequencer} 1080 2810 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2720 0 0 {name=BTRIM11P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 1580 2750 1580 2780 {lab=trim1_b}
C {lab_pin.sym} 1580 2780 0 1 {name=p167 sig_type=std_logic lab=trim1_b}
N 1540 2720 1510 2720 {lab=trim1}
C {lab_pin.sym} 1510 2720 0 0 {name=p168 sig_type=std_logic lab=trim1}
N 1580 2690 1580 2660 {lab=vdd_drv}
C {lab_pin.sym} 1580 2660 0 1 {name=p169 sig_type=std_logic lab=vdd_drv}
N 1580 2720 1670 2720 {lab=vdd_drv}
C {lab_pin.sym} 1670 2720 0 1 {name=p170 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2720 0 0 {name=BTRIM12N model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 2000 2690 2000 2660 {lab=trim1_d}
C {lab_pin.sym} 2000 2660 0 1 {name=p171 sig_type=std_logic lab=trim1_d}
N 1960 2720 1930 2720 {lab=trim1_b}
C {lab_pin.sym} 1930 2720 0 0 {name=p172 sig_type=std_logic lab=trim1_b}
N 2000 2750 2000 2780 {lab=vss}
C {lab_pin.sym} 2000 2780 0 1 {name=p173 sig_type=std_logic lab=vss}
N 2000 2720 2090 2720 {lab=vss}
C {lab_pin.sym} 2090 2720 0 1 {name=p174 sig_type=std_logic lab=vss}
T {edge well under R_g C_g} 1920 2810 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2720 0 0 {name=BTRIM12P model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 2420 2750 2420 2780 {lab=trim1_d}
C {lab_pin.sym} 2420 2780 0 1 {name=p175 sig_type=std_logic lab=trim1_d}
N 2380 2720 2350 2720 {lab=trim1_b}
C {lab_pin.sym} 2350 2720 0 0 {name=p176 sig_type=std_logic lab=trim1_b}
N 2420 2690 2420 2660 {lab=vdd_drv}
C {lab_pin.sym} 2420 2660 0 1 {name=p177 sig_type=std_logic lab=vdd_drv}
N 2420 2720 2510 2720 {lab=vdd_drv}
C {lab_pin.sym} 2510 2720 0 1 {name=p178 sig_type=std_logic lab=vdd_drv}
C {sg13g2_pr/rppd.sym} 300 3060 0 0 {name=RBinp model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
N 300 3030 300 3000 {lab=inp}
C {lab_pin.sym} 300 3000 0 0 {name=p179 sig_type=std_logic lab=inp}
N 300 3090 300 3120 {lab=vss}
C {lab_pin.sym} 300 3120 0 0 {name=p180 sig_type=std_logic lab=vss}
T {DC path to vss, >= 10 kohm} 240 3150 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 1140 3060 0 0 {name=RBinn model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 3030 1140 3000 {lab=inn}
C {lab_pin.sym} 1140 3000 0 0 {name=p183 sig_type=std_logic lab=inn}
N 1140 3090 1140 3120 {lab=vss}
C {lab_pin.sym} 1140 3120 0 0 {name=p184 sig_type=std_logic lab=vss}
T {DC path to vss, >= 10 kohm} 1080 3150 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 1980 3060 0 0 {name=RBoutp model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
N 1980 3030 1980 3000 {lab=outp}
C {lab_pin.sym} 1980 3000 0 0 {name=p187 sig_type=std_logic lab=outp}
N 1980 3090 1980 3120 {lab=vss}
C {lab_pin.sym} 1980 3120 0 0 {name=p188 sig_type=std_logic lab=vss}
T {DC path to vss, >= 10 kohm} 1920 3150 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 300 3400 0 0 {name=RBoutn model=rppd w=0.5e-6 l=40e-6 b=0 m=1 body=vss spiceprefix=X}
N 300 3370 300 3340 {lab=outn}
C {lab_pin.sym} 300 3340 0 0 {name=p191 sig_type=std_logic lab=outn}
N 300 3430 300 3460 {lab=vss}
C {lab_pin.sym} 300 3460 0 0 {name=p192 sig_type=std_logic lab=vss}
T {DC path to vss, >= 10 kohm} 240 3490 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 3740 0 0 {name=CT0p model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 3710 300 3680 {lab=msp}
C {lab_pin.sym} 300 3680 0 0 {name=p901 sig_type=std_logic lab=msp}
N 300 3770 300 3800 {lab=t0p}
C {lab_pin.sym} 300 3800 0 0 {name=p902 sig_type=std_logic lab=t0p}
T {one trim unit, about 183 fF: it moves the
step 0.84 to 0.86 deg a code} 240 3830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3740 0 0 {name=ST0p model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 3710 740 3680 {lab=t0p}
C {lab_pin.sym} 740 3680 0 1 {name=p903 sig_type=std_logic lab=t0p}
N 700 3740 670 3740 {lab=gt0p}
C {lab_pin.sym} 670 3740 0 0 {name=p904 sig_type=std_logic lab=gt0p}
N 740 3770 740 3800 {lab=outp}
C {lab_pin.sym} 740 3800 0 1 {name=p905 sig_type=std_logic lab=outp}
N 740 3740 830 3740 {lab=vss}
C {lab_pin.sym} 830 3740 0 1 {name=p906 sig_type=std_logic lab=vss}
T {Ron of 4.7 um fingers about half the 87 ohm
reactance of the unit at 10 GHz} 660 3830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 3740 0 0 {name=RT0p model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 3710 1140 3680 {lab=t0p}
C {lab_pin.sym} 1140 3680 0 0 {name=p907 sig_type=std_logic lab=t0p}
N 1140 3770 1140 3800 {lab=vss}
C {lab_pin.sym} 1140 3800 0 0 {name=p908 sig_type=std_logic lab=vss}
T {DC bias of the inner node; short, so its
plate capacitance stays off the port node} 1080 3830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 3740 0 0 {name=RGt0p model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 3710 1560 3680 {lab=trim0_d}
C {lab_pin.sym} 1560 3680 0 0 {name=p909 sig_type=std_logic lab=trim0_d}
N 1560 3770 1560 3800 {lab=gt0p}
C {lab_pin.sym} 1560 3800 0 0 {name=p910 sig_type=std_logic lab=gt0p}
T {floats the trim gate at RF; C_g 24.2 fF on,
R_g 41.3 kohm, R_g C_g 1.00 ns at typical: the
largest R_g within the settle budget} 1500 3830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 4080 0 0 {name=CT1ap model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 4050 300 4020 {lab=msp}
C {lab_pin.sym} 300 4020 0 0 {name=p911 sig_type=std_logic lab=msp}
N 300 4110 300 4140 {lab=t1ap}
C {lab_pin.sym} 300 4140 0 0 {name=p912 sig_type=std_logic lab=t1ap}
T {copy of the unit, so every part of the
2-unit leg doubles} 240 4170 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4080 0 0 {name=ST1ap model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 4050 740 4020 {lab=t1ap}
C {lab_pin.sym} 740 4020 0 1 {name=p913 sig_type=std_logic lab=t1ap}
N 700 4080 670 4080 {lab=gt1ap}
C {lab_pin.sym} 670 4080 0 0 {name=p914 sig_type=std_logic lab=gt1ap}
N 740 4110 740 4140 {lab=outp}
C {lab_pin.sym} 740 4140 0 1 {name=p915 sig_type=std_logic lab=outp}
N 740 4080 830 4080 {lab=vss}
C {lab_pin.sym} 830 4080 0 1 {name=p916 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 660 4170 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 4080 0 0 {name=RT1ap model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 4050 1140 4020 {lab=t1ap}
C {lab_pin.sym} 1140 4020 0 0 {name=p917 sig_type=std_logic lab=t1ap}
N 1140 4110 1140 4140 {lab=vss}
C {lab_pin.sym} 1140 4140 0 0 {name=p918 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 1080 4170 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 4080 0 0 {name=RGt1ap model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 4050 1560 4020 {lab=trim1_d}
C {lab_pin.sym} 1560 4020 0 0 {name=p919 sig_type=std_logic lab=trim1_d}
N 1560 4110 1560 4140 {lab=gt1ap}
C {lab_pin.sym} 1560 4140 0 0 {name=p920 sig_type=std_logic lab=gt1ap}
T {copy of the unit, so every part of the
2-unit leg doubles} 1500 4170 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 4420 0 0 {name=CT1bp model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 4390 300 4360 {lab=msp}
C {lab_pin.sym} 300 4360 0 0 {name=p921 sig_type=std_logic lab=msp}
N 300 4450 300 4480 {lab=t1bp}
C {lab_pin.sym} 300 4480 0 0 {name=p922 sig_type=std_logic lab=t1bp}
T {copy of the unit, so every part of the
2-unit leg doubles} 240 4510 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4420 0 0 {name=ST1bp model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 4390 740 4360 {lab=t1bp}
C {lab_pin.sym} 740 4360 0 1 {name=p923 sig_type=std_logic lab=t1bp}
N 700 4420 670 4420 {lab=gt1bp}
C {lab_pin.sym} 670 4420 0 0 {name=p924 sig_type=std_logic lab=gt1bp}
N 740 4450 740 4480 {lab=outp}
C {lab_pin.sym} 740 4480 0 1 {name=p925 sig_type=std_logic lab=outp}
N 740 4420 830 4420 {lab=vss}
C {lab_pin.sym} 830 4420 0 1 {name=p926 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 660 4510 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 4420 0 0 {name=RT1bp model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 4390 1140 4360 {lab=t1bp}
C {lab_pin.sym} 1140 4360 0 0 {name=p927 sig_type=std_logic lab=t1bp}
N 1140 4450 1140 4480 {lab=vss}
C {lab_pin.sym} 1140 4480 0 0 {name=p928 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 1080 4510 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 4420 0 0 {name=RGt1bp model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 4390 1560 4360 {lab=trim1_d}
C {lab_pin.sym} 1560 4360 0 0 {name=p929 sig_type=std_logic lab=trim1_d}
N 1560 4450 1560 4480 {lab=gt1bp}
C {lab_pin.sym} 1560 4480 0 0 {name=p930 sig_type=std_logic lab=gt1bp}
T {copy of the unit, so every part of the
2-unit leg doubles} 1500 4510 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 4760 0 0 {name=CT0n model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 4730 300 4700 {lab=msn}
C {lab_pin.sym} 300 4700 0 0 {name=p931 sig_type=std_logic lab=msn}
N 300 4790 300 4820 {lab=t0n}
C {lab_pin.sym} 300 4820 0 0 {name=p932 sig_type=std_logic lab=t0n}
T {one trim unit, about 183 fF: it moves the
step 0.84 to 0.86 deg a code} 240 4850 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4760 0 0 {name=ST0n model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 4730 740 4700 {lab=t0n}
C {lab_pin.sym} 740 4700 0 1 {name=p933 sig_type=std_logic lab=t0n}
N 700 4760 670 4760 {lab=gt0n}
C {lab_pin.sym} 670 4760 0 0 {name=p934 sig_type=std_logic lab=gt0n}
N 740 4790 740 4820 {lab=outn}
C {lab_pin.sym} 740 4820 0 1 {name=p935 sig_type=std_logic lab=outn}
N 740 4760 830 4760 {lab=vss}
C {lab_pin.sym} 830 4760 0 1 {name=p936 sig_type=std_logic lab=vss}
T {Ron of 4.7 um fingers about half the 87 ohm
reactance of the unit at 10 GHz} 660 4850 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 4760 0 0 {name=RT0n model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 4730 1140 4700 {lab=t0n}
C {lab_pin.sym} 1140 4700 0 0 {name=p937 sig_type=std_logic lab=t0n}
N 1140 4790 1140 4820 {lab=vss}
C {lab_pin.sym} 1140 4820 0 0 {name=p938 sig_type=std_logic lab=vss}
T {DC bias of the inner node; short, so its
plate capacitance stays off the port node} 1080 4850 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 4760 0 0 {name=RGt0n model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 4730 1560 4700 {lab=trim0_d}
C {lab_pin.sym} 1560 4700 0 0 {name=p939 sig_type=std_logic lab=trim0_d}
N 1560 4790 1560 4820 {lab=gt0n}
C {lab_pin.sym} 1560 4820 0 0 {name=p940 sig_type=std_logic lab=gt0n}
T {floats the trim gate at RF; C_g 24.2 fF on,
R_g 41.3 kohm, R_g C_g 1.00 ns at typical: the
largest R_g within the settle budget} 1500 4850 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 5100 0 0 {name=CT1an model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 5070 300 5040 {lab=msn}
C {lab_pin.sym} 300 5040 0 0 {name=p941 sig_type=std_logic lab=msn}
N 300 5130 300 5160 {lab=t1an}
C {lab_pin.sym} 300 5160 0 0 {name=p942 sig_type=std_logic lab=t1an}
T {copy of the unit, so every part of the
2-unit leg doubles} 240 5190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 5100 0 0 {name=ST1an model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 5070 740 5040 {lab=t1an}
C {lab_pin.sym} 740 5040 0 1 {name=p943 sig_type=std_logic lab=t1an}
N 700 5100 670 5100 {lab=gt1an}
C {lab_pin.sym} 670 5100 0 0 {name=p944 sig_type=std_logic lab=gt1an}
N 740 5130 740 5160 {lab=outn}
C {lab_pin.sym} 740 5160 0 1 {name=p945 sig_type=std_logic lab=outn}
N 740 5100 830 5100 {lab=vss}
C {lab_pin.sym} 830 5100 0 1 {name=p946 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 660 5190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 5100 0 0 {name=RT1an model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 5070 1140 5040 {lab=t1an}
C {lab_pin.sym} 1140 5040 0 0 {name=p947 sig_type=std_logic lab=t1an}
N 1140 5130 1140 5160 {lab=vss}
C {lab_pin.sym} 1140 5160 0 0 {name=p948 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 1080 5190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 5100 0 0 {name=RGt1an model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 5070 1560 5040 {lab=trim1_d}
C {lab_pin.sym} 1560 5040 0 0 {name=p949 sig_type=std_logic lab=trim1_d}
N 1560 5130 1560 5160 {lab=gt1an}
C {lab_pin.sym} 1560 5160 0 0 {name=p950 sig_type=std_logic lab=gt1an}
T {copy of the unit, so every part of the
2-unit leg doubles} 1500 5190 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 5440 0 0 {name=CT1bn model=cap_cmim w=11.000e-6 l=11.000e-6 m=1 spiceprefix=X}
N 300 5410 300 5380 {lab=msn}
C {lab_pin.sym} 300 5380 0 0 {name=p951 sig_type=std_logic lab=msn}
N 300 5470 300 5500 {lab=t1bn}
C {lab_pin.sym} 300 5500 0 0 {name=p952 sig_type=std_logic lab=t1bn}
T {copy of the unit, so every part of the
2-unit leg doubles} 240 5530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 5440 0 0 {name=ST1bn model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 5410 740 5380 {lab=t1bn}
C {lab_pin.sym} 740 5380 0 1 {name=p953 sig_type=std_logic lab=t1bn}
N 700 5440 670 5440 {lab=gt1bn}
C {lab_pin.sym} 670 5440 0 0 {name=p954 sig_type=std_logic lab=gt1bn}
N 740 5470 740 5500 {lab=outn}
C {lab_pin.sym} 740 5500 0 1 {name=p955 sig_type=std_logic lab=outn}
N 740 5440 830 5440 {lab=vss}
C {lab_pin.sym} 830 5440 0 1 {name=p956 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 660 5530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 5440 0 0 {name=RT1bn model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 5410 1140 5380 {lab=t1bn}
C {lab_pin.sym} 1140 5380 0 0 {name=p957 sig_type=std_logic lab=t1bn}
N 1140 5470 1140 5500 {lab=vss}
C {lab_pin.sym} 1140 5500 0 0 {name=p958 sig_type=std_logic lab=vss}
T {copy of the unit, so every part of the
2-unit leg doubles} 1080 5530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 5440 0 0 {name=RGt1bn model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 5410 1560 5380 {lab=trim1_d}
C {lab_pin.sym} 1560 5380 0 0 {name=p959 sig_type=std_logic lab=trim1_d}
N 1560 5470 1560 5500 {lab=gt1bn}
C {lab_pin.sym} 1560 5500 0 0 {name=p960 sig_type=std_logic lab=gt1bn}
T {copy of the unit, so every part of the
2-unit leg doubles} 1500 5530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 5780 0 0 {name=CC0p model=cap_cmim w=28e-6 l=11e-6 m=1 spiceprefix=X}
N 300 5750 300 5720 {lab=msp}
C {lab_pin.sym} 300 5720 0 0 {name=p961 sig_type=std_logic lab=msp}
N 300 5810 300 5840 {lab=c0p}
C {lab_pin.sym} 300 5840 0 0 {name=p962 sig_type=std_logic lab=c0p}
T {supply leg, on in state B: part of the series
capacitance behind its own switch. As vdd_drv
rises its Ron falls and the leg's share grows,
which holds the step where the Ron of S1, S2
and S4 would raise it} 240 5870 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 5780 0 0 {name=SC0p model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 5750 740 5720 {lab=c0p}
C {lab_pin.sym} 740 5720 0 1 {name=p963 sig_type=std_logic lab=c0p}
N 700 5780 670 5780 {lab=gc0p}
C {lab_pin.sym} 670 5780 0 0 {name=p964 sig_type=std_logic lab=gc0p}
N 740 5810 740 5840 {lab=outp}
C {lab_pin.sym} 740 5840 0 1 {name=p965 sig_type=std_logic lab=outp}
N 740 5780 830 5780 {lab=vss}
C {lab_pin.sym} 830 5780 0 1 {name=p966 sig_type=std_logic lab=vss}
T {the trim unit's switch: Ron about 1.3 times
the leg's 34 ohm reactance at 10 GHz, near
where its share moves most with Ron} 660 5870 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 5780 0 0 {name=RC0p model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 5750 1140 5720 {lab=c0p}
C {lab_pin.sym} 1140 5720 0 0 {name=p967 sig_type=std_logic lab=c0p}
N 1140 5810 1140 5840 {lab=vss}
C {lab_pin.sym} 1140 5840 0 0 {name=p968 sig_type=std_logic lab=vss}
T {DC bias of the inner node} 1080 5870 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rhigh.sym} 1560 5780 0 0 {name=RGc0p model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 5750 1560 5720 {lab=en_b_d}
C {lab_pin.sym} 1560 5720 0 0 {name=p969 sig_type=std_logic lab=en_b_d}
N 1560 5810 1560 5840 {lab=gc0p}
C {lab_pin.sym} 1560 5840 0 0 {name=p970 sig_type=std_logic lab=gc0p}
T {as the trim gates: R_g C_g 1.00 ns
at typical} 1500 5870 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 6460 0 0 {name=CC0n model=cap_cmim w=28e-6 l=11e-6 m=1 spiceprefix=X}
N 300 6430 300 6400 {lab=msn}
C {lab_pin.sym} 300 6400 0 0 {name=p981 sig_type=std_logic lab=msn}
N 300 6490 300 6520 {lab=c0n}
C {lab_pin.sym} 300 6520 0 0 {name=p982 sig_type=std_logic lab=c0n}
T {supply leg of the n half} 240 6550 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 6460 0 0 {name=SC0n model=sg13_lv_nmos w=14u l=0.13u ng=3 m=1 spiceprefix=X}
N 740 6430 740 6400 {lab=c0n}
C {lab_pin.sym} 740 6400 0 1 {name=p983 sig_type=std_logic lab=c0n}
N 700 6460 670 6460 {lab=gc0n}
C {lab_pin.sym} 670 6460 0 0 {name=p984 sig_type=std_logic lab=gc0n}
N 740 6490 740 6520 {lab=outn}
C {lab_pin.sym} 740 6520 0 1 {name=p985 sig_type=std_logic lab=outn}
N 740 6460 830 6460 {lab=vss}
C {lab_pin.sym} 830 6460 0 1 {name=p986 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1140 6460 0 0 {name=RC0n model=rhigh w=0.5e-6 l=4e-6 b=0 m=1 body=vss spiceprefix=X}
N 1140 6430 1140 6400 {lab=c0n}
C {lab_pin.sym} 1140 6400 0 0 {name=p987 sig_type=std_logic lab=c0n}
N 1140 6490 1140 6520 {lab=vss}
C {lab_pin.sym} 1140 6520 0 0 {name=p988 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 6460 0 0 {name=RGc0n model=rhigh w=0.5e-6 l=12.66e-6 b=0 m=1 body=vss spiceprefix=X}
N 1560 6430 1560 6400 {lab=en_b_d}
C {lab_pin.sym} 1560 6400 0 0 {name=p989 sig_type=std_logic lab=en_b_d}
N 1560 6490 1560 6520 {lab=gc0n}
C {lab_pin.sym} 1560 6520 0 0 {name=p990 sig_type=std_logic lab=gc0n}