# as repair_previous, with C 13 x 13
source [file join $attempt_dir repair_previous.tcl]
dict set sizing capacitor w 13
dict set sizing capacitor l 13
