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

# ngspice in the run folder, where the models write their parameter warnings
proc spice {deck} {
    global folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck 2>@1} text]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $text"
    }
    return $text
}

proc ratio {a b} {
    return [format %.3f [expr {$a / $b}]]
}

# one device in three units, written apart from the sweep: at fixed Vgs and Vsb (operating point id
# and gm), the same bias with its gate fed by an AC current through 1 GOhm at 10 MHz (cgg from the gate
# voltage), and a diode fed by a DC current at a forward-biased Vsb of -0.4 V (its Vgs)
proc direct {name kit device process temp l vsb vgs j_forward} {
    global folder pdk
    set w 5
    set sign [expr {$device in {nfet_01v8 nfet_01v8_lvt sg13_lv_nmos} ? 1 : -1}]
    if {$kit eq "sky130"} {
        set models ".include $pdk/sky130A/libs.tech/ngspice/corners/$process.spice\n.param mc_mm_switch=0 mc_pr_switch=0"
        set control ""
        set card "sky130_fd_pr__$device w=$w l=$l"
        set probe "@m.xa.msky130_fd_pr__$device"
        set id id
    } else {
        set models ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process"
        set control {}
        foreach path [lsort [glob $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
            lappend control "pre_osdi $path"
        }
        set control [join $control \n]
        set card "$device w=${w}u l=${l}u"
        set probe "@n.xa.n$device"
        set id ids
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* direct run $name"
    puts $handle $models
    puts $handle ".option temp=$temp"
    puts $handle "vs s 0 [expr {$sign * $vsb}]"
    puts $handle "vg g 0 [expr {$sign * ($vsb + $vgs)}]"
    puts $handle "xa g g s 0 $card"
    puts $handle "vd d 0 [expr {$sign * ($vsb + $vgs)}]"
    puts $handle "rb g gb 1e9"
    puts $handle "ib 0 gb dc 0 ac 1e-9"
    puts $handle "xb d gb s 0 $card"
    puts $handle "vf f 0 [expr {-$sign * 0.4}]"
    puts $handle "if [expr {$sign > 0 ? "0 gf" : "gf 0"}] dc [expr {$j_forward * $w}]"
    puts $handle "xc gf gf f 0 $card"
    puts $handle ".control"
    puts $handle $control
    puts $handle "op"
    puts $handle "print $probe\[$id\] $probe\[gm\] v(gf) v(f)"
    puts $handle "ac lin 1 1e7 1e7"
    puts $handle "print vm(gb)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set text [spice $deck]
    set values {}
    foreach quantity [list "$probe\[$id\]" "$probe\[gm\]" v(gf) v(f) vm(gb)] {
        set pattern "^\\s*[string map {. \\. ( \\( ) \\) [ \\[ ] \\]} $quantity]\\s*=\\s*(\\S+)"
        if {![regexp -line $pattern $text -> value]} {
            error "no $quantity in the run of $name"
        }
        lappend values $value
    }
    lassign $values id gm gate source magnitude
    set cgg [expr {1e-9 / (2 * acos(-1) * 1e7 * abs($magnitude))}]
    return [list j [expr {abs($id) / $w}] gm_id [expr {abs($gm / $id)}] cgg [expr {$cgg / $w}] vgs_forward [expr {abs($gate - $source)}]]
}

# one point per kit and device; the ss -40 C points are at about 100 nA/um
foreach {name kit device process temp l vsb vgs} {
    sky_n sky130 nfet_01v8 tt 27 0.15 0 0.7
    sky_n_vsb6 sky130 nfet_01v8 tt 27 0.15 0.6 0.7
    sky_nlvt sky130 nfet_01v8_lvt ss -40 0.15 0 0.57
    sky_p sky130 pfet_01v8 ss -40 0.15 0.3 0.9
    sky_plvt sky130 pfet_01v8_lvt ff 125 0.35 0 0.6
    ihp_n sg13g2 sg13_lv_nmos ss -40 0.13 0 0.43
    ihp_p sg13g2 sg13_lv_pmos ss -40 0.25 0.2 0.5
} {
    set table [kits::load $kit]
    set j_forward [kits::at $table $device $process $temp $l $vsb j $vgs]
    set run [direct $name $kit $device $process $temp $l $vsb $vgs $j_forward]
    test point-$name "the $kit table at $device $process $temp C, Vsb $vsb V, Vgs $vgs V within 2 % of an operating point (density, gm/Id)" -body {
        set result {}
        foreach quantity {j gm_id} {
            set ratio [expr {[kits::at $table $device $process $temp $l $vsb $quantity $vgs] / [dict get $run $quantity]}]
            lappend result [expr {abs($ratio - 1) < 0.02 ? 1 : [format %.3f $ratio]}]
        }
        set result
    } -result {1 1}
    test cgg-$name "the $kit table's cgg of $device at $process $temp C, Vsb $vsb V, Vgs $vgs V within 10 % of an AC run" -body {
        set ratio [expr {[kits::at $table $device $process $temp $l $vsb cgg $vgs] / [dict get $run cgg]}]
        expr {$ratio > 0.9 && $ratio < 1.1 ? 1 : $ratio}
    } -result 1
    test forward-$name "the $kit table's Vgs of $device at Vsb -0.4 V within 2 mV of a diode run at the same density" -body {
        set table_vgs [kits::vgs $table $device $process $temp $l -0.4 $j_forward]
        set lowered [expr {[kits::vgs $table $device $process $temp $l 0 $j_forward] - $table_vgs}]
        list [expr {abs($table_vgs - [dict get $run vgs_forward]) < 2e-3 ? 1 : $table_vgs - [dict get $run vgs_forward]}] [expr {$lowered > 0.02}]
    } -result {1 1}
}

# junction capacitance per unit width against the model's own charge terms at one point (second simulation):
# csb against capbs + |cbs| and cdb against capbd + |cbd| of an operating point with the swept diffusion geometry
test junction-sky_n {the sky130 table's csb and cdb of nfet_01v8 at tt 27 C, Vgs 0.7 V within 5 % of the operating point's} -body {
    set deck [file join $folder junction.sp]
    set probe @m.xa.msky130_fd_pr__nfet_01v8
    set handle [open $deck w]
    puts $handle "* junction capacitance\n.include $pdk/sky130A/libs.tech/ngspice/corners/tt.spice\n.param mc_mm_switch=0 mc_pr_switch=0"
    puts $handle "vg g 0 0.7\nxa g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58"
    puts $handle ".control\nop\nprint $probe\[capbs\] $probe\[cbs\] $probe\[capbd\] $probe\[cbd\]\n.endc\n.end"
    close $handle
    set text [spice $deck]
    foreach name {capbs cbs capbd cbd} {
        if {![regexp -line "^\\s*[string map {. \\. [ \\[ ] \\]} $probe\[$name\]]\\s*=\\s*(\\S+)" $text -> value]} {
            error "no $name in the operating point"
        }
        set $name $value
    }
    set table [kits::load sky130]
    set result {}
    foreach quantity {csb cdb} run [list [expr {$capbs + abs($cbs)}] [expr {$capbd + abs($cbd)}]] {
        set ratio [expr {[kits::at $table nfet_01v8 tt 27 0.15 0 $quantity 0.7] * 5 / $run}]
        lappend result [expr {abs($ratio - 1) < 0.05 ? 1 : $ratio}]
    }
    set result
} -result {1 1}

# well capacitance against a hand calculation from the diode model card:
# C = cj A / (1 + V / pb)^mj + cjsw P / (1 + V / php)^mjsw, with the tt corner's multipliers
test well-hand {the sky130 n-well of 100 um2 and 40 um at 0.9 V reverse, tt 27 C, within 5 % of the model card's junction formula} -body {
    set card [file_text $pdk/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]
    set corner [file_text $pdk/sky130A/libs.tech/ngspice/corners/tt/nonfet.spice]
    foreach name {cj mj pb cjsw mjsw php} {
        if {![regexp -line "^\\+ $name = '?(\[0-9.e+-\]+)" $card -> $name]} {
            error "no $name in the diode card"
        }
    }
    foreach name {ajunction pjunction} {
        if {![regexp -line "diode_ps2nw__${name}_mult = (\\S+)" $corner -> $name]} {
            error "no $name multiplier in the tt corner"
        }
    }
    set v 0.9
    set hand [expr {$cj * 1e-12 * $ajunction * 100 / (1 + $v / $pb) ** $mj + $cjsw * 1e-6 * $pjunction * 40 / (1 + $v / $php) ** $mjsw}]
    set ratio [expr {[kits::well [kits::load sky130] nwell tt 27 $v 100 40] / $hand}]
    expr {abs($ratio - 1) < 0.05 ? 1 : $ratio}
} -result 1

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
