* cut down from the xschem netlist of sg13g2_120mhz_210ff
.subckt nic_osc vdd vss iin x out
*.PININFO vdd:B vss:B iin:I x:B out:O
Xmb0[2] iin iin vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
Xmb0[1] iin iin vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
Xmb0[0] iin iin vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
Xc x vss cap_cmim w=1.25e-05 l=1.25e-05 m=1
.ends
