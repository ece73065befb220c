# as reference, with the p pair and the p Z mirror at half the current density
source [file join $attempt_dir reference.tcl]
foreach group {pair_p2 pair_p4a pair_p4b zmirror_p} {
    dict for {name device} [dict get $sizing groups $group devices] {
        dict set sizing groups $group devices $name units [expr {2 * [dict get $device units]}]
    }
}
