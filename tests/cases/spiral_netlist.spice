* spiral bench case: the core drawn (one device a finger) and as a schematic

.subckt corecase inp msp mxp outp en vss
X0 inp g1p msp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 msp g1p inp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 inp g1p msp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 mxp g3p inp vss sg13_lv_nmos w=5u l=0.13u
X4 g1p en vss rhigh l=0.8u w=0.5u
X5 g3p en vss rhigh l=0.8u w=0.5u
Cw0 inp msp 20f
Cw1 msp inp 2.5e-15
Cw2 g1p inp 3f
Cw3 g1p msp 2f
Cw4 g1p vss 10f
Cw5 inp mxp 1f
.ends corecase

.subckt coreschematic inp msp mxp outp en vss
XS1p inp g1p msp vss sg13_lv_nmos w=150u l=0.13u ng=30 m=1
XS3p inp g3p mxp vss sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XRG1p en g1p vss rhigh w=0.5e-6 l=0.800e-6 m=1 b=0
XRG3p en g3p vss rhigh w=0.5e-6 l=0.800e-6 m=1 b=0
XCWinp inp vss cparasitic C=5f
.ends coreschematic

.subckt corebridged inp msp mxp outp en vss
XS1p inp g1p msp vss sg13_lv_nmos w=150u l=0.13u ng=30 m=1
XCB inp msp cap_cmim w=5e-6 l=5e-6 m=1
.ends corebridged
