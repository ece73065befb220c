# the cell with the n Z mirror back at 2, 6 and 2 units, half the density of its diode
foreach {name units} {mzn0 2 mzn1 6 mzn2 2} {
    dict set sizing groups zmirror_n devices $name units $units
}
