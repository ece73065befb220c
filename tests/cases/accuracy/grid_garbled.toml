[[target]]
id = "sky130_60mhz_210ff"
kit = "sky130
rate = 60e6
