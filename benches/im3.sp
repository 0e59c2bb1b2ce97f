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
* M5 drain currents of every node, slice A
save @m.xdut.xsec1.xint1.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint1.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint1.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint1.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint2.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint2.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint2.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec1.xint2.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint1.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint1.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint1.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint1.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint2.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint2.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint2.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsec2.xint2.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
tran 5n 30u 0 5n
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let m5_11ip = @m.xdut.xsec1.xint1.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_11in = @m.xdut.xsec1.xint1.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_11qp = @m.xdut.xsec1.xint1.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_11qn = @m.xdut.xsec1.xint1.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_12ip = @m.xdut.xsec1.xint2.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_12in = @m.xdut.xsec1.xint2.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_12qp = @m.xdut.xsec1.xint2.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_12qn = @m.xdut.xsec1.xint2.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_21ip = @m.xdut.xsec2.xint1.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_21in = @m.xdut.xsec2.xint1.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_21qp = @m.xdut.xsec2.xint1.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_21qn = @m.xdut.xsec2.xint1.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_22ip = @m.xdut.xsec2.xint2.xcasc_i.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_22in = @m.xdut.xsec2.xint2.xcasc_i.xm5an.msky130_fd_pr__nfet_01v8[id]
let m5_22qp = @m.xdut.xsec2.xint2.xcasc_q.xm5ap.msky130_fd_pr__nfet_01v8[id]
let m5_22qn = @m.xdut.xsec2.xint2.xcasc_q.xm5an.msky130_fd_pr__nfet_01v8[id]
wrdata im3.txt vi vq m5_11ip m5_11in m5_11qp m5_11qn m5_12ip m5_12in m5_12qp m5_12qn m5_21ip m5_21in m5_21qp m5_21qn m5_22ip m5_22in m5_22qp m5_22qn
.endc
.end
