# translinear pair at one tenth of the current density of 11005eb, ten times its units in n and p
foreach {group name units} {pair_n m1 20 pair_n m3 40 pair_p2 m2 40 pair_p4a m4a 40 pair_p4b m4b 40} {
    dict set sizing groups $group devices $name units $units
}
