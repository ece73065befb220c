# procedures of cli.test and cli_more.test, which set rodnic and folder

# run rodnic, returning the exit code, the lines on stderr and whether the output folder exists
proc run {name args} {
    global rodnic folder
    set out [file join $folder $name]
    file delete -force $out
    set code [catch {exec tclsh $rodnic {*}[string map [list OUT $out] $args] 2>@stdout} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    set errors {}
    foreach line [split [string trim $output] \n] {
        if {$line eq "child process exited abnormally"} {
            continue
        }
        if {[string match "rodnic: no sizing*" $line] || [string match "rodnic: shortfall*" $line] || ($status == 2 && $line ne "")} {
            lappend errors $line
        }
    }
    return [list $status [llength $errors] [file exists $out] $errors]
}

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
