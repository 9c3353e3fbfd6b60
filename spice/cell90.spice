* cell90: lattice90 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, their
* arms, lines and C_s solved by design/solve_cells.py and design/center_trim.py on the schematic

.subckt cell90 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.219 nH, 2 turns, 39 um outer; out 0.339 nH, 2 turns, 53 um outer
xlcip inp ip vss spiral n=2 w=2 s=2.1 d=26.38
xlcin inn in vss spiral n=2 w=2 s=2.1 d=26.38
xlcop op outp vss spiral n=2 w=2 s=3 d=39.27
xlcon on outn vss spiral n=2 w=2 s=3 d=39.27

* L_s 0.731 nH, 2 turns, 97 um outer
xlsp ip lsp vss spiral n=2 w=2 s=5 d=78.52
xlsn in lsn vss spiral n=2 w=2 s=5 d=78.52

* L_x 3.24 nH, 3 turns, 184 um outer
xlxp ip lxp vss spiral n=3 w=2 s=5 d=152.39
xlxn in lxn vss spiral n=3 w=2 s=5 d=152.39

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
