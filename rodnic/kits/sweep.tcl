#!/usr/bin/env tclsh
# usage: tclsh rodnic/kits/sweep.tcl KIT [JOBS] [TABLE]
# Runs ngspice over the devices and passives of one kit and writes rodnic/kits/KIT.tcl, or TABLE if given.

set here [file dirname [file normalize [info script]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# kit settings
set kits {
    sky130 {
        pdk sky130A
        supply {nominal 1.8 min 1.5 max 1.8 startup 1.5}
        rows {rate_mhz 50 idd_ua 300 cap_ff 200 target_idd_ua 150 rate_sigma 0.03}
        corners {
            tt {process tt temp 27 vdd 1.8 rc typical}
            ss_cold {process ss temp -40 vdd 1.62 rc high}
            ss_hot {process ss temp 125 vdd 1.62 rc high}
            ff_cold {process ff temp -40 vdd 1.98 rc low}
            ff_hot {process ff temp 125 vdd 1.98 rc low}
        }
        vgs {0.05 2.0 0.05}
        vgs_fixed_from -0.2
        vds {0.05 0.1 0.2 0.4 0.8 1.4 2.0}
        width 5
        geometry {ad 1.45 pd 10.58}
        devices {
            nfet_01v8 {polarity n lengths {0.15 0.25 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.3 0.6 0.9 1.2 1.5 1.8 2.0}}
            nfet_01v8_lvt {polarity n lengths {0.15 0.25 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.3 0.6 0.9 1.2 1.5 1.8 2.0}}
            pfet_01v8 {polarity p lengths {0.15 0.25 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.3 0.6 0.9}}
            pfet_01v8_lvt {polarity p lengths {0.35 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.3 0.6 0.9}}
        }
        wells {
            nwell {device sky130_fd_pr__model__parasitic__diode_ps2nw to substrate}
            pwell_iso {device sky130_fd_pr__model__parasitic__diode_pw2dn to {deep n-well}}
        }
        reverse {0 0.3 0.6 0.9 1.2 1.5 1.8 2.0}
        mismatch {length 0.5 density 1e-7 vgs 1.2}
        capacitor {name cap_mim_m3_1 min_w_um 1 sizes {5 10 20}}
        resistor {name res_high_po width_um 0.35 lengths {5 10 20}}
        rc {typical typical low low high high}
    }
    sg13g2 {
        pdk ihp-sg13g2
        supply {nominal 1.2 min 1.0 max 1.2 startup 1.0}
        rows {rate_mhz 100 idd_ua 300 cap_ff 200 target_idd_ua 150 rate_sigma 0.03}
        corners {
            tt {process tt temp 27 vdd 1.2 rc typical}
            ss_cold {process ss temp -40 vdd 1.08 rc high}
            ss_hot {process ss temp 125 vdd 1.08 rc high}
            ff_cold {process ff temp -40 vdd 1.32 rc low}
            ff_hot {process ff temp 125 vdd 1.32 rc low}
        }
        vgs {0.05 1.35 0.05}
        vgs_fixed_from -0.2
        vds {0.05 0.1 0.2 0.4 0.8 1.35}
        width 5
        geometry {}
        devices {
            sg13_lv_nmos {polarity n lengths {0.13 0.25 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1.0 1.2 1.35}}
            sg13_lv_pmos {polarity p lengths {0.13 0.25 0.5 1} vsb {-0.6 -0.4 -0.2 0 0.2 0.4 0.6}}
        }
        wells {
            nwell {device ddnwpsub to substrate}
            pwell_iso {device dpwdnw to {n buried layer}}
        }
        reverse {0 0.2 0.4 0.6 0.8 1.0 1.2 1.35}
        mismatch {length 0.5 density 1e-7 vgs 0.9}
        capacitor {name cap_cmim min_w_um 1.14 sizes {5 10 20}}
        resistor {name rppd width_um 0.5 lengths {5 10 20}}
        rc {typical typ low bcs high wcs}
    }
}

set temps {-40 27 125}
set processes {tt ss ff}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

if {[llength $argv] < 1 || ![dict exists $kits [lindex $argv 0]]} {
    fail "usage: sweep.tcl sky130|sg13g2 \[jobs\] \[table\]"
}
set kit [lindex $argv 0]
set jobs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
set setting [dict get $kits $kit]
set folder [file join [file dirname [file dirname $here]] build kits $kit]
file mkdir $folder

# model cards
proc models {process {rc ""} {mismatch 0}} {
    global kit pdk
    if {$kit eq "sky130"} {
        if {$mismatch} {
            return ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice ${process}_mm"
        }
        set root $pdk/sky130A/libs.tech/ngspice
        set lines [list ".include $root/corners/$process.spice"]
        if {$rc ne ""} {
            lappend lines ".include $root/r+c/res_${rc}__cap_${rc}.spice" ".include $root/r+c/res_${rc}__cap_${rc}__lin.spice"
        }
        lappend lines ".param mc_mm_switch=0 mc_pr_switch=0"
        return [join $lines \n]
    }
    set root $pdk/ihp-sg13g2/libs.tech/ngspice/models
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set lines [list ".lib $root/cornerMOSlv.lib mos_$process$end"]
    if {$rc ne ""} {
        lappend lines ".lib $root/cornerRES.lib res_$rc" ".lib $root/cornerCAP.lib cap_$rc"
    }
    return [join $lines \n]
}

proc osdi {} {
    global kit pdk
    if {$kit eq "sky130"} {
        return ""
    }
    set lines {}
    foreach path [lsort [glob $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        lappend lines "pre_osdi $path"
    }
    return [join $lines \n]
}

proc instance {name device w l {geometry {}}} {
    global kit
    if {$kit eq "sky130"} {
        set line "$name sky130_fd_pr__$device w=$w l=$l"
        if {[dict size $geometry] > 0} {
            set ad [dict get $geometry ad]
            set pd [dict get $geometry pd]
            append line " ad=$ad as=$ad pd=$pd ps=$pd"
        }
        return $line
    }
    return "$name $device w=${w}u l=${l}u"
}

proc probe {name device quantity} {
    global kit
    if {$kit eq "sky130"} {
        return "@m.$name.msky130_fd_pr__$device\[$quantity\]"
    }
    set map {id ids vdsat vdss}
    if {[dict exists $map $quantity]} {
        set quantity [dict get $map $quantity]
    }
    return "@n.$name.n$device\[$quantity\]"
}

# device deck: diode-connected units at every L and Vsb, Vgs swept; then at each Vgs one AC run of
# three more units at the same bias, each with a 1 V AC source in series with one terminal: the gate
# (its current gives cgg), the source and the drain (the bulk current gives csb and cdb)
proc device_deck {device process temp path data ac_data} {
    global setting
    set spec [dict get $setting devices $device]
    set w [dict get $setting width]
    set geometry [dict get $setting geometry]
    lassign [dict get $setting vgs] start stop step
    set start [dict get $setting vgs_fixed_from]
    set sign [expr {[dict get $spec polarity] eq "n" ? 1 : -1}]
    set lines [list "* kit sweep $device $process $temp" [models $process] ".option temp=$temp" "vc c 0 $start"]
    set saves {}
    set currents {}
    set branches {}
    set index 0
    foreach l [dict get $spec lengths] {
        foreach vsb [dict get $spec vsb] {
            set name xm$index
            lappend lines "vs$index s$index 0 [expr {$sign * $vsb}]" "e$index g$index s$index c 0 $sign"
            lappend lines "[lindex [instance $name $device $w $l] 0] g$index g$index s$index 0 [lrange [instance $name $device $w $l] 1 end]"
            foreach quantity {id gm vdsat} {
                lappend saves [probe $name $device $quantity]
            }
            foreach vds [dict get $setting vds] {
                set name xm${index}_[string map {. p} $vds]
                set drain d${index}_[string map {. p} $vds]
                lappend lines "v$name $drain s$index [expr {$sign * $vds}]"
                lappend lines "[lindex [instance $name $device $w $l] 0] $drain g$index s$index 0 [lrange [instance $name $device $w $l] 1 end]"
                lappend saves [probe $name $device id]
            }
            set unit [lrange [instance x $device $w $l $geometry] 1 end]
            lappend lines "vag$index h$index g$index dc 0 ac 1" "xg$index g$index h$index s$index 0 $unit"
            lappend lines "vas$index u$index s$index dc 0 ac 1" "vbs$index b$index 0 0" "xs$index g$index g$index u$index b$index $unit"
            lappend lines "vad$index t$index g$index dc 0 ac 1" "vbd$index e$index 0 0" "xd$index t$index g$index s$index e$index $unit"
            lappend currents "imag(vag$index#branch)" "imag(vbs$index#branch)" "imag(vbd$index#branch)"
            lappend branches "vag$index#branch" "vbs$index#branch" "vbd$index#branch"
            incr index
        }
    }
    lappend lines ".control" [osdi] "save [join $saves] [join $branches]" "dc vc $start $stop $step" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" "wrdata $data [join $saves]" "set appendwrite"
    foreach vgs [grid] {
        lappend lines "alter vc dc = $vgs" "ac lin 1 1e6 1e6" "wrdata $ac_data [join $currents]" "destroy"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Vgs grid of the tables, and the longer one of the fixed-Vds currents, which reaches below the diode's
proc grid {{fixed 0}} {
    global setting
    lassign [dict get $setting vgs] start stop step
    if {$fixed} {
        set start [dict get $setting vgs_fixed_from]
    }
    set vgs {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-9} {incr index} {
        lappend vgs [format %.4g [expr {round(($start + $index * $step) * 1e6) / 1e6}]]
    }
    return $vgs
}

# well deck: drawn square wells of three sizes to their substrate or buried layer, reverse-biased by each voltage in turn
proc well_deck {process temp path data} {
    global setting kit pdk
    set lines [list "* kit wells $process $temp" [models $process] ".option temp=$temp"]
    if {$kit eq "sg13g2"} {
        lappend lines ".include $pdk/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
    }
    set currents {}
    set sources {}
    dict for {well spec} [dict get $setting wells] {
        set device [dict get $spec device]
        foreach size [dict get $setting capacitor sizes] {
            set node ${well}_$size
            set sign [expr {$well eq "nwell" ? 1 : -1}]
            lappend sources v$node $sign
            lappend lines "v$node $node 0 dc 0 ac 1"
            if {$kit eq "sky130"} {
                set area [expr {$size * $size}]
                set perimeter [expr {4 * $size}]
                if {$well eq "nwell"} {
                    lappend lines "d$node 0 $node $device area=$area pj=$perimeter"
                } else {
                    lappend lines "d$node $node 0 $device area=$area pj=$perimeter"
                }
            } else {
                lappend lines "x$node $node 0 $device w=${size}u l=${size}u"
            }
            lappend currents "imag(v$node#branch)"
        }
    }
    lappend lines ".control" [osdi] "set wr_singlescale" "set wr_vecnames" "option numdgt=7" "set appendwrite"
    foreach reverse [dict get $setting reverse] {
        foreach {name sign} $sources {
            lappend lines "alter $name dc = [expr {$sign * $reverse}]"
        }
        lappend lines "ac lin 1 1e6 1e6" "wrdata $data [join $currents]" "destroy"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# mismatch deck: 40 units at a fixed density and 40 at a fixed Vgs
proc mismatch_deck {device path} {
    global setting
    set spec [dict get $setting devices $device]
    set w [dict get $setting width]
    set l [dict get $setting mismatch length]
    set current [expr {[dict get $setting mismatch density] * $w}]
    set vgs [dict get $setting mismatch vgs]
    set sign [expr {[dict get $spec polarity] eq "n" ? 1 : -1}]
    set lines [list "* kit mismatch $device" [models tt "" 1] ".option seed=1 temp=27"]
    lappend lines "vg gh 0 [expr {$sign * $vgs}]"
    set prints {}
    for {set index 0} {$index < 40} {incr index} {
        set low [instance xa$index $device $w $l]
        set high [instance xb$index $device $w $l]
        lappend lines "ia$index [expr {$sign > 0 ? "0 ga$index" : "ga$index 0"}] $current"
        lappend lines "[lindex $low 0] ga$index ga$index 0 0 [lrange $low 1 end]"
        lappend lines "[lindex $high 0] gh gh 0 0 [lrange $high 1 end]"
        lappend prints "v(ga$index)" [probe xb$index $device id] [probe xb$index $device gm]
    }
    lappend lines ".control" [osdi] "op" "option numdgt=7"
    foreach {voltage id gm} $prints {
        lappend lines "print $voltage $id $gm"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# passive deck: capacitor squares and resistor strings at one process and temperature
proc passive_deck {rc temp path} {
    global setting kit
    set cap [dict get $setting capacitor]
    set res [dict get $setting resistor]
    set lines [list "* kit passives $rc $temp" [models tt $rc] ".option temp=$temp" "va a 0 dc 0 ac 1"]
    set prints {}
    foreach size [dict get $cap sizes] {
        if {$kit eq "sky130"} {
            lappend lines "vc$size a c$size 0" "xc$size c$size 0 sky130_fd_pr__[dict get $cap name] w=$size l=$size"
        } else {
            lappend lines "vc$size a c$size 0" "xc$size c$size 0 [dict get $cap name] w=${size}u l=${size}u"
        }
        lappend prints "imag(i(vc$size))"
    }
    set width [dict get $res width_um]
    foreach length [dict get $res lengths] {
        lappend lines "vr$length b r$length 0"
        if {$kit eq "sky130"} {
            lappend lines "xr$length r$length 0 0 sky130_fd_pr__[dict get $res name] w=$width l=$length"
        } else {
            lappend lines "xr$length r$length 0 0 [dict get $res name] w=${width}u l=${length}u"
        }
        lappend prints "i(vr$length)"
    }
    lappend lines "vb b 0 0.1" ".control" [osdi] "op" "option numdgt=7"
    foreach value [lrange $prints [llength [dict get $cap sizes]] end] {
        lappend lines "print $value"
    }
    lappend lines "ac lin 1 1e6 1e6"
    foreach value [lrange $prints 0 [llength [dict get $cap sizes]]-1] {
        lappend lines "print $value"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# runs, at most $jobs at once
set queue {}
set running 0
proc launch {} {
    global queue running jobs done logs
    while {$running < $jobs && [llength $queue] > 0} {
        set deck [lindex $queue 0]
        set queue [lrange $queue 1 end]
        # in the run folder, where the models write their parameter warnings
        set pipe [open "|[list sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] $deck] 2>@1" r]
        set logs($pipe) [open [file rootname $deck].out w]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $deck]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {
        set done 1
    }
}
proc finish {pipe deck} {
    global running failures logs
    puts -nonewline $logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $logs($pipe)
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "$deck: $message"
    }
    incr running -1
    launch
}

set failures {}
foreach device [dict keys [dict get $setting devices]] {
    foreach process $processes {
        foreach temp $temps {
            set deck [file join $folder dev_${device}_${process}_$temp.sp]
            file delete [file rootname $deck].dat [file rootname $deck].ac
            device_deck $device $process $temp $deck [file rootname $deck].dat [file rootname $deck].ac
            lappend queue $deck
        }
    }
    set deck [file join $folder mm_$device.sp]
    mismatch_deck $device $deck
    lappend queue $deck
}
foreach process $processes {
    foreach temp $temps {
        set deck [file join $folder well_${process}_$temp.sp]
        file delete [file rootname $deck].dat
        well_deck $process $temp $deck [file rootname $deck].dat
        lappend queue $deck
    }
}
foreach {corner rc} [dict get $setting rc] {
    foreach temp $temps {
        set deck [file join $folder rc_${corner}_$temp.sp]
        passive_deck $rc $temp $deck
        lappend queue $deck
    }
}
set started [clock milliseconds]
launch
vwait done
if {[llength $failures] > 0} {
    fail "ngspice failed: [join $failures {; }]"
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        fail "missing output $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc check_log {path} {
    set text [read_text $path]
    if {[regexp -line {^.*(Error|error:|Fatal|Timestep too small|singular|No such|no such).*$} $text line]} {
        fail "$path: $line"
    }
    return $text
}

proc number {text name path} {
    if {![regexp -line "^\\s*[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name]\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
        fail "$path: no value for $name"
    }
    return $value
}

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc fmt {value} {
    return [format %.4g $value]
}

# rows of an AC data file, one per run, each with the frequency and a given count of values
proc ac_rows {path count values} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[llength $line] != $values + 1} {
            fail "$path: $values values expected, [expr {[llength $line] - 1}] found"
        }
        lappend rows [lrange $line 1 end]
    }
    if {[llength $rows] != $count} {
        fail "$path: $count AC runs expected, [llength $rows] found"
    }
    return $rows
}

set omega [expr {2 * acos(-1) * 1e6}]

# C = ca W L + cp 2 (W + L) + c0 on squares, solved on three sizes
proc square_fit {sizes values} {
    lassign $sizes w1 w2 w3
    lassign $values c1 c2 c3
    set d1 [expr {($c2 - $c1) / ($w2 - $w1)}]
    set d2 [expr {($c3 - $c2) / ($w3 - $w2)}]
    set ca [expr {($d2 - $d1) / ($w3 - $w1)}]
    set cp [expr {($d1 - $ca * ($w1 + $w2)) / 4}]
    set c0 [expr {$c1 - $ca * $w1 * $w1 - 4 * $cp * $w1}]
    return [list $ca $cp $c0]
}

# device tables
set devices {}
foreach device [dict keys [dict get $setting devices]] {
    set spec [dict get $setting devices $device]
    set w [dict get $setting width]
    set lengths [dict get $spec lengths]
    set vsbs [dict get $spec vsb]
    set table {}
    foreach process $processes {
        foreach temp $temps {
            set base [file join $folder dev_${device}_${process}_$temp]
            check_log $base.out
            set rows [split [string trim [read_text $base.dat]] \n]
            set header [lindex $rows 0]
            set vds_list [dict get $setting vds]
            set stride [expr {3 + [llength $vds_list]}]
            set columns [expr {[llength $lengths] * [llength $vsbs] * $stride + 1}]
            if {[llength $header] != $columns} {
                fail "$base.dat: $columns columns expected, [llength $header] found"
            }
            set data [lrange $rows 1 end]
            if {[llength $data] != [llength [grid 1]]} {
                fail "$base.dat: [llength [grid 1]] rows expected, [llength $data] found"
            }
            set below [expr {[llength [grid 1]] - [llength [grid]]}]
            set ac [ac_rows $base.ac [llength [grid]] [expr {3 * [llength $lengths] * [llength $vsbs]}]]
            set index 0
            foreach l $lengths {
                foreach vsb $vsbs {
                    set j {}; set gm_id {}; set cgg {}; set csb {}; set cdb {}; set vdsat {}
                    set fixed {}
                    set base_column [expr {1 + $stride * $index}]
                    foreach row $data {
                        if {[llength $row] != $columns} {
                            fail "$base.dat: unparsed row"
                        }
                        set column [expr {$base_column + 3}]
                        foreach vds $vds_list {
                            set current [expr {max(1e-30, abs([lindex $row $column]))}]
                            dict lappend fixed $vds [fmt [expr {$current / $w}]]
                            incr column
                        }
                    }
                    foreach row [lrange $data $below end] ac_row $ac {
                        set id [expr {abs([lindex $row $base_column])}]
                        set gm [expr {abs([lindex $row $base_column+1])}]
                        set vd [expr {abs([lindex $row $base_column+2])}]
                        if {$id <= 0} {
                            fail "$base.dat: no current at $l $vsb"
                        }
                        lappend j [fmt [expr {$id / $w}]]
                        lappend gm_id [fmt [expr {$gm / $id}]]
                        foreach name {cgg csb cdb} column [list [expr {3 * $index}] [expr {3 * $index + 1}] [expr {3 * $index + 2}]] {
                            lappend $name [fmt [expr {abs([lindex $ac_row $column]) / $omega / $w}]]
                        }
                        lappend vdsat [fmt $vd]
                    }
                    dict set table $process $temp $l $vsb [list j $j gm_id $gm_id cgg $cgg csb $csb cdb $cdb vdsat $vdsat jds $fixed]
                    incr index
                }
            }
        }
    }

    # mismatch slopes
    set base [file join $folder mm_$device]
    set text [check_log $base.out]
    set low {}; set high {}; set gm_id {}
    for {set index 0} {$index < 40} {incr index} {
        lappend low [expr {abs([number $text v(ga$index) $base.out])}]
        set id [expr {abs([number $text [probe xb$index $device id] $base.out])}]
        lappend high $id
        lappend gm_id [expr {abs([number $text [probe xb$index $device gm] $base.out]) / $id}]
    }
    set area [expr {$w * [dict get $setting mismatch length]}]
    lassign [sigma $low] -> sigma_vt
    lassign [sigma $high] mean_id sigma_id
    lassign [sigma $gm_id] mean_gm_id
    set avt [expr {sqrt(2) * $sigma_vt * sqrt($area)}]
    set relative [expr {($sigma_id / $mean_id) ** 2 - ($mean_gm_id * $sigma_vt) ** 2}]
    set abeta [expr {sqrt(2) * sqrt(max(0.0, $relative)) * sqrt($area)}]
    dict set devices $device [list polarity [dict get $spec polarity] width $w lengths $lengths vsb $vsbs vds [dict get $setting vds] \
        geometry [dict get $setting geometry] \
        mismatch [list avt_mv_um [fmt [expr {$avt * 1e3}]] abeta_pct_um [fmt [expr {$abeta * 100}]]] table $table]
}

# passives
set capacitor {}
set resistor {}
foreach {corner rc} [dict get $setting rc] {
    set cap_rows {}
    foreach temp $temps {
        set base [file join $folder rc_${corner}_$temp]
        set text [check_log $base.out]
        set sizes [dict get $setting capacitor sizes]
        set values {}
        foreach size $sizes {
            lappend values [expr {abs([number $text imag(i(vc$size)) $base.out]) / (2 * acos(-1) * 1e6) * 1e15}]
        }
        lassign [square_fit $sizes $values] ca cp c0
        if {$temp == 27} {
            dict set capacitor $corner [list ca_ff_um2 [fmt $ca] cp_ff_um [fmt $cp] c0_ff [fmt $c0]]
        }

        # R = rl L + rend, least squares on the lengths
        set lengths [dict get $setting resistor lengths]
        set xs {}; set ys {}
        foreach length $lengths {
            set current [expr {abs([number $text i(vr$length) $base.out])}]
            lappend xs $length
            lappend ys [expr {0.1 / $current}]
        }
        set n [llength $xs]
        set sx [tcl::mathop::+ {*}$xs]
        set sy [tcl::mathop::+ {*}$ys]
        set sxx 0.0; set sxy 0.0
        foreach x $xs y $ys {
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set rl [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
        set rend [expr {($sy - $rl * $sx) / $n}]
        dict set resistor $corner $temp [list rl_ohm_um [fmt $rl] rend_ohm [fmt $rend]]
    }
}

# wells: C = ca A + cp P + c0 on the three squares at each reverse voltage
set wells {}
set reverse [dict get $setting reverse]
foreach process $processes {
    foreach temp $temps {
        set base [file join $folder well_${process}_$temp]
        check_log $base.out
        set sizes [dict get $setting capacitor sizes]
        set names [dict keys [dict get $setting wells]]
        set rows [ac_rows $base.dat [llength $reverse] [expr {[llength $names] * [llength $sizes]}]]
        set column 0
        foreach well $names {
            set fits {ca_ff_um2 {} cp_ff_um {} c0_ff {}}
            foreach row $rows {
                set values {}
                foreach size $sizes offset {0 1 2} {
                    lappend values [expr {abs([lindex $row [expr {$column + $offset}]]) / $omega * 1e15}]
                }
                lassign [square_fit $sizes $values] ca cp c0
                # against the drawn square: sg13g2's isolation box takes its inner junction 1.05 um inside,
                # so its perimeter term may be negative
                if {$ca <= 0} {
                    fail "$base.dat: $well has no area term"
                }
                dict lappend fits ca_ff_um2 [fmt $ca]
                dict lappend fits cp_ff_um [fmt $cp]
                dict lappend fits c0_ff [fmt $c0]
            }
            dict set wells $well corners $process $temp $fits
            incr column [llength $sizes]
        }
    }
}

# table file
set vgs [grid]
set out [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $here $kit.tcl]}]
set handle [open $out w]
puts $handle "# generated by rodnic/kits/sweep.tcl from ngspice runs of the $kit models, do not edit"
puts $handle "dict create \\"
puts $handle "    name $kit pdk [dict get $setting pdk] \\"
puts $handle "    supply {[dict get $setting supply]} rows {[dict get $setting rows]} \\"
puts $handle "    corners {[dict get $setting corners]} \\"
puts $handle "    temps {$temps} processes {$processes} vgs {$vgs} vgs_fixed {[grid 1]} \\"
puts $handle "    capacitor {[dict get $setting capacitor name] {min_w_um [dict get $setting capacitor min_w_um] corners {$capacitor}}} \\"
puts $handle "    resistor {[dict get $setting resistor name] {width_um [dict get $setting resistor width_um] corners {$resistor}}} \\"
puts $handle "    wells {"
dict for {well spec} [dict get $setting wells] {
    puts $handle "        $well {device [dict get $spec device] to {[dict get $spec to]} reverse {$reverse}"
    puts $handle "            corners {"
    dict for {process temps_data} [dict get $wells $well corners] {
        puts $handle "                $process {"
        dict for {temp fits} $temps_data {
            puts $handle "                    $temp {$fits}"
        }
        puts $handle "                }"
    }
    puts $handle "            }"
    puts $handle "        }"
}
puts $handle "    } \\"
puts $handle "    devices {"
dict for {device data} $devices {
    puts $handle "        $device {"
    foreach key {polarity width lengths vsb vds geometry mismatch} {
        puts $handle "            $key {[dict get $data $key]}"
    }
    puts $handle "            table {"
    dict for {process temps_data} [dict get $data table] {
        puts $handle "                $process {"
        dict for {temp lengths_data} $temps_data {
            puts $handle "                    $temp {"
            dict for {l vsb_data} $lengths_data {
                puts $handle "                        $l {"
                dict for {vsb values} $vsb_data {
                    puts $handle "                            $vsb {$values}"
                }
                puts $handle "                        }"
            }
            puts $handle "                    }"
        }
        puts $handle "                }"
    }
    puts $handle "            }"
    puts $handle "        }"
}
puts $handle "    }"
close $handle
puts "sweep: wrote $out in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
