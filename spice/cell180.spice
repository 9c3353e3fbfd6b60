* cell180: lattice180 with its four arm inductors and its own port line L_c at each port

.subckt cell180 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines, 50^2 x C_p of the cell's port nodes
xlcip inp ip riblattice_inductor l=0.1119n
xlcin inn in riblattice_inductor l=0.1119n
xlcop op outp riblattice_inductor l=0.1119n
xlcon on outn riblattice_inductor l=0.1119n

* arms: L_s = L_x for 80 deg lagging and 100 deg leading, equal by symmetry
xlsp ip msp riblattice_inductor l=1.4315n
xlsn in msn riblattice_inductor l=1.4315n
xlxp ip mxp riblattice_inductor l=1.4315n
xlxn in mxn riblattice_inductor l=1.4315n

x1 ip in op on msp msn mxp mxn en_a en_b trim0 trim1 vdd_drv vss lattice180

.ends cell180
