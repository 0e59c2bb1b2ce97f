v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units tail=@tail pw=@pw pl=@pl cq=@cq"
template="name=x1 units=1 tail=0.45 pw=1 pl=1 cq=0.3475"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 120 -80 120 -80 -60 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {units=@units tail=@tail pw=@pw pl=@pl cq=@cq} -70 125 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 4 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outn dir=inout}
L 4 -100 80 -80 80 {}
T {outn} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp_a dir=inout}
L 4 100 -40 80 -40 {}
T {vbp_a} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp_b dir=inout}
L 4 100 0 80 0 {}
T {vbp_b} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbn_a dir=inout}
L 4 100 40 80 40 {}
T {vbn_a} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbn_b dir=inout}
L 4 100 80 80 80 {}
T {vbn_b} 75 74 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 140 0 120 {}
T {vss} -10 100 0 0 0.2 0.2 {}
