* cell180: lattice180 with its four arm spirals, its own port line at each port, and the inductance of its core
* buses and spiral leads at 1 nH/mm of drawn length; spirals are the kit's inductor2 on spice/spiral.lib, the arms
* on their own EM elements (l_em, c_em from design/sweeps/em_spirals.json), their arms, lines and C_s solved by
* design/solve_cells.py and design/center_trim.py on the schematic; inductances below are -1/Y21 at 10 GHz

.subckt cell180 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines: in 0.152 nH, one turn, 68 um outer; out 0.081 nH, one turn, 41 um outer
xlcip inp ip vss spiral n=1 w=24 s=2.1 d=140.33 l_em=2.7269e-10 c_em=2.5978e-15 r_em=0.84043 cox_em=5.0844e-14 rsub_em=4885.7 csub_em=8.9782e-15
xlcin inn in vss spiral n=1 w=24 s=2.1 d=140.33 l_em=2.7269e-10 c_em=2.5978e-15 r_em=0.84043 cox_em=5.0844e-14 rsub_em=4885.7 csub_em=8.9782e-15
xlcop op outp vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15
xlcon on outn vss spiral n=1 w=24 s=2.1 d=120.98 l_em=2.3148e-10 c_em=1.2776e-16 r_em=0.7426 cox_em=4.7829e-14 rsub_em=4914.1 csub_em=8.9482e-15

* L_s and L_x alike, 1.41 nH (1.33 nH with 10.2 fF across), 3 turns, 108 um outer
xlsp lspa lspb vss spiral n=2 w=10 s=10 d=186.84 l_em=1.477e-09 c_em=1.609e-14 r_em=4.6904 cox_em=5.6756e-14 rsub_em=5995.6 csub_em=7.2242e-15
xlsn lsna lsnb vss spiral n=2 w=10 s=10 d=186.84 l_em=1.477e-09 c_em=1.609e-14 r_em=4.6904 cox_em=5.6756e-14 rsub_em=5995.6 csub_em=7.2242e-15
xlxp lxpa lxpb vss spiral n=2 w=10 s=10 d=186.84 l_em=1.477e-09 c_em=1.609e-14 r_em=4.6904 cox_em=5.6756e-14 rsub_em=5995.6 csub_em=7.2242e-15
xlxn lxna lxnb vss spiral n=2 w=10 s=10 d=186.84 l_em=1.477e-09 c_em=1.609e-14 r_em=4.6904 cox_em=5.6756e-14 rsub_em=5995.6 csub_em=7.2242e-15

* spiral leads, as lattice45's floorplan until the core is drawn: each arm spiral's pins reach the core's left
* edge through a pair of 4 um TopMetal2 tracks 4 um apart and 40 um long, and one track of each pair crosses
* the 114 um core, the same for both arms since they are drawn alike
xlpsp ip msc lspa lspb vss leadpair length=40 w=4 gap=4
xlpsn in msd lsna lsnb vss leadpair length=40 w=4 gap=4
xlpxp ip mxc lxpa lxpb vss leadpair length=40 w=4 gap=4
xlpxn in mxd lxna lxnb vss leadpair length=40 w=4 gap=4
llsp msc msp 114p
llsn msd msn 114p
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

x1 cip cin cop con cmsp cmsn cmxp cmxn en_a en_b trim0 trim1 vdd_drv vss lattice180

.ends cell180
