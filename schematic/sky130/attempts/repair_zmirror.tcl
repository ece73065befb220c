# as repair_previous, with the Z mirrors halved and C 12 x 12
source [file join $attempt_dir repair_previous.tcl]
foreach {group name units} {zmirror_p mzp0 2 zmirror_p mzp1 6 zmirror_p mzp2 2 zmirror_n mzn0 1 zmirror_n mzn1 3 zmirror_n mzn2 1} {
    dict set sizing groups $group devices $name units $units
}
dict set sizing capacitor w 12
dict set sizing capacitor l 12
