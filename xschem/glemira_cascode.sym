v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 240 -80 240 -80 -60 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sump dir=inout}
L 4 -100 -40 -80 -40 {}
T {sump} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sumn dir=inout}
L 4 -100 0 -80 0 {}
T {sumn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 4 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outn dir=inout}
L 4 -100 80 -80 80 {}
T {outn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vcmfb dir=inout}
L 4 -100 120 -80 120 {}
T {vcmfb} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbm_a dir=inout}
L 4 100 -40 80 -40 {}
T {vbm_a} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbm_b dir=inout}
L 4 100 0 80 0 {}
T {vbm_b} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vpc dir=inout}
L 4 100 40 80 40 {}
T {vpc} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vnc_a dir=inout}
L 4 100 80 80 80 {}
T {vnc_a} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vnc_b dir=inout}
L 4 100 120 80 120 {}
T {vnc_b} 75 114 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=rb dir=inout}
L 4 100 160 80 160 {}
T {rb} 75 154 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=rbn dir=inout}
L 4 100 200 80 200 {}
T {rbn} 75 194 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 260 0 240 {}
T {vss} -10 220 0 0 0.2 0.2 {}
