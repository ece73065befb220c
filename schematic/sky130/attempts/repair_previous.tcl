# pair, Z mirrors and C of 11005eb, before the repair of the crossing corners
foreach {group name units} {pair_n m1 2 pair_n m3 4 pair_p2 m2 4 pair_p4a m4a 4 pair_p4b m4b 4
    zmirror_p mzp0 4 zmirror_p mzp1 12 zmirror_p mzp2 4 zmirror_n mzn0 2 zmirror_n mzn1 6 zmirror_n mzn2 2} {
    dict set sizing groups $group devices $name units $units
}
dict set sizing capacitor w 11
dict set sizing capacitor l 11
