* cut down from the xschem netlist of sky130_60mhz_210ff
.subckt nic_osc vdd vss iin x out
*.PININFO vdd:B vss:B iin:I x:B out:O
Xmb0[3] iin iin vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
