* lattice45 extracted
