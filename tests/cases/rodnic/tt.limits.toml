# the tt corner alone, for the headroom bench in the rodnic comparison
kind = "analog"
kit = "sky130A"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
