* noise.sp: range A input-referred noise over 1.5 to 2.5 MHz
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* The quadrature gain is measured here, because .noise drives one source only
* and an I-only gain reads 6 dB low.
vsi_p si_p vcm dc 0 ac 0.5 0
vsi_n si_n vcm dc 0 ac 0.5 180
vsq_p sq_p vcm dc 0 ac 0.5 -90
vsq_n sq_n vcm dc 0 ac 0.5 90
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

ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata noise_gain.txt hi hq

noise v(out_i_p, out_i_n) vsi_p lin 201 1.4meg 2.6meg
setplot noise1
wrdata noise_a.txt onoise_spectrum
.endc
.end
