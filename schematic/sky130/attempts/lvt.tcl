# as isolated, with every pfet changed to pfet_01v8_lvt, no shorter than its 0.35 um minimum
source [file join $attempt_dir isolated.tcl]
dict for {group spec} [dict get $sizing groups] {
    if {[dict get $spec model] eq "pfet_01v8"} {
        dict set sizing groups $group model pfet_01v8_lvt
        dict set sizing groups $group l [expr {max([dict get $spec l], 0.35)}]
    }
}
