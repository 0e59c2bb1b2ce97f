* pair.sp: common-mode loops of the integrator pair alone, section 1 node 1
.include ../spice/glemira_integrator.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
iref vddref iref dc 10u
rref vddref iref 20meg
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k
xb vdd 0 iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias
ehold hold 0 xb.xsum 0 1

* ------------------------------------------------------------------ the pair in its first-section position
* Gm1, Gm2 and Gq feed its summing nodes with their inputs at rest; Gq and
* Gm4 read its nodes into held outputs. Padding and wire loads as in the filter.
xpair i_p i_n q_p q_n si_p si_n sq_p sq_n fb_i fb_q ctl_i ctl_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_integrator
xf_gm1_i vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_gm2_i vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_gq_i vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_gq_i i_n i_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_gm4_i i_p i_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_i0 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xpad_i1 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xgnd_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_ip i_p 0 20f
cw_in i_n 0 20f
cws_ip si_p 0 15f
cws_in si_n 0 15f
xf_gm1_q vcm vcm sq_p sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_gm2_q vcm vcm sq_p sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_gq_q vcm vcm sq_p sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_gq_q q_n q_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_gm4_q q_p q_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_q0 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xpad_q1 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xgnd_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_qp q_p 0 20f
cw_qn q_n 0 20f
cws_qp sq_p 0 15f
cws_qn sq_n 0 15f

* ------------------------------------------------------------------ probes
* Each CMFB loop is broken between the CMFB output and the cascodes' M4 gate
* line by a zero-volt source, with a current source into the gate line.
vp_i fb_i ctl_i dc 0 ac 0
ip_i 0 ctl_i dc 0 ac 0
vp_q fb_q ctl_q dc 0 ac 0
ip_q 0 ctl_q dc 0 ac 0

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
let cm_0 = (v(i_p) + v(i_n)) / 2
let cm_1 = (v(q_p) + v(q_n)) / 2
wrdata op_a.txt idd vref cm_0 cm_1
alter @vp_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_i)
let vctl = v(ctl_i)
wrdata pair_a_i_v.txt vfb vctl
alter @vp_i[acmag] = 0
alter @ip_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_i)
wrdata pair_a_i_i.txt iprobe
alter @ip_i[acmag] = 0
alter @vp_q[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_q)
let vctl = v(ctl_q)
wrdata pair_a_q_v.txt vfb vctl
alter @vp_q[acmag] = 0
alter @ip_q[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_q)
wrdata pair_a_q_i.txt iprobe
alter @ip_q[acmag] = 0

* range B
alterparam range=1
reset
op
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(i_p) + v(i_n)) / 2
let cm_1 = (v(q_p) + v(q_n)) / 2
wrdata op_b.txt idd vref cm_0 cm_1
alter @vp_i[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_i)
let vctl = v(ctl_i)
wrdata pair_b_i_v.txt vfb vctl
alter @vp_i[acmag] = 0
alter @ip_i[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_i)
wrdata pair_b_i_i.txt iprobe
alter @ip_i[acmag] = 0
alter @vp_q[acmag] = 1
ac dec 40 1 2g
let vfb = v(fb_q)
let vctl = v(ctl_q)
wrdata pair_b_q_v.txt vfb vctl
alter @vp_q[acmag] = 0
alter @ip_q[acmag] = 1
ac dec 40 1 2g
let iprobe = i(vp_q)
wrdata pair_b_q_i.txt iprobe
alter @ip_q[acmag] = 0
.endc
.end
