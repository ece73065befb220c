# p pair at twice its units, for the W/L lost to the 0.35 um length
foreach {group name units} {pair_p2 m2 4 pair_p4a m4a 4 pair_p4b m4b 4} {
    dict set sizing groups $group devices $name units $units
}
