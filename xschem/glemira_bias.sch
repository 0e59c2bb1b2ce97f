v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
glemira_bias.sch: bias distribution, range select and V_CM
------------------------------------------------------------} -700 -900 0 0 0.5 0.5 {}
T {typed out by scripts/schematics/glemira_bias.py} -700 -780 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -700 -660 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -700 -620 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -700 -580 0 0 {name=p3 lab=range_b}
C {devices/iopin.sym} -700 -540 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -700 -500 0 0 {name=p5 lab=vbp_a}
C {devices/iopin.sym} -700 -460 0 0 {name=p6 lab=vbp_b}
C {devices/iopin.sym} -700 -420 0 0 {name=p7 lab=vbm_a}
C {devices/iopin.sym} -700 -380 0 0 {name=p8 lab=vbm_b}
C {devices/iopin.sym} -700 -340 0 0 {name=p9 lab=vbn_a}
C {devices/iopin.sym} -700 -300 0 0 {name=p10 lab=vbn_b}
C {devices/iopin.sym} -700 -260 0 0 {name=p11 lab=vpc}
C {devices/iopin.sym} -700 -220 0 0 {name=p12 lab=vnc_a}
C {devices/iopin.sym} -700 -180 0 0 {name=p13 lab=vnc_b}
C {devices/iopin.sym} -700 -140 0 0 {name=p14 lab=rb}
C {devices/iopin.sym} -700 -100 0 0 {name=p15 lab=rbn}
T {Every device on a shared line copies the finger of the devices that it biases.} -700 -820 0 0 0.3 0.3 {}
T {--------------------------------------------
Reference input
--------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 W=20 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=iref}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l1 lab=iref}
N 20 -170 20 -150 {lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 lab=vss}
N -20 -200 -40 -200 {lab=iref}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 lab=iref}
N 20 -200 40 -200 {lab=vss}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l4 lab=vss}
T {iref diode, 10 uA, L 2 for low CLM} 90 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -10 20 -30 {lab=vbp_a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=vbp_a}
N 20 50 20 70 {lab=vss}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=vss}
N -20 20 -40 20 {lab=iref}
C {devices/lab_pin.sym} -40 20 0 0 {name=l7 lab=iref}
N 20 20 40 20 {lab=vss}
C {devices/lab_pin.sym} 40 20 0 1 {name=l8 lab=vss}
T {8 uA into the PMOS reference} 90 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 210 20 190 {lab=vpc}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=vpc}
N 20 270 20 290 {lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=vss}
N -20 240 -40 240 {lab=iref}
C {devices/lab_pin.sym} -40 240 0 0 {name=l11 lab=iref}
N 20 240 40 240 {lab=vss}
C {devices/lab_pin.sym} 40 240 0 1 {name=l12 lab=vss}
T {8 uA into the cascode reference} 90 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN3 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 430 20 410 {lab=vbm_a}
C {devices/lab_pin.sym} 20 410 0 1 {name=l13 lab=vbm_a}
N 20 490 20 510 {lab=vss}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=vss}
N -20 460 -40 460 {lab=iref}
C {devices/lab_pin.sym} -40 460 0 0 {name=l15 lab=iref}
N 20 460 40 460 {lab=vss}
C {devices/lab_pin.sym} 40 460 0 1 {name=l16 lab=vss}
T {8 uA into the M7 reference} 90 440 0 0 0.25 0.25 {}
T {--------------------------------------------
PMOS lines
--------------------------------------------} 600 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPR W=32 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -230 620 -250 {lab=vdd}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l17 lab=vdd}
N 620 -170 620 -150 {lab=pr_d}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 lab=pr_d}
N 580 -200 560 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l19 lab=vbp_a}
N 620 -200 640 -200 {lab=vdd}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l20 lab=vdd}
T {four 8 x 4 um fingers at 2 uA, as the transconductor tails} 690 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 20 0 0 {name=MPRC W=8 L=0.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -10 620 -30 {lab=pr_d}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=pr_d}
N 620 50 620 70 {lab=vbp_a}
C {devices/lab_pin.sym} 620 70 0 1 {name=l22 lab=vbp_a}
N 580 20 560 20 {lab=vpc}
C {devices/lab_pin.sym} 560 20 0 0 {name=l23 lab=vpc}
N 620 20 640 20 {lab=vdd}
C {devices/lab_pin.sym} 640 20 0 1 {name=l24 lab=vdd}
T {M6 finger at 1 uA/um: holds MPR
at the M7 drain voltage} 690 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 620 240 0 0 {name=RPC W=1 L=211 model=res_high_po spiceprefix=X mult=1}
N 620 210 620 190 {lab=vdd}
C {devices/lab_pin.sym} 620 190 0 1 {name=l25 lab=vdd}
N 620 270 620 290 {lab=pc_top}
C {devices/lab_pin.sym} 620 290 0 1 {name=l26 lab=pc_top}
N 600 240 580 240 {lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l27 lab=vss}
T {68.8 kOhm: 0.55 V at 8 uA, so M7
keeps 0.30 V under its 0.25 V R7} 680 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 460 0 0 {name=MPC W=8 L=0.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 430 620 410 {lab=pc_top}
C {devices/lab_pin.sym} 620 410 0 1 {name=l28 lab=pc_top}
N 620 490 620 510 {lab=vpc}
C {devices/lab_pin.sym} 620 510 0 1 {name=l29 lab=vpc}
N 580 460 560 460 {lab=vpc}
C {devices/lab_pin.sym} 560 460 0 0 {name=l30 lab=vpc}
N 620 460 640 460 {lab=vdd}
C {devices/lab_pin.sym} 640 460 0 1 {name=l31 lab=vdd}
T {M6 replica diode, lvt, 1 uA/um} 690 440 0 0 0.25 0.25 {}
T {--------------------------------------------
M7 line
--------------------------------------------} 600 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 620 900 0 0 {name=RMR W=1.41 L=134.8 model=res_high_po spiceprefix=X mult=1}
N 620 870 620 850 {lab=vdd}
C {devices/lab_pin.sym} 620 850 0 1 {name=l32 lab=vdd}
N 620 930 620 950 {lab=mr_s}
C {devices/lab_pin.sym} 620 950 0 1 {name=l33 lab=mr_s}
N 600 900 580 900 {lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l34 lab=vss}
T {31.3 kOhm: 0.25 V at 8 uA, as R7} 680 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1120 0 0 {name=MMR W=32 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 1090 620 1070 {lab=mr_s}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l35 lab=mr_s}
N 620 1150 620 1170 {lab=mr_d}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l36 lab=mr_d}
N 580 1120 560 1120 {lab=vbm_a}
C {devices/lab_pin.sym} 560 1120 0 0 {name=l37 lab=vbm_a}
N 620 1120 640 1120 {lab=vdd}
C {devices/lab_pin.sym} 640 1120 0 1 {name=l38 lab=vdd}
T {four M7 fingers, 8 uA} 690 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1340 0 0 {name=MMRC W=8 L=0.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 1310 620 1290 {lab=mr_d}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l39 lab=mr_d}
N 620 1370 620 1390 {lab=vbm_a}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l40 lab=vbm_a}
N 580 1340 560 1340 {lab=vpc}
C {devices/lab_pin.sym} 560 1340 0 0 {name=l41 lab=vpc}
N 620 1340 640 1340 {lab=vdd}
C {devices/lab_pin.sym} 640 1340 0 1 {name=l42 lab=vdd}
T {as MPRC} 690 1320 0 0 0.25 0.25 {}
T {--------------------------------------------
Summing-node lines
--------------------------------------------} 1200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPN W=48 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -230 1220 -250 {lab=vdd}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l43 lab=vdd}
N 1220 -170 1220 -150 {lab=pn_d}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l44 lab=pn_d}
N 1180 -200 1160 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l45 lab=vbp_a}
N 1220 -200 1240 -200 {lab=vdd}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l46 lab=vdd}
T {six source fingers, 12 uA} 1290 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 20 0 0 {name=MPNC W=12 L=0.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -10 1220 -30 {lab=pn_d}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l47 lab=pn_d}
N 1220 50 1220 70 {lab=vnc_a}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l48 lab=vnc_a}
N 1180 20 1160 20 {lab=vpc}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l49 lab=vpc}
N 1220 20 1240 20 {lab=vdd}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l50 lab=vdd}
T {cascode, as MPRC} 1290 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNC W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 210 1220 190 {lab=vnc_a}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l51 lab=vnc_a}
N 1220 270 1220 290 {lab=nsum}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l52 lab=nsum}
N 1180 240 1160 240 {lab=vnc_a}
C {devices/lab_pin.sym} 1160 240 0 0 {name=l53 lab=vnc_a}
N 1220 240 1240 240 {lab=vss}
C {devices/lab_pin.sym} 1240 240 0 1 {name=l54 lab=vss}
T {M5 replica diode at the M5 size and current} 1290 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1220 460 0 0 {name=RSUM W=1 L=87 model=res_high_po spiceprefix=X mult=1}
N 1220 430 1220 410 {lab=nsum}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l55 lab=nsum}
N 1220 490 1220 510 {lab=vss}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l56 lab=vss}
N 1200 460 1180 460 {lab=vss}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l57 lab=vss}
T {28 kOhm: V_SUM 0.335 V at 12 uA,
tracks the M4 source resistors} 1280 440 0 0 0.25 0.25 {}
T {--------------------------------------------
Sink line: one transconductor column
--------------------------------------------} 1800 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPB W=48 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -230 1820 -250 {lab=vdd}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l58 lab=vdd}
N 1820 -170 1820 -150 {lab=tn}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l59 lab=tn}
N 1780 -200 1760 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l60 lab=vbp_a}
N 1820 -200 1840 -200 {lab=vdd}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l61 lab=vdd}
T {six tail fingers, 12 uA} 1890 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 20 0 0 {name=MPP W=26.64 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1820 -10 1820 -30 {lab=tn}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l62 lab=tn}
N 1820 50 1820 70 {lab=vbn_a}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l63 lab=vbn_a}
N 1780 20 1760 20 {lab=vcm}
C {devices/lab_pin.sym} 1760 20 0 0 {name=l64 lab=vcm}
N 1820 20 1840 20 {lab=tn}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l65 lab=tn}
T {pair fingers at vcm: the tail
sits at its own V_SD} 1890 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNB5 W=8 L=0.26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 210 1820 190 {lab=vbn_a}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l66 lab=vbn_a}
N 1820 270 1820 290 {lab=xsum}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l67 lab=xsum}
N 1780 240 1760 240 {lab=vnc_a}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l68 lab=vnc_a}
N 1820 240 1840 240 {lab=vss}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l69 lab=vss}
T {M5 replica: holds MNB drain at V_SUM} 1890 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MNB W=12 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 430 1820 410 {lab=xsum}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l70 lab=xsum}
N 1820 490 1820 510 {lab=sb}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l71 lab=sb}
N 1780 460 1760 460 {lab=vbn_a}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l72 lab=vbn_a}
N 1820 460 1840 460 {lab=vss}
C {devices/lab_pin.sym} 1840 460 0 1 {name=l73 lab=vss}
T {twelve sink fingers of 1/1 um} 1890 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1820 680 0 0 {name=RSB W=2.85 L=93.71 model=res_high_po spiceprefix=X mult=1}
N 1820 650 1820 630 {lab=sb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l74 lab=sb}
N 1820 710 1820 730 {lab=vss}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l75 lab=vss}
N 1800 680 1780 680 {lab=vss}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l76 lab=vss}
T {130 kOhm / 12, as the sink resistors} 1880 660 0 0 0.25 0.25 {}
T {--------------------------------------------
Common-mode reference
--------------------------------------------} 2400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2420 -200 0 0 {name=RT1 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2420 -230 2420 -250 {lab=vdd}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l77 lab=vdd}
N 2420 -170 2420 -150 {lab=vt1}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l78 lab=vt1}
N 2400 -200 2380 -200 {lab=vss}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l79 lab=vss}
T {seven top units of 64 kOhm} 2480 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2420 -40 0 0 {name=RT2 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2420 -70 2420 -90 {lab=vt1}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l80 lab=vt1}
N 2420 -10 2420 10 {lab=vt2}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l81 lab=vt2}
N 2400 -40 2380 -40 {lab=vss}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 120 0 0 {name=RT3 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2420 90 2420 70 {lab=vt2}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l83 lab=vt2}
N 2420 150 2420 170 {lab=vt3}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l84 lab=vt3}
N 2400 120 2380 120 {lab=vss}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 280 0 0 {name=RT4 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2420 250 2420 230 {lab=vt3}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l86 lab=vt3}
N 2420 310 2420 330 {lab=vt4}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l87 lab=vt4}
N 2400 280 2380 280 {lab=vss}
C {devices/lab_pin.sym} 2380 280 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 -200 0 0 {name=RT5 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2720 -230 2720 -250 {lab=vt4}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l89 lab=vt4}
N 2720 -170 2720 -150 {lab=vt5}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l90 lab=vt5}
N 2700 -200 2680 -200 {lab=vss}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 -40 0 0 {name=RT6 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2720 -70 2720 -90 {lab=vt5}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l92 lab=vt5}
N 2720 -10 2720 10 {lab=vt6}
C {devices/lab_pin.sym} 2720 10 0 1 {name=l93 lab=vt6}
N 2700 -40 2680 -40 {lab=vss}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 120 0 0 {name=RT7 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2720 90 2720 70 {lab=vt6}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l95 lab=vt6}
N 2720 150 2720 170 {lab=vcm}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l96 lab=vcm}
N 2700 120 2680 120 {lab=vss}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 280 0 0 {name=RB1 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 2720 250 2720 230 {lab=vcm}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l98 lab=vcm}
N 2720 310 2720 330 {lab=vb1}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l99 lab=vb1}
N 2700 280 2680 280 {lab=vss}
C {devices/lab_pin.sym} 2680 280 0 0 {name=l100 lab=vss}
T {three bottom units: V_CM = 0.3 vdd} 2780 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3020 -200 0 0 {name=RB2 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 3020 -230 3020 -250 {lab=vb1}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l101 lab=vb1}
N 3020 -170 3020 -150 {lab=vb2}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l102 lab=vb2}
N 3000 -200 2980 -200 {lab=vss}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3020 -40 0 0 {name=RB3 W=1 L=196 model=res_high_po spiceprefix=X mult=1}
N 3020 -70 3020 -90 {lab=vb2}
C {devices/lab_pin.sym} 3020 -90 0 1 {name=l104 lab=vb2}
N 3020 -10 3020 10 {lab=vss}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l105 lab=vss}
N 3000 -40 2980 -40 {lab=vss}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 280 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3020 250 3020 230 {lab=vcm}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l107 lab=vcm}
N 3020 310 3020 330 {lab=vss}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l108 lab=vss}
T {1.8 pF bypass} 3080 260 0 0 0.25 0.25 {}
T {--------------------------------------------
Range select
--------------------------------------------} 3600 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MI1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 -230 3620 -250 {lab=rbn}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l109 lab=rbn}
N 3620 -170 3620 -150 {lab=vss}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l110 lab=vss}
N 3580 -200 3560 -200 {lab=range_b}
C {devices/lab_pin.sym} 3560 -200 0 0 {name=l111 lab=range_b}
N 3620 -200 3640 -200 {lab=vss}
C {devices/lab_pin.sym} 3640 -200 0 1 {name=l112 lab=vss}
T {input inverter} 3690 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MI1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 -230 3920 -250 {lab=vdd}
C {devices/lab_pin.sym} 3920 -250 0 1 {name=l113 lab=vdd}
N 3920 -170 3920 -150 {lab=rbn}
C {devices/lab_pin.sym} 3920 -150 0 1 {name=l114 lab=rbn}
N 3880 -200 3860 -200 {lab=range_b}
C {devices/lab_pin.sym} 3860 -200 0 0 {name=l115 lab=range_b}
N 3920 -200 3940 -200 {lab=vdd}
C {devices/lab_pin.sym} 3940 -200 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 20 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 -10 3620 -30 {lab=rb}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l117 lab=rb}
N 3620 50 3620 70 {lab=vss}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l118 lab=vss}
N 3580 20 3560 20 {lab=rbn}
C {devices/lab_pin.sym} 3560 20 0 0 {name=l119 lab=rbn}
N 3620 20 3640 20 {lab=vss}
C {devices/lab_pin.sym} 3640 20 0 1 {name=l120 lab=vss}
T {drives every range switch} 3690 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 20 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 -10 3920 -30 {lab=vdd}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l121 lab=vdd}
N 3920 50 3920 70 {lab=rb}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l122 lab=rb}
N 3880 20 3860 20 {lab=rbn}
C {devices/lab_pin.sym} 3860 20 0 0 {name=l123 lab=rbn}
N 3920 20 3940 20 {lab=vdd}
C {devices/lab_pin.sym} 3940 20 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MSPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 210 3620 190 {lab=vbp_a}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l125 lab=vbp_a}
N 3620 270 3620 290 {lab=vbp_b}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l126 lab=vbp_b}
N 3580 240 3560 240 {lab=rb}
C {devices/lab_pin.sym} 3560 240 0 0 {name=l127 lab=rb}
N 3620 240 3640 240 {lab=vss}
C {devices/lab_pin.sym} 3640 240 0 1 {name=l128 lab=vss}
T {vbp_b gate, on in range B} 3690 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 240 0 0 {name=MSPP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 210 3920 190 {lab=vbp_b}
C {devices/lab_pin.sym} 3920 190 0 1 {name=l129 lab=vbp_b}
N 3920 270 3920 290 {lab=vbp_a}
C {devices/lab_pin.sym} 3920 290 0 1 {name=l130 lab=vbp_a}
N 3880 240 3860 240 {lab=rbn}
C {devices/lab_pin.sym} 3860 240 0 0 {name=l131 lab=rbn}
N 3920 240 3940 240 {lab=vdd}
C {devices/lab_pin.sym} 3940 240 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 240 0 0 {name=MUPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 210 4220 190 {lab=vdd}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l133 lab=vdd}
N 4220 270 4220 290 {lab=vbp_b}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l134 lab=vbp_b}
N 4180 240 4160 240 {lab=rb}
C {devices/lab_pin.sym} 4160 240 0 0 {name=l135 lab=rb}
N 4220 240 4240 240 {lab=vdd}
C {devices/lab_pin.sym} 4240 240 0 1 {name=l136 lab=vdd}
T {holds slice B off in range A} 4290 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 460 0 0 {name=MSNN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 430 3620 410 {lab=vbn_a}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l137 lab=vbn_a}
N 3620 490 3620 510 {lab=vbn_b}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l138 lab=vbn_b}
N 3580 460 3560 460 {lab=rb}
C {devices/lab_pin.sym} 3560 460 0 0 {name=l139 lab=rb}
N 3620 460 3640 460 {lab=vss}
C {devices/lab_pin.sym} 3640 460 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 460 0 0 {name=MSNP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 430 3920 410 {lab=vbn_b}
C {devices/lab_pin.sym} 3920 410 0 1 {name=l141 lab=vbn_b}
N 3920 490 3920 510 {lab=vbn_a}
C {devices/lab_pin.sym} 3920 510 0 1 {name=l142 lab=vbn_a}
N 3880 460 3860 460 {lab=rbn}
C {devices/lab_pin.sym} 3860 460 0 0 {name=l143 lab=rbn}
N 3920 460 3940 460 {lab=vdd}
C {devices/lab_pin.sym} 3940 460 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 460 0 0 {name=MDNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4220 430 4220 410 {lab=vbn_b}
C {devices/lab_pin.sym} 4220 410 0 1 {name=l145 lab=vbn_b}
N 4220 490 4220 510 {lab=vss}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l146 lab=vss}
N 4180 460 4160 460 {lab=rbn}
C {devices/lab_pin.sym} 4160 460 0 0 {name=l147 lab=rbn}
N 4220 460 4240 460 {lab=vss}
C {devices/lab_pin.sym} 4240 460 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 680 0 0 {name=MSCN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 650 3620 630 {lab=vnc_a}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l149 lab=vnc_a}
N 3620 710 3620 730 {lab=vnc_b}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l150 lab=vnc_b}
N 3580 680 3560 680 {lab=rb}
C {devices/lab_pin.sym} 3560 680 0 0 {name=l151 lab=rb}
N 3620 680 3640 680 {lab=vss}
C {devices/lab_pin.sym} 3640 680 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 680 0 0 {name=MSCP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 650 3920 630 {lab=vnc_b}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l153 lab=vnc_b}
N 3920 710 3920 730 {lab=vnc_a}
C {devices/lab_pin.sym} 3920 730 0 1 {name=l154 lab=vnc_a}
N 3880 680 3860 680 {lab=rbn}
C {devices/lab_pin.sym} 3860 680 0 0 {name=l155 lab=rbn}
N 3920 680 3940 680 {lab=vdd}
C {devices/lab_pin.sym} 3940 680 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 680 0 0 {name=MDCB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4220 650 4220 630 {lab=vnc_b}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l157 lab=vnc_b}
N 4220 710 4220 730 {lab=vss}
C {devices/lab_pin.sym} 4220 730 0 1 {name=l158 lab=vss}
N 4180 680 4160 680 {lab=rbn}
C {devices/lab_pin.sym} 4160 680 0 0 {name=l159 lab=rbn}
N 4220 680 4240 680 {lab=vss}
C {devices/lab_pin.sym} 4240 680 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MSMN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 870 3620 850 {lab=vbm_a}
C {devices/lab_pin.sym} 3620 850 0 1 {name=l161 lab=vbm_a}
N 3620 930 3620 950 {lab=vbm_b}
C {devices/lab_pin.sym} 3620 950 0 1 {name=l162 lab=vbm_b}
N 3580 900 3560 900 {lab=rb}
C {devices/lab_pin.sym} 3560 900 0 0 {name=l163 lab=rb}
N 3620 900 3640 900 {lab=vss}
C {devices/lab_pin.sym} 3640 900 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 900 0 0 {name=MSMP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 870 3920 850 {lab=vbm_b}
C {devices/lab_pin.sym} 3920 850 0 1 {name=l165 lab=vbm_b}
N 3920 930 3920 950 {lab=vbm_a}
C {devices/lab_pin.sym} 3920 950 0 1 {name=l166 lab=vbm_a}
N 3880 900 3860 900 {lab=rbn}
C {devices/lab_pin.sym} 3860 900 0 0 {name=l167 lab=rbn}
N 3920 900 3940 900 {lab=vdd}
C {devices/lab_pin.sym} 3940 900 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 900 0 0 {name=MUMB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4220 870 4220 850 {lab=vdd}
C {devices/lab_pin.sym} 4220 850 0 1 {name=l169 lab=vdd}
N 4220 930 4220 950 {lab=vbm_b}
C {devices/lab_pin.sym} 4220 950 0 1 {name=l170 lab=vbm_b}
N 4180 900 4160 900 {lab=rb}
C {devices/lab_pin.sym} 4160 900 0 0 {name=l171 lab=rb}
N 4220 900 4240 900 {lab=vdd}
C {devices/lab_pin.sym} 4240 900 0 1 {name=l172 lab=vdd}
T {--------------------------------------------
Wire loads
--------------------------------------------} 4800 -400 0 0 0.4 0.4 {}
C {devices/capa.sym} 4840 -200 0 0 {name=CW0 m=1 value=5f}
N 4840 -230 4840 -250 {lab=iref}
C {devices/lab_pin.sym} 4840 -250 0 1 {name=l173 lab=iref}
N 4840 -170 4840 -150 {lab=vss}
C {devices/lab_pin.sym} 4840 -150 0 1 {name=l174 lab=vss}
T {wire load estimate} 4870 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 -60 0 0 {name=CW1 m=1 value=2f}
N 4840 -90 4840 -110 {lab=pr_d}
C {devices/lab_pin.sym} 4840 -110 0 1 {name=l175 lab=pr_d}
N 4840 -30 4840 -10 {lab=vss}
C {devices/lab_pin.sym} 4840 -10 0 1 {name=l176 lab=vss}
T {wire load estimate} 4870 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 80 0 0 {name=CW2 m=1 value=2f}
N 4840 50 4840 30 {lab=pc_top}
C {devices/lab_pin.sym} 4840 30 0 1 {name=l177 lab=pc_top}
N 4840 110 4840 130 {lab=vss}
C {devices/lab_pin.sym} 4840 130 0 1 {name=l178 lab=vss}
T {wire load estimate} 4870 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 220 0 0 {name=CW3 m=1 value=2f}
N 4840 190 4840 170 {lab=pn_d}
C {devices/lab_pin.sym} 4840 170 0 1 {name=l179 lab=pn_d}
N 4840 250 4840 270 {lab=vss}
C {devices/lab_pin.sym} 4840 270 0 1 {name=l180 lab=vss}
T {wire load estimate} 4870 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 360 0 0 {name=CW4 m=1 value=2f}
N 4840 330 4840 310 {lab=nsum}
C {devices/lab_pin.sym} 4840 310 0 1 {name=l181 lab=nsum}
N 4840 390 4840 410 {lab=vss}
C {devices/lab_pin.sym} 4840 410 0 1 {name=l182 lab=vss}
T {wire load estimate} 4870 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 500 0 0 {name=CW5 m=1 value=2f}
N 4840 470 4840 450 {lab=tn}
C {devices/lab_pin.sym} 4840 450 0 1 {name=l183 lab=tn}
N 4840 530 4840 550 {lab=vss}
C {devices/lab_pin.sym} 4840 550 0 1 {name=l184 lab=vss}
T {wire load estimate} 4870 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4840 640 0 0 {name=CW6 m=1 value=2f}
N 4840 610 4840 590 {lab=xsum}
C {devices/lab_pin.sym} 4840 590 0 1 {name=l185 lab=xsum}
N 4840 670 4840 690 {lab=vss}
C {devices/lab_pin.sym} 4840 690 0 1 {name=l186 lab=vss}
T {wire load estimate} 4870 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 -200 0 0 {name=CW7 m=1 value=2f}
N 5100 -230 5100 -250 {lab=sb}
C {devices/lab_pin.sym} 5100 -250 0 1 {name=l187 lab=sb}
N 5100 -170 5100 -150 {lab=vss}
C {devices/lab_pin.sym} 5100 -150 0 1 {name=l188 lab=vss}
T {wire load estimate} 5130 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 -60 0 0 {name=CW8 m=1 value=2f}
N 5100 -90 5100 -110 {lab=mr_s}
C {devices/lab_pin.sym} 5100 -110 0 1 {name=l189 lab=mr_s}
N 5100 -30 5100 -10 {lab=vss}
C {devices/lab_pin.sym} 5100 -10 0 1 {name=l190 lab=vss}
T {wire load estimate} 5130 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 80 0 0 {name=CW9 m=1 value=2f}
N 5100 50 5100 30 {lab=mr_d}
C {devices/lab_pin.sym} 5100 30 0 1 {name=l191 lab=mr_d}
N 5100 110 5100 130 {lab=vss}
C {devices/lab_pin.sym} 5100 130 0 1 {name=l192 lab=vss}
T {wire load estimate} 5130 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 220 0 0 {name=CW10 m=1 value=5f}
N 5100 190 5100 170 {lab=vt1}
C {devices/lab_pin.sym} 5100 170 0 1 {name=l193 lab=vt1}
N 5100 250 5100 270 {lab=vss}
C {devices/lab_pin.sym} 5100 270 0 1 {name=l194 lab=vss}
T {wire load estimate} 5130 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 360 0 0 {name=CW11 m=1 value=5f}
N 5100 330 5100 310 {lab=vt2}
C {devices/lab_pin.sym} 5100 310 0 1 {name=l195 lab=vt2}
N 5100 390 5100 410 {lab=vss}
C {devices/lab_pin.sym} 5100 410 0 1 {name=l196 lab=vss}
T {wire load estimate} 5130 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 500 0 0 {name=CW12 m=1 value=5f}
N 5100 470 5100 450 {lab=vt3}
C {devices/lab_pin.sym} 5100 450 0 1 {name=l197 lab=vt3}
N 5100 530 5100 550 {lab=vss}
C {devices/lab_pin.sym} 5100 550 0 1 {name=l198 lab=vss}
T {wire load estimate} 5130 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 640 0 0 {name=CW13 m=1 value=5f}
N 5100 610 5100 590 {lab=vt4}
C {devices/lab_pin.sym} 5100 590 0 1 {name=l199 lab=vt4}
N 5100 670 5100 690 {lab=vss}
C {devices/lab_pin.sym} 5100 690 0 1 {name=l200 lab=vss}
T {wire load estimate} 5130 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 5360 -200 0 0 {name=CW14 m=1 value=5f}
N 5360 -230 5360 -250 {lab=vt5}
C {devices/lab_pin.sym} 5360 -250 0 1 {name=l201 lab=vt5}
N 5360 -170 5360 -150 {lab=vss}
C {devices/lab_pin.sym} 5360 -150 0 1 {name=l202 lab=vss}
T {wire load estimate} 5390 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 5360 -60 0 0 {name=CW15 m=1 value=5f}
N 5360 -90 5360 -110 {lab=vt6}
C {devices/lab_pin.sym} 5360 -110 0 1 {name=l203 lab=vt6}
N 5360 -30 5360 -10 {lab=vss}
C {devices/lab_pin.sym} 5360 -10 0 1 {name=l204 lab=vss}
T {wire load estimate} 5390 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5360 80 0 0 {name=CW16 m=1 value=5f}
N 5360 50 5360 30 {lab=vb1}
C {devices/lab_pin.sym} 5360 30 0 1 {name=l205 lab=vb1}
N 5360 110 5360 130 {lab=vss}
C {devices/lab_pin.sym} 5360 130 0 1 {name=l206 lab=vss}
T {wire load estimate} 5390 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 5360 220 0 0 {name=CW17 m=1 value=5f}
N 5360 190 5360 170 {lab=vb2}
C {devices/lab_pin.sym} 5360 170 0 1 {name=l207 lab=vb2}
N 5360 250 5360 270 {lab=vss}
C {devices/lab_pin.sym} 5360 270 0 1 {name=l208 lab=vss}
T {wire load estimate} 5390 210 0 0 0.2 0.2 {}
