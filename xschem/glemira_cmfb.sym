v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 80 -80 80 -80 -60 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outp dir=inout}
L 4 -100 -40 -80 -40 {}
T {outp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=inout}
L 4 -100 0 -80 0 {}
T {outn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
L 4 -100 40 -80 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcmfb dir=inout}
L 4 100 -40 80 -40 {}
T {vcmfb} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp_a dir=inout}
L 4 100 0 80 0 {}
T {vbp_a} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} -10 60 0 0 0.2 0.2 {}
