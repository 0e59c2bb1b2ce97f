v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 180 -80 180 -80 -100 {}
T {@symname} -70 -130 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sump dir=inout}
L 4 -100 -80 -80 -80 {}
T {sump} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sumn dir=inout}
L 4 -100 -40 -80 -40 {}
T {sumn} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=inout}
L 4 -100 0 -80 0 {}
T {outp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outn dir=inout}
L 4 -100 40 -80 40 {}
T {outn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcmfb dir=inout}
L 4 -100 80 -80 80 {}
T {vcmfb} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vbp_a dir=inout}
L 4 80 -80 100 -80 {}
T {vbp_a} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp_b dir=inout}
L 4 80 -40 100 -40 {}
T {vbp_b} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vpc dir=inout}
L 4 80 0 100 0 {}
T {vpc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vnc_a dir=inout}
L 4 80 40 100 40 {}
T {vnc_a} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vnc_b dir=inout}
L 4 80 80 100 80 {}
T {vnc_b} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=rb dir=inout}
L 4 80 120 100 120 {}
T {rb} 75 114 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=rbn dir=inout}
L 4 80 160 100 160 {}
T {rbn} 75 154 0 1 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
L 4 -20 -120 -20 -100 {}
T {vdd} -30 -96 0 0 0.2 0.2 {}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout}
L 4 20 200 20 180 {}
T {vss} 10 160 0 0 0.2 0.2 {}
