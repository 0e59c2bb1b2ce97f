v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
glemira_cmfb.sch: common-mode feedback of one integrator node
------------------------------------------------------------} -700 -900 0 0 0.5 0.5 {}
T {typed out by scripts/schematics/glemira_cmfb.py} -700 -780 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p0 lab=outp}
C {devices/iopin.sym} -700 -660 0 0 {name=p1 lab=outn}
C {devices/iopin.sym} -700 -620 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -700 -580 0 0 {name=p3 lab=vcmfb}
C {devices/iopin.sym} -700 -540 0 0 {name=p4 lab=vbp_a}
C {devices/iopin.sym} -700 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -460 0 0 {name=p6 lab=vss}
T {--------------------------------------------
Sense
--------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=RSP0 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 -230 40 -250 {lab=outp}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l1 lab=outp}
N 40 -170 40 -150 {lab=rp1}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l2 lab=rp1}
N 20 -200 0 -200 {lab=vss}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l3 lab=vss}
T {10 x 400 um, 3.7 MOhm a side: alpha at ff_hot} 100 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 -40 0 0 {name=RSP1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 -70 40 -90 {lab=rp1}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l4 lab=rp1}
N 40 -10 40 10 {lab=rp2}
C {devices/lab_pin.sym} 40 10 0 1 {name=l5 lab=rp2}
N 20 -40 0 -40 {lab=vss}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 120 0 0 {name=RSP2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 90 40 70 {lab=rp2}
C {devices/lab_pin.sym} 40 70 0 1 {name=l7 lab=rp2}
N 40 150 40 170 {lab=rp3}
C {devices/lab_pin.sym} 40 170 0 1 {name=l8 lab=rp3}
N 20 120 0 120 {lab=vss}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 280 0 0 {name=RSP3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 250 40 230 {lab=rp3}
C {devices/lab_pin.sym} 40 230 0 1 {name=l10 lab=rp3}
N 40 310 40 330 {lab=rp4}
C {devices/lab_pin.sym} 40 330 0 1 {name=l11 lab=rp4}
N 20 280 0 280 {lab=vss}
C {devices/lab_pin.sym} 0 280 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 440 0 0 {name=RSP4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 410 40 390 {lab=rp4}
C {devices/lab_pin.sym} 40 390 0 1 {name=l13 lab=rp4}
N 40 470 40 490 {lab=rp5}
C {devices/lab_pin.sym} 40 490 0 1 {name=l14 lab=rp5}
N 20 440 0 440 {lab=vss}
C {devices/lab_pin.sym} 0 440 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 600 0 0 {name=RSP5 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 570 40 550 {lab=rp5}
C {devices/lab_pin.sym} 40 550 0 1 {name=l16 lab=rp5}
N 40 630 40 650 {lab=rp6}
C {devices/lab_pin.sym} 40 650 0 1 {name=l17 lab=rp6}
N 20 600 0 600 {lab=vss}
C {devices/lab_pin.sym} 0 600 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 760 0 0 {name=RSP6 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 730 40 710 {lab=rp6}
C {devices/lab_pin.sym} 40 710 0 1 {name=l19 lab=rp6}
N 40 790 40 810 {lab=rp7}
C {devices/lab_pin.sym} 40 810 0 1 {name=l20 lab=rp7}
N 20 760 0 760 {lab=vss}
C {devices/lab_pin.sym} 0 760 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 920 0 0 {name=RSP7 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 890 40 870 {lab=rp7}
C {devices/lab_pin.sym} 40 870 0 1 {name=l22 lab=rp7}
N 40 950 40 970 {lab=rp8}
C {devices/lab_pin.sym} 40 970 0 1 {name=l23 lab=rp8}
N 20 920 0 920 {lab=vss}
C {devices/lab_pin.sym} 0 920 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 1080 0 0 {name=RSP8 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 1050 40 1030 {lab=rp8}
C {devices/lab_pin.sym} 40 1030 0 1 {name=l25 lab=rp8}
N 40 1110 40 1130 {lab=rp9}
C {devices/lab_pin.sym} 40 1130 0 1 {name=l26 lab=rp9}
N 20 1080 0 1080 {lab=vss}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 1240 0 0 {name=RSP9 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 40 1210 40 1190 {lab=rp9}
C {devices/lab_pin.sym} 40 1190 0 1 {name=l28 lab=rp9}
N 40 1270 40 1290 {lab=vs}
C {devices/lab_pin.sym} 40 1290 0 1 {name=l29 lab=vs}
N 20 1240 0 1240 {lab=vss}
C {devices/lab_pin.sym} 0 1240 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -200 0 0 {name=CBP model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
N 260 -230 260 -250 {lab=vs}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l31 lab=vs}
N 260 -170 260 -150 {lab=outp}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l32 lab=outp}
T {0.26 pF, bottom plate on the node:
vs follows the node inside the loop band} 320 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 460 -200 0 0 {name=RSN0 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 -230 460 -250 {lab=outn}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l33 lab=outn}
N 460 -170 460 -150 {lab=rn1}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l34 lab=rn1}
N 440 -200 420 -200 {lab=vss}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l35 lab=vss}
T {10 x 400 um, 3.7 MOhm a side: alpha at ff_hot} 520 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 460 -40 0 0 {name=RSN1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 -70 460 -90 {lab=rn1}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l36 lab=rn1}
N 460 -10 460 10 {lab=rn2}
C {devices/lab_pin.sym} 460 10 0 1 {name=l37 lab=rn2}
N 440 -40 420 -40 {lab=vss}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 120 0 0 {name=RSN2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 90 460 70 {lab=rn2}
C {devices/lab_pin.sym} 460 70 0 1 {name=l39 lab=rn2}
N 460 150 460 170 {lab=rn3}
C {devices/lab_pin.sym} 460 170 0 1 {name=l40 lab=rn3}
N 440 120 420 120 {lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 280 0 0 {name=RSN3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 250 460 230 {lab=rn3}
C {devices/lab_pin.sym} 460 230 0 1 {name=l42 lab=rn3}
N 460 310 460 330 {lab=rn4}
C {devices/lab_pin.sym} 460 330 0 1 {name=l43 lab=rn4}
N 440 280 420 280 {lab=vss}
C {devices/lab_pin.sym} 420 280 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 440 0 0 {name=RSN4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 410 460 390 {lab=rn4}
C {devices/lab_pin.sym} 460 390 0 1 {name=l45 lab=rn4}
N 460 470 460 490 {lab=rn5}
C {devices/lab_pin.sym} 460 490 0 1 {name=l46 lab=rn5}
N 440 440 420 440 {lab=vss}
C {devices/lab_pin.sym} 420 440 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RSN5 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 570 460 550 {lab=rn5}
C {devices/lab_pin.sym} 460 550 0 1 {name=l48 lab=rn5}
N 460 630 460 650 {lab=rn6}
C {devices/lab_pin.sym} 460 650 0 1 {name=l49 lab=rn6}
N 440 600 420 600 {lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 760 0 0 {name=RSN6 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 730 460 710 {lab=rn6}
C {devices/lab_pin.sym} 460 710 0 1 {name=l51 lab=rn6}
N 460 790 460 810 {lab=rn7}
C {devices/lab_pin.sym} 460 810 0 1 {name=l52 lab=rn7}
N 440 760 420 760 {lab=vss}
C {devices/lab_pin.sym} 420 760 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 920 0 0 {name=RSN7 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 890 460 870 {lab=rn7}
C {devices/lab_pin.sym} 460 870 0 1 {name=l54 lab=rn7}
N 460 950 460 970 {lab=rn8}
C {devices/lab_pin.sym} 460 970 0 1 {name=l55 lab=rn8}
N 440 920 420 920 {lab=vss}
C {devices/lab_pin.sym} 420 920 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1080 0 0 {name=RSN8 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 1050 460 1030 {lab=rn8}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l57 lab=rn8}
N 460 1110 460 1130 {lab=rn9}
C {devices/lab_pin.sym} 460 1130 0 1 {name=l58 lab=rn9}
N 440 1080 420 1080 {lab=vss}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1240 0 0 {name=RSN9 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 460 1210 460 1190 {lab=rn9}
C {devices/lab_pin.sym} 460 1190 0 1 {name=l60 lab=rn9}
N 460 1270 460 1290 {lab=vs}
C {devices/lab_pin.sym} 460 1290 0 1 {name=l61 lab=vs}
N 440 1240 420 1240 {lab=vss}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 0 0 {name=CBN model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
N 680 -230 680 -250 {lab=vs}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l63 lab=vs}
N 680 -170 680 -150 {lab=outn}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l64 lab=outn}
T {0.26 pF, bottom plate on the node:
vs follows the node inside the loop band} 740 -220 0 0 0.25 0.25 {}
T {--------------------------------------------
Error pair
--------------------------------------------} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MT W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 -230 1060 -250 {lab=vdd}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l65 lab=vdd}
N 1060 -170 1060 -150 {lab=tp}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l66 lab=tp}
N 1020 -200 1000 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l67 lab=vbp_a}
N 1060 -200 1080 -200 {lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l68 lab=vdd}
T {one 8 x 4 um source finger, 2 uA} 1130 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -20 0 0 {name=MA W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 -50 1060 -70 {lab=tp}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l69 lab=tp}
N 1060 10 1060 30 {lab=da}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l70 lab=da}
N 1020 -20 1000 -20 {lab=vs}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l71 lab=vs}
N 1060 -20 1080 -20 {lab=tp}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l72 lab=tp}
T {two 2/1 um fingers at 1 uA: its gm sets
the loop crossover, its gate loads vs little} 1130 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MB W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 130 1060 110 {lab=tp}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l73 lab=tp}
N 1060 190 1060 210 {lab=db}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l74 lab=db}
N 1020 160 1000 160 {lab=vcm}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l75 lab=vcm}
N 1060 160 1080 160 {lab=tp}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l76 lab=tp}
T {matches MA} 1130 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=MNA W=4.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 310 1060 290 {lab=da}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l77 lab=da}
N 1060 370 1060 390 {lab=vss}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l78 lab=vss}
N 1020 340 1000 340 {lab=da}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l79 lab=da}
N 1060 340 1080 340 {lab=vss}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l80 lab=vss}
T {4.2/2 um, a quarter of the mismatch of
2.1/1 that the trim must take up; da sits
0.27 V under tp at x_ff_lowv} 1130 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNB W=4.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 490 1060 470 {lab=db}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l81 lab=db}
N 1060 550 1060 570 {lab=vss}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l82 lab=vss}
N 1020 520 1000 520 {lab=db}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l83 lab=db}
N 1060 520 1080 520 {lab=vss}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l84 lab=vss}
T {same drain voltage as MA} 1130 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MNM W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 670 1060 650 {lab=vcmfb}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l85 lab=vcmfb}
N 1060 730 1060 750 {lab=vss}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l86 lab=vss}
N 1020 700 1000 700 {lab=da}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l87 lab=da}
N 1060 700 1080 700 {lab=vss}
C {devices/lab_pin.sym} 1080 700 0 1 {name=l88 lab=vss}
T {4.0 against 4.2 um: MD takes 5% more at
balance, which centres the node error
over the corners} 1130 680 0 0 0.25 0.25 {}
T {--------------------------------------------
M4 replica
--------------------------------------------} 1600 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -200 0 0 {name=CF model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
N 1440 -230 1440 -250 {lab=vs}
C {devices/lab_pin.sym} 1440 -250 0 1 {name=l89 lab=vs}
N 1440 -170 1440 -150 {lab=vcmfb}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l90 lab=vcmfb}
T {88 fF feedforward, bottom plate on vcmfb:
its zero cancels the vcmfb pole, which
M4B doubles in range B} 1500 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -200 0 0 {name=MP W=16 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1660 -230 1660 -250 {lab=vdd}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l91 lab=vdd}
N 1660 -170 1660 -150 {lab=vcmfb}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l92 lab=vcmfb}
N 1620 -200 1600 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l93 lab=vbp_a}
N 1660 -200 1680 -200 {lab=vdd}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l94 lab=vdd}
T {two source fingers, 4 uA} 1730 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -20 0 0 {name=MDA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 -50 1660 -70 {lab=vcmfb}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l95 lab=vcmfb}
N 1660 10 1660 30 {lab=md}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l96 lab=md}
N 1620 -20 1600 -20 {lab=vcmfb}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l97 lab=vcmfb}
N 1660 -20 1680 -20 {lab=vss}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l98 lab=vss}
T {two M4A fingers in series over four R4:
M4A at a quarter of its current, within
0.3% over the corners} 1730 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=MDB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 130 1660 110 {lab=md}
C {devices/lab_pin.sym} 1660 110 0 1 {name=l99 lab=md}
N 1660 190 1660 210 {lab=sd1}
C {devices/lab_pin.sym} 1660 210 0 1 {name=l100 lab=sd1}
N 1620 160 1600 160 {lab=vcmfb}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l101 lab=vcmfb}
N 1660 160 1680 160 {lab=vss}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l102 lab=vss}
T {lower half of the pair, linear region} 1730 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1660 340 0 0 {name=RD0 W=1.41 L=46.25 model=res_high_po spiceprefix=X mult=1}
N 1660 310 1660 290 {lab=sd1}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l103 lab=sd1}
N 1660 370 1660 390 {lab=sd2}
C {devices/lab_pin.sym} 1660 390 0 1 {name=l104 lab=sd2}
N 1640 340 1620 340 {lab=vss}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l105 lab=vss}
T {four R4 in series, 0.13 V at 3 uA} 1720 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1920 340 0 0 {name=RD1 W=1.41 L=46.25 model=res_high_po spiceprefix=X mult=1}
N 1920 310 1920 290 {lab=sd2}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l106 lab=sd2}
N 1920 370 1920 390 {lab=sd3}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l107 lab=sd3}
N 1900 340 1880 340 {lab=vss}
C {devices/lab_pin.sym} 1880 340 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 340 0 0 {name=RD2 W=1.41 L=46.25 model=res_high_po spiceprefix=X mult=1}
N 2180 310 2180 290 {lab=sd3}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l109 lab=sd3}
N 2180 370 2180 390 {lab=sd4}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l110 lab=sd4}
N 2160 340 2140 340 {lab=vss}
C {devices/lab_pin.sym} 2140 340 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 340 0 0 {name=RD3 W=1.41 L=46.25 model=res_high_po spiceprefix=X mult=1}
N 2440 310 2440 290 {lab=sd4}
C {devices/lab_pin.sym} 2440 290 0 1 {name=l112 lab=sd4}
N 2440 370 2440 390 {lab=vss}
C {devices/lab_pin.sym} 2440 390 0 1 {name=l113 lab=vss}
N 2420 340 2400 340 {lab=vss}
C {devices/lab_pin.sym} 2400 340 0 0 {name=l114 lab=vss}
T {MD carries the 4 uA of MP less the MNM current, 3 uA at balance, so each M4A
takes 12 uA with the node at vcm. The span of MD, 2 to 4 uA, is the authority
of the proportional path. The trim below moves at most 0.33 uA, so that
path can always bring the node back, whatever the integrator holds.} 1600 560 0 0 0.25 0.25 {}
T {--------------------------------------------
Integrator
--------------------------------------------} 1000 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MTI0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1170 1060 1150 {lab=vdd}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l115 lab=vdd}
N 1060 1230 1060 1250 {lab=tis}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l116 lab=tis}
N 1020 1200 1000 1200 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l117 lab=vbp_a}
N 1060 1200 1080 1200 {lab=vdd}
C {devices/lab_pin.sym} 1080 1200 0 1 {name=l118 lab=vdd}
T {two 0.42 x 20 um in series, 32 nA at tt:
narrow fingers carry twice their share} 1130 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1380 0 0 {name=MTI1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1350 1060 1330 {lab=tis}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l119 lab=tis}
N 1060 1410 1060 1430 {lab=ti}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l120 lab=ti}
N 1020 1380 1000 1380 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 1380 0 0 {name=l121 lab=vbp_a}
N 1060 1380 1080 1380 {lab=vdd}
C {devices/lab_pin.sym} 1080 1380 0 1 {name=l122 lab=vdd}
T {saturated half of the stack} 1130 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1560 0 0 {name=MIA W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 1530 1060 1510 {lab=ti}
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l123 lab=ti}
N 1060 1590 1060 1610 {lab=ia}
C {devices/lab_pin.sym} 1060 1610 0 1 {name=l124 lab=ia}
N 1020 1560 1000 1560 {lab=vcm}
C {devices/lab_pin.sym} 1000 1560 0 0 {name=l125 lab=vcm}
N 1060 1560 1080 1560 {lab=ti}
C {devices/lab_pin.sym} 1080 1560 0 1 {name=l126 lab=ti}
T {weak inversion at 16 nA; 36 um2 of gate:
its offset moves the settled node error} 1130 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1560 0 0 {name=MIB W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1460 1530 1460 1510 {lab=ti}
C {devices/lab_pin.sym} 1460 1510 0 1 {name=l127 lab=ti}
N 1460 1590 1460 1610 {lab=ib}
C {devices/lab_pin.sym} 1460 1610 0 1 {name=l128 lab=ib}
N 1420 1560 1400 1560 {lab=vs}
C {devices/lab_pin.sym} 1400 1560 0 0 {name=l129 lab=vs}
N 1460 1560 1480 1560 {lab=ti}
C {devices/lab_pin.sym} 1480 1560 0 1 {name=l130 lab=ti}
T {matches MIA, gate on vs} 1530 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1740 0 0 {name=MNIA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 1710 1060 1690 {lab=ia}
C {devices/lab_pin.sym} 1060 1690 0 1 {name=l131 lab=ia}
N 1060 1770 1060 1790 {lab=vss}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l132 lab=vss}
N 1020 1740 1000 1740 {lab=ia}
C {devices/lab_pin.sym} 1000 1740 0 0 {name=l133 lab=ia}
N 1060 1740 1080 1740 {lab=vss}
C {devices/lab_pin.sym} 1080 1740 0 1 {name=l134 lab=vss}
T {small gates keep the pole at ib
above 1 MHz} 1130 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1740 0 0 {name=MNIB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 1710 1460 1690 {lab=ib}
C {devices/lab_pin.sym} 1460 1690 0 1 {name=l135 lab=ib}
N 1460 1770 1460 1790 {lab=vss}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l136 lab=vss}
N 1420 1740 1400 1740 {lab=ia}
C {devices/lab_pin.sym} 1400 1740 0 0 {name=l137 lab=ia}
N 1460 1740 1480 1740 {lab=vss}
C {devices/lab_pin.sym} 1480 1740 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1920 0 0 {name=MPS0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1890 1060 1870 {lab=vdd}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=l139 lab=vdd}
N 1060 1950 1060 1970 {lab=pss}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l140 lab=pss}
N 1020 1920 1000 1920 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 1920 0 0 {name=l141 lab=vbp_a}
N 1060 1920 1080 1920 {lab=vdd}
C {devices/lab_pin.sym} 1080 1920 0 1 {name=l142 lab=vdd}
T {as MTI0 and MTI1} 1130 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2100 0 0 {name=MPS1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 2070 1060 2050 {lab=pss}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l143 lab=pss}
N 1060 2130 1060 2150 {lab=q}
C {devices/lab_pin.sym} 1060 2150 0 1 {name=l144 lab=q}
N 1020 2100 1000 2100 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l145 lab=vbp_a}
N 1060 2100 1080 2100 {lab=vdd}
C {devices/lab_pin.sym} 1080 2100 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=MNS W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 2070 1460 2050 {lab=q}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l147 lab=q}
N 1460 2130 1460 2150 {lab=vss}
C {devices/lab_pin.sym} 1460 2150 0 1 {name=l148 lab=vss}
N 1420 2100 1400 2100 {lab=ib}
C {devices/lab_pin.sym} 1400 2100 0 0 {name=l149 lab=ib}
N 1460 2100 1480 2100 {lab=vss}
C {devices/lab_pin.sym} 1480 2100 0 1 {name=l150 lab=vss}
T {two MNIA fingers at twice the current:
ib rests at ia, so the stages add no offset} 1530 2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1200 0 0 {name=CI model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1840 1170 1840 1150 {lab=ib}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l151 lab=ib}
N 1840 1230 1840 1250 {lab=q}
C {devices/lab_pin.sym} 1840 1250 0 1 {name=l152 lab=q}
T {0.15 pF Miller, bottom plate on q: the
integral path meets the proportional one
near 140 kHz at tt, over eight times
under the crossover at every corner} 1900 1180 0 0 0.25 0.25 {}
T {--------------------------------------------
Trim
--------------------------------------------} 2200 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1200 0 0 {name=MTQ W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2260 1170 2260 1150 {lab=vdd}
C {devices/lab_pin.sym} 2260 1150 0 1 {name=l153 lab=vdd}
N 2260 1230 2260 1250 {lab=tq}
C {devices/lab_pin.sym} 2260 1250 0 1 {name=l154 lab=tq}
N 2220 1200 2200 1200 {lab=vbp_a}
C {devices/lab_pin.sym} 2200 1200 0 0 {name=l155 lab=vbp_a}
N 2260 1200 2280 1200 {lab=vdd}
C {devices/lab_pin.sym} 2280 1200 0 1 {name=l156 lab=vdd}
T {65 nA at tt} 2330 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1380 0 0 {name=MQA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2260 1350 2260 1330 {lab=tq}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l157 lab=tq}
N 2260 1410 2260 1430 {lab=ta}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l158 lab=ta}
N 2220 1380 2200 1380 {lab=q}
C {devices/lab_pin.sym} 2200 1380 0 0 {name=l159 lab=q}
N 2260 1380 2280 1380 {lab=tq}
C {devices/lab_pin.sym} 2280 1380 0 1 {name=l160 lab=tq}
T {weak inversion: full steering within
0.1 V of vcm} 2330 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1560 0 0 {name=MQB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2260 1530 2260 1510 {lab=tq}
C {devices/lab_pin.sym} 2260 1510 0 1 {name=l161 lab=tq}
N 2260 1590 2260 1610 {lab=tb}
C {devices/lab_pin.sym} 2260 1610 0 1 {name=l162 lab=tb}
N 2220 1560 2200 1560 {lab=vcm}
C {devices/lab_pin.sym} 2200 1560 0 0 {name=l163 lab=vcm}
N 2260 1560 2280 1560 {lab=tq}
C {devices/lab_pin.sym} 2280 1560 0 1 {name=l164 lab=tq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1740 0 0 {name=MNTA W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2260 1710 2260 1690 {lab=ta}
C {devices/lab_pin.sym} 2260 1690 0 1 {name=l165 lab=ta}
N 2260 1770 2260 1790 {lab=vss}
C {devices/lab_pin.sym} 2260 1790 0 1 {name=l166 lab=vss}
N 2220 1740 2200 1740 {lab=ta}
C {devices/lab_pin.sym} 2200 1740 0 0 {name=l167 lab=ta}
N 2260 1740 2280 1740 {lab=vss}
C {devices/lab_pin.sym} 2280 1740 0 1 {name=l168 lab=vss}
T {lvt diodes keep MQA and MQB
saturated at x_ff_lowv} 2330 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1920 0 0 {name=MNTB W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2260 1890 2260 1870 {lab=tb}
C {devices/lab_pin.sym} 2260 1870 0 1 {name=l169 lab=tb}
N 2260 1950 2260 1970 {lab=vss}
C {devices/lab_pin.sym} 2260 1970 0 1 {name=l170 lab=vss}
N 2220 1920 2200 1920 {lab=tb}
C {devices/lab_pin.sym} 2200 1920 0 0 {name=l171 lab=tb}
N 2260 1920 2280 1920 {lab=vss}
C {devices/lab_pin.sym} 2280 1920 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1740 0 0 {name=MNTM W=4 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2660 1710 2660 1690 {lab=vcmfb}
C {devices/lab_pin.sym} 2660 1690 0 1 {name=l173 lab=vcmfb}
N 2660 1770 2660 1790 {lab=vss}
C {devices/lab_pin.sym} 2660 1790 0 1 {name=l174 lab=vss}
N 2620 1740 2600 1740 {lab=ta}
C {devices/lab_pin.sym} 2600 1740 0 0 {name=l175 lab=ta}
N 2660 1740 2680 1740 {lab=vss}
C {devices/lab_pin.sym} 2680 1740 0 1 {name=l176 lab=vss}
T {four diode fingers: up to 4 I(MTQ)
out of vcmfb} 2730 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1920 0 0 {name=MNTD W=4 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2660 1890 2660 1870 {lab=da}
C {devices/lab_pin.sym} 2660 1870 0 1 {name=l177 lab=da}
N 2660 1950 2660 1970 {lab=vss}
C {devices/lab_pin.sym} 2660 1970 0 1 {name=l178 lab=vss}
N 2620 1920 2600 1920 {lab=tb}
C {devices/lab_pin.sym} 2600 1920 0 0 {name=l179 lab=tb}
N 2660 1920 2680 1920 {lab=vss}
C {devices/lab_pin.sym} 2680 1920 0 1 {name=l180 lab=vss}
T {takes up to 4 I(MTQ) from MNA, so MNM
sinks less: the trim is centred on zero} 2730 1900 0 0 0.25 0.25 {}
T {--------------------------------------------
Wire loads
--------------------------------------------} 3200 -400 0 0 0.4 0.4 {}
C {devices/capa.sym} 3240 -200 0 0 {name=CW0 m=1 value=2f}
N 3240 -230 3240 -250 {lab=vs}
C {devices/lab_pin.sym} 3240 -250 0 1 {name=l181 lab=vs}
N 3240 -170 3240 -150 {lab=vss}
C {devices/lab_pin.sym} 3240 -150 0 1 {name=l182 lab=vss}
T {wire load estimate} 3270 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 -60 0 0 {name=CW1 m=1 value=2f}
N 3240 -90 3240 -110 {lab=tp}
C {devices/lab_pin.sym} 3240 -110 0 1 {name=l183 lab=tp}
N 3240 -30 3240 -10 {lab=vss}
C {devices/lab_pin.sym} 3240 -10 0 1 {name=l184 lab=vss}
T {wire load estimate} 3270 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 80 0 0 {name=CW2 m=1 value=2f}
N 3240 50 3240 30 {lab=da}
C {devices/lab_pin.sym} 3240 30 0 1 {name=l185 lab=da}
N 3240 110 3240 130 {lab=vss}
C {devices/lab_pin.sym} 3240 130 0 1 {name=l186 lab=vss}
T {wire load estimate} 3270 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 220 0 0 {name=CW3 m=1 value=2f}
N 3240 190 3240 170 {lab=db}
C {devices/lab_pin.sym} 3240 170 0 1 {name=l187 lab=db}
N 3240 250 3240 270 {lab=vss}
C {devices/lab_pin.sym} 3240 270 0 1 {name=l188 lab=vss}
T {wire load estimate} 3270 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 360 0 0 {name=CW4 m=1 value=2f}
N 3240 330 3240 310 {lab=md}
C {devices/lab_pin.sym} 3240 310 0 1 {name=l189 lab=md}
N 3240 390 3240 410 {lab=vss}
C {devices/lab_pin.sym} 3240 410 0 1 {name=l190 lab=vss}
T {wire load estimate} 3270 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 500 0 0 {name=CW5 m=1 value=2f}
N 3240 470 3240 450 {lab=sd1}
C {devices/lab_pin.sym} 3240 450 0 1 {name=l191 lab=sd1}
N 3240 530 3240 550 {lab=vss}
C {devices/lab_pin.sym} 3240 550 0 1 {name=l192 lab=vss}
T {wire load estimate} 3270 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 640 0 0 {name=CW6 m=1 value=2f}
N 3240 610 3240 590 {lab=sd2}
C {devices/lab_pin.sym} 3240 590 0 1 {name=l193 lab=sd2}
N 3240 670 3240 690 {lab=vss}
C {devices/lab_pin.sym} 3240 690 0 1 {name=l194 lab=vss}
T {wire load estimate} 3270 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 -200 0 0 {name=CW7 m=1 value=2f}
N 3500 -230 3500 -250 {lab=sd3}
C {devices/lab_pin.sym} 3500 -250 0 1 {name=l195 lab=sd3}
N 3500 -170 3500 -150 {lab=vss}
C {devices/lab_pin.sym} 3500 -150 0 1 {name=l196 lab=vss}
T {wire load estimate} 3530 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 -60 0 0 {name=CW8 m=1 value=2f}
N 3500 -90 3500 -110 {lab=sd4}
C {devices/lab_pin.sym} 3500 -110 0 1 {name=l197 lab=sd4}
N 3500 -30 3500 -10 {lab=vss}
C {devices/lab_pin.sym} 3500 -10 0 1 {name=l198 lab=vss}
T {wire load estimate} 3530 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 80 0 0 {name=CW9 m=1 value=2f}
N 3500 50 3500 30 {lab=rp1}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l199 lab=rp1}
N 3500 110 3500 130 {lab=vss}
C {devices/lab_pin.sym} 3500 130 0 1 {name=l200 lab=vss}
T {wire load estimate} 3530 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 220 0 0 {name=CW10 m=1 value=2f}
N 3500 190 3500 170 {lab=rp2}
C {devices/lab_pin.sym} 3500 170 0 1 {name=l201 lab=rp2}
N 3500 250 3500 270 {lab=vss}
C {devices/lab_pin.sym} 3500 270 0 1 {name=l202 lab=vss}
T {wire load estimate} 3530 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 360 0 0 {name=CW11 m=1 value=2f}
N 3500 330 3500 310 {lab=rp3}
C {devices/lab_pin.sym} 3500 310 0 1 {name=l203 lab=rp3}
N 3500 390 3500 410 {lab=vss}
C {devices/lab_pin.sym} 3500 410 0 1 {name=l204 lab=vss}
T {wire load estimate} 3530 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 500 0 0 {name=CW12 m=1 value=2f}
N 3500 470 3500 450 {lab=rp4}
C {devices/lab_pin.sym} 3500 450 0 1 {name=l205 lab=rp4}
N 3500 530 3500 550 {lab=vss}
C {devices/lab_pin.sym} 3500 550 0 1 {name=l206 lab=vss}
T {wire load estimate} 3530 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 640 0 0 {name=CW13 m=1 value=2f}
N 3500 610 3500 590 {lab=rp5}
C {devices/lab_pin.sym} 3500 590 0 1 {name=l207 lab=rp5}
N 3500 670 3500 690 {lab=vss}
C {devices/lab_pin.sym} 3500 690 0 1 {name=l208 lab=vss}
T {wire load estimate} 3530 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 -200 0 0 {name=CW14 m=1 value=2f}
N 3760 -230 3760 -250 {lab=rp6}
C {devices/lab_pin.sym} 3760 -250 0 1 {name=l209 lab=rp6}
N 3760 -170 3760 -150 {lab=vss}
C {devices/lab_pin.sym} 3760 -150 0 1 {name=l210 lab=vss}
T {wire load estimate} 3790 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 -60 0 0 {name=CW15 m=1 value=2f}
N 3760 -90 3760 -110 {lab=rp7}
C {devices/lab_pin.sym} 3760 -110 0 1 {name=l211 lab=rp7}
N 3760 -30 3760 -10 {lab=vss}
C {devices/lab_pin.sym} 3760 -10 0 1 {name=l212 lab=vss}
T {wire load estimate} 3790 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 80 0 0 {name=CW16 m=1 value=2f}
N 3760 50 3760 30 {lab=rp8}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l213 lab=rp8}
N 3760 110 3760 130 {lab=vss}
C {devices/lab_pin.sym} 3760 130 0 1 {name=l214 lab=vss}
T {wire load estimate} 3790 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 220 0 0 {name=CW17 m=1 value=2f}
N 3760 190 3760 170 {lab=rp9}
C {devices/lab_pin.sym} 3760 170 0 1 {name=l215 lab=rp9}
N 3760 250 3760 270 {lab=vss}
C {devices/lab_pin.sym} 3760 270 0 1 {name=l216 lab=vss}
T {wire load estimate} 3790 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 360 0 0 {name=CW18 m=1 value=2f}
N 3760 330 3760 310 {lab=rn1}
C {devices/lab_pin.sym} 3760 310 0 1 {name=l217 lab=rn1}
N 3760 390 3760 410 {lab=vss}
C {devices/lab_pin.sym} 3760 410 0 1 {name=l218 lab=vss}
T {wire load estimate} 3790 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 500 0 0 {name=CW19 m=1 value=2f}
N 3760 470 3760 450 {lab=rn2}
C {devices/lab_pin.sym} 3760 450 0 1 {name=l219 lab=rn2}
N 3760 530 3760 550 {lab=vss}
C {devices/lab_pin.sym} 3760 550 0 1 {name=l220 lab=vss}
T {wire load estimate} 3790 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 640 0 0 {name=CW20 m=1 value=2f}
N 3760 610 3760 590 {lab=rn3}
C {devices/lab_pin.sym} 3760 590 0 1 {name=l221 lab=rn3}
N 3760 670 3760 690 {lab=vss}
C {devices/lab_pin.sym} 3760 690 0 1 {name=l222 lab=vss}
T {wire load estimate} 3790 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 -200 0 0 {name=CW21 m=1 value=2f}
N 4020 -230 4020 -250 {lab=rn4}
C {devices/lab_pin.sym} 4020 -250 0 1 {name=l223 lab=rn4}
N 4020 -170 4020 -150 {lab=vss}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l224 lab=vss}
T {wire load estimate} 4050 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 -60 0 0 {name=CW22 m=1 value=2f}
N 4020 -90 4020 -110 {lab=rn5}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l225 lab=rn5}
N 4020 -30 4020 -10 {lab=vss}
C {devices/lab_pin.sym} 4020 -10 0 1 {name=l226 lab=vss}
T {wire load estimate} 4050 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 80 0 0 {name=CW23 m=1 value=2f}
N 4020 50 4020 30 {lab=rn6}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l227 lab=rn6}
N 4020 110 4020 130 {lab=vss}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l228 lab=vss}
T {wire load estimate} 4050 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 220 0 0 {name=CW24 m=1 value=2f}
N 4020 190 4020 170 {lab=rn7}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l229 lab=rn7}
N 4020 250 4020 270 {lab=vss}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l230 lab=vss}
T {wire load estimate} 4050 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 360 0 0 {name=CW25 m=1 value=2f}
N 4020 330 4020 310 {lab=rn8}
C {devices/lab_pin.sym} 4020 310 0 1 {name=l231 lab=rn8}
N 4020 390 4020 410 {lab=vss}
C {devices/lab_pin.sym} 4020 410 0 1 {name=l232 lab=vss}
T {wire load estimate} 4050 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 500 0 0 {name=CW26 m=1 value=2f}
N 4020 470 4020 450 {lab=rn9}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l233 lab=rn9}
N 4020 530 4020 550 {lab=vss}
C {devices/lab_pin.sym} 4020 550 0 1 {name=l234 lab=vss}
T {wire load estimate} 4050 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 640 0 0 {name=CW27 m=1 value=2f}
N 4020 610 4020 590 {lab=tis}
C {devices/lab_pin.sym} 4020 590 0 1 {name=l235 lab=tis}
N 4020 670 4020 690 {lab=vss}
C {devices/lab_pin.sym} 4020 690 0 1 {name=l236 lab=vss}
T {wire load estimate} 4050 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 -200 0 0 {name=CW28 m=1 value=2f}
N 4280 -230 4280 -250 {lab=ti}
C {devices/lab_pin.sym} 4280 -250 0 1 {name=l237 lab=ti}
N 4280 -170 4280 -150 {lab=vss}
C {devices/lab_pin.sym} 4280 -150 0 1 {name=l238 lab=vss}
T {wire load estimate} 4310 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 -60 0 0 {name=CW29 m=1 value=2f}
N 4280 -90 4280 -110 {lab=ia}
C {devices/lab_pin.sym} 4280 -110 0 1 {name=l239 lab=ia}
N 4280 -30 4280 -10 {lab=vss}
C {devices/lab_pin.sym} 4280 -10 0 1 {name=l240 lab=vss}
T {wire load estimate} 4310 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 80 0 0 {name=CW30 m=1 value=2f}
N 4280 50 4280 30 {lab=ib}
C {devices/lab_pin.sym} 4280 30 0 1 {name=l241 lab=ib}
N 4280 110 4280 130 {lab=vss}
C {devices/lab_pin.sym} 4280 130 0 1 {name=l242 lab=vss}
T {wire load estimate} 4310 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 220 0 0 {name=CW31 m=1 value=2f}
N 4280 190 4280 170 {lab=pss}
C {devices/lab_pin.sym} 4280 170 0 1 {name=l243 lab=pss}
N 4280 250 4280 270 {lab=vss}
C {devices/lab_pin.sym} 4280 270 0 1 {name=l244 lab=vss}
T {wire load estimate} 4310 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 360 0 0 {name=CW32 m=1 value=2f}
N 4280 330 4280 310 {lab=q}
C {devices/lab_pin.sym} 4280 310 0 1 {name=l245 lab=q}
N 4280 390 4280 410 {lab=vss}
C {devices/lab_pin.sym} 4280 410 0 1 {name=l246 lab=vss}
T {wire load estimate} 4310 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 500 0 0 {name=CW33 m=1 value=2f}
N 4280 470 4280 450 {lab=tq}
C {devices/lab_pin.sym} 4280 450 0 1 {name=l247 lab=tq}
N 4280 530 4280 550 {lab=vss}
C {devices/lab_pin.sym} 4280 550 0 1 {name=l248 lab=vss}
T {wire load estimate} 4310 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4280 640 0 0 {name=CW34 m=1 value=2f}
N 4280 610 4280 590 {lab=ta}
C {devices/lab_pin.sym} 4280 590 0 1 {name=l249 lab=ta}
N 4280 670 4280 690 {lab=vss}
C {devices/lab_pin.sym} 4280 690 0 1 {name=l250 lab=vss}
T {wire load estimate} 4310 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 4540 -200 0 0 {name=CW35 m=1 value=2f}
N 4540 -230 4540 -250 {lab=tb}
C {devices/lab_pin.sym} 4540 -250 0 1 {name=l251 lab=tb}
N 4540 -170 4540 -150 {lab=vss}
C {devices/lab_pin.sym} 4540 -150 0 1 {name=l252 lab=vss}
T {wire load estimate} 4570 -210 0 0 0.2 0.2 {}
