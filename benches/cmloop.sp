* cmloop.sp: common-mode loop margin of the four I-path nodes, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* A test current into vcm moves the reference of every CMFB. Each error
* amplifier compares its sense node vs with vcm, so its loop gain is
* T = H / (1 - H), with H = v(vs) / v(vcm).
iinj 0 vcm dc 0 ac 1u

* Common-mode test currents into the I node of each position: the response at
* the Q node of the same pair is the I-to-Q common-mode coupling, whose square
* is the gain of the I-Q common-mode loop through the Gc tails.
iti1p 0 xdut.xsec1.n1_i_p dc 0 ac 0
iti1n 0 xdut.xsec1.n1_i_n dc 0 ac 0
iti2p 0 xdut.mid_i_p dc 0 ac 0
iti2n 0 xdut.mid_i_n dc 0 ac 0
iti3p 0 xdut.xsec2.n1_i_p dc 0 ac 0
iti3n 0 xdut.xsec2.n1_i_n dc 0 ac 0
iti4p 0 out_i_p dc 0 ac 0
iti4n 0 out_i_n dc 0 ac 0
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
ac dec 40 1 2g
let vref = v(vcm)
let vs_n1_1 = v(xdut.xsec1.xint1.xcmfb_i.vs)
let vs_n2_1 = v(xdut.xsec1.xint2.xcmfb_i.vs)
let vs_n1_2 = v(xdut.xsec2.xint1.xcmfb_i.vs)
let vs_n2_2 = v(xdut.xsec2.xint2.xcmfb_i.vs)
wrdata cmloop_a.txt vref vs_n1_1 vs_n2_1 vs_n1_2 vs_n2_2

alter @iinj[acmag] = 0
alter @iti1p[acmag] = 1u
alter @iti1n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_q = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
wrdata cross_a_n1_1.txt cm_i cm_q
alter @iti1p[acmag] = 0
alter @iti1n[acmag] = 0
alter @iti2p[acmag] = 1u
alter @iti2n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_q = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
wrdata cross_a_n2_1.txt cm_i cm_q
alter @iti2p[acmag] = 0
alter @iti2n[acmag] = 0
alter @iti3p[acmag] = 1u
alter @iti3n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_q = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
wrdata cross_a_n1_2.txt cm_i cm_q
alter @iti3p[acmag] = 0
alter @iti3n[acmag] = 0
alter @iti4p[acmag] = 1u
alter @iti4n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(out_i_p) + v(out_i_n)) / 2
let cm_q = (v(out_q_p) + v(out_q_n)) / 2
wrdata cross_a_n2_2.txt cm_i cm_q
alter @iti4p[acmag] = 0
alter @iti4n[acmag] = 0

* range B
alterparam range=1
reset
ac dec 40 1 2g
let vref = v(vcm)
let vs_n1_1 = v(xdut.xsec1.xint1.xcmfb_i.vs)
let vs_n2_1 = v(xdut.xsec1.xint2.xcmfb_i.vs)
let vs_n1_2 = v(xdut.xsec2.xint1.xcmfb_i.vs)
let vs_n2_2 = v(xdut.xsec2.xint2.xcmfb_i.vs)
wrdata cmloop_b.txt vref vs_n1_1 vs_n2_1 vs_n1_2 vs_n2_2

alter @iinj[acmag] = 0
alter @iti1p[acmag] = 1u
alter @iti1n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.xsec1.n1_i_p) + v(xdut.xsec1.n1_i_n)) / 2
let cm_q = (v(xdut.xsec1.n1_q_p) + v(xdut.xsec1.n1_q_n)) / 2
wrdata cross_b_n1_1.txt cm_i cm_q
alter @iti1p[acmag] = 0
alter @iti1n[acmag] = 0
alter @iti2p[acmag] = 1u
alter @iti2n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.mid_i_p) + v(xdut.mid_i_n)) / 2
let cm_q = (v(xdut.mid_q_p) + v(xdut.mid_q_n)) / 2
wrdata cross_b_n2_1.txt cm_i cm_q
alter @iti2p[acmag] = 0
alter @iti2n[acmag] = 0
alter @iti3p[acmag] = 1u
alter @iti3n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(xdut.xsec2.n1_i_p) + v(xdut.xsec2.n1_i_n)) / 2
let cm_q = (v(xdut.xsec2.n1_q_p) + v(xdut.xsec2.n1_q_n)) / 2
wrdata cross_b_n1_2.txt cm_i cm_q
alter @iti3p[acmag] = 0
alter @iti3n[acmag] = 0
alter @iti4p[acmag] = 1u
alter @iti4n[acmag] = 1u
ac dec 20 100k 200meg
let cm_i = (v(out_i_p) + v(out_i_n)) / 2
let cm_q = (v(out_q_p) + v(out_q_n)) / 2
wrdata cross_b_n2_2.txt cm_i cm_q
alter @iti4p[acmag] = 0
alter @iti4n[acmag] = 0
.endc
.end
