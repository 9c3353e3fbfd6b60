* cell90: lattice90 with its four arm inductors and its own port line L_c at each port

.subckt cell90 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines, 50^2 x C_p of the cell's port nodes
xlcip inp ip riblattice_inductor l=0.2504n
xlcin inn in riblattice_inductor l=0.2504n
xlcop op outp riblattice_inductor l=0.2504n
xlcon on outn riblattice_inductor l=0.2504n

* arms: L_s from 40 deg lagging, L_x = C_s x R0^2 for 50 deg leading
xlsp ip msp riblattice_inductor l=0.5793n
xlsn in msn riblattice_inductor l=0.5793n
xlxp ip mxp riblattice_inductor l=2.8322n
xlxn in mxn riblattice_inductor l=2.8322n

x1 ip in op on msp msn mxp mxn en_a en_b trim0 trim1 vdd_drv vss lattice90

.ends cell90
