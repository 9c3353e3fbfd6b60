* cell90: lattice90 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and caps solved by
* design/solve_cells.py and design/center_trim.py on the schematic; inductances below are -1/Y21 at 10 GHz

.subckt cell90 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.196 nH, 2 turns, 39 um outer; out 0.306 nH, 2 turns, 53 um outer
xlcip inp ip vss spiral n=2 w=2 s=2.1 d=26.38
xlcin inn in vss spiral n=2 w=2 s=2.1 d=26.38
xlcop op outp vss spiral n=2 w=2 s=3 d=39.27
xlcon on outn vss spiral n=2 w=2 s=3 d=39.27

* L_s 0.674 nH (0.661 nH with 7.5 fF across), 2 turns, 97 um outer
xlsp ip lsp vss spiral n=2 w=2 s=5 d=78.52 l_em=661.41p c_em=7.4762f
xlsn in lsn vss spiral n=2 w=2 s=5 d=78.52 l_em=661.41p c_em=7.4762f

* L_x 3.78 nH (2.92 nH with 20.2 fF across), 3 turns, 184 um outer
xlxp ip lxp vss spiral n=3 w=2 s=5 d=152.39 l_em=2.9168n c_em=20.172f
xlxn in lxn vss spiral n=3 w=2 s=5 d=152.39 l_em=2.9168n c_em=20.172f

* spiral leads, estimated from lattice45's floorplan until the core is drawn: 40 um from each end to its
* pin, and L_x across a 114 um core as well
llsp lsp msp 80p
llsn lsn msn 80p
llxp lxp mxp 194p
llxn lxn mxn 194p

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
