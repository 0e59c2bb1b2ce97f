v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
glemira_cascode.sch: folded cascode of one integrator node
------------------------------------------------------------} -700 -900 0 0 0.5 0.5 {}
T {typed out by scripts/schematics/glemira_cascode.py} -700 -780 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p0 lab=sump}
C {devices/iopin.sym} -700 -660 0 0 {name=p1 lab=sumn}
C {devices/iopin.sym} -700 -620 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -700 -580 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -700 -540 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -700 -500 0 0 {name=p5 lab=vbm_a}
C {devices/iopin.sym} -700 -460 0 0 {name=p6 lab=vbm_b}
C {devices/iopin.sym} -700 -420 0 0 {name=p7 lab=vpc}
C {devices/iopin.sym} -700 -380 0 0 {name=p8 lab=vnc_a}
C {devices/iopin.sym} -700 -340 0 0 {name=p9 lab=vnc_b}
C {devices/iopin.sym} -700 -300 0 0 {name=p10 lab=rb}
C {devices/iopin.sym} -700 -260 0 0 {name=p11 lab=rbn}
C {devices/iopin.sym} -700 -220 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -700 -180 0 0 {name=p13 lab=vss}
C {devices/code_shown.sym} -700 -250 0 0 {name=sizes only_toplevel=false value="* R7 drops 0.25 V and R4 0.13 V at the branch current of 12 uA
.param ibranch = 12e-6
.param lr7 = '(0.25/ibranch - 115.1)*1.41/325 - 0.247'
.param lr4 = '(0.13/ibranch - 115.1)*1.41/325 - 0.247'"}
T {--------------------------------------------
outp side
--------------------------------------------} -40 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 20 -220 0 0 {name=R7AP W=1.41 L="'lr7'" model=res_high_po spiceprefix=X mult=1}
N 20 -250 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
N 20 -190 20 -170 {lab=s7ap}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=s7ap}
N 0 -220 -20 -220 {lab=vss}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l3 lab=vss}
T {0.25 V: M7 noise and mismatch} 80 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 -220 0 0 {name=R7BP W=1.41 L="'lr7'" model=res_high_po spiceprefix=X mult=1}
N 420 -250 420 -270 {lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l4 lab=vdd}
N 420 -190 420 -170 {lab=s7bp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l5 lab=s7bp}
N 400 -220 380 -220 {lab=vss}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M7AP W=48 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -50 {lab=s7ap}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=s7ap}
N 20 30 20 50 {lab=xp}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=xp}
N -20 0 -40 0 {lab=vbm_a}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 lab=vbm_a}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l10 lab=vdd}
T {8 x 4 um fingers at 2 uA
lvt: gate above ground at ss_cold} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M7BP W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -30 420 -50 {lab=s7bp}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l11 lab=s7bp}
N 420 30 420 50 {lab=xp}
C {devices/lab_pin.sym} 420 50 0 1 {name=l12 lab=xp}
N 380 0 360 0 {lab=vbm_b}
C {devices/lab_pin.sym} 360 0 0 0 {name=l13 lab=vbm_b}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l14 lab=vdd}
T {2 x 1 um fingers at 2 uA, off in range A
small gate charge: on with M4B} 490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M6P W=24 L=0.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 190 20 170 {lab=xp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 lab=xp}
N 20 250 20 270 {lab=outp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l16 lab=outp}
N -20 220 -40 220 {lab=vpc}
C {devices/lab_pin.sym} -40 220 0 0 {name=l17 lab=vpc}
N 20 220 40 220 {lab=vdd}
C {devices/lab_pin.sym} 40 220 0 1 {name=l18 lab=vdd}
T {4 x 0.6 um fingers, 1 uA/um in range B
lvt: vpc stays above ground at ss_cold} 90 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M5AP W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 410 20 390 {lab=outp}
C {devices/lab_pin.sym} 20 390 0 1 {name=l19 lab=outp}
N 20 470 20 490 {lab=sump}
C {devices/lab_pin.sym} 20 490 0 1 {name=l20 lab=sump}
N -20 440 -40 440 {lab=vnc_a}
C {devices/lab_pin.sym} -40 440 0 0 {name=l21 lab=vnc_a}
N 20 440 40 440 {lab=vss}
C {devices/lab_pin.sym} 40 440 0 1 {name=l22 lab=vss}
T {gm/ID 20 at 12 uA: phf over 200 MHz} 90 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M5BP W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 410 420 390 {lab=outp}
C {devices/lab_pin.sym} 420 390 0 1 {name=l23 lab=outp}
N 420 470 420 490 {lab=sump}
C {devices/lab_pin.sym} 420 490 0 1 {name=l24 lab=sump}
N 380 440 360 440 {lab=vnc_b}
C {devices/lab_pin.sym} 360 440 0 0 {name=l25 lab=vnc_b}
N 420 440 440 440 {lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l26 lab=vss}
T {gate at vss in range A} 490 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M4AP W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 630 20 610 {lab=sump}
C {devices/lab_pin.sym} 20 610 0 1 {name=l27 lab=sump}
N 20 690 20 710 {lab=s4ap}
C {devices/lab_pin.sym} 20 710 0 1 {name=l28 lab=s4ap}
N -20 660 -40 660 {lab=vcmfb}
C {devices/lab_pin.sym} -40 660 0 0 {name=l29 lab=vcmfb}
N 20 660 40 660 {lab=vss}
C {devices/lab_pin.sym} 40 660 0 1 {name=l30 lab=vss}
T {4 x 1 um fingers, L for flicker} 90 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M4BP W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 630 420 610 {lab=sump}
C {devices/lab_pin.sym} 420 610 0 1 {name=l31 lab=sump}
N 420 690 420 710 {lab=s4bp}
C {devices/lab_pin.sym} 420 710 0 1 {name=l32 lab=s4bp}
N 380 660 360 660 {lab=g4b}
C {devices/lab_pin.sym} 360 660 0 0 {name=l33 lab=g4b}
N 420 660 440 660 {lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 880 0 0 {name=R4AP W=1.41 L="'lr4'" model=res_high_po spiceprefix=X mult=1}
N 20 850 20 830 {lab=s4ap}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=s4ap}
N 20 910 20 930 {lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 lab=vss}
N 0 880 -20 880 {lab=vss}
C {devices/lab_pin.sym} -20 880 0 0 {name=l37 lab=vss}
T {0.13 V: sink noise} 80 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R4BP W=1.41 L="'lr4'" model=res_high_po spiceprefix=X mult=1}
N 420 850 420 830 {lab=s4bp}
C {devices/lab_pin.sym} 420 830 0 1 {name=l38 lab=s4bp}
N 420 910 420 930 {lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=l39 lab=vss}
N 400 880 380 880 {lab=vss}
C {devices/lab_pin.sym} 380 880 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MCP W=2 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1070 20 1050 {lab=sump}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l41 lab=sump}
N 20 1130 20 1150 {lab=sump}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l42 lab=sump}
N -20 1100 -40 1100 {lab=rbn}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l43 lab=rbn}
N 20 1100 40 1100 {lab=vss}
C {devices/lab_pin.sym} 40 1100 0 1 {name=l44 lab=vss}
T {Inverted in range A only, so C_x stays
the same when M5B and M4B switch off} 90 1080 0 0 0.25 0.25 {}
T {--------------------------------------------
outn side
--------------------------------------------} 860 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 920 -220 0 0 {name=R7AN W=1.41 L="'lr7'" model=res_high_po spiceprefix=X mult=1}
N 920 -250 920 -270 {lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l45 lab=vdd}
N 920 -190 920 -170 {lab=s7an}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l46 lab=s7an}
N 900 -220 880 -220 {lab=vss}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -220 0 0 {name=R7BN W=1.41 L="'lr7'" model=res_high_po spiceprefix=X mult=1}
N 1320 -250 1320 -270 {lab=vdd}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l48 lab=vdd}
N 1320 -190 1320 -170 {lab=s7bn}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l49 lab=s7bn}
N 1300 -220 1280 -220 {lab=vss}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M7AN W=48 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -30 920 -50 {lab=s7an}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l51 lab=s7an}
N 920 30 920 50 {lab=xn}
C {devices/lab_pin.sym} 920 50 0 1 {name=l52 lab=xn}
N 880 0 860 0 {lab=vbm_a}
C {devices/lab_pin.sym} 860 0 0 0 {name=l53 lab=vbm_a}
N 920 0 940 0 {lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M7BN W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -30 1320 -50 {lab=s7bn}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l55 lab=s7bn}
N 1320 30 1320 50 {lab=xn}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l56 lab=xn}
N 1280 0 1260 0 {lab=vbm_b}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l57 lab=vbm_b}
N 1320 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=M6N W=24 L=0.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 190 920 170 {lab=xn}
C {devices/lab_pin.sym} 920 170 0 1 {name=l59 lab=xn}
N 920 250 920 270 {lab=outn}
C {devices/lab_pin.sym} 920 270 0 1 {name=l60 lab=outn}
N 880 220 860 220 {lab=vpc}
C {devices/lab_pin.sym} 860 220 0 0 {name=l61 lab=vpc}
N 920 220 940 220 {lab=vdd}
C {devices/lab_pin.sym} 940 220 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M5AN W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 410 920 390 {lab=outn}
C {devices/lab_pin.sym} 920 390 0 1 {name=l63 lab=outn}
N 920 470 920 490 {lab=sumn}
C {devices/lab_pin.sym} 920 490 0 1 {name=l64 lab=sumn}
N 880 440 860 440 {lab=vnc_a}
C {devices/lab_pin.sym} 860 440 0 0 {name=l65 lab=vnc_a}
N 920 440 940 440 {lab=vss}
C {devices/lab_pin.sym} 940 440 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M5BN W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 410 1320 390 {lab=outn}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l67 lab=outn}
N 1320 470 1320 490 {lab=sumn}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l68 lab=sumn}
N 1280 440 1260 440 {lab=vnc_b}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l69 lab=vnc_b}
N 1320 440 1340 440 {lab=vss}
C {devices/lab_pin.sym} 1340 440 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M4AN W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 630 920 610 {lab=sumn}
C {devices/lab_pin.sym} 920 610 0 1 {name=l71 lab=sumn}
N 920 690 920 710 {lab=s4an}
C {devices/lab_pin.sym} 920 710 0 1 {name=l72 lab=s4an}
N 880 660 860 660 {lab=vcmfb}
C {devices/lab_pin.sym} 860 660 0 0 {name=l73 lab=vcmfb}
N 920 660 940 660 {lab=vss}
C {devices/lab_pin.sym} 940 660 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M4BN W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 630 1320 610 {lab=sumn}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l75 lab=sumn}
N 1320 690 1320 710 {lab=s4bn}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l76 lab=s4bn}
N 1280 660 1260 660 {lab=g4b}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l77 lab=g4b}
N 1320 660 1340 660 {lab=vss}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 880 0 0 {name=R4AN W=1.41 L="'lr4'" model=res_high_po spiceprefix=X mult=1}
N 920 850 920 830 {lab=s4an}
C {devices/lab_pin.sym} 920 830 0 1 {name=l79 lab=s4an}
N 920 910 920 930 {lab=vss}
C {devices/lab_pin.sym} 920 930 0 1 {name=l80 lab=vss}
N 900 880 880 880 {lab=vss}
C {devices/lab_pin.sym} 880 880 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 880 0 0 {name=R4BN W=1.41 L="'lr4'" model=res_high_po spiceprefix=X mult=1}
N 1320 850 1320 830 {lab=s4bn}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l82 lab=s4bn}
N 1320 910 1320 930 {lab=vss}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l83 lab=vss}
N 1300 880 1280 880 {lab=vss}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MCN W=2 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1070 920 1050 {lab=sumn}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l85 lab=sumn}
N 920 1130 920 1150 {lab=sumn}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l86 lab=sumn}
N 880 1100 860 1100 {lab=rbn}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l87 lab=rbn}
N 920 1100 940 1100 {lab=vss}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l88 lab=vss}
T {--------------------------------------------
M4B gate switch
--------------------------------------------} 1800 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -30 1820 -50 {lab=vcmfb}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l89 lab=vcmfb}
N 1820 30 1820 50 {lab=g4b}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l90 lab=g4b}
N 1780 0 1760 0 {lab=rb}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l91 lab=rb}
N 1820 0 1840 0 {lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 220 0 0 {name=MSP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1820 190 1820 170 {lab=vcmfb}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l93 lab=vcmfb}
N 1820 250 1820 270 {lab=g4b}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l94 lab=g4b}
N 1780 220 1760 220 {lab=rbn}
C {devices/lab_pin.sym} 1760 220 0 0 {name=l95 lab=rbn}
N 1820 220 1840 220 {lab=vdd}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l96 lab=vdd}
T {lvt: vcmfb near 0.8 V at ss_cold} 1890 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MSD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 410 1820 390 {lab=g4b}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l97 lab=g4b}
N 1820 470 1820 490 {lab=vss}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l98 lab=vss}
N 1780 440 1760 440 {lab=rbn}
C {devices/lab_pin.sym} 1760 440 0 0 {name=l99 lab=rbn}
N 1820 440 1840 440 {lab=vss}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l100 lab=vss}
T {holds M4B off in range A} 1890 420 0 0 0.25 0.25 {}
T {--------------------------------------------
wire load estimates
--------------------------------------------} 1800 700 0 0 0.4 0.4 {}
C {devices/capa.sym} 1800 880 0 0 {name=CW0 m=1 value=3f}
N 1800 850 1800 830 {lab=sump}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l101 lab=sump}
N 1800 910 1800 930 {lab=vss}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l102 lab=vss}
T {wire load estimate} 1830 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 880 0 0 {name=CW1 m=1 value=3f}
N 1940 850 1940 830 {lab=sumn}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l103 lab=sumn}
N 1940 910 1940 930 {lab=vss}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l104 lab=vss}
T {wire load estimate} 1970 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 880 0 0 {name=CW2 m=1 value=4f}
N 2080 850 2080 830 {lab=outp}
C {devices/lab_pin.sym} 2080 830 0 1 {name=l105 lab=outp}
N 2080 910 2080 930 {lab=vss}
C {devices/lab_pin.sym} 2080 930 0 1 {name=l106 lab=vss}
T {wire load estimate} 2110 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2220 880 0 0 {name=CW3 m=1 value=4f}
N 2220 850 2220 830 {lab=outn}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l107 lab=outn}
N 2220 910 2220 930 {lab=vss}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l108 lab=vss}
T {wire load estimate} 2250 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2360 880 0 0 {name=CW4 m=1 value=2f}
N 2360 850 2360 830 {lab=xp}
C {devices/lab_pin.sym} 2360 830 0 1 {name=l109 lab=xp}
N 2360 910 2360 930 {lab=vss}
C {devices/lab_pin.sym} 2360 930 0 1 {name=l110 lab=vss}
T {wire load estimate} 2390 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 880 0 0 {name=CW5 m=1 value=2f}
N 2500 850 2500 830 {lab=xn}
C {devices/lab_pin.sym} 2500 830 0 1 {name=l111 lab=xn}
N 2500 910 2500 930 {lab=vss}
C {devices/lab_pin.sym} 2500 930 0 1 {name=l112 lab=vss}
T {wire load estimate} 2530 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1100 0 0 {name=CW6 m=1 value=3f}
N 1800 1070 1800 1050 {lab=g4b}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l113 lab=g4b}
N 1800 1130 1800 1150 {lab=vss}
C {devices/lab_pin.sym} 1800 1150 0 1 {name=l114 lab=vss}
T {wire load estimate} 1830 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 1100 0 0 {name=CW7 m=1 value=2f}
N 1940 1070 1940 1050 {lab=s4ap}
C {devices/lab_pin.sym} 1940 1050 0 1 {name=l115 lab=s4ap}
N 1940 1130 1940 1150 {lab=vss}
C {devices/lab_pin.sym} 1940 1150 0 1 {name=l116 lab=vss}
T {wire load estimate} 1970 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 1100 0 0 {name=CW8 m=1 value=2f}
N 2080 1070 2080 1050 {lab=s4bp}
C {devices/lab_pin.sym} 2080 1050 0 1 {name=l117 lab=s4bp}
N 2080 1130 2080 1150 {lab=vss}
C {devices/lab_pin.sym} 2080 1150 0 1 {name=l118 lab=vss}
T {wire load estimate} 2110 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 2220 1100 0 0 {name=CW9 m=1 value=2f}
N 2220 1070 2220 1050 {lab=s4an}
C {devices/lab_pin.sym} 2220 1050 0 1 {name=l119 lab=s4an}
N 2220 1130 2220 1150 {lab=vss}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l120 lab=vss}
T {wire load estimate} 2250 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 2360 1100 0 0 {name=CW10 m=1 value=2f}
N 2360 1070 2360 1050 {lab=s4bn}
C {devices/lab_pin.sym} 2360 1050 0 1 {name=l121 lab=s4bn}
N 2360 1130 2360 1150 {lab=vss}
C {devices/lab_pin.sym} 2360 1150 0 1 {name=l122 lab=vss}
T {wire load estimate} 2390 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1100 0 0 {name=CW11 m=1 value=2f}
N 2500 1070 2500 1050 {lab=s7ap}
C {devices/lab_pin.sym} 2500 1050 0 1 {name=l123 lab=s7ap}
N 2500 1130 2500 1150 {lab=vss}
C {devices/lab_pin.sym} 2500 1150 0 1 {name=l124 lab=vss}
T {wire load estimate} 2530 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1320 0 0 {name=CW12 m=1 value=2f}
N 1800 1290 1800 1270 {lab=s7bp}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l125 lab=s7bp}
N 1800 1350 1800 1370 {lab=vss}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l126 lab=vss}
T {wire load estimate} 1830 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 1320 0 0 {name=CW13 m=1 value=2f}
N 1940 1290 1940 1270 {lab=s7an}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l127 lab=s7an}
N 1940 1350 1940 1370 {lab=vss}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l128 lab=vss}
T {wire load estimate} 1970 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 1320 0 0 {name=CW14 m=1 value=2f}
N 2080 1290 2080 1270 {lab=s7bn}
C {devices/lab_pin.sym} 2080 1270 0 1 {name=l129 lab=s7bn}
N 2080 1350 2080 1370 {lab=vss}
C {devices/lab_pin.sym} 2080 1370 0 1 {name=l130 lab=vss}
T {wire load estimate} 2110 1310 0 0 0.2 0.2 {}
