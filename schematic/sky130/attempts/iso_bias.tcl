# every bias device at twice its units, for less Vdsat in the bias source and sink
foreach group {bias_n bias_p} {
    dict for {name device} [dict get $sizing groups $group devices] {
        dict set sizing groups $group devices $name units [expr {2 * [dict get $device units]}]
    }
}
