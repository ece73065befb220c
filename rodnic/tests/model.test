package require tcltest
namespace import tcltest::*

# the named sky130 cell's schematic (make netlist) on the osc bench at tt, against rodnic's schematic figures
# in its nic_osc.pred, held to the specification's 25 % on rate and current
set pred_path build/sky130/nic_osc.pred
set netlist build/sky130/nic_osc.spice
set folder build/rodnic_model
set limit_pct 25

# name value dict of a prediction's text; schematic_rate_mhz and schematic_idd_ua must be there and positive
proc read_pred {text} {
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "garbled prediction line: $line"
        }
        dict set values $name $value
    }
    foreach name {schematic_rate_mhz schematic_idd_ua} {
        if {![dict exists $values $name]} {
            error "prediction lacks $name"
        }
        if {[dict get $values $name] <= 0} {
            error "predicted $name is not positive"
        }
    }
    return $values
}

# rate_mhz and idd_ua of the osc line of one corner in what signoff sim printed
proc read_osc {text corner} {
    if {![regexp -line "^osc $corner: (.*)$" $text -> figures]} {
        error "no osc line for $corner"
    }
    set values {}
    foreach pair [split [lindex [split $figures ";"] 0] ","] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "osc $corner: $figures"
        }
        dict set values $name $value
    }
    foreach name {rate_mhz idd_ua} {
        if {![dict exists $values $name]} {
            error "osc $corner lacks $name"
        }
    }
    return $values
}

proc error_pct {predicted simulated} {
    if {$simulated <= 0} {
        error "simulated figure $simulated is not positive"
    }
    expr {100.0 * ($predicted - $simulated) / $simulated}
}

proc within {pct limit} {
    expr {abs($pct) <= $limit}
}

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the comparison, on hand figures
test model-error-hand {67.23 MHz predicted against 91.55 MHz simulated is -26.56 %} -body {
    format %.2f [error_pct 67.23 91.55]
} -result -26.56

test model-error-senses {a prediction above and below the simulation keeps its sign} -body {
    list [format %.1f [error_pct 120 100]] [format %.1f [error_pct 80 100]]
} -result {20.0 -20.0}

test model-within-limit {25 % holds in both senses, 25.01 % misses in both} -body {
    list [within 25.0 25] [within -25.0 25] [within 25.01 25] [within -25.01 25]
} -result {1 1 0 0}

test model-zero-simulated {a simulated figure of zero fails} -body {
    error_pct 50 0
} -returnCodes error -match glob -result {*not positive}

test model-pred-reads {a prediction with comments reads} -body {
    dict get [read_pred "# generated\nrate_mhz = 54.65\nschematic_rate_mhz = 67.23\nschematic_idd_ua = 116.9\n"] \
        schematic_rate_mhz
} -result 67.23

test model-pred-garbled {a garbled prediction line fails} -body {
    read_pred "schematic_rate_mhz = 67.23\nschematic_idd_ua = lots\n"
} -returnCodes error -match glob -result {garbled prediction line*}

test model-pred-missing {a prediction without the schematic current fails} -body {
    read_pred "schematic_rate_mhz = 67.23\n"
} -returnCodes error -result {prediction lacks schematic_idd_ua}

test model-pred-empty {an empty prediction fails} -body {
    read_pred ""
} -returnCodes error -result {prediction lacks schematic_rate_mhz}

test model-osc-reads {the osc line of the corner reads, the reference after ; left out} -body {
    set values [read_osc "osc ff: rate_mhz=1, idd_ua=2\nosc tt: rate_mhz=91.5, idd_ua=127.6, duty=0.5; see x\n" tt]
    list [dict get $values rate_mhz] [dict get $values idd_ua]
} -result {91.5 127.6}

test model-osc-void {a void osc run fails} -body {
    read_osc "osc tt: the post of bench osc exited with 1: void: osc: out never passes both 10 % and 90 % of vdd\n" tt
} -returnCodes error -match glob -result {osc tt:*}

test model-osc-missing {a run without the corner's line fails} -body {
    read_osc "osc ff: rate_mhz=1, idd_ua=2\n" tt
} -returnCodes error -result {no osc line for tt}

test model-osc-short {an osc line without the current fails} -body {
    read_osc "osc tt: rate_mhz=91.5\n" tt
} -returnCodes error -result {osc tt lacks idd_ua}

# the named cell's schematic at tt
set simulated {}
set predicted {}
if {![file exists $netlist] || ![file exists $pred_path]} {
    set run_error "$netlist or $pred_path is missing: make netlist first"
} elseif {[catch {
    file delete -force $folder
    # signoff sim exits 1 where a row misses on the schematic; the osc line decides
    catch {exec signoff sim signoff/nic_osc_sky130.toml osc --corner tt --at vdd=1.8 --schematic --samples 0 \
        --out $folder 2>@1} printed
    set simulated [read_osc $printed "tt vdd=1.8"]
    set predicted [read_pred [file_text $pred_path]]
} run_error]} {
} else {
    set run_error ""
}

test model-schematic-run {the osc bench runs on the named cell's schematic at tt} -body {
    set run_error
} -result ""

foreach {name figure key} {rate rate_mhz schematic_rate_mhz current idd_ua schematic_idd_ua} {
    test model-schematic-$name "rodnic's schematic $name of the named sky130 cell within 25 % of the osc bench at tt" -body {
        if {$run_error ne ""} {
            error $run_error
        }
        set pct [error_pct [dict get $predicted $key] [dict get $simulated $figure]]
        puts "model-schematic-$name: [dict get $predicted $key] predicted, [dict get $simulated $figure]\
            simulated, [format %+.2f $pct] %"
        within $pct $limit_pct
    } -result 1
}

cleanupTests
