* lumped spiral inductor for the lattice arms and the port and interstage lines
* the kit ships no inductor model; q sets the series loss at f0, and c_lead is the
* estimated capacitance between the two leads of the spiral and its feed lines

.subckt riblattice_inductor a b l=1n q=15 f0=10g c_lead=3f
l1 a mid {l}
r1 mid b {6.283185307*f0*l/q}
c1 a b {c_lead}
.ends riblattice_inductor
