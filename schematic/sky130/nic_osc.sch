v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirrors} 40 -660 0 0 0.4 0.4 {}
T {Z mirrors} 640 -660 0 0 0.4 0.4 {}
T {p translinear pair} 480 -300 0 0 0.4 0.4 {}
T {n translinear pair} 640 260 0 0 0.4 0.4 {}
T {bias mirrors} 40 620 0 0 0.4 0.4 {}
T {Z mirrors} 740 620 0 0 0.4 0.4 {}
T {buffer} 1440 -260 0 0 0.4 0.4 {}
T {reference} 1900 -620 0 0 0.4 0.4 {}
T {passives} 2160 -380 0 0 0.4 0.4 {}
N 60 430 380 430 {lab=iin}
N 80 500 60 500 {lab=iin}
N 60 500 60 430 {lab=iin}
N 120 470 120 430 {lab=iin}
N 120 530 120 560 {lab=vss}
N 120 500 150 500 {lab=vss}
N 150 500 150 560 {lab=vss}
N 240 500 220 500 {lab=iin}
N 220 500 220 430 {lab=iin}
N 280 470 280 450 {lab=g2}
N 280 530 280 560 {lab=vss}
N 280 500 310 500 {lab=vss}
N 310 500 310 560 {lab=vss}
N 400 500 380 500 {lab=iin}
N 380 500 380 430 {lab=iin}
N 440 470 440 450 {lab=bp}
N 440 530 440 560 {lab=vss}
N 440 500 470 500 {lab=vss}
N 470 500 470 560 {lab=vss}
N 560 500 540 500 {lab=vss}
N 600 470 600 450 {lab=vss}
N 600 530 600 560 {lab=vss}
N 600 500 630 500 {lab=vss}
N 630 500 630 560 {lab=vss}
N 760 430 1080 430 {lab=nd4}
N 780 500 760 500 {lab=nd4}
N 760 500 760 430 {lab=nd4}
N 820 470 820 430 {lab=nd4}
N 820 530 820 560 {lab=vss}
N 820 500 850 500 {lab=vss}
N 850 500 850 560 {lab=vss}
N 940 500 920 500 {lab=nd4}
N 920 500 920 430 {lab=nd4}
N 980 470 980 450 {lab=y}
N 980 530 980 560 {lab=vss}
N 980 500 1010 500 {lab=vss}
N 1010 500 1010 560 {lab=vss}
N 1100 500 1080 500 {lab=nd4}
N 1080 500 1080 430 {lab=nd4}
N 1140 470 1140 450 {lab=z2}
N 1140 530 1140 560 {lab=vss}
N 1140 500 1170 500 {lab=vss}
N 1170 500 1170 560 {lab=vss}
N 1260 500 1240 500 {lab=vss}
N 1300 470 1300 450 {lab=vss}
N 1300 530 1300 560 {lab=vss}
N 1300 500 1330 500 {lab=vss}
N 1330 500 1330 560 {lab=vss}
N 60 560 1330 560 {lab=vss}
N 60 -430 220 -430 {lab=bp}
N 80 -500 60 -500 {lab=bp}
N 60 -500 60 -430 {lab=bp}
N 120 -470 120 -430 {lab=bp}
N 120 -530 120 -560 {lab=vdd}
N 120 -500 150 -500 {lab=vdd}
N 150 -500 150 -560 {lab=vdd}
N 240 -500 220 -500 {lab=bp}
N 220 -500 220 -430 {lab=bp}
N 280 -470 280 -450 {lab=g1}
N 280 -530 280 -560 {lab=vdd}
N 280 -500 310 -500 {lab=vdd}
N 310 -500 310 -560 {lab=vdd}
N 400 -500 380 -500 {lab=vdd}
N 440 -470 440 -450 {lab=vdd}
N 440 -530 440 -560 {lab=vdd}
N 440 -500 470 -500 {lab=vdd}
N 470 -500 470 -560 {lab=vdd}
N 660 -430 980 -430 {lab=nd3}
N 680 -500 660 -500 {lab=nd3}
N 660 -500 660 -430 {lab=nd3}
N 720 -470 720 -430 {lab=nd3}
N 720 -530 720 -560 {lab=vdd}
N 720 -500 750 -500 {lab=vdd}
N 750 -500 750 -560 {lab=vdd}
N 840 -500 820 -500 {lab=nd3}
N 820 -500 820 -430 {lab=nd3}
N 880 -470 880 -450 {lab=y}
N 880 -530 880 -560 {lab=vdd}
N 880 -500 910 -500 {lab=vdd}
N 910 -500 910 -560 {lab=vdd}
N 1000 -500 980 -500 {lab=nd3}
N 980 -500 980 -430 {lab=nd3}
N 1040 -470 1040 -450 {lab=z2}
N 1040 -530 1040 -560 {lab=vdd}
N 1040 -500 1070 -500 {lab=vdd}
N 1070 -500 1070 -560 {lab=vdd}
N 1160 -500 1140 -500 {lab=vdd}
N 1200 -470 1200 -450 {lab=vdd}
N 1200 -530 1200 -560 {lab=vdd}
N 1200 -500 1230 -500 {lab=vdd}
N 1230 -500 1230 -560 {lab=vdd}
N 60 -560 1230 -560 {lab=vdd}
N 520 -150 500 -150 {lab=y}
N 560 -120 560 -100 {lab=y}
N 560 -180 560 -210 {lab=y}
N 560 -150 590 -150 {lab=y}
N 590 -150 590 -210 {lab=y}
N 680 -150 660 -150 {lab=g2}
N 660 -150 660 -80 {lab=g2}
N 720 -120 720 -80 {lab=g2}
N 720 -180 720 -210 {lab=y}
N 720 -150 750 -150 {lab=y}
N 750 -150 750 -210 {lab=y}
N 560 -210 750 -210 {lab=y}
N 840 -150 820 -150 {lab=g2}
N 820 -150 820 -80 {lab=g2}
N 880 -120 880 -100 {lab=nd4}
N 880 -180 880 -210 {lab=x}
N 880 -150 910 -150 {lab=x}
N 910 -150 910 -210 {lab=x}
N 1000 -150 980 -150 {lab=x}
N 1040 -120 1040 -100 {lab=x}
N 1040 -180 1040 -210 {lab=x}
N 1040 -150 1070 -150 {lab=x}
N 1070 -150 1070 -210 {lab=x}
N 880 -210 1070 -210 {lab=x}
N 660 -80 820 -80 {lab=g2}
N 680 150 660 150 {lab=g1}
N 660 150 660 80 {lab=g1}
N 720 120 720 80 {lab=g1}
N 720 180 720 200 {lab=y}
N 720 150 750 150 {lab=vss}
N 750 150 750 220 {lab=vss}
N 840 150 820 150 {lab=g1}
N 820 150 820 80 {lab=g1}
N 880 120 880 100 {lab=nd3}
N 880 180 880 200 {lab=x}
N 880 150 910 150 {lab=vss}
N 910 150 910 220 {lab=vss}
N 1000 150 980 150 {lab=vss}
N 1040 120 1040 100 {lab=vss}
N 1040 180 1040 220 {lab=vss}
N 1040 150 1070 150 {lab=vss}
N 1070 150 1070 220 {lab=vss}
N 750 220 1070 220 {lab=vss}
N 660 80 820 80 {lab=g1}
N 1480 -100 1460 -100 {lab=z2}
N 1460 -100 1460 100 {lab=z2}
N 1460 100 1480 100 {lab=z2}
N 1440 0 1460 0 {lab=z2}
N 1520 -70 1520 70 {lab=ob}
N 1520 0 1620 0 {lab=ob}
N 1520 -130 1520 -160 {lab=vdd}
N 1520 -100 1550 -100 {lab=vdd}
N 1550 -100 1550 -160 {lab=vdd}
N 1520 130 1520 160 {lab=vss}
N 1520 100 1550 100 {lab=vss}
N 1550 100 1550 160 {lab=vss}
N 1640 -100 1620 -100 {lab=ob}
N 1620 -100 1620 100 {lab=ob}
N 1620 100 1640 100 {lab=ob}
N 1680 -70 1680 70 {lab=out}
N 1680 0 1740 0 {lab=out}
N 1680 -130 1680 -160 {lab=vdd}
N 1680 -100 1710 -100 {lab=vdd}
N 1710 -100 1710 -160 {lab=vdd}
N 1680 130 1680 160 {lab=vss}
N 1680 100 1710 100 {lab=vss}
N 1710 100 1710 160 {lab=vss}
N 1520 -160 1710 -160 {lab=vdd}
N 1520 160 1710 160 {lab=vss}
N 2000 -470 2000 -500 {lab=vdd}
N 2000 -410 2000 -380 {lab=rtop_0}
N 2000 -380 2000 -350 {lab=rtop_0}
N 2000 -290 2000 -260 {lab=rtop_1}
N 2000 -260 2000 -230 {lab=rtop_1}
N 2000 -170 2000 -140 {lab=rtop_2}
N 2000 -140 2000 -110 {lab=rtop_2}
N 2000 -50 2000 -20 {lab=ref}
N 2000 -20 2000 10 {lab=ref}
N 2000 70 2000 100 {lab=rbot_0}
N 2000 100 2000 130 {lab=rbot_0}
N 2000 190 2000 220 {lab=rbot_1}
N 2000 220 2000 250 {lab=rbot_1}
N 2000 310 2000 340 {lab=rbot_2}
N 2000 340 2000 370 {lab=rbot_2}
N 2000 430 2000 460 {lab=vss}
N 1980 -440 1960 -440 {lab=vss}
N 1980 -320 1960 -320 {lab=vss}
N 1980 -200 1960 -200 {lab=vss}
N 1980 -80 1960 -80 {lab=vss}
N 1980 40 1960 40 {lab=vss}
N 1980 160 1960 160 {lab=vss}
N 1980 280 1960 280 {lab=vss}
N 1980 400 1960 400 {lab=vss}
N 1960 -440 1960 460 {lab=vss}
N 1960 460 2000 460 {lab=vss}
N 2250 -230 2250 -260 {lab=y}
N 2250 -170 2250 -140 {lab=r_0}
N 2250 -140 2250 -110 {lab=r_0}
N 2250 -50 2250 -20 {lab=ref}
N 2230 -200 2210 -200 {lab=vss}
N 2230 -80 2210 -80 {lab=vss}
N 2210 -200 2210 -20 {lab=vss}
N 2250 170 2250 140 {lab=x}
N 2250 230 2250 260 {lab=vss}
C {devices/iopin.sym} -250 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -250 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -250 -360 0 0 {name=p3 lab=iin}
C {devices/iopin.sym} -250 -320 0 0 {name=p4 lab=x}
C {devices/opin.sym} -250 -280 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=mb0[3:0]
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 500 0 0 {name=mb1[3:0]
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=mb2[3:0]
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 500 0 0 {name=bias_n_dummy[1:0]
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=mzn0
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=mzn1[2:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=mzn2
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 500 0 0 {name=zmirror_n_dummy[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=mb3[3:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 260 -500 0 0 {name=mb4[3:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 0 {name=bias_p_dummy[1:0]
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=mzp0[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -500 0 0 {name=mzp1[5:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -500 0 0 {name=mzp2[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -500 0 0 {name=zmirror_p_dummy[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 -150 0 0 {name=pair_p2_dummy[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=m2[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -150 0 0 {name=m4[3:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -150 0 0 {name=pair_p4_dummy[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=m1
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 150 0 0 {name=m3[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 150 0 0 {name=pair_n_dummy[1:0]
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=mi1p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=mi1n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -100 0 0 {name=mi2p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=mi2n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2000 -440 0 0 {name=rtop0 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 -320 0 0 {name=rtop1 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 -200 0 0 {name=rtop2 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 -80 0 0 {name=rtop3 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 40 0 0 {name=rbot0 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 160 0 0 {name=rbot1 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 280 0 0 {name=rbot2 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=rbot3 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -200 0 0 {name=r0 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -80 0 0 {name=r1 W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 200 0 0 {name=c model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 430 0 0 {name=l1 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 280 450 0 1 {name=l2 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 440 450 0 1 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 500 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 450 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 560 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 430 0 0 {name=l7 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 980 450 0 1 {name=l8 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l9 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -430 0 0 {name=l12 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l13 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -560 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l17 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1040 -450 0 1 {name=l19 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1140 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l22 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 560 -210 0 0 {name=l24 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l25 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l26 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l28 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1070 -210 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 80 0 0 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 720 200 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 200 0 0 {name=l32 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 100 0 1 {name=l33 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 980 150 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l37 sig_type=std_logic lab=z2}
C {devices/lab_wire.sym} 1570 0 0 0 {name=l38 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -500 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l43 sig_type=std_logic lab=rtop_0}
C {devices/lab_pin.sym} 2000 -260 0 1 {name=l44 sig_type=std_logic lab=rtop_1}
C {devices/lab_pin.sym} 2000 -140 0 1 {name=l45 sig_type=std_logic lab=rtop_2}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l47 sig_type=std_logic lab=rbot_0}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l48 sig_type=std_logic lab=rbot_1}
C {devices/lab_pin.sym} 2000 340 0 1 {name=l49 sig_type=std_logic lab=rbot_2}
C {devices/lab_pin.sym} 2000 460 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2250 -260 0 1 {name=l51 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2250 -140 0 1 {name=l52 sig_type=std_logic lab=r_0}
C {devices/lab_pin.sym} 2250 -20 0 1 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2210 -20 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2250 140 0 1 {name=l55 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2250 260 0 1 {name=l56 sig_type=std_logic lab=vss}
