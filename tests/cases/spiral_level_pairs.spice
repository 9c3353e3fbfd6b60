* spiral bench case: one half of a lattice level whose arms reach the core through lead pairs

.subckt cellpairs inp outp en vss

xlcip inp ip vss spiral n=1 w=10 s=2.1 d=120 l_em=262p c_em=1f r_em=1.2
xlsp lspa lspb vss spiral n=2 w=2 s=5 d=52.94
xlxp lxpa lxpb vss spiral n=3 w=2 s=5 d=135.91

xlpsp ip msp lspa lspb vss leadpair length=40 w=4 gap=4
xlpxp ip mxc lxpa lxpb vss leadpair length=40 w=4 gap=6
llxp mxc mxp 115p
lbip ip cip 50p
lbsp msp cmsp 25p
lbxp mxp cmxp 30p

x1 cip cmsp cmxp outp en vss corecase

.ends cellpairs
