package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. kits load.tcl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set folder [makeDirectory table_runs]

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ratio {a b} {
    return [format %.3f [expr {$a / $b}]]
}

# operating point of one diode-connected device, written apart from the sweep
proc operating_point {name models device probe w l vsb vgs sign temp} {
    global folder
    set deck [file join $folder $name.sp]
    set source [expr {-$sign * $vsb}]
    set gate [expr {$source + $sign * $vgs}]
    set handle [open $deck w]
    puts $handle "* direct operating point $name"
    puts $handle [lindex $models 0]
    puts $handle ".option temp=$temp"
    puts $handle "vs s 0 [expr {$sign * $vsb}]"
    puts $handle "vg g 0 [expr {$sign * ($vsb + $vgs)}]"
    puts $handle "$device"
    puts $handle ".control"
    puts $handle [lindex $models 1]
    puts $handle "op"
    puts $handle "print $probe\[[lindex $w 1]\] $probe\[gm\] $probe\[cgg\]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set text [exec ngspice -b $deck 2>@1]
    set values {}
    foreach quantity [list [lindex $w 1] gm cgg] {
        set pattern "^\\s*[string map {. \\. @ @ [ \\[ ] \\]} $probe\[$quantity\]]\\s*=\\s*(\\S+)"
        if {![regexp -line $pattern $text -> value]} {
            error "no $quantity in the operating point of $name"
        }
        lappend values [expr {abs($value)}]
    }
    return $values
}

set sky_models [list ".include $pdk/sky130A/libs.tech/ngspice/corners/tt.spice\n.param mc_mm_switch=0 mc_pr_switch=0" ""]
set osdi {}
foreach path [lsort [glob $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    lappend osdi "pre_osdi $path"
}
set ihp_models [list ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" [join $osdi \n]]

# one table point per kit against a direct operating point, at two source-to-body voltages on sky130
foreach {name kit device models line probe quantity w l vsb vgs sign process temp} [list \
    sky_vsb0 sky130 nfet_01v8 $sky_models "xm g g s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15" @m.xm.msky130_fd_pr__nfet_01v8 id {5 id} 0.15 0 0.7 1 tt 27 \
    sky_vsb6 sky130 nfet_01v8 $sky_models "xm g g s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15" @m.xm.msky130_fd_pr__nfet_01v8 id {5 id} 0.15 0.6 0.7 1 tt 27 \
    ihp_p sg13g2 sg13_lv_pmos $ihp_models "xm g g s 0 sg13_lv_pmos w=5u l=0.25u" @n.xm.nsg13_lv_pmos ids {5 ids} 0.25 0.2 0.5 -1 ss -40] {
    test point-$name "the $kit table at $device $process $temp C, Vsb $vsb V, Vgs $vgs V against ngspice" -body {
        lassign [operating_point $name $models $line $probe $w $l $vsb $vgs $sign $temp] id gm cgg
        set table [kits::load $kit]
        set width [lindex $w 0]
        list [ratio [kits::at $table $device $process $temp $l $vsb j $vgs] [expr {$id / $width}]] \
            [ratio [kits::at $table $device $process $temp $l $vsb gm_id $vgs] [expr {$gm / $id}]] \
            [ratio [kits::at $table $device $process $temp $l $vsb cgg $vgs] [expr {$cgg / $width}]] \
            [ratio [expr {[kits::at $table $device $process $temp $l $vsb gm_id $vgs] * [kits::at $table $device $process $temp $l $vsb j $vgs]
                / [kits::at $table $device $process $temp $l $vsb cgg $vgs]}] [expr {$gm / $cgg}]]
    } -result {1.000 1.000 1.000 1.000}
}

test body-effect {the sky130 table raises Vgs with source-to-body voltage} -body {
    set table [kits::load sky130]
    expr {[kits::vgs $table nfet_01v8 tt 27 0.15 0.6 3e-6] - [kits::vgs $table nfet_01v8 tt 27 0.15 0 3e-6] > 0.05}
} -result 1

# capacitor coefficients against the model files
test cap-sky130 {the sky130 MIM area coefficient at the low corner against the model file} -body {
    regexp {camimc=\s*(\S+)} [file_text $pdk/sky130A/libs.tech/ngspice/r+c/res_low__cap_low__lin.spice] -> camimc
    set table [dict get [lindex [dict get [kits::load sky130] capacitor] 1] corners low ca_ff_um2]
    ratio $table [expr {$camimc * 1e15}]
} -result 1.000

test cap-sg13g2 {the sg13g2 MIM area coefficient at its low corner against the model file} -body {
    set text [file_text $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib]
    regexp {\.LIB cap_bcs\s*\n\.param cap_carea\s*=\s*([0-9.eE*+-]+)} $text -> carea
    set table [dict get [lindex [dict get [kits::load sg13g2] capacitor] 1] corners low ca_ff_um2]
    ratio $table [expr "($carea) * 1e15"]
} -result 1.000

cleanupTests
