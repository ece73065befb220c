# p pair and p Z mirror at a quarter of the former density, twice the units of the isolated sizing
foreach {group name units} {pair_p2 m2 8 pair_p4a m4a 8 pair_p4b m4b 8 zmirror_p mzp0 8 zmirror_p mzp1 24 zmirror_p mzp2 8} {
    dict set sizing groups $group devices $name units $units
}
