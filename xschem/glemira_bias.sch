v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {glemira_bias: typed out by scripts/typeset_schematic.py from xschem/glemira_bias.cell} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=range_b}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=vbp_a}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=vbp_b}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=vbn_a}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=vbn_b}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vpc}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=vnc_a}
C {devices/iopin.sym} -200 440 0 0 {name=p11 lab=vnc_b}
C {devices/iopin.sym} -200 480 0 0 {name=p12 lab=rb}
C {devices/iopin.sym} -200 520 0 0 {name=p13 lab=rbn}
T {Reference input} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=20 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_0 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_1 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 lab=vss}
T {iref diode, 10 uA, L 2 for low CLM} 60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1_0 lab=vbp_a}
C {devices/lab_pin.sym} -20 140 0 0 {name=l1_1 lab=iref}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1_2 lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l1_3 lab=vss}
T {8 uA into the PMOS reference} 60 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN2 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l2_0 lab=vpc}
C {devices/lab_pin.sym} -20 280 0 0 {name=l2_1 lab=iref}
C {devices/lab_pin.sym} 20 310 0 0 {name=l2_2 lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=l2_3 lab=vss}
T {8 uA into the cascode reference} 60 270 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 420 0 0 {name=CW0 m=1 value=5f}
C {devices/lab_pin.sym} 0 390 0 0 {name=l3_0 lab=iref}
C {devices/lab_pin.sym} 0 450 0 0 {name=l3_1 lab=vss}
T {wire load estimate} 60 410 0 0 0.25 0.25 {}
T {PMOS lines} 480 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPR W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4_0 lab=pr_d}
C {devices/lab_pin.sym} 500 0 0 0 {name=l4_1 lab=vbp_a}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l4_2 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4_3 lab=vdd}
T {eight source fingers, V_SD = RPC drop} 580 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=MPRC W=8 L=0.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5_0 lab=vbp_a}
C {devices/lab_pin.sym} 500 140 0 0 {name=l5_1 lab=vpc}
C {devices/lab_pin.sym} 540 110 0 0 {name=l5_2 lab=pr_d}
C {devices/lab_pin.sym} 540 140 0 0 {name=l5_3 lab=vdd}
T {M6 finger at 1 uA/um, holds MPR at the M7 drain voltage} 580 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 280 0 0 {name=RPC W=1 L=112 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 250 0 0 {name=l6_0 lab=vdd}
C {devices/lab_pin.sym} 520 310 0 0 {name=l6_1 lab=pc_top}
C {devices/lab_pin.sym} 500 280 0 0 {name=l6_2 lab=vss}
T {37.5 kOhm, 0.30 V for the M7 drain at 8 uA} 580 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=MPC W=8 L=0.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l7_0 lab=vpc}
C {devices/lab_pin.sym} 500 420 0 0 {name=l7_1 lab=vpc}
C {devices/lab_pin.sym} 540 390 0 0 {name=l7_2 lab=pc_top}
C {devices/lab_pin.sym} 540 420 0 0 {name=l7_3 lab=vdd}
T {M6 replica diode, 1 uA/um} 580 410 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 560 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 520 530 0 0 {name=l8_0 lab=pr_d}
C {devices/lab_pin.sym} 520 590 0 0 {name=l8_1 lab=vss}
T {wire load estimate} 580 550 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 700 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 520 670 0 0 {name=l9_0 lab=pc_top}
C {devices/lab_pin.sym} 520 730 0 0 {name=l9_1 lab=vss}
T {wire load estimate} 580 690 0 0 0.25 0.25 {}
T {NMOS lines} 1000 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPN W=24 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l10_0 lab=pn_d}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10_1 lab=vbp_a}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l10_2 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10_3 lab=vdd}
T {twelve source fingers, 12 uA} 1100 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=MPNC W=12 L=0.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l11_0 lab=vnc_a}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l11_1 lab=vpc}
C {devices/lab_pin.sym} 1060 110 0 0 {name=l11_2 lab=pn_d}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l11_3 lab=vdd}
T {cascode, M6 finger at 1 uA/um} 1100 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MNC W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l12_0 lab=vnc_a}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l12_1 lab=vnc_a}
C {devices/lab_pin.sym} 1060 310 0 0 {name=l12_2 lab=nsum}
C {devices/lab_pin.sym} 1060 280 0 0 {name=l12_3 lab=vss}
T {M5 replica diode, M5 size and current} 1100 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 420 0 0 {name=RSUM W=1 L=71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 390 0 0 {name=l13_0 lab=nsum}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l13_1 lab=vss}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l13_2 lab=vss}
T {24 kOhm, V_SUM 0.28 V at 12 uA, tracks the M4 resistors} 1100 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 560 0 0 {name=MPB W=24 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l14_0 lab=pb_d}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l14_1 lab=vbp_a}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l14_2 lab=vdd}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l14_3 lab=vdd}
T {twelve source fingers, 12 uA} 1100 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MPBC W=12 L=0.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l15_0 lab=vbn_a}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l15_1 lab=vpc}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l15_2 lab=pb_d}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l15_3 lab=vdd}
T {cascode, as MPNC} 1100 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MNB5 W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l16_0 lab=vbn_a}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l16_1 lab=vnc_a}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l16_2 lab=xsum}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l16_3 lab=vss}
T {M5 replica, holds MNB drain at V_SUM} 1100 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNB W=24 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l17_0 lab=xsum}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l17_1 lab=vbn_a}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l17_2 lab=vss}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l17_3 lab=vss}
T {twelve sink fingers at V_DS = V_SUM} 1100 970 0 0 0.25 0.25 {}
C {devices/capa.sym} 1040 1120 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l18_0 lab=pn_d}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l18_1 lab=vss}
T {wire load estimate} 1100 1110 0 0 0.25 0.25 {}
C {devices/capa.sym} 1040 1260 0 0 {name=CW4 m=1 value=2f}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l19_0 lab=nsum}
C {devices/lab_pin.sym} 1040 1290 0 0 {name=l19_1 lab=vss}
T {wire load estimate} 1100 1250 0 0 0.25 0.25 {}
C {devices/capa.sym} 1040 1400 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l20_0 lab=pb_d}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l20_1 lab=vss}
T {wire load estimate} 1100 1390 0 0 0.25 0.25 {}
C {devices/capa.sym} 1040 1540 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 1040 1510 0 0 {name=l21_0 lab=xsum}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l21_1 lab=vss}
T {wire load estimate} 1100 1530 0 0 0.25 0.25 {}
T {Common-mode reference} 1520 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RT1 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l22_0 lab=vdd}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l22_1 lab=vt1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22_2 lab=vss}
T {five top units of 64 kOhm} 1620 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1560 140 0 0 {name=RT2 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 110 0 0 {name=l23_0 lab=vt1}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l23_1 lab=vt2}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l23_2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 280 0 0 {name=RT3 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l24_0 lab=vt2}
C {devices/lab_pin.sym} 1560 310 0 0 {name=l24_1 lab=vt3}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l24_2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 420 0 0 {name=RT4 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l25_0 lab=vt3}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l25_1 lab=vt4}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l25_2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 560 0 0 {name=RT5 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l26_0 lab=vt4}
C {devices/lab_pin.sym} 1560 590 0 0 {name=l26_1 lab=vcm}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l26_2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 700 0 0 {name=RB1 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l27_0 lab=vcm}
C {devices/lab_pin.sym} 1560 730 0 0 {name=l27_1 lab=vb1}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l27_2 lab=vss}
T {two bottom units, V_CM = 2/7 vdd} 1620 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1560 840 0 0 {name=RB2 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l28_0 lab=vb1}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l28_1 lab=vss}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l28_2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 980 0 0 {name=CVCM W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 950 0 0 {name=l29_0 lab=vcm}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l29_1 lab=vss}
T {1.8 pF bypass} 1620 970 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 1120 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 1560 1090 0 0 {name=l30_0 lab=vt1}
C {devices/lab_pin.sym} 1560 1150 0 0 {name=l30_1 lab=vss}
T {wire load estimate} 1620 1110 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 1260 0 0 {name=CW8 m=1 value=5f}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l31_0 lab=vt2}
C {devices/lab_pin.sym} 1560 1290 0 0 {name=l31_1 lab=vss}
T {wire load estimate} 1620 1250 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 1400 0 0 {name=CW9 m=1 value=5f}
C {devices/lab_pin.sym} 1560 1370 0 0 {name=l32_0 lab=vt3}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l32_1 lab=vss}
T {wire load estimate} 1620 1390 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 1540 0 0 {name=CW10 m=1 value=5f}
C {devices/lab_pin.sym} 1560 1510 0 0 {name=l33_0 lab=vt4}
C {devices/lab_pin.sym} 1560 1570 0 0 {name=l33_1 lab=vss}
T {wire load estimate} 1620 1530 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 1680 0 0 {name=CW11 m=1 value=5f}
C {devices/lab_pin.sym} 1560 1650 0 0 {name=l34_0 lab=vb1}
C {devices/lab_pin.sym} 1560 1710 0 0 {name=l34_1 lab=vss}
T {wire load estimate} 1620 1670 0 0 0.25 0.25 {}
T {Range select} 2040 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l35_0 lab=rbn}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l35_1 lab=range_b}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l35_2 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l35_3 lab=vss}
T {input inverter} 2140 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 140 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l36_0 lab=rbn}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l36_1 lab=range_b}
C {devices/lab_pin.sym} 2100 110 0 0 {name=l36_2 lab=vdd}
C {devices/lab_pin.sym} 2100 140 0 0 {name=l36_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 280 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l37_0 lab=rb}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l37_1 lab=rbn}
C {devices/lab_pin.sym} 2100 310 0 0 {name=l37_2 lab=vss}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l37_3 lab=vss}
T {drives every range switch} 2140 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 420 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 450 0 0 {name=l38_0 lab=rb}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l38_1 lab=rbn}
C {devices/lab_pin.sym} 2100 390 0 0 {name=l38_2 lab=vdd}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l38_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 0 {name=MSPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l39_0 lab=vbp_a}
C {devices/lab_pin.sym} 2060 560 0 0 {name=l39_1 lab=rb}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l39_2 lab=vbp_b}
C {devices/lab_pin.sym} 2100 560 0 0 {name=l39_3 lab=vss}
T {vbp_b gate, on in range B} 2140 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 700 0 0 {name=MSPP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 730 0 0 {name=l40_0 lab=vbp_a}
C {devices/lab_pin.sym} 2060 700 0 0 {name=l40_1 lab=rbn}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l40_2 lab=vbp_b}
C {devices/lab_pin.sym} 2100 700 0 0 {name=l40_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=MUPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l41_0 lab=vbp_b}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l41_1 lab=rb}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l41_2 lab=vdd}
C {devices/lab_pin.sym} 2100 840 0 0 {name=l41_3 lab=vdd}
T {holds slice B off in range A} 2140 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 980 0 0 {name=MSNN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l42_0 lab=vbn_a}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l42_1 lab=rb}
C {devices/lab_pin.sym} 2100 1010 0 0 {name=l42_2 lab=vbn_b}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l42_3 lab=vss}
T {vbn_b gate, on in range B} 2140 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1120 0 0 {name=MSNP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1150 0 0 {name=l43_0 lab=vbn_a}
C {devices/lab_pin.sym} 2060 1120 0 0 {name=l43_1 lab=rbn}
C {devices/lab_pin.sym} 2100 1090 0 0 {name=l43_2 lab=vbn_b}
C {devices/lab_pin.sym} 2100 1120 0 0 {name=l43_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1260 0 0 {name=MDNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l44_0 lab=vbn_b}
C {devices/lab_pin.sym} 2060 1260 0 0 {name=l44_1 lab=rbn}
C {devices/lab_pin.sym} 2100 1290 0 0 {name=l44_2 lab=vss}
C {devices/lab_pin.sym} 2100 1260 0 0 {name=l44_3 lab=vss}
T {holds slice B off in range A} 2140 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=MSCN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l45_0 lab=vnc_a}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l45_1 lab=rb}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l45_2 lab=vnc_b}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l45_3 lab=vss}
T {vnc_b gate, on in range B} 2140 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1540 0 0 {name=MSCP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l46_0 lab=vnc_a}
C {devices/lab_pin.sym} 2060 1540 0 0 {name=l46_1 lab=rbn}
C {devices/lab_pin.sym} 2100 1510 0 0 {name=l46_2 lab=vnc_b}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=l46_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1680 0 0 {name=MDCB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1650 0 0 {name=l47_0 lab=vnc_b}
C {devices/lab_pin.sym} 2060 1680 0 0 {name=l47_1 lab=rbn}
C {devices/lab_pin.sym} 2100 1710 0 0 {name=l47_2 lab=vss}
C {devices/lab_pin.sym} 2100 1680 0 0 {name=l47_3 lab=vss}
T {holds slice B off in range A} 2140 1670 0 0 0.25 0.25 {}
