# n pair at twice its units, n Z diode unchanged
foreach {group name units} {pair_n1 m1 2 pair_n3 m3 4} {
    dict set sizing groups $group devices $name units $units
}
