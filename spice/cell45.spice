* cell45: lattice45 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, their
* arms, lines and C_s solved by design/solve_cells.py and design/center_trim.py on the extracted cell

.subckt cell45 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.278 nH, 2 turns, 47 um outer; out 0.375 nH, 2 turns, 57 um outer
xlcip inp ip vss spiral n=2 w=2 s=3 d=33.04
xlcin inn in vss spiral n=2 w=2 s=3 d=33.04
xlcop op outp vss spiral n=2 w=2 s=3 d=42.86
xlcon on outn vss spiral n=2 w=2 s=3 d=42.86

* L_s 0.382 nH, 2 turns, 63 um outer
xlsp ip lsp vss spiral n=2 w=2 s=5 d=45.04
xlsn in lsn vss spiral n=2 w=2 s=5 d=45.04

* L_x 4.05 nH, 3 turns at 8 um spacing to keep 9 fF across it, 237 um outer; arm resonance above 16.5 GHz
xlxp ip lxp vss spiral n=3 w=2 s=8 d=193.29
xlxn in lxn vss spiral n=3 w=2 s=8 d=193.29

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
