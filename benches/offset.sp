* offset.sp: differential output offsets of both ranges, from a transient
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Inputs rest at V_CM; range_b rises at 15 us with a 5 ns edge.
.param t_switch=15u
.param t_stop=30u
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0
vrange rangesrc 0 pwl(0 0 {t_switch} 0 {t_switch+5n} {vdd})
rrange rangesrc range_b 1k

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale

* operating point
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

save out_i_p out_i_n out_q_p out_q_n
tran 10n 30u 0 20n
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
wrdata offset.txt vi vq
.endc
.end
