[[target]]
id = "nokit_60mhz_210ff"
kit = "nokit"
rate = 60e6
cap = 210e-15
