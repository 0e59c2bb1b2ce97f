* startup.sp: fast and slow supply ramps and a common-mode kick, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

* ------------------------------------------------------------------ stimulus
* Supply and reference ramp together from zero; range_b is tied to the ramping
* supply in range B, as a pin strapped high would be.
.param t_fast=10u
.param t_slow=200u
.param t_ramp=t_fast
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
vsupref vddref 0 pwl(0 0 {t_ramp} {vdd})
vrange rangesrc 0 pwl(0 0 {t_ramp} {range*vdd})
rrange rangesrc range_b 1k
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0

* Kick: 20 uA into both sides of section 1 node 1 I drives that pair to the
* upper rail, where it starves the Gc tails of the Q node. On release the Q
* node overshoots, and the Gc tail that reads it (xgc_i) loses headroom.
.param t_kick=40u
.param t_kick_len=2u
.param t_edge=10n
.param i_kick_on=20u
.param i_kick=i_kick_on
ikick_p 0 xdut.xsec1.n1_i_p pwl(0 0 {t_kick} 0 {t_kick+t_edge} {i_kick} {t_kick+t_kick_len} {i_kick}
+ {t_kick+t_kick_len+t_edge} 0)
ikick_n 0 xdut.xsec1.n1_i_n pwl(0 0 {t_kick} 0 {t_kick+t_edge} {i_kick} {t_kick+t_kick_len} {i_kick}
+ {t_kick+t_kick_len+t_edge} 0)
.param t_stop_fast=72u
.param t_stop_slow=250u

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale
* The schematic run's pair brings each Gc tail out under the extracted name.
save vsup#branch vcm vdd xdut.xsec1.xgm1_i.tail_a xdut.xsec1.xint1.xgc_i_tail_a xdut.xsec1.n1_i_p xdut.xsec1.n1_i_n xdut.xsec1.n1_q_p
+ xdut.xsec1.n1_q_n xdut.mid_i_p xdut.mid_i_n xdut.mid_q_p xdut.mid_q_n xdut.xsec2.n1_i_p xdut.xsec2.n1_i_n
+ xdut.xsec2.n1_q_p xdut.xsec2.n1_q_n out_i_p out_i_n out_q_p out_q_n

* range A, fast ramp and kick
tran 20n 72u 0 50n uic
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_1 = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
let cm_2 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_3 = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
let cm_4 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_5 = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p) + v(out_i_n)) / 2
let cm_7 = (v(out_q_p) + v(out_q_n)) / 2
let vsd_unit = v(vdd) - v(xdut.xsec1.xgm1_i.tail_a)
let vsd_gc = v(vdd) - v(xdut.xsec1.xint1.xgc_i_tail_a)
wrdata startup_a_fast.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7 vsd_unit vsd_gc

* range A, slow ramp
alterparam t_ramp=t_slow
alterparam i_kick=0
reset
tran 20n 250u 0 50n uic
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_1 = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
let cm_2 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_3 = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
let cm_4 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_5 = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p) + v(out_i_n)) / 2
let cm_7 = (v(out_q_p) + v(out_q_n)) / 2
wrdata startup_a_slow.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7

* range B, fast ramp and kick
alterparam range=1
alterparam t_ramp=t_fast
alterparam i_kick=i_kick_on
reset
tran 20n 72u 0 50n uic
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_1 = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
let cm_2 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_3 = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
let cm_4 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_5 = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p) + v(out_i_n)) / 2
let cm_7 = (v(out_q_p) + v(out_q_n)) / 2
let vsd_unit = v(vdd) - v(xdut.xsec1.xgm1_i.tail_a)
let vsd_gc = v(vdd) - v(xdut.xsec1.xint1.xgc_i_tail_a)
wrdata startup_b_fast.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7 vsd_unit vsd_gc

* range B, slow ramp
alterparam t_ramp=t_slow
alterparam i_kick=0
reset
tran 20n 250u 0 50n uic
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_1 = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
let cm_2 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_3 = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
let cm_4 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_5 = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p) + v(out_i_n)) / 2
let cm_7 = (v(out_q_p) + v(out_q_n)) / 2
wrdata startup_b_slow.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7
.endc
.end
