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
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=MNA W=2.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 310 1060 290 {lab=da}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l77 lab=da}
N 1060 370 1060 390 {lab=vss}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l78 lab=vss}
N 1020 340 1000 340 {lab=da}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l79 lab=da}
N 1060 340 1080 340 {lab=vss}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l80 lab=vss}
T {short diode: da sits 0.25 V under tp at
x_ff_lowv, so MA and MB stay saturated} 1130 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNB W=2.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 490 1060 470 {lab=db}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l81 lab=db}
N 1060 550 1060 570 {lab=vss}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l82 lab=vss}
N 1020 520 1000 520 {lab=db}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l83 lab=db}
N 1060 520 1080 520 {lab=vss}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l84 lab=vss}
T {same drain voltage as MA} 1130 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MNM W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 670 1060 650 {lab=vcmfb}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l85 lab=vcmfb}
N 1060 730 1060 750 {lab=vss}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l86 lab=vss}
N 1020 700 1000 700 {lab=da}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l87 lab=da}
N 1060 700 1080 700 {lab=vss}
C {devices/lab_pin.sym} 1080 700 0 1 {name=l88 lab=vss}
T {2.0 against 2.1 um: MD takes 5% more at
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
takes 12 uA with the node at vcm. The span of MD, 2 to 4 uA, is the whole
authority of the loop. The cell holds no integrator, so nothing in it can
wind up while a node is held at a rail.} 1600 560 0 0 0.25 0.25 {}
T {--------------------------------------------
Wire loads
--------------------------------------------} 2800 -400 0 0 0.4 0.4 {}
C {devices/capa.sym} 2840 -200 0 0 {name=CW0 m=1 value=2f}
N 2840 -230 2840 -250 {lab=vs}
C {devices/lab_pin.sym} 2840 -250 0 1 {name=l115 lab=vs}
N 2840 -170 2840 -150 {lab=vss}
C {devices/lab_pin.sym} 2840 -150 0 1 {name=l116 lab=vss}
T {wire load estimate} 2870 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 -60 0 0 {name=CW1 m=1 value=2f}
N 2840 -90 2840 -110 {lab=tp}
C {devices/lab_pin.sym} 2840 -110 0 1 {name=l117 lab=tp}
N 2840 -30 2840 -10 {lab=vss}
C {devices/lab_pin.sym} 2840 -10 0 1 {name=l118 lab=vss}
T {wire load estimate} 2870 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 80 0 0 {name=CW2 m=1 value=2f}
N 2840 50 2840 30 {lab=da}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l119 lab=da}
N 2840 110 2840 130 {lab=vss}
C {devices/lab_pin.sym} 2840 130 0 1 {name=l120 lab=vss}
T {wire load estimate} 2870 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 220 0 0 {name=CW3 m=1 value=2f}
N 2840 190 2840 170 {lab=db}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l121 lab=db}
N 2840 250 2840 270 {lab=vss}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l122 lab=vss}
T {wire load estimate} 2870 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 360 0 0 {name=CW4 m=1 value=2f}
N 2840 330 2840 310 {lab=md}
C {devices/lab_pin.sym} 2840 310 0 1 {name=l123 lab=md}
N 2840 390 2840 410 {lab=vss}
C {devices/lab_pin.sym} 2840 410 0 1 {name=l124 lab=vss}
T {wire load estimate} 2870 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 500 0 0 {name=CW5 m=1 value=2f}
N 2840 470 2840 450 {lab=sd1}
C {devices/lab_pin.sym} 2840 450 0 1 {name=l125 lab=sd1}
N 2840 530 2840 550 {lab=vss}
C {devices/lab_pin.sym} 2840 550 0 1 {name=l126 lab=vss}
T {wire load estimate} 2870 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 640 0 0 {name=CW6 m=1 value=2f}
N 2840 610 2840 590 {lab=sd2}
C {devices/lab_pin.sym} 2840 590 0 1 {name=l127 lab=sd2}
N 2840 670 2840 690 {lab=vss}
C {devices/lab_pin.sym} 2840 690 0 1 {name=l128 lab=vss}
T {wire load estimate} 2870 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 -200 0 0 {name=CW7 m=1 value=2f}
N 3100 -230 3100 -250 {lab=sd3}
C {devices/lab_pin.sym} 3100 -250 0 1 {name=l129 lab=sd3}
N 3100 -170 3100 -150 {lab=vss}
C {devices/lab_pin.sym} 3100 -150 0 1 {name=l130 lab=vss}
T {wire load estimate} 3130 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 -60 0 0 {name=CW8 m=1 value=2f}
N 3100 -90 3100 -110 {lab=sd4}
C {devices/lab_pin.sym} 3100 -110 0 1 {name=l131 lab=sd4}
N 3100 -30 3100 -10 {lab=vss}
C {devices/lab_pin.sym} 3100 -10 0 1 {name=l132 lab=vss}
T {wire load estimate} 3130 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 80 0 0 {name=CW9 m=1 value=2f}
N 3100 50 3100 30 {lab=rp1}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l133 lab=rp1}
N 3100 110 3100 130 {lab=vss}
C {devices/lab_pin.sym} 3100 130 0 1 {name=l134 lab=vss}
T {wire load estimate} 3130 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 220 0 0 {name=CW10 m=1 value=2f}
N 3100 190 3100 170 {lab=rp2}
C {devices/lab_pin.sym} 3100 170 0 1 {name=l135 lab=rp2}
N 3100 250 3100 270 {lab=vss}
C {devices/lab_pin.sym} 3100 270 0 1 {name=l136 lab=vss}
T {wire load estimate} 3130 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 360 0 0 {name=CW11 m=1 value=2f}
N 3100 330 3100 310 {lab=rp3}
C {devices/lab_pin.sym} 3100 310 0 1 {name=l137 lab=rp3}
N 3100 390 3100 410 {lab=vss}
C {devices/lab_pin.sym} 3100 410 0 1 {name=l138 lab=vss}
T {wire load estimate} 3130 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 500 0 0 {name=CW12 m=1 value=2f}
N 3100 470 3100 450 {lab=rp4}
C {devices/lab_pin.sym} 3100 450 0 1 {name=l139 lab=rp4}
N 3100 530 3100 550 {lab=vss}
C {devices/lab_pin.sym} 3100 550 0 1 {name=l140 lab=vss}
T {wire load estimate} 3130 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 640 0 0 {name=CW13 m=1 value=2f}
N 3100 610 3100 590 {lab=rp5}
C {devices/lab_pin.sym} 3100 590 0 1 {name=l141 lab=rp5}
N 3100 670 3100 690 {lab=vss}
C {devices/lab_pin.sym} 3100 690 0 1 {name=l142 lab=vss}
T {wire load estimate} 3130 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 -200 0 0 {name=CW14 m=1 value=2f}
N 3360 -230 3360 -250 {lab=rp6}
C {devices/lab_pin.sym} 3360 -250 0 1 {name=l143 lab=rp6}
N 3360 -170 3360 -150 {lab=vss}
C {devices/lab_pin.sym} 3360 -150 0 1 {name=l144 lab=vss}
T {wire load estimate} 3390 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 -60 0 0 {name=CW15 m=1 value=2f}
N 3360 -90 3360 -110 {lab=rp7}
C {devices/lab_pin.sym} 3360 -110 0 1 {name=l145 lab=rp7}
N 3360 -30 3360 -10 {lab=vss}
C {devices/lab_pin.sym} 3360 -10 0 1 {name=l146 lab=vss}
T {wire load estimate} 3390 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 80 0 0 {name=CW16 m=1 value=2f}
N 3360 50 3360 30 {lab=rp8}
C {devices/lab_pin.sym} 3360 30 0 1 {name=l147 lab=rp8}
N 3360 110 3360 130 {lab=vss}
C {devices/lab_pin.sym} 3360 130 0 1 {name=l148 lab=vss}
T {wire load estimate} 3390 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 220 0 0 {name=CW17 m=1 value=2f}
N 3360 190 3360 170 {lab=rp9}
C {devices/lab_pin.sym} 3360 170 0 1 {name=l149 lab=rp9}
N 3360 250 3360 270 {lab=vss}
C {devices/lab_pin.sym} 3360 270 0 1 {name=l150 lab=vss}
T {wire load estimate} 3390 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 360 0 0 {name=CW18 m=1 value=2f}
N 3360 330 3360 310 {lab=rn1}
C {devices/lab_pin.sym} 3360 310 0 1 {name=l151 lab=rn1}
N 3360 390 3360 410 {lab=vss}
C {devices/lab_pin.sym} 3360 410 0 1 {name=l152 lab=vss}
T {wire load estimate} 3390 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 500 0 0 {name=CW19 m=1 value=2f}
N 3360 470 3360 450 {lab=rn2}
C {devices/lab_pin.sym} 3360 450 0 1 {name=l153 lab=rn2}
N 3360 530 3360 550 {lab=vss}
C {devices/lab_pin.sym} 3360 550 0 1 {name=l154 lab=vss}
T {wire load estimate} 3390 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3360 640 0 0 {name=CW20 m=1 value=2f}
N 3360 610 3360 590 {lab=rn3}
C {devices/lab_pin.sym} 3360 590 0 1 {name=l155 lab=rn3}
N 3360 670 3360 690 {lab=vss}
C {devices/lab_pin.sym} 3360 690 0 1 {name=l156 lab=vss}
T {wire load estimate} 3390 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 -200 0 0 {name=CW21 m=1 value=2f}
N 3620 -230 3620 -250 {lab=rn4}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l157 lab=rn4}
N 3620 -170 3620 -150 {lab=vss}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l158 lab=vss}
T {wire load estimate} 3650 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 -60 0 0 {name=CW22 m=1 value=2f}
N 3620 -90 3620 -110 {lab=rn5}
C {devices/lab_pin.sym} 3620 -110 0 1 {name=l159 lab=rn5}
N 3620 -30 3620 -10 {lab=vss}
C {devices/lab_pin.sym} 3620 -10 0 1 {name=l160 lab=vss}
T {wire load estimate} 3650 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 80 0 0 {name=CW23 m=1 value=2f}
N 3620 50 3620 30 {lab=rn6}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l161 lab=rn6}
N 3620 110 3620 130 {lab=vss}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l162 lab=vss}
T {wire load estimate} 3650 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 220 0 0 {name=CW24 m=1 value=2f}
N 3620 190 3620 170 {lab=rn7}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l163 lab=rn7}
N 3620 250 3620 270 {lab=vss}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l164 lab=vss}
T {wire load estimate} 3650 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 360 0 0 {name=CW25 m=1 value=2f}
N 3620 330 3620 310 {lab=rn8}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l165 lab=rn8}
N 3620 390 3620 410 {lab=vss}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l166 lab=vss}
T {wire load estimate} 3650 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3620 500 0 0 {name=CW26 m=1 value=2f}
N 3620 470 3620 450 {lab=rn9}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l167 lab=rn9}
N 3620 530 3620 550 {lab=vss}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l168 lab=vss}
T {wire load estimate} 3650 490 0 0 0.2 0.2 {}
