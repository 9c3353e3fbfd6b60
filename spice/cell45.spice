* cell45: lattice45 with its four arm inductors and its own port line L_c at each port

.subckt cell45 inp inn outp outn en_a en_b trim0 trim1 vdd_drv vss

* port lines, 50^2 x C_p of the cell's port nodes; the drawn cell loads its outputs more than its inputs
xlcip inp ip riblattice_inductor l=0.3734n
xlcin inn in riblattice_inductor l=0.3734n
xlcop op outp riblattice_inductor l=0.5334n
xlcon on outn riblattice_inductor l=0.5334n

* arms and port lines solved on the extracted cell for its match and a flat step
xlsp ip msp riblattice_inductor l=0.46n
xlsn in msn riblattice_inductor l=0.46n
xlxp ip mxp riblattice_inductor l=5.925n
xlxn in mxn riblattice_inductor l=5.925n

x1 ip in op on msp msn mxp mxn en_a en_b trim0 trim1 vdd_drv vss lattice45

.ends cell45
