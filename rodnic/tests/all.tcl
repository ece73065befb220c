# usage: tclsh rodnic/tests/all.tcl [FOLDER]
# Runs every test file of the folder (rodnic/tests by default) in its own tclsh, RODNIC_TEST_JOBS (2) at a time,
# prints each file's output in name order and closes with "N passed, N failed".
# A failure named in the folder's misses file is reported as a listed miss and does not fail the run.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set here [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root rodnic tests]}]
cd $root

# listed misses
set misses {}
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $handle

set passed 0
set failed 0
set failures {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}
set jobs 2
if {[info exists env(RODNIC_TEST_JOBS)]} {
    set jobs $env(RODNIC_TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "RODNIC_TEST_JOBS is not a positive count: $jobs"
        exit 1
    }
}

# each file's output, read as it comes; a file is done at the end of its output
proc take {file channel} {
    global outputs running
    append outputs($file) [read $channel]
    if {[eof $channel]} {
        catch {close $channel}
        incr running -1
    }
}

set waiting $files
set running 0
while {[llength $waiting] > 0 || $running > 0} {
    while {$running < $jobs && [llength $waiting] > 0} {
        set file [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set outputs($file) ""
        set channel [open |[list tclsh $file 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list take $file $channel]
        incr running
    }
    vwait running
}

foreach file $files {
    set output [string trimright $outputs($file) \n]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend broken "[file tail $file] skipped $skip"
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failures $name
    }
    if {[regexp -all -line {^==== (\S+) FAILED$} $output] != $fail} {
        lappend broken "[file tail $file] failure count"
    }
}

set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    if {$name ni $failures} {
        puts "listed miss now passes: $name"
    }
}
foreach name $unlisted {
    puts "failed: $name"
}
foreach name $broken {
    puts "did not run whole: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0 || [llength $broken] > 0}]
