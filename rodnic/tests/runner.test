package require tcltest
namespace import tcltest::*

# the test runner on a folder of passing, failing and crashing cases
set cases tests/cases/rodnic/runner
set folder [makeDirectory runner_runs]

proc runner {files misses} {
    global cases folder
    set copy [file join $folder [join $files _]]
    file delete -force $copy
    file mkdir $copy
    foreach name $files {
        file copy [file join $cases $name.test] $copy
    }
    set handle [open [file join $copy misses] w]
    puts $handle $misses
    close $handle
    set code [catch {exec tclsh rodnic/tests/all.tcl $copy 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test pass {passing cases exit 0} -body {
    runner pass ""
} -result {0 {1 passed, 0 failed}}

test unlisted {an unlisted failure exits 1} -body {
    runner {pass fail} "listed  on purpose"
} -result {1 {1 passed, 2 failed}}

test listed {listed misses alone exit 0} -body {
    runner {pass fail} "listed  on purpose\nunlisted  on purpose"
} -result {0 {1 passed, 2 failed}}

test crash {a file that stops before its summary exits 1} -body {
    runner {pass crash} ""
} -result {1 {1 passed, 1 failed}}

test jobs-one {one file at a time gives the same lines and code as two} -body {
    set ::env(RODNIC_TEST_JOBS) 1
    set result [runner {pass fail} "listed  on purpose\nunlisted  on purpose"]
    unset ::env(RODNIC_TEST_JOBS)
    set result
} -result {0 {1 passed, 2 failed}}

test jobs-garbled {a count of jobs that is not a positive whole number exits 1} -body {
    set codes {}
    foreach jobs {0 two} {
        set ::env(RODNIC_TEST_JOBS) $jobs
        lappend codes [lindex [runner pass ""] 0]
    }
    unset ::env(RODNIC_TEST_JOBS)
    set codes
} -result {1 1}

test empty {a folder with no test files exits 1} -body {
    lindex [runner {} ""] 0
} -result 1

cleanupTests
