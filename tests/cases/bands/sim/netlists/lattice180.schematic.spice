* lattice180
