* range_step.sp: output settling after range_b changes, in both directions
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* A positive-frequency tone at 2.5 MHz, 50 mV peak differential, sits inside
* both passbands' skirts; range_b rises at 20 us and falls at 40 us.
.param t_up=20u
.param t_down=40u
.param t_stop=100u
vsi_p si_p vcm dc 0 sin(0 25m 2.5meg 0 0 90)
vsi_n si_n vcm dc 0 sin(0 -25m 2.5meg 0 0 90)
vsq_p sq_p vcm dc 0 sin(0 25m 2.5meg 0 0 0)
vsq_n sq_n vcm dc 0 sin(0 -25m 2.5meg 0 0 0)
vrange rangesrc 0 pwl(0 0 {t_up} 0 {t_up+5n} {vdd} {t_down} {vdd} {t_down+5n} 0)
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

save out_i_p out_i_n out_q_p out_q_n vcm
tran 10n 100u 0 10n
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let cmi = (v(out_i_p) + v(out_i_n)) / 2
let cmq = (v(out_q_p) + v(out_q_n)) / 2
let vref = v(vcm)
wrdata range_step.txt vi vq cmi cmq vref
.endc
.end
