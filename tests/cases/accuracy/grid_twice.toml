[[target]]
id = "sky130_60mhz_210ff"
kit = "sky130"
rate = 60e6
cap = 210e-15

[[target]]
id = "sky130_60mhz_210ff"
kit = "sky130"
rate = 60e6
cap = 450e-15
