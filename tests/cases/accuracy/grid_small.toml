# two targets, one extracted and one with extra rodnic options
[[target]]
id = "sky130_60mhz_210ff"
kit = "sky130"
rate = 60e6
cap = 210e-15
extract = true

[[target]]
id = "sg13g2_120mhz_210ff_vdd"
kit = "sg13g2"
rate = 120e6
cap = 210e-15
options = ["--vdd", "1.1"]
