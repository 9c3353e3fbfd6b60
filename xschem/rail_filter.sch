v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {opin.sym} 0 40 0 0 {name=p2 lab=vdd_drv sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 model=rppd w=2e-6 l=5.36e-6 b=0 m=1 body=vss spiceprefix=X}
N 300 -30 300 -60 {lab=vdd}
C {lab_pin.sym} 300 -60 0 0 {name=p4 sig_type=std_logic lab=vdd}
N 300 30 300 60 {lab=vdd_drv}
C {lab_pin.sym} 300 60 0 0 {name=p5 sig_type=std_logic lab=vdd_drv}
T {R_f = 730 ohm at 260 ohm/sq; at the worst
passive corner R_f C_g = 1.99 ns <= 2 ns and
R_f C_f = 43.7 ns >= 40 ns} 240 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 720 -30 720 -60 {lab=vdd_drv}
C {lab_pin.sym} 720 -60 0 0 {name=p6 sig_type=std_logic lab=vdd_drv}
N 720 30 720 60 {lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=p7 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 660 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1140 -30 1140 -60 {lab=vdd_drv}
C {lab_pin.sym} 1140 -60 0 0 {name=p8 sig_type=std_logic lab=vdd_drv}
N 1140 30 1140 60 {lab=vss}
C {lab_pin.sym} 1140 60 0 0 {name=p9 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1080 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1560 -30 1560 -60 {lab=vdd_drv}
C {lab_pin.sym} 1560 -60 0 0 {name=p10 sig_type=std_logic lab=vdd_drv}
N 1560 30 1560 60 {lab=vss}
C {lab_pin.sym} 1560 60 0 0 {name=p11 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1500 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1980 0 0 0 {name=C4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1980 -30 1980 -60 {lab=vdd_drv}
C {lab_pin.sym} 1980 -60 0 0 {name=p12 sig_type=std_logic lab=vdd_drv}
N 1980 30 1980 60 {lab=vss}
C {lab_pin.sym} 1980 60 0 0 {name=p13 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1920 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 2400 -30 2400 -60 {lab=vdd_drv}
C {lab_pin.sym} 2400 -60 0 0 {name=p14 sig_type=std_logic lab=vdd_drv}
N 2400 30 2400 60 {lab=vss}
C {lab_pin.sym} 2400 60 0 0 {name=p15 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 2340 90 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 340 0 0 {name=C6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 300 310 300 280 {lab=vdd_drv}
C {lab_pin.sym} 300 280 0 0 {name=p16 sig_type=std_logic lab=vdd_drv}
N 300 370 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=p17 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 240 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 340 0 0 {name=C7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 720 310 720 280 {lab=vdd_drv}
C {lab_pin.sym} 720 280 0 0 {name=p18 sig_type=std_logic lab=vdd_drv}
N 720 370 720 400 {lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=p19 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 660 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 340 0 0 {name=C8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1140 310 1140 280 {lab=vdd_drv}
C {lab_pin.sym} 1140 280 0 0 {name=p20 sig_type=std_logic lab=vdd_drv}
N 1140 370 1140 400 {lab=vss}
C {lab_pin.sym} 1140 400 0 0 {name=p21 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1080 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 340 0 0 {name=C9 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1560 310 1560 280 {lab=vdd_drv}
C {lab_pin.sym} 1560 280 0 0 {name=p22 sig_type=std_logic lab=vdd_drv}
N 1560 370 1560 400 {lab=vss}
C {lab_pin.sym} 1560 400 0 0 {name=p23 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1500 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1980 340 0 0 {name=C10 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1980 310 1980 280 {lab=vdd_drv}
C {lab_pin.sym} 1980 280 0 0 {name=p24 sig_type=std_logic lab=vdd_drv}
N 1980 370 1980 400 {lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=p25 sig_type=std_logic lab=vss}
T {C_f = 10 x 7.36 pF = 73.6 pF, 66.3 pF at bcs
>= 20 C_g = 50 pF} 1920 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2400 340 0 0 {name=C11 model=cparasitic C=100f spiceprefix=X}
N 2400 310 2400 280 {lab=vdd_drv}
C {lab_pin.sym} 2400 280 0 0 {name=p26 sig_type=std_logic lab=vdd_drv}
N 2400 370 2400 400 {lab=vss}
C {lab_pin.sym} 2400 400 0 0 {name=p27 sig_type=std_logic lab=vss}
T {vdd_drv route to the three cells, about 1 mm
at 0.1 fF/um} 2340 430 0 0 0.25 0.25 {layer=8}
