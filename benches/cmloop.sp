* cmloop.sp: common-mode loop gain of every I-path node, both ranges
.include ../spice/glemira.spice
.include glemira_open.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0

* ------------------------------------------------------------------ probes
* Each CMFB loop is broken between the CMFB output (fb_*) and the cascodes'
* M4 gate line (ctl_*) by a zero-volt source, with a current source into the
* gate line. One AC run drives the voltage source, one the current source,
* and the loop gain follows from both; the Q loops stay closed.
vp_n1_1_i fb_n1_1_i ctl_n1_1_i dc 0 ac 0
ip_n1_1_i 0 ctl_n1_1_i dc 0 ac 0
vp_n1_1_q fb_n1_1_q ctl_n1_1_q dc 0
vp_n2_1_i fb_n2_1_i ctl_n2_1_i dc 0 ac 0
ip_n2_1_i 0 ctl_n2_1_i dc 0 ac 0
vp_n2_1_q fb_n2_1_q ctl_n2_1_q dc 0
vp_n1_2_i fb_n1_2_i ctl_n1_2_i dc 0 ac 0
ip_n1_2_i 0 ctl_n1_2_i dc 0 ac 0
vp_n1_2_q fb_n1_2_q ctl_n1_2_q dc 0
vp_n2_2_i fb_n2_2_i ctl_n2_2_i dc 0 ac 0
ip_n2_2_i 0 ctl_n2_2_i dc 0 ac 0
vp_n2_2_q fb_n2_2_q ctl_n2_2_q dc 0

* ------------------------------------------------------------------ I-to-Q coupling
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
alter @vp_n1_1_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n1_1_i)
let vctl = v(ctl_n1_1_i)
wrdata cmloop_a_n1_1_v.txt vfb vctl
alter @vp_n1_1_i[acmag] = 0
alter @ip_n1_1_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n1_1_i)
wrdata cmloop_a_n1_1_i.txt iprobe
alter @ip_n1_1_i[acmag] = 0
alter @vp_n2_1_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n2_1_i)
let vctl = v(ctl_n2_1_i)
wrdata cmloop_a_n2_1_v.txt vfb vctl
alter @vp_n2_1_i[acmag] = 0
alter @ip_n2_1_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n2_1_i)
wrdata cmloop_a_n2_1_i.txt iprobe
alter @ip_n2_1_i[acmag] = 0
alter @vp_n1_2_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n1_2_i)
let vctl = v(ctl_n1_2_i)
wrdata cmloop_a_n1_2_v.txt vfb vctl
alter @vp_n1_2_i[acmag] = 0
alter @ip_n1_2_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n1_2_i)
wrdata cmloop_a_n1_2_i.txt iprobe
alter @ip_n1_2_i[acmag] = 0
alter @vp_n2_2_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n2_2_i)
let vctl = v(ctl_n2_2_i)
wrdata cmloop_a_n2_2_v.txt vfb vctl
alter @vp_n2_2_i[acmag] = 0
alter @ip_n2_2_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n2_2_i)
wrdata cmloop_a_n2_2_i.txt iprobe
alter @ip_n2_2_i[acmag] = 0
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
alter @vp_n1_1_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n1_1_i)
let vctl = v(ctl_n1_1_i)
wrdata cmloop_b_n1_1_v.txt vfb vctl
alter @vp_n1_1_i[acmag] = 0
alter @ip_n1_1_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n1_1_i)
wrdata cmloop_b_n1_1_i.txt iprobe
alter @ip_n1_1_i[acmag] = 0
alter @vp_n2_1_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n2_1_i)
let vctl = v(ctl_n2_1_i)
wrdata cmloop_b_n2_1_v.txt vfb vctl
alter @vp_n2_1_i[acmag] = 0
alter @ip_n2_1_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n2_1_i)
wrdata cmloop_b_n2_1_i.txt iprobe
alter @ip_n2_1_i[acmag] = 0
alter @vp_n1_2_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n1_2_i)
let vctl = v(ctl_n1_2_i)
wrdata cmloop_b_n1_2_v.txt vfb vctl
alter @vp_n1_2_i[acmag] = 0
alter @ip_n1_2_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n1_2_i)
wrdata cmloop_b_n1_2_i.txt iprobe
alter @ip_n1_2_i[acmag] = 0
alter @vp_n2_2_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_n2_2_i)
let vctl = v(ctl_n2_2_i)
wrdata cmloop_b_n2_2_v.txt vfb vctl
alter @vp_n2_2_i[acmag] = 0
alter @ip_n2_2_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_n2_2_i)
wrdata cmloop_b_n2_2_i.txt iprobe
alter @ip_n2_2_i[acmag] = 0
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
