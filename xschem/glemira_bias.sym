v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 320 -80 320 -80 -60 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 337.5 2.5 342.5 {name=vss dir=inout}
L 4 0 340 0 320 {}
T {vss} -10 300 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=range_b dir=inout}
L 4 -100 0 -80 0 {}
T {range_b} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
L 4 -100 40 -80 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp_a dir=inout}
L 4 100 -40 80 -40 {}
T {vbp_a} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp_b dir=inout}
L 4 100 0 80 0 {}
T {vbp_b} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbm_a dir=inout}
L 4 100 40 80 40 {}
T {vbm_a} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbm_b dir=inout}
L 4 100 80 80 80 {}
T {vbm_b} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vbn_a dir=inout}
L 4 100 120 80 120 {}
T {vbn_a} 75 114 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vbn_b dir=inout}
L 4 100 160 80 160 {}
T {vbn_b} 75 154 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=vpc dir=inout}
L 4 100 200 80 200 {}
T {vpc} 75 194 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=vnc_a dir=inout}
L 4 100 240 80 240 {}
T {vnc_a} 75 234 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=vnc_b dir=inout}
L 4 100 280 80 280 {}
T {vnc_b} 75 274 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=rb dir=inout}
L 4 -100 80 -80 80 {}
T {rb} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rbn dir=inout}
L 4 -100 120 -80 120 {}
T {rbn} -75 114 0 0 0.2 0.2 {}
