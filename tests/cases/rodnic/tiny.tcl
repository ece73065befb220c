# a two-point kit table for the interpolation tests, written by hand
dict create \
    name tiny pdk none \
    supply {nominal 1.8 min 1.5 max 1.8 startup 1.5} rows {rate_mhz 50 idd_ua 300 cap_ff 200 target_idd_ua 150 rate_sigma 0.03} \
    corners {tt {process tt temp 27 vdd 1.8 rc typical}} \
    temps {27} processes {tt} vgs {0.2 0.3 0.4} vgs_fixed {0.1 0.2 0.3 0.4} \
    capacitor {cap_tiny {min_w_um 1 corners {typical {ca_ff_um2 2 cp_ff_um 0.1 c0_ff 0} low {ca_ff_um2 1.8 cp_ff_um 0.1 c0_ff 0} high {ca_ff_um2 2.2 cp_ff_um 0.1 c0_ff 0}}}} \
    resistor {res_tiny {width_um 0.35 corners {typical {27 {rl_ohm_um 1000 rend_ohm 500}} low {27 {rl_ohm_um 900 rend_ohm 500}} high {27 {rl_ohm_um 1100 rend_ohm 500}}}}} \
    wells {
        nwell {device nwell_tiny to substrate reverse {0 1} corners {tt {27 {ca_ff_um2 {0.2 0.1} cp_ff_um {0.4 0.2} c0_ff {1 0}}}}}
        pwell_iso {device pwell_tiny to {deep n-well} reverse {0 1} corners {tt {27 {ca_ff_um2 {0.8 0.4} cp_ff_um {-0.2 -0.1} c0_ff {0 0}}}}}
    } \
    devices {
        nfet_tiny {
            polarity {n}
            width {5}
            lengths {0.15}
            vsb {0 0.5}
            vds {0.05 0.1}
            geometry {ad 1.45 pd 10.58}
            mismatch {avt_mv_um 5 abeta_pct_um 1}
            table {
                tt {
                    27 {
                        0.15 {
                            0 {j {1e-9 1e-8 1e-7} gm_id {30 20 10} cgg {1e-16 2e-16 3e-16} csb {5e-17 6e-17 7e-17} cdb {4e-17 5e-17 6e-17} vdsat {0.05 0.06 0.07} jds {0.05 {5e-11 5e-10 5e-9 5e-8} 0.1 {8e-11 8e-10 8e-9 8e-8}}}
                            0.5 {j {1e-10 1e-9 1e-8} gm_id {32 22 12} cgg {1e-16 2e-16 3e-16} csb {5e-17 6e-17 7e-17} cdb {4e-17 5e-17 6e-17} vdsat {0.05 0.06 0.07} jds {0.05 {5e-12 5e-11 5e-10 5e-9} 0.1 {8e-12 8e-11 8e-10 8e-9}}}
                        }
                    }
                }
            }
        }
    }
