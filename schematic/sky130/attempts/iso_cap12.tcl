# timing capacitor at 12 um
dict set sizing capacitor w 12
dict set sizing capacitor l 12
