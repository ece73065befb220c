v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iin dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=x dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {vdd} 5 -57.5 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {iin} -75 -27.5 0 0 0.2 0.2 {}
T {x} -75 12.5 0 0 0.2 0.2 {}
T {out} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
