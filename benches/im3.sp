* im3.sp: range A in-band IM3 with a complex two-tone, and the least M5 current
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Positive-frequency tones at 1.95 and 2.05 MHz, 50 mV peak differential each:
* I = cos, Q = sin. The 10 us to 30 us window holds whole periods of every tone
* and product (50 kHz grid).
.param t_start=10u
.param t_stop=30u
vsi_p1 si_p xi_p dc 0 sin(0 25m 1.95meg 0 0 90)
vsi_p2 xi_p vcm dc 0 sin(0 25m 2.05meg 0 0 90)
vsi_n1 si_n xi_n dc 0 sin(0 -25m 1.95meg 0 0 90)
vsi_n2 xi_n vcm dc 0 sin(0 -25m 2.05meg 0 0 90)
vsq_p1 sq_p xq_p dc 0 sin(0 25m 1.95meg 0 0 0)
vsq_p2 xq_p vcm dc 0 sin(0 25m 2.05meg 0 0 0)
vsq_n1 sq_n xq_n dc 0 sin(0 -25m 1.95meg 0 0 0)
vsq_n2 xq_n vcm dc 0 sin(0 -25m 2.05meg 0 0 0)
vrange range_b 0 dc 0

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
* M5 drain to source of every node, from the integrator ports
save xdut.xsec1.n1_i_p xdut.xsec1.s1_i_p xdut.xsec1.n1_i_n xdut.xsec1.s1_i_n xdut.xsec1.n1_q_p xdut.xsec1.s1_q_p xdut.xsec1.n1_q_n xdut.xsec1.s1_q_n
save xdut.mid_i_p xdut.xsec1.s2_i_p xdut.mid_i_n xdut.xsec1.s2_i_n xdut.mid_q_p xdut.xsec1.s2_q_p xdut.mid_q_n xdut.xsec1.s2_q_n
save xdut.xsec2.n1_i_p xdut.xsec2.s1_i_p xdut.xsec2.n1_i_n xdut.xsec2.s1_i_n xdut.xsec2.n1_q_p xdut.xsec2.s1_q_p xdut.xsec2.n1_q_n xdut.xsec2.s1_q_n
save out_i_p xdut.xsec2.s2_i_p out_i_n xdut.xsec2.s2_i_n out_q_p xdut.xsec2.s2_q_p out_q_n xdut.xsec2.s2_q_n
tran 5n 30u 0 5n
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let vds5_0 = v(xdut.xsec1.n1_i_p) - v(xdut.xsec1.s1_i_p)
let vds5_1 = v(xdut.xsec1.n1_i_n) - v(xdut.xsec1.s1_i_n)
let vds5_2 = v(xdut.xsec1.n1_q_p) - v(xdut.xsec1.s1_q_p)
let vds5_3 = v(xdut.xsec1.n1_q_n) - v(xdut.xsec1.s1_q_n)
let vds5_4 = v(xdut.mid_i_p) - v(xdut.xsec1.s2_i_p)
let vds5_5 = v(xdut.mid_i_n) - v(xdut.xsec1.s2_i_n)
let vds5_6 = v(xdut.mid_q_p) - v(xdut.xsec1.s2_q_p)
let vds5_7 = v(xdut.mid_q_n) - v(xdut.xsec1.s2_q_n)
let vds5_8 = v(xdut.xsec2.n1_i_p) - v(xdut.xsec2.s1_i_p)
let vds5_9 = v(xdut.xsec2.n1_i_n) - v(xdut.xsec2.s1_i_n)
let vds5_10 = v(xdut.xsec2.n1_q_p) - v(xdut.xsec2.s1_q_p)
let vds5_11 = v(xdut.xsec2.n1_q_n) - v(xdut.xsec2.s1_q_n)
let vds5_12 = v(out_i_p) - v(xdut.xsec2.s2_i_p)
let vds5_13 = v(out_i_n) - v(xdut.xsec2.s2_i_n)
let vds5_14 = v(out_q_p) - v(xdut.xsec2.s2_q_p)
let vds5_15 = v(out_q_n) - v(xdut.xsec2.s2_q_n)
wrdata im3.txt vi vq vds5_0 vds5_1 vds5_2 vds5_3 vds5_4 vds5_5 vds5_6 vds5_7 vds5_8 vds5_9 vds5_10 vds5_11 vds5_12 vds5_13 vds5_14 vds5_15
.endc
.end
