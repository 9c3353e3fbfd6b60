* cell45: lattice45 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and caps solved by
* design/solve_cells.py and design/center_trim.py on the extracted cell; inductances below are -1/Y21 at 10 GHz

.subckt cell45 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.252 nH, 2 turns, 45 um outer; out 0.299 nH, 2 turns, 51 um outer
xlcip inp ip vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcin inn in vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcop op outp vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcon on outn vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15

* L_s 0.234 nH (0.232 nH with 12.2 fF across), 2 turns, 45 um outer
xlsp lspa lspb vss spiral n=1 w=24 s=2.1 d=146.0 l_em=2.8518e-10 c_em=3.2368e-15 r_em=0.86857 cox_em=5.1753e-14 rsub_em=4910.7 csub_em=8.9568e-15
xlsn lsna lsnb vss spiral n=1 w=24 s=2.1 d=146.0 l_em=2.8518e-10 c_em=3.2368e-15 r_em=0.86857 cox_em=5.1753e-14 rsub_em=4910.7 csub_em=8.9568e-15

* L_x 3.32 nH (2.68 nH with 18.7 fF across), 3 turns, 173 um outer; arm resonance above 16.5 GHz
xlxp lxpa lxpb vss spiral n=2 w=9 s=10 d=285.48 l_em=2.3966e-09 c_em=2.1836e-14 r_em=8.012 cox_em=6.2515e-14 rsub_em=6193.5 csub_em=6.9924e-15
xlxn lxna lxnb vss spiral n=2 w=9 s=10 d=285.48 l_em=2.3966e-09 c_em=2.1836e-14 r_em=8.012 cox_em=6.2515e-14 rsub_em=6193.5 csub_em=6.9924e-15

* spiral leads: each arm spiral's pins reach the core's left edge through a pair of 4 um TopMetal2 tracks
* 4 um apart and 40 um long; L_x's second track then crosses the 127 um core to mxp on the right edge
xlpsp ip msp lspa lspb vss leadpair length=40 w=4 gap=4
xlpsn in msn lsna lsnb vss leadpair length=40 w=4 gap=4
xlpxp ip mxc lxpa lxpb vss leadpair length=40 w=4 gap=4
xlpxn in mxd lxna lxnb vss leadpair length=40 w=4 gap=4
llxp mxc mxp 127p
llxn mxd mxn 127p

* core buses from each pin to the middle of the devices it feeds, from the drawing
lbip ip cip 50p
lbin in cin 50p
lbop op cop 50p
lbon on con 50p
lbsp msp cmsp 25p
lbsn msn cmsn 25p
lbxp mxp cmxp 30p
lbxn mxn cmxn 30p

x1 cip cin cop con cmsp cmsn cmxp cmxn en_a en_b trim0 trim1 vdd_drv vss lattice45

.ends cell45
