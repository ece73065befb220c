# pair at the units of 11005eb and every bias device at twice its units, for lower Vdsat and Vgs
foreach {group name units} {pair_n m1 2 pair_n m3 4 pair_p2 m2 4 pair_p4a m4a 4 pair_p4b m4b 4} {
    dict set sizing groups $group devices $name units $units
}
foreach group {bias_n bias_p} {
    dict for {name device} [dict get $sizing groups $group devices] {
        dict set sizing groups $group devices $name units [expr {2 * [dict get $device units]}]
    }
}
