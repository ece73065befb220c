# n pair at twice its units, with the p pair and the p Z mirror at a third of the former density
foreach {group name units} {pair_n1 m1 2 pair_n3 m3 4 pair_p2 m2 6 pair_p4a m4a 6 pair_p4b m4b 6
    zmirror_p mzp0 6 zmirror_p mzp1 18 zmirror_p mzp2 6} {
    dict set sizing groups $group devices $name units $units
}
