# corners of the bands case, in the form of design/bands.toml

[[corner]]
name = "bands_tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "bands_ss"
process = "ss"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "bands_ff"
process = "ff"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"
