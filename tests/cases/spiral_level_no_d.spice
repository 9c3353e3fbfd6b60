* spiral bench case: one half of a lattice level, one port line and two arms with their leads

.subckt cellcase inp outp en vss

xlcip inp ip vss spiral n=2 w=2 s=5 d=44.19
xlsp ip lsp vss spiral n=2 w=2 s=5
xlxp ip lxp vss spiral n=3 w=2
+ s=5 d=135.91

llsp lsp msp 80p
llxp lxp mxp 194p
lbip ip cip 50p
lbsp msp cmsp 25p
lbxp mxp cmxp 30p

x1 cip cmsp cmxp outp en vss corecase

.ends cellcase
