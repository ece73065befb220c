package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. size.tcl]

set kit [kits::load_file tests/cases/rodnic/tiny.tcl]
set sizing [dict create target 75e6 vdd 1.8 c_low 210.001e-15 rate_sigma 0.0299]

# one corner with every check just inside its limit
proc inside {{name tt} {vdd 1.8}} {
    return [dict create corner $name vdd $vdd overlap 1e-6 m3_rule 1e-6 m4_rule 1e-6 gm_r 2.000001 \
        rate 75.0001e6 idd 149.999e-6 slew 1e-12 ft_pair_n 1.0 ft_pair_p 1.0 ft_zmirror_p 1.0 ft_zmirror_n 1.0]
}

proc short {kit sizing figures} {
    return [size::shortfalls [size::margins $kit $sizing $figures]]
}

proc rows {entries} {
    set result {}
    foreach entry $entries {
        lappend result [lrange $entry 0 1]
    }
    return $result
}

test inside {every check just inside its limit gives no shortfall} -body {
    short $kit $sizing [list [inside]]
} -result {}

# each check just past its limit
foreach {row key value} {
    headroom overlap -1e-6
    saturation_m3 m3_rule -1e-6
    saturation_m4 m4_rule -1e-6
    gm_r gm_r 1.999999
    rate rate 74.9999e6
    idd idd 150.001e-6
    slew slew -1e-12
    ft_pair_n ft_pair_n -1.0
    ft_pair_p ft_pair_p -1.0
    ft_zmirror_p ft_zmirror_p -1.0
    ft_zmirror_n ft_zmirror_n -1.0
} {
    test past-$row "$row just past its limit is the one shortfall" -body {
        rows [short $kit $sizing [list [dict replace [inside] $key $value]]]
    } -result [list [list $row tt]]
}

test past-timing-cap {C at the low corner just under 1.05 x 200 fF is a shortfall} -body {
    rows [short $kit [dict replace $sizing c_low 209.999e-15] [list [inside]]]
} -result {{timing_cap low}}

test past-rate-sigma {a predicted rate sigma just over 3 % is a shortfall} -body {
    rows [short $kit [dict replace $sizing rate_sigma 0.0301] [list [inside]]]
} -result {{rate_sigma tt}}

test rate-tt-only {the rate and current targets are checked at tt alone} -body {
    rows [short $kit $sizing [list [dict replace [inside ss_hot 1.62] rate 1e6 idd 290e-6]]]
} -result {}

test rest-corner {a corner that the model takes to rest is a shortfall} -body {
    rows [short $kit $sizing [list [inside] [dict replace [inside ff_hot 1.98] rate 0]]]
} -result {{rest ff_hot}}

test startup-supply {a start-up supply result carries the headroom checks only} -body {
    set startup [dict create corner tt vdd 1.5 overlap -0.1 m3_rule 0.01 m4_rule 0.01 gm_r 3]
    rows [short $kit $sizing [list [inside] $startup]]
} -result {{headroom tt}}

# worst-corner choice
test worst-first {the least margin is chosen when it comes first} -body {
    size::worst {{headroom ss_cold 1.62 -0.3 V} {headroom ss_hot 1.62 -0.1 V}}
} -result {headroom ss_cold 1.62 -0.3 V}

test worst-second {the least margin is chosen when it comes second} -body {
    size::worst {{headroom ss_hot 1.62 -0.1 V} {headroom ss_cold 1.62 -0.3 V}}
} -result {headroom ss_cold 1.62 -0.3 V}

test worst-empty {an empty list has no worst entry} -body {
    size::worst {}
} -returnCodes error -result {no entries to choose from}

test least-both-orders {the least margin of each check, from unequal values in both orders} -body {
    size::least {{gm_r ff_hot 1.98 9 {}} {gm_r ss_hot 1.62 5 {}} {slew tt 1.8 2 ns} {slew ff_cold 1.98 1 ns} {gm_r tt 1.8 7 {}}}
} -result {{gm_r ss_hot 1.62 5 {}} {slew ff_cold 1.98 1 ns}}

# what stops the sizing
test stops-tt {a tt shortfall at the nominal supply stops the sizing} -body {
    size::stops {{saturation_m4 tt 1.8 -0.3 V}} 1.8
} -result {{saturation_m4 tt 1.8 -0.3 V}}

test stops-startup {a tt shortfall at the start-up supply does not stop it} -body {
    size::stops {{headroom tt 1.5 -0.2 V}} 1.8
} -result {}

test stops-corner {a shortfall at another corner does not stop it} -body {
    size::stops {{headroom ss_cold 1.62 -0.4 V}} 1.8
} -result {}

test stops-cap {the timing capacitor stops it} -body {
    size::stops {{timing_cap low 1.8 -0.5 fF}} 1.8
} -result {{timing_cap low 1.8 -0.5 fF}}

