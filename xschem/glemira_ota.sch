v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
glemira_ota.sch: degenerated PMOS-input transconductor, two slices
------------------------------------------------------------} -700 -900 0 0 0.5 0.5 {}
T {typed out by scripts/schematics/glemira_ota.py} -700 -780 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -700 -660 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -700 -620 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -700 -580 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -700 -540 0 0 {name=p4 lab=vbp_a}
C {devices/iopin.sym} -700 -500 0 0 {name=p5 lab=vbp_b}
C {devices/iopin.sym} -700 -460 0 0 {name=p6 lab=vbn_a}
C {devices/iopin.sym} -700 -420 0 0 {name=p7 lab=vbn_b}
C {devices/iopin.sym} -700 -380 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -700 -340 0 0 {name=p9 lab=vss}
C {devices/code_shown.sym} -700 -250 0 0 {name=sizes only_toplevel=false value="* n fingers per device, 2 uA per tail finger
.param n = 'max(1, nint(tail*units*8.8))'
.param itail = '2e-6*n'
* R from 1/Gm = 2/gm + nb*R, with cq = 2*itail/gm and nb = 1.2326 fitted at tt;
* cq is 0.3475 V for 2.22/1 um fingers and an instance sets it for others
.param rdeg = '(1/(units*17.6e-6) - cq/itail)/1.2326'
.param lrdeg = '(rdeg/2 - 115.1)*2.849/325 - 0.247'
* sink degeneration of 0.13 V at tt
.param rsink = '130e3/n'
.param lrsink = '(rsink - 115.1)*2.849/325 - 0.247'"}
T {units: Gm in Gu (17.6 uS per side)
tail: tail current per Gm, volts
pw, pl: input pair width and length scales
cq: 2 itail/gm of the pair, V} -700 -330 0 0 0.3 0.3 {}
T {--------------------------------------------
slice A
--------------------------------------------} -160 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MTA W="'n*8'" L=4 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -680 220 -700 {lab=vdd}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l1 lab=vdd}
N 220 -620 220 -600 {lab=tail_a}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l2 lab=tail_a}
N 180 -650 160 -650 {lab=vbp_a}
C {devices/lab_pin.sym} 160 -650 0 0 {name=l3 lab=vbp_a}
N 220 -650 240 -650 {lab=vdd}
C {devices/lab_pin.sym} 240 -650 0 1 {name=l4 lab=vdd}
T {n fingers of 8/4 um, 2 uA each
L 4: CLM against the replica, sigma(Gm)} 290 -670 0 0 0.25 0.25 {}
C {devices/capa.sym} 620 -650 0 0 {name=CTA m=1 value="'max(2e-15, (20 + 3*n)*1e-16)'"}
N 620 -680 620 -700 {lab=tail_a}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l5 lab=tail_a}
N 620 -620 620 -600 {lab=vss}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l6 lab=vss}
T {wire load estimate} 650 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -450 0 0 {name=RPA W=2.85 L="'lrdeg'" model=res_high_po spiceprefix=X mult=1}
N 20 -480 20 -500 {lab=tail_a}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l7 lab=tail_a}
N 20 -420 20 -400 {lab=sp_a}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=sp_a}
N 0 -450 -20 -450 {lab=vss}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 -450 0 0 {name=RNA W=2.85 L="'lrdeg'" model=res_high_po spiceprefix=X mult=1}
N 380 -480 380 -500 {lab=tail_a}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l10 lab=tail_a}
N 380 -420 380 -400 {lab=sn_a}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l11 lab=sn_a}
N 360 -450 340 -450 {lab=vss}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l12 lab=vss}
T {R/2 from each source, sets Gm} 440 -470 0 0 0.25 0.25 {}
C {devices/capa.sym} 620 -450 0 0 {name=CSPA m=1 value="'max(2e-15, (10 + 2*n)*1e-16)'"}
N 620 -480 620 -500 {lab=sp_a}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l13 lab=sp_a}
N 620 -420 620 -400 {lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 lab=vss}
T {wire load estimate} 650 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -450 0 0 {name=CSNA m=1 value="'max(2e-15, (10 + 2*n)*1e-16)'"}
N 800 -480 800 -500 {lab=sn_a}
C {devices/lab_pin.sym} 800 -500 0 1 {name=l15 lab=sn_a}
N 800 -420 800 -400 {lab=vss}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l16 lab=vss}
T {wire load estimate} 830 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MPA W="'n*2.22*pw'" L="'pl'" nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -250 20 -270 {lab=sp_a}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l17 lab=sp_a}
N 20 -190 20 -170 {lab=outn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l18 lab=outn}
N -20 -220 -40 -220 {lab=inp}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l19 lab=inp}
N 20 -220 40 -220 {lab=tail_a}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l20 lab=tail_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -220 0 0 {name=MNA W="'n*2.22*pw'" L="'pl'" nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -250 380 -270 {lab=sn_a}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l21 lab=sn_a}
N 380 -190 380 -170 {lab=outp}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l22 lab=outp}
N 340 -220 320 -220 {lab=inn}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l23 lab=inn}
N 380 -220 400 -220 {lab=tail_a}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l24 lab=tail_a}
T {n fingers of 2.22pw/pl um, 1 uA each
gm/ID 12 at tt with pw = pl = 1
pw and pl: offset against gate
bodies on the tail node} 450 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MSPA W="'n*1'" L=1 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 20 20 0 {lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l25 lab=outp}
N 20 80 20 100 {lab=ssp_a}
C {devices/lab_pin.sym} 20 100 0 1 {name=l26 lab=ssp_a}
N -20 50 -40 50 {lab=vbn_a}
C {devices/lab_pin.sym} -40 50 0 0 {name=l27 lab=vbn_a}
N 20 50 40 50 {lab=vss}
C {devices/lab_pin.sym} 40 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 50 0 0 {name=MSNA W="'n*1'" L=1 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 20 380 0 {lab=outn}
C {devices/lab_pin.sym} 380 0 0 1 {name=l29 lab=outn}
N 380 80 380 100 {lab=ssn_a}
C {devices/lab_pin.sym} 380 100 0 1 {name=l30 lab=ssn_a}
N 340 50 320 50 {lab=vbn_a}
C {devices/lab_pin.sym} 320 50 0 0 {name=l31 lab=vbn_a}
N 380 50 400 50 {lab=vss}
C {devices/lab_pin.sym} 400 50 0 1 {name=l32 lab=vss}
T {n fingers of 1/1 um, 1 uA each
return the tail current} 450 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 260 0 0 {name=RSPA W=2.85 L="'lrsink'" model=res_high_po spiceprefix=X mult=1}
N 20 230 20 210 {lab=ssp_a}
C {devices/lab_pin.sym} 20 210 0 1 {name=l33 lab=ssp_a}
N 20 290 20 310 {lab=vss}
C {devices/lab_pin.sym} 20 310 0 1 {name=l34 lab=vss}
N 0 260 -20 260 {lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 260 0 0 {name=RSNA W=2.85 L="'lrsink'" model=res_high_po spiceprefix=X mult=1}
N 380 230 380 210 {lab=ssn_a}
C {devices/lab_pin.sym} 380 210 0 1 {name=l36 lab=ssn_a}
N 380 290 380 310 {lab=vss}
C {devices/lab_pin.sym} 380 310 0 1 {name=l37 lab=vss}
N 360 260 340 260 {lab=vss}
C {devices/lab_pin.sym} 340 260 0 0 {name=l38 lab=vss}
T {0.13 V degeneration: sink noise
and mismatch} 440 240 0 0 0.25 0.25 {}
C {devices/capa.sym} 620 260 0 0 {name=CSSPA m=1 value="'max(2e-15, (10 + n)*1e-16)'"}
N 620 230 620 210 {lab=ssp_a}
C {devices/lab_pin.sym} 620 210 0 1 {name=l39 lab=ssp_a}
N 620 290 620 310 {lab=vss}
C {devices/lab_pin.sym} 620 310 0 1 {name=l40 lab=vss}
T {wire load estimate} 650 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 260 0 0 {name=CSSNA m=1 value="'max(2e-15, (10 + n)*1e-16)'"}
N 800 230 800 210 {lab=ssn_a}
C {devices/lab_pin.sym} 800 210 0 1 {name=l41 lab=ssn_a}
N 800 290 800 310 {lab=vss}
C {devices/lab_pin.sym} 800 310 0 1 {name=l42 lab=vss}
T {wire load estimate} 830 250 0 0 0.2 0.2 {}
T {--------------------------------------------
slice B, off in range A
--------------------------------------------} 1340 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -650 0 0 {name=MTB W="'n*8'" L=4 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -680 1720 -700 {lab=vdd}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l43 lab=vdd}
N 1720 -620 1720 -600 {lab=tail_b}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l44 lab=tail_b}
N 1680 -650 1660 -650 {lab=vbp_b}
C {devices/lab_pin.sym} 1660 -650 0 0 {name=l45 lab=vbp_b}
N 1720 -650 1740 -650 {lab=vdd}
C {devices/lab_pin.sym} 1740 -650 0 1 {name=l46 lab=vdd}
T {n fingers of 8/4 um, 2 uA each
L 4: CLM against the replica, sigma(Gm)} 1790 -670 0 0 0.25 0.25 {}
C {devices/capa.sym} 2120 -650 0 0 {name=CTB m=1 value="'max(2e-15, (20 + 3*n)*1e-16)'"}
N 2120 -680 2120 -700 {lab=tail_b}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l47 lab=tail_b}
N 2120 -620 2120 -600 {lab=vss}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l48 lab=vss}
T {wire load estimate} 2150 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -450 0 0 {name=RPB W=2.85 L="'lrdeg'" model=res_high_po spiceprefix=X mult=1}
N 1520 -480 1520 -500 {lab=tail_b}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l49 lab=tail_b}
N 1520 -420 1520 -400 {lab=sp_b}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l50 lab=sp_b}
N 1500 -450 1480 -450 {lab=vss}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 -450 0 0 {name=RNB W=2.85 L="'lrdeg'" model=res_high_po spiceprefix=X mult=1}
N 1880 -480 1880 -500 {lab=tail_b}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=l52 lab=tail_b}
N 1880 -420 1880 -400 {lab=sn_b}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l53 lab=sn_b}
N 1860 -450 1840 -450 {lab=vss}
C {devices/lab_pin.sym} 1840 -450 0 0 {name=l54 lab=vss}
T {R/2 from each source, sets Gm} 1940 -470 0 0 0.25 0.25 {}
C {devices/capa.sym} 2120 -450 0 0 {name=CSPB m=1 value="'max(2e-15, (10 + 2*n)*1e-16)'"}
N 2120 -480 2120 -500 {lab=sp_b}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l55 lab=sp_b}
N 2120 -420 2120 -400 {lab=vss}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l56 lab=vss}
T {wire load estimate} 2150 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -450 0 0 {name=CSNB m=1 value="'max(2e-15, (10 + 2*n)*1e-16)'"}
N 2300 -480 2300 -500 {lab=sn_b}
C {devices/lab_pin.sym} 2300 -500 0 1 {name=l57 lab=sn_b}
N 2300 -420 2300 -400 {lab=vss}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l58 lab=vss}
T {wire load estimate} 2330 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -220 0 0 {name=MPB W="'n*2.22*pw'" L="'pl'" nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -250 1520 -270 {lab=sp_b}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l59 lab=sp_b}
N 1520 -190 1520 -170 {lab=outn}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l60 lab=outn}
N 1480 -220 1460 -220 {lab=inp}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l61 lab=inp}
N 1520 -220 1540 -220 {lab=tail_b}
C {devices/lab_pin.sym} 1540 -220 0 1 {name=l62 lab=tail_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -220 0 0 {name=MNB W="'n*2.22*pw'" L="'pl'" nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1880 -250 1880 -270 {lab=sn_b}
C {devices/lab_pin.sym} 1880 -270 0 1 {name=l63 lab=sn_b}
N 1880 -190 1880 -170 {lab=outp}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l64 lab=outp}
N 1840 -220 1820 -220 {lab=inn}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l65 lab=inn}
N 1880 -220 1900 -220 {lab=tail_b}
C {devices/lab_pin.sym} 1900 -220 0 1 {name=l66 lab=tail_b}
T {n fingers of 2.22pw/pl um, 1 uA each
gm/ID 12 at tt with pw = pl = 1
pw and pl: offset against gate
bodies on the tail node} 1950 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MSPB W="'n*1'" L=1 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 20 1520 0 {lab=outp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l67 lab=outp}
N 1520 80 1520 100 {lab=ssp_b}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l68 lab=ssp_b}
N 1480 50 1460 50 {lab=vbn_b}
C {devices/lab_pin.sym} 1460 50 0 0 {name=l69 lab=vbn_b}
N 1520 50 1540 50 {lab=vss}
C {devices/lab_pin.sym} 1540 50 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 50 0 0 {name=MSNB W="'n*1'" L=1 nf="'n'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1880 20 1880 0 {lab=outn}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l71 lab=outn}
N 1880 80 1880 100 {lab=ssn_b}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l72 lab=ssn_b}
N 1840 50 1820 50 {lab=vbn_b}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l73 lab=vbn_b}
N 1880 50 1900 50 {lab=vss}
C {devices/lab_pin.sym} 1900 50 0 1 {name=l74 lab=vss}
T {n fingers of 1/1 um, 1 uA each
return the tail current} 1950 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1520 260 0 0 {name=RSPB W=2.85 L="'lrsink'" model=res_high_po spiceprefix=X mult=1}
N 1520 230 1520 210 {lab=ssp_b}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l75 lab=ssp_b}
N 1520 290 1520 310 {lab=vss}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l76 lab=vss}
N 1500 260 1480 260 {lab=vss}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 260 0 0 {name=RSNB W=2.85 L="'lrsink'" model=res_high_po spiceprefix=X mult=1}
N 1880 230 1880 210 {lab=ssn_b}
C {devices/lab_pin.sym} 1880 210 0 1 {name=l78 lab=ssn_b}
N 1880 290 1880 310 {lab=vss}
C {devices/lab_pin.sym} 1880 310 0 1 {name=l79 lab=vss}
N 1860 260 1840 260 {lab=vss}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l80 lab=vss}
T {0.13 V degeneration: sink noise
and mismatch} 1940 240 0 0 0.25 0.25 {}
C {devices/capa.sym} 2120 260 0 0 {name=CSSPB m=1 value="'max(2e-15, (10 + n)*1e-16)'"}
N 2120 230 2120 210 {lab=ssp_b}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l81 lab=ssp_b}
N 2120 290 2120 310 {lab=vss}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l82 lab=vss}
T {wire load estimate} 2150 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 260 0 0 {name=CSSNB m=1 value="'max(2e-15, (10 + n)*1e-16)'"}
N 2300 230 2300 210 {lab=ssn_b}
C {devices/lab_pin.sym} 2300 210 0 1 {name=l83 lab=ssn_b}
N 2300 290 2300 310 {lab=vss}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l84 lab=vss}
T {wire load estimate} 2330 250 0 0 0.2 0.2 {}
T {outp is the drain of the device whose gate is inn, so the
current out of outp rises with v(inp) - v(inn)} -700 450 0 0 0.3 0.3 {}
T {Slice B has no switch. In range A its tail and sinks are off, and its tail
node settles near the summing node through the pair, so it cannot float up.} -700 540 0 0 0.3 0.3 {}
