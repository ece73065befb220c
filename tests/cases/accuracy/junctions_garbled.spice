* a junction on a node other than its name
c_well_g2 g1 vss 13.19f
