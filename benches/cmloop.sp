* cmloop.sp: common-mode loop margin of the four I-path nodes, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* A test current into vcm moves the reference of every CMFB. Each loop compares
* its sensed common mode with vcm, so its loop gain is T = H / (1 - H), with H
* the node common mode over v(vcm).
iinj 0 vcm dc 0 ac 1u
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* range A
ac dec 40 1k 2g
let vref = v(vcm)
let cm_n1_1 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_n2_1 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_n1_2 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_n2_2 = (v(out_i_p) + v(out_i_n)) / 2
wrdata cmloop_a.txt vref cm_n1_1 cm_n2_1 cm_n1_2 cm_n2_2

* range B
alterparam range=1
reset
ac dec 40 1k 2g
let vref = v(vcm)
let cm_n1_1 = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_n2_1 = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_n1_2 = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_n2_2 = (v(out_i_p) + v(out_i_n)) / 2
wrdata cmloop_b.txt vref cm_n1_1 cm_n2_1 cm_n1_2 cm_n2_2
.endc
.end
