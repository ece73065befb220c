# n pair and n Z mirror at twice their units
foreach {group name units} {pair_n1 m1 2 pair_n3 m3 4 zmirror_n mzn0 2 zmirror_n mzn1 6 zmirror_n mzn2 2} {
    dict set sizing groups $group devices $name units $units
}
