* ac.sp: Glemira frequency response and image rejection, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Quadrature inputs at V_CM, 1 V differential; Q lags I by 90 degrees for a
* positive-frequency input.
vsi_p si_p vcm dc 0 ac 0.5 0
vsi_n si_n vcm dc 0 ac 0.5 180
vsq_p sq_p vcm dc 0 ac 0.5 -90
vsq_n sq_n vcm dc 0 ac 0.5 90
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale
* range A
op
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
wrdata op_a.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7

alter @vsq_p[acphase] = -90
alter @vsq_n[acphase] = 90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_a_pos.txt hi hq

alter @vsq_p[acphase] = 90
alter @vsq_n[acphase] = -90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_a_neg.txt hi hq

* range B
alterparam range=1
reset

op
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
wrdata op_b.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7

alter @vsq_p[acphase] = -90
alter @vsq_n[acphase] = 90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_b_pos.txt hi hq

alter @vsq_p[acphase] = 90
alter @vsq_n[acphase] = -90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_b_neg.txt hi hq
.endc
.end
