namespace eval kit {
    variable rules [dict create \
        grid 0.005 \
        fet_gap 0.32 \
        ring_space 0.3 \
        res_ring_space 0.6 \
        tap_half 0.085 \
        implant_margin 0.13 \
        well_margin 0.18 \
        block_gap 0.5 \
        well_gap 1.4 \
        strip_half 0.115 \
        via_pad 0.26 \
        track_width 0.32 \
        track_pitch 0.5 \
        spine_width 0.4 \
        spine_pitch 0.8 \
        row_gap 0.6 \
        core_margin 0.8 \
        core_ring_pitch 1.2 \
        core_well_reach 0.45 \
        cap_margin 0.3 \
        cap_stub 1.9 \
        spine_length 1.2 \
        iso_tap 0.4 \
        iso_well 1.43 \
        iso_margin 1.65 \
        iso_space 4.1 \
    ]

    variable layers [dict create \
        li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 \
        mcon viali via1 via1 via2 via2 via3 via3 \
        nwell nwell dnwell dnwell ptap psd ptap_contact psc ntap nsd ntap_contact nsc]

    variable cells [dict create]
}

proc kit::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc kit::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc kit::box {x0 y0 x1 y1} {
    magic::box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc kit::paint {layer x0 y0 x1 y1} {
    variable layers
    box $x0 $y0 $x1 $y1
    magic::paint [dict get $layers $layer]
}

proc kit::center_box {layer x y half_x half_y} {
    paint $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# contacts, drawn at Magic's contact size with the extra enclosure on the
# sides given by dir (h: east and west, v: north and south)

proc kit::mcon {x y {dir v}} {
    center_box li $x $y 0.085 0.085
    center_box mcon $x $y 0.085 0.085
    if {$dir eq "v"} {
        center_box m1 $x $y 0.115 0.145
    } else {
        center_box m1 $x $y 0.145 0.115
    }
}

proc kit::via1 {x y} {
    center_box m1 $x $y 0.13 0.18
    center_box m2 $x $y 0.18 0.16
    center_box via1 $x $y 0.13 0.13
}

proc kit::via2 {x y} {
    center_box m2 $x $y 0.19 0.16
    center_box m3 $x $y 0.2 0.2
    center_box via2 $x $y 0.14 0.14
}

proc kit::via3 {x y} {
    center_box m3 $x $y 0.2 0.2
    center_box m4 $x $y 0.3 0.3
    center_box via3 $x $y 0.16 0.16
}

proc kit::tap_stack {x y top} {
    mcon $x $y
    if {$top in {m2 m3}} {via1 $x $y}
    if {$top eq "m3"} {via2 $x $y}
}

# taps and wells

proc kit::ring {kind x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    if {$kind eq "n"} {
        sky130::guard_ring_draw nsc nsd
    } else {
        sky130::guard_ring_draw psc psd
    }
}

proc kit::well {x0 y0 x1 y1} {
    paint nwell $x0 $y0 $x1 $y1
}

# isolated p-well: a deep n-well under an n-well ring that reaches 0.4 um
# outside its edge and 1.03 um inside (nwell.5, nwell.6), with the n-tap ring
# on the edge. iso_margin leaves the p-tap ring 0.13 um from the n-well
# (difftap.11), and iso_space keeps other n-wells 4.5 um from the deep n-well
# (nwell.7).

proc kit::isolation {x0 y0 x1 y1} {
    set band [rule iso_well]
    set edge [rule iso_tap]
    paint nwell $x0 $y0 $x1 [expr {$y0 + $band}]
    paint nwell $x0 [expr {$y1 - $band}] $x1 $y1
    paint nwell $x0 $y0 [expr {$x0 + $band}] $y1
    paint nwell [expr {$x1 - $band}] $y0 $x1 $y1
    paint dnwell [expr {$x0 + $edge}] [expr {$y0 + $edge}] [expr {$x1 - $edge}] [expr {$y1 - $edge}]
    ring n [expr {$x0 + $edge}] [expr {$y0 + $edge}] [expr {$x1 - $edge}] [expr {$y1 - $edge}]
}

# device generators: one unit cell per W/L, placed by its origin

proc kit::place {cell x y {orient 0}} {
    magic::box values 0 0 0 0
    select clear
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
    select clear
}

proc kit::generate {device arguments} {
    variable cells
    set key [list $device {*}$arguments]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set top [cellname list self]
    magic::box values 0 0 0 0
    magic::gencell sky130::$device proto {*}$arguments
    set cell [instance list celldef proto]
    select cell proto
    delete
    select clear
    dict set cells $key $cell
    return $cell
}

proc kit::fet_cell {model w l} {
    return [generate sky130_fd_pr__$model [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
}

# unit transistor seen from its origin: diffusion from -w/2+offset to
# w/2+offset, source and drain strips at +-strip, gate pad above the
# diffusion from pad_low to pad_high (metal1), poly to poly_top

proc kit::fet_geometry {model w l} {
    if {[string match p* $model]} {
        set offset -0.18
        set pad_low 0.205
        set kind p
    } else {
        set offset -0.155
        set pad_low 0.16
        set kind n
    }
    set bottom [expr {-$w / 2.0 + $offset}]
    set top [expr {$w / 2.0 + $offset}]
    dict create kind $kind \
        half_width [expr {$l / 2.0 + 0.29}] \
        strip [expr {$l / 2.0 + 0.22}] \
        bottom $bottom top $top \
        pad_low [expr {$top + $pad_low}] \
        pad_high [expr {$top + $pad_low + 0.23}] \
        poly_top [expr {$top + $pad_low + 0.28}] \
        pitch [expr {$l + 0.58 + [rule fet_gap]}]
}

proc kit::res_cell {w l units} {
    return [generate sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx $units m 1 guard 0]]
}

# resistor array seen from its origin: segment k centred at
# (k - (units-1)/2) * pitch, metal1 end pads inside +-pad_outer .. +-pad_inner

proc kit::res_geometry {w l units} {
    set half [expr {$l / 2.0}]
    dict create pitch 0.83 \
        pad_half 0.125 \
        pad_inner [expr {$half - 0.055}] \
        pad_outer [expr {$half + 2.05}] \
        body_half [expr {$half + 2.28}] \
        body_width [expr {($units - 1) * 0.83 + 1.27}]
}

proc kit::cap_cell {w l} {
    return [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1]]
}

# capacitor seen from its origin: metal3 bottom plate, metal4 top plate

proc kit::cap_geometry {w l} {
    set half_l [expr {$l / 2.0}]
    dict create \
        bottom [list [expr {-$w / 2.0 - 0.93}] [expr {-$half_l - 0.2}] [expr {$w / 2.0 + 0.93}] [expr {$half_l + 0.2}]] \
        top [list [expr {-$w / 2.0 - 0.535}] [expr {-$half_l + 0.195}] [expr {$w / 2.0 - 0.925}] [expr {$half_l - 0.195}]]
}

proc kit::label {name layer x0 y0 x1 y1} {
    variable layers
    box $x0 $y0 $x1 $y1
    magic::label $name c [dict get $layers $layer]
    port make
}

proc kit::write_gds {path} {
    gds write $path
}