test stops-sigma {the rate sigma, a stretch row, does not stop it} -body {
    size::stops {{rate_sigma tt 1.8 -0.03 {}}} 1.8
} -result {}

# capacitor and resistor segment
test capacitor-side {the least 0.1 um square that holds the asked capacitance at the low corner} -body {
    set side [size::capacitor $kit 200e-15]
    list $side [expr {[kits::capacitance $kit low $side $side] >= 200e-15}] \
        [expr {[kits::capacitance $kit low [expr {$side - 0.1}] [expr {$side - 0.1}]] < 200e-15}]
} -result {10.5 1 1}

test segment {the segment length for 10 kOhm at tt and 27 C} -body {
    size::segment $kit
} -result 9.5

# stability of the rest point
test routh-stable {the roots of (s + 1)(s + 2)(s + 3) and of (s + 1)^4 lie in the left half-plane, with either sign} -body {
    list [size::routh {1 6 11 6}] [size::routh {-1 -6 -11 -6}] [size::routh {1 4 6 4 1}]
} -result {1 1 1}

test routh-unstable {a root at s = 1, a complex pair at 0.5 +- j0.87 and a pair on the imaginary axis are not stable} -body {
    list [size::routh {1 4 1 -6}] [size::routh {1 -1 1}] [size::routh {1 0 1}]
} -result {0 0 0}

test routh-just-stable {a complex pair just inside and just outside the imaginary axis} -body {
    list [size::routh {1 0.001 1}] [size::routh {1 -0.001 1}]
} -result {1 0}

test linear-pivot {a linear system whose first pivot is zero, in both row orders} -body {
    list [size::linear {{0 1} {2 1}} {3 5}] [size::linear {{2 1} {0 1}} {5 3}]
} -result {{1.0 3.0} {1.0 3.0}}

test determinant-pivot {a 3 x 3 determinant with a zero first pivot and a row swap} -body {
    size::determinant {{0 2 1} {1 1 1} {2 0 3}}
} -result -4.0


# topology choice
proc attempt {name margin {stops {}}} {
    return [dict create name $name margin $margin stops $stops]
}

test choose-standard {a standard topology that meets tt is kept against a larger margin} -body {
    dict get [size::choose [list [attempt standard 0.01] [attempt wide 0.05]]] name
} -result standard

test choose-greatest {of the alternatives that meet tt the one with the most margin is taken, in either order} -body {
    set short [attempt standard -0.02 {{idd tt 1.2 -5 uA}}]
    list [dict get [size::choose [list $short [attempt a 0.01] [attempt b 0.02]]] name] \
        [dict get [size::choose [list $short [attempt b 0.02] [attempt a 0.01]]] name]
} -result {b b}

test choose-short {an alternative that misses tt is never taken, and the standard one stays when none meets it} -body {
    set short [attempt standard -0.02 {{idd tt 1.2 -5 uA}}]
    list [dict get [size::choose [list $short [attempt a 0.05 {{headroom tt 1.2 -0.01 V}}] [attempt b 0.01]]] name] \
        [dict get [size::choose [list $short [attempt a 0.05 {{headroom tt 1.2 -0.01 V}}]]] name] \
        [dict get [size::choose [list $short [dict create topology {} failed "no root"] [attempt b 0.01]]] name]
} -result {b standard b}

# well estimate, by hand: 3 units of 3 / 0.13 um on sg13g2 give a row 3 (0.13 + 0.5) + 0.5 + 2 0.31 =
# 3.01 um long and 3 + 2 0.31 + 0.8 = 4.42 um wide
test well-shape {a row of units against the hand figures} -body {
    lmap value [size::well_shape sg13g2 3 3 0.13] {format %.4f $value}
} -result {13.3042 14.8600 3.0100 4.4200}

# bias chain against ngspice: tests/cases/rodnic/bias_chain_sg13g2.sp gives 32.10 uA in mb2 and
# Vsg(mb3) 0.4307 V from 21.56 uA
test bias-chain {mb2's current and mb3's Vsg within 2 % and 2 mV of ngspice} -body {
    set chain [size::bias_chain [kits::load sg13g2] [dict create n sg13_lv_nmos p sg13_lv_pmos bias_l 0.5 bias_units 6 \
        bias_n_w 4 bias_p_w 8] tt 27 1.2 21.56e-6]
    list [expr {abs([lindex $chain 2] / 32.10e-6 - 1) < 0.02}] [expr {abs([lindex $chain 1] - 0.4307) < 2e-3}]
} -result {1 1}

# a corner that the tables cannot follow
test unevaluated {a corner outside the tables is one shortfall and never a pass} -body {
    rows [short $kit $sizing [list [inside] [dict create corner ss_cold vdd 1.62 unevaluated "outside the table"]]]
} -result {{tables ss_cold}}

cleanupTests
