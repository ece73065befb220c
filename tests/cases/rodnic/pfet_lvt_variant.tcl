# the earlier low-threshold variant of the sky130 cell (before rodnic sized it, written by hand): every pfet is pfet_01v8_lvt at no less than its
# 0.35 um minimum length (the p pair, the p Z mirror, both inverters; the bias pfets keep 0.5 um).
# Units, nfets, R, the reference and C are those of the first cell (tests/cases/rodnic/first_cell_sky130.tcl), and the n pair
# stays on vss without isolated p-wells.
dict create \
    cell nic_osc \
    kit sky130 \
    ports {vdd vss iin x out} \
    groups {
        bias_n {
            model nfet_01v8 w 4 l 0.5 dummy vss
            devices {
                mb0 {d iin g iin s vss b vss units 4}
                mb1 {d g2 g iin s vss b vss units 4}
                mb2 {d bp g iin s vss b vss units 4}
            }
        }
        bias_p {
            model pfet_01v8_lvt w 8 l 0.5 dummy vdd well vdd
            devices {
                mb3 {d bp g bp s vdd b vdd units 4}
                mb4 {d g1 g bp s vdd b vdd units 4}
            }
        }
        pair_n {
            model nfet_01v8 w 5 l 0.15 dummy vss
            devices {
                m1 {d g1 g g1 s y b vss units 1}
                m3 {d nd3 g g1 s x b vss units 2}
            }
        }
        pair_p2 {
            model pfet_01v8_lvt w 5 l 0.35 dummy y well y
            devices {
                m2 {d g2 g g2 s y b y units 2}
            }
        }
        pair_p4a {
            model pfet_01v8_lvt w 5 l 0.35 dummy x well x
            devices {
                m4a {d nd4 g g2 s x b x units 2}
            }
        }
        pair_p4b {
            model pfet_01v8_lvt w 5 l 0.35 dummy x well x
            devices {
                m4b {d nd4 g g2 s x b x units 2}
            }
        }
        zmirror_p {
            model pfet_01v8_lvt w 5 l 0.35 dummy vdd well vdd
            devices {
                mzp0 {d nd3 g nd3 s vdd b vdd units 2}
                mzp1 {d y g nd3 s vdd b vdd units 6}
                mzp2 {d z2 g nd3 s vdd b vdd units 2}
            }
        }
        zmirror_n {
            model nfet_01v8 w 5 l 0.15 dummy vss
            devices {
                mzn0 {d nd4 g nd4 s vss b vss units 1}
                mzn1 {d y g nd4 s vss b vss units 3}
                mzn2 {d z2 g nd4 s vss b vss units 1}
            }
        }
        inverter_p {
            model pfet_01v8_lvt w 1 l 0.35 well vdd
            devices {
                mi1p {d ob g z2 s vdd b vdd units 1}
            }
        }
        inverter_n {
            model nfet_01v8 w 0.5 l 0.15
            devices {
                mi1n {d ob g z2 s vss b vss units 1}
            }
        }
        buffer_p {
            model pfet_01v8_lvt w 2 l 0.35 well vdd
            devices {
                mi2p {d out g ob s vdd b vdd units 1}
            }
        }
        buffer_n {
            model nfet_01v8 w 1 l 0.15
            devices {
                mi2n {d out g ob s vss b vss units 1}
            }
        }
    } \
    resistors {
        model res_high_po w 0.35 l 9.1 body vss
        strings {
            r {from y to ref units 2}
            rtop {from vdd to ref units 4}
            rbot {from ref to vss units 4}
        }
    } \
    capacitor {
        model cap_mim_m3_1 w 12 l 12 top x bottom vss
    }
