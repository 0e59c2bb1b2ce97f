* startup.sp: supply ramp, settled supply current and node common mode, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

* ------------------------------------------------------------------ stimulus
* The tails' source-drain voltages are kept as records (least headroom is at
* ss_cold). Supply and reference ramp from zero in 10 us; range_b is tied to the ramping
* supply in range B, as a pin strapped high would be.
.param t_ramp=10u
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
vsupref vddref 0 pwl(0 0 {t_ramp} {vdd})
vrange rangesrc 0 pwl(0 0 {t_ramp} {range*vdd})
rrange rangesrc range_b 1k
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* range A
tran 20n 50u 0 50n uic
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
let vsd_gc = v(vdd) - v(xdut.xsec1.xint1.xgc_i.tail_a)
let vsd_unit = v(vdd) - v(xdut.xsec1.xgm1_i.tail_a)
let vsd_cmfb = v(vdd) - v(xdut.xsec1.xint1.xcmfb_i.tp)
wrdata startup_a.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7 vsd_gc vsd_unit vsd_cmfb

* range B
alterparam range=1
reset
tran 20n 50u 0 50n uic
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
let vsd_gc = v(vdd) - v(xdut.xsec1.xint1.xgc_i.tail_a)
let vsd_unit = v(vdd) - v(xdut.xsec1.xgm1_i.tail_a)
let vsd_cmfb = v(vdd) - v(xdut.xsec1.xint1.xcmfb_i.tp)
wrdata startup_b.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7 vsd_gc vsd_unit vsd_cmfb
.endc
.end
