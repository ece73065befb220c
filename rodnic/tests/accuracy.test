package require tcltest
namespace import tcltest::*

# the committed table of the accuracy study (make accuracy), held to the specification's 25 % on rate and current
set table tests/cases/rodnic/accuracy_table.txt

# rows of the table by its header's column positions, as name value dicts
proc rows {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header [lsearch -inline -regexp $lines {^id\s}]
    if {$header eq ""} {
        error "$path has no header"
    }
    set starts {}
    set names {}
    foreach match [regexp -all -indices -inline {\S+} $header] {
        lappend starts [lindex $match 0]
        lappend names [string range $header {*}$match]
    }
    set result {}
    foreach line [lrange $lines [expr {[lsearch -exact $lines $header] + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        set row {}
        foreach name $names start $starts next [lrange $starts 1 end] {
            set end [expr {$next eq "" ? "end" : $next - 1}]
            dict set row $name [string trim [string range $line $start $end]]
        }
        lappend result $row
    }
    if {[llength $result] == 0} {
        error "$path has no target"
    }
    return $result
}

proc within {row rate idd} {
    foreach name [list $rate $idd] {
        set value [dict get $row $name]
        if {![string is double -strict $value] || abs($value) > 25} {
            return 0
        }
    }
    return 1
}

test accuracy-table {the study's table reads} -body {
    llength [rows $table]
} -match regexp -result {^[1-9][0-9]*$}

if {![catch {rows $table} targets]} {
    foreach row $targets {
        set id [dict get $row id]
        test accuracy-$id "rodnic's schematic prediction of $id within 25 % of the osc bench on rate and current" -body {
            within $row rate_err idd_err
        } -result 1
        if {[dict get $row ext_mhz] ne "-" || [string match "*extract*" [dict get $row note]]} {
            test accuracy-$id-extracted "rodnic's prediction of $id drawn and extracted within 25 % on rate and current" -body {
                within $row ext_rate_err ext_idd_err
            } -result 1
        }
    }
}

cleanupTests
