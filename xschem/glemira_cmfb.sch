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
C {sky130_fd_pr/res_high_po.sym} 40 -200 0 0 {name=RSP0 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 40 -230 40 -250 {lab=outp}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l1 lab=outp}
N 40 -170 40 -150 {lab=rp1}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l2 lab=rp1}
N 20 -200 0 -200 {lab=vss}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l3 lab=vss}
T {5 x 800 um, 4.0 MOhm a side: alpha at ff_hot} 100 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 -40 0 0 {name=RSP1 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 40 -70 40 -90 {lab=rp1}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l4 lab=rp1}
N 40 -10 40 10 {lab=rp2}
C {devices/lab_pin.sym} 40 10 0 1 {name=l5 lab=rp2}
N 20 -40 0 -40 {lab=vss}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 120 0 0 {name=RSP2 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 40 90 40 70 {lab=rp2}
C {devices/lab_pin.sym} 40 70 0 1 {name=l7 lab=rp2}
N 40 150 40 170 {lab=rp3}
C {devices/lab_pin.sym} 40 170 0 1 {name=l8 lab=rp3}
N 20 120 0 120 {lab=vss}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 280 0 0 {name=RSP3 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 40 250 40 230 {lab=rp3}
C {devices/lab_pin.sym} 40 230 0 1 {name=l10 lab=rp3}
N 40 310 40 330 {lab=rp4}
C {devices/lab_pin.sym} 40 330 0 1 {name=l11 lab=rp4}
N 20 280 0 280 {lab=vss}
C {devices/lab_pin.sym} 0 280 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 440 0 0 {name=RSP4 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 40 410 40 390 {lab=rp4}
C {devices/lab_pin.sym} 40 390 0 1 {name=l13 lab=rp4}
N 40 470 40 490 {lab=vs}
C {devices/lab_pin.sym} 40 490 0 1 {name=l14 lab=vs}
N 20 440 0 440 {lab=vss}
C {devices/lab_pin.sym} 0 440 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -200 0 0 {name=CBP model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
N 260 -230 260 -250 {lab=vs}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l16 lab=vs}
N 260 -170 260 -150 {lab=outp}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l17 lab=outp}
T {256 fF, bottom plate on the node: with the
gate load of vs it sets the loop zero and margin} 320 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 460 -200 0 0 {name=RSN0 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 460 -230 460 -250 {lab=outn}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l18 lab=outn}
N 460 -170 460 -150 {lab=rn1}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l19 lab=rn1}
N 440 -200 420 -200 {lab=vss}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
T {5 x 800 um, 4.0 MOhm a side: alpha at ff_hot} 520 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 460 -40 0 0 {name=RSN1 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 460 -70 460 -90 {lab=rn1}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l21 lab=rn1}
N 460 -10 460 10 {lab=rn2}
C {devices/lab_pin.sym} 460 10 0 1 {name=l22 lab=rn2}
N 440 -40 420 -40 {lab=vss}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 120 0 0 {name=RSN2 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 460 90 460 70 {lab=rn2}
C {devices/lab_pin.sym} 460 70 0 1 {name=l24 lab=rn2}
N 460 150 460 170 {lab=rn3}
C {devices/lab_pin.sym} 460 170 0 1 {name=l25 lab=rn3}
N 440 120 420 120 {lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 280 0 0 {name=RSN3 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 460 250 460 230 {lab=rn3}
C {devices/lab_pin.sym} 460 230 0 1 {name=l27 lab=rn3}
N 460 310 460 330 {lab=rn4}
C {devices/lab_pin.sym} 460 330 0 1 {name=l28 lab=rn4}
N 440 280 420 280 {lab=vss}
C {devices/lab_pin.sym} 420 280 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 440 0 0 {name=RSN4 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
N 460 410 460 390 {lab=rn4}
C {devices/lab_pin.sym} 460 390 0 1 {name=l30 lab=rn4}
N 460 470 460 490 {lab=vs}
C {devices/lab_pin.sym} 460 490 0 1 {name=l31 lab=vs}
N 440 440 420 440 {lab=vss}
C {devices/lab_pin.sym} 420 440 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 0 0 {name=CBN model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
N 680 -230 680 -250 {lab=vs}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l33 lab=vs}
N 680 -170 680 -150 {lab=outn}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l34 lab=outn}
T {256 fF, bottom plate on the node: with the
gate load of vs it sets the loop zero and margin} 740 -220 0 0 0.25 0.25 {}
T {--------------------------------------------
Error pair
--------------------------------------------} 1000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MT W=24 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 -230 1060 -250 {lab=vdd}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l35 lab=vdd}
N 1060 -170 1060 -150 {lab=tp}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l36 lab=tp}
N 1020 -200 1000 -200 {lab=vbp_a}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l37 lab=vbp_a}
N 1060 -200 1080 -200 {lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l38 lab=vdd}
T {three 8 x 4 um source fingers, 6 uA} 1130 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -20 0 0 {name=MA W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 -50 1060 -70 {lab=tp}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l39 lab=tp}
N 1060 10 1060 30 {lab=vcmfb}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l40 lab=vcmfb}
N 1020 -20 1000 -20 {lab=vs}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l41 lab=vs}
N 1060 -20 1080 -20 {lab=tp}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l42 lab=tp}
T {four units into vcmfb} 1130 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MB W=10 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 130 1060 110 {lab=tp}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l43 lab=tp}
N 1060 190 1060 210 {lab=vcmfb}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l44 lab=vcmfb}
N 1020 160 1000 160 {lab=vcm}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l45 lab=vcm}
N 1060 160 1080 160 {lab=tp}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l46 lab=tp}
T {five units into vcmfb} 1130 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=MX W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 310 1060 290 {lab=tp}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l47 lab=tp}
N 1060 370 1060 390 {lab=vss}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l48 lab=vss}
N 1020 340 1000 340 {lab=vs}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l49 lab=vs}
N 1060 340 1080 340 {lab=tp}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l50 lab=tp}
T {one unit dumped} 1130 320 0 0 0.25 0.25 {}
T {MX is returned to vss so that vcmfb nets the signal of one unit
while it carries nine tenths of the tail.} 1000 440 0 0 0.25 0.25 {}
T {--------------------------------------------
M4 replica
--------------------------------------------} 1600 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -200 0 0 {name=MD W=2.4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 -230 1660 -250 {lab=vcmfb}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l51 lab=vcmfb}
N 1660 -170 1660 -150 {lab=sd}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l52 lab=sd}
N 1620 -200 1600 -200 {lab=vcmfb}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l53 lab=vcmfb}
N 1660 -200 1680 -200 {lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l54 lab=vss}
T {M4A at 0.3 of its width} 1730 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1660 -20 0 0 {name=RD W=1.41 L=159.1 model=res_high_po spiceprefix=X mult=1}
N 1660 -50 1660 -70 {lab=sd}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l55 lab=sd}
N 1660 10 1660 30 {lab=vss}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l56 lab=vss}
N 1640 -20 1620 -20 {lab=vss}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l57 lab=vss}
T {R4 x 3.4} 1720 -40 0 0 0.25 0.25 {}
T {--------------------------------------------
Integrator
--------------------------------------------} 2200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -200 0 0 {name=MAI W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2260 -230 2260 -250 {lab=tp}
C {devices/lab_pin.sym} 2260 -250 0 1 {name=l58 lab=tp}
N 2260 -170 2260 -150 {lab=q}
C {devices/lab_pin.sym} 2260 -150 0 1 {name=l59 lab=q}
N 2220 -200 2200 -200 {lab=vs}
C {devices/lab_pin.sym} 2200 -200 0 0 {name=l60 lab=vs}
N 2260 -200 2280 -200 {lab=tp}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l61 lab=tp}
T {70 nA each: low integral zero} 2330 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -20 0 0 {name=MBI W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2260 -50 2260 -70 {lab=tp}
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l62 lab=tp}
N 2260 10 2260 30 {lab=n1}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l63 lab=n1}
N 2220 -20 2200 -20 {lab=vcm}
C {devices/lab_pin.sym} 2200 -20 0 0 {name=l64 lab=vcm}
N 2260 -20 2280 -20 {lab=tp}
C {devices/lab_pin.sym} 2280 -20 0 1 {name=l65 lab=tp}
T {matches MAI} 2330 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 160 0 0 {name=MN1 W=0.84 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2260 130 2260 110 {lab=n1}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l66 lab=n1}
N 2260 190 2260 210 {lab=vss}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l67 lab=vss}
N 2220 160 2200 160 {lab=n1}
C {devices/lab_pin.sym} 2200 160 0 0 {name=l68 lab=n1}
N 2260 160 2280 160 {lab=vss}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l69 lab=vss}
T {L 16 um: offset, output resistance} 2330 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 340 0 0 {name=MN2 W=0.84 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2260 310 2260 290 {lab=q}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l70 lab=q}
N 2260 370 2260 390 {lab=vss}
C {devices/lab_pin.sym} 2260 390 0 1 {name=l71 lab=vss}
N 2220 340 2200 340 {lab=n1}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l72 lab=n1}
N 2260 340 2280 340 {lab=vss}
C {devices/lab_pin.sym} 2280 340 0 1 {name=l73 lab=vss}
T {matches MN1} 2330 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=M3 W=5.04 L=16 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2260 490 2260 470 {lab=vcmfb}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l74 lab=vcmfb}
N 2260 550 2260 570 {lab=vss}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l75 lab=vss}
N 2220 520 2200 520 {lab=q}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l76 lab=q}
N 2260 520 2280 520 {lab=vss}
C {devices/lab_pin.sym} 2280 520 0 1 {name=l77 lab=vss}
T {six MN1 fingers: q sits at n1} 2330 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 700 0 0 {name=CI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2260 670 2260 650 {lab=q}
C {devices/lab_pin.sym} 2260 650 0 1 {name=l78 lab=q}
N 2260 730 2260 750 {lab=vss}
C {devices/lab_pin.sym} 2260 750 0 1 {name=l79 lab=vss}
T {0.8 pF} 2320 680 0 0 0.25 0.25 {}
T {The integrator trims the current that M3 takes from vcmfb,
so the node settles at vcm whatever the M4 to MD ratio.} 2200 800 0 0 0.25 0.25 {}
T {--------------------------------------------
Wire loads
--------------------------------------------} 2800 -400 0 0 0.4 0.4 {}
C {devices/capa.sym} 2840 -200 0 0 {name=CW0 m=1 value=2f}
N 2840 -230 2840 -250 {lab=vs}
C {devices/lab_pin.sym} 2840 -250 0 1 {name=l80 lab=vs}
N 2840 -170 2840 -150 {lab=vss}
C {devices/lab_pin.sym} 2840 -150 0 1 {name=l81 lab=vss}
T {wire load estimate} 2870 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 -60 0 0 {name=CW1 m=1 value=2f}
N 2840 -90 2840 -110 {lab=tp}
C {devices/lab_pin.sym} 2840 -110 0 1 {name=l82 lab=tp}
N 2840 -30 2840 -10 {lab=vss}
C {devices/lab_pin.sym} 2840 -10 0 1 {name=l83 lab=vss}
T {wire load estimate} 2870 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 80 0 0 {name=CW2 m=1 value=2f}
N 2840 50 2840 30 {lab=q}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l84 lab=q}
N 2840 110 2840 130 {lab=vss}
C {devices/lab_pin.sym} 2840 130 0 1 {name=l85 lab=vss}
T {wire load estimate} 2870 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 220 0 0 {name=CW3 m=1 value=2f}
N 2840 190 2840 170 {lab=n1}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l86 lab=n1}
N 2840 250 2840 270 {lab=vss}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l87 lab=vss}
T {wire load estimate} 2870 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 360 0 0 {name=CW4 m=1 value=2f}
N 2840 330 2840 310 {lab=sd}
C {devices/lab_pin.sym} 2840 310 0 1 {name=l88 lab=sd}
N 2840 390 2840 410 {lab=vss}
C {devices/lab_pin.sym} 2840 410 0 1 {name=l89 lab=vss}
T {wire load estimate} 2870 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 500 0 0 {name=CW5 m=1 value=2f}
N 2840 470 2840 450 {lab=rp1}
C {devices/lab_pin.sym} 2840 450 0 1 {name=l90 lab=rp1}
N 2840 530 2840 550 {lab=vss}
C {devices/lab_pin.sym} 2840 550 0 1 {name=l91 lab=vss}
T {wire load estimate} 2870 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 640 0 0 {name=CW6 m=1 value=2f}
N 2840 610 2840 590 {lab=rp2}
C {devices/lab_pin.sym} 2840 590 0 1 {name=l92 lab=rp2}
N 2840 670 2840 690 {lab=vss}
C {devices/lab_pin.sym} 2840 690 0 1 {name=l93 lab=vss}
T {wire load estimate} 2870 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 -200 0 0 {name=CW7 m=1 value=2f}
N 3100 -230 3100 -250 {lab=rp3}
C {devices/lab_pin.sym} 3100 -250 0 1 {name=l94 lab=rp3}
N 3100 -170 3100 -150 {lab=vss}
C {devices/lab_pin.sym} 3100 -150 0 1 {name=l95 lab=vss}
T {wire load estimate} 3130 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 -60 0 0 {name=CW8 m=1 value=2f}
N 3100 -90 3100 -110 {lab=rp4}
C {devices/lab_pin.sym} 3100 -110 0 1 {name=l96 lab=rp4}
N 3100 -30 3100 -10 {lab=vss}
C {devices/lab_pin.sym} 3100 -10 0 1 {name=l97 lab=vss}
T {wire load estimate} 3130 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 80 0 0 {name=CW9 m=1 value=2f}
N 3100 50 3100 30 {lab=rn1}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l98 lab=rn1}
N 3100 110 3100 130 {lab=vss}
C {devices/lab_pin.sym} 3100 130 0 1 {name=l99 lab=vss}
T {wire load estimate} 3130 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 220 0 0 {name=CW10 m=1 value=2f}
N 3100 190 3100 170 {lab=rn2}
C {devices/lab_pin.sym} 3100 170 0 1 {name=l100 lab=rn2}
N 3100 250 3100 270 {lab=vss}
C {devices/lab_pin.sym} 3100 270 0 1 {name=l101 lab=vss}
T {wire load estimate} 3130 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 360 0 0 {name=CW11 m=1 value=2f}
N 3100 330 3100 310 {lab=rn3}
C {devices/lab_pin.sym} 3100 310 0 1 {name=l102 lab=rn3}
N 3100 390 3100 410 {lab=vss}
C {devices/lab_pin.sym} 3100 410 0 1 {name=l103 lab=vss}
T {wire load estimate} 3130 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 500 0 0 {name=CW12 m=1 value=2f}
N 3100 470 3100 450 {lab=rn4}
C {devices/lab_pin.sym} 3100 450 0 1 {name=l104 lab=rn4}
N 3100 530 3100 550 {lab=vss}
C {devices/lab_pin.sym} 3100 550 0 1 {name=l105 lab=vss}
T {wire load estimate} 3130 490 0 0 0.2 0.2 {}
