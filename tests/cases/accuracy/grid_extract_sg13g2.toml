[[target]]
id = "sg13g2_120mhz_210ff"
kit = "sg13g2"
rate = 120e6
cap = 210e-15
extract = true
