* cell180: lattice180 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and C_s solved by
* design/solve_cells.py and design/center_trim.py on the schematic; inductances below are -1/Y21 at 10 GHz

.subckt cell180 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.152 nH, one turn, 68 um outer; out 0.081 nH, one turn, 41 um outer
xlcip inp ip vss spiral n=1 w=2 s=2.1 d=63.55
xlcin inn in vss spiral n=1 w=2 s=2.1 d=63.55
xlcop op outp vss spiral n=1 w=2 s=2.1 d=36.62
xlcon on outn vss spiral n=1 w=2 s=2.1 d=36.62

* L_s and L_x alike, 1.41 nH (1.33 nH with 10.2 fF across), 3 turns, 108 um outer
xlsp ip lsp vss spiral n=3 w=2 s=5 d=75.56 l_em=1.3329n c_em=10.238f
xlsn in lsn vss spiral n=3 w=2 s=5 d=75.56 l_em=1.3329n c_em=10.238f
xlxp ip lxp vss spiral n=3 w=2 s=5 d=75.56 l_em=1.3329n c_em=10.238f
xlxn in lxn vss spiral n=3 w=2 s=5 d=75.56 l_em=1.3329n c_em=10.238f

* spiral leads, estimated from lattice45's floorplan until the core is drawn: 40 um from each end to its
* pin and across a 114 um core, the same for both arms since they are drawn alike
llsp lsp msp 194p
llsn lsn msn 194p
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

x1 cip cin cop con cmsp cmsn cmxp cmxn en_a en_b trim0 trim1 vdd_drv vss lattice180

.ends cell180
