* cell90: lattice90 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and caps solved by
* design/solve_cells.py and design/center_trim.py on the schematic; inductances below are -1/Y21 at 10 GHz

.subckt cell90 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.196 nH, 2 turns, 39 um outer; out 0.306 nH, 2 turns, 53 um outer
xlcip inp ip vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcin inn in vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcop op outp vss spiral n=1 w=24 s=2.1 d=196.47 l_em=3.9823e-10 c_em=7.0802e-15 r_em=1.1607 cox_em=5.792e-14 rsub_em=4936 csub_em=8.908e-15
xlcon on outn vss spiral n=1 w=24 s=2.1 d=196.47 l_em=3.9823e-10 c_em=7.0802e-15 r_em=1.1607 cox_em=5.792e-14 rsub_em=4936 csub_em=8.908e-15

* L_s 0.674 nH (0.661 nH with 7.5 fF across), 2 turns, 97 um outer
xlsp lspa lspb vss spiral n=1 w=24 s=2.1 d=403.67 l_em=8.9363e-10 c_em=1.4007e-14 r_em=2.9826 cox_em=7.166e-14 rsub_em=4989.8 csub_em=8.8316e-15
xlsn lsna lsnb vss spiral n=1 w=24 s=2.1 d=403.67 l_em=8.9363e-10 c_em=1.4007e-14 r_em=2.9826 cox_em=7.166e-14 rsub_em=4989.8 csub_em=8.8316e-15

* L_x 3.78 nH (2.92 nH with 20.2 fF across), 3 turns, 184 um outer
xlxp lxpa lxpb vss spiral n=3 w=6 s=10 d=170.82 l_em=2.9674e-09 c_em=2.0867e-14 r_em=8.7186 cox_em=7.4527e-14 rsub_em=4569 csub_em=9.8076e-15
xlxn lxna lxnb vss spiral n=3 w=6 s=10 d=170.82 l_em=2.9674e-09 c_em=2.0867e-14 r_em=8.7186 cox_em=7.4527e-14 rsub_em=4569 csub_em=9.8076e-15

* spiral leads, as lattice45's floorplan until the core is drawn: each arm spiral's pins reach the core's left edge through a pair of 4 um TopMetal2 tracks
* 4 um apart and 40 um long; L_x's second track then crosses the 114 um core to mxp on the right edge
xlpsp ip msp lspa lspb vss leadpair length=40 w=4 gap=4
xlpsn in msn lsna lsnb vss leadpair length=40 w=4 gap=4
xlpxp ip mxc lxpa lxpb vss leadpair length=40 w=4 gap=4
xlpxn in mxd lxna lxnb vss leadpair length=40 w=4 gap=4
llxp mxc mxp 114p
llxn mxd mxn 114p

* core buses, estimated from lattice45's floorplan
lbip ip cip 50p
lbin in cin 50p
lbop op cop 50p
lbon on con 50p
lbsp msp cmsp 25p
lbsn msn cmsn 25p
lbxp mxp cmxp 30p
lbxn mxn cmxn 30p

x1 cip cin cop con cmsp cmsn cmxp cmxn en_a en_b trim0 trim1 vdd_drv vss lattice90

.ends cell90
