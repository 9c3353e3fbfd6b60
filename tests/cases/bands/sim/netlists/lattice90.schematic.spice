* lattice90
