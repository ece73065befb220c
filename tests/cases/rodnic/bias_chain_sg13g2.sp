* bias chain of the sg13g2 default sizing at tt: mb0 at ib, mb2 into the p diode mb3, six units each
* needs the kit's OSDI models loaded (the psp103 osdi lines of the kit's .spiceinit) in the folder it runs from
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 1.2
iin vdd iin 21.56u
vm bp bpm 0
xmb0_0 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb0_1 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb0_2 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb0_3 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb0_4 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb0_5 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_0 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_1 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_2 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_3 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_4 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb2_5 bpm iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xmb3_0 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmb3_1 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmb3_2 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmb3_3 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmb3_4 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmb3_5 bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
.control
set num_threads=1
op
print i(vm) v(iin) 1.2-v(bp)
.endc
.end
