# C 11 x 11
dict set sizing capacitor w 11
dict set sizing capacitor l 11
