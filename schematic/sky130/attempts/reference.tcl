# as isolated, with ref moved down to 4/9 of the supply, inside the output window
source [file join $attempt_dir isolated.tcl]
dict set sizing resistors strings rtop units 5
