* cell45: lattice45 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and caps solved by
* design/solve_cells.py and design/center_trim.py on the extracted cell; inductances below are -1/Y21 at 10 GHz

.subckt cell45 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.252 nH, 2 turns, 45 um outer; out 0.299 nH, 2 turns, 51 um outer
xlcip inp ip vss spiral n=2 w=2 s=2.1 d=33.21
xlcin inn in vss spiral n=2 w=2 s=2.1 d=33.21
xlcop op outp vss spiral n=2 w=2 s=2.1 d=38.57
xlcon on outn vss spiral n=2 w=2 s=2.1 d=38.57

* L_s 0.234 nH (0.232 nH with 12.2 fF across), 2 turns, 45 um outer
xlsp ip lsp vss spiral n=2 w=2 s=3 d=30.69 l_em=232.11p c_em=12.231f
xlsn in lsn vss spiral n=2 w=2 s=3 d=30.69 l_em=232.11p c_em=12.231f

* L_x 3.32 nH (2.68 nH with 18.7 fF across), 3 turns, 173 um outer; arm resonance above 16.5 GHz
xlxp ip lxp vss spiral n=3 w=2 s=5 d=141.22 l_em=2.6759n c_em=18.657f
xlxn in lxn vss spiral n=3 w=2 s=5 d=141.22 l_em=2.6759n c_em=18.657f

* spiral leads: 40 um from each end to its pin; L_x crosses the 115 um core as well
llsp lsp msp 80p
llsn lsn msn 80p
llxp lxp mxp 195p
llxn lxn mxn 195p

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
