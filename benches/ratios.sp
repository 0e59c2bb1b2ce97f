* ratios.sp: alpha, epsilon, gamma, phf and C_T of every node position, both ranges
.include ../spice/glemira.spice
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

* Each node position of the I path is built alone: its integrator pair, the
* transconductors that feed its summing nodes (inputs at rest) and those that
* read its nodes (outputs held), with the padding, wire loads and output load
* of the filter. The loops of the filter are open, so the node's own loss and
* capacitance can be read. Test currents go in as quadrature pairs at the I
* and Q nodes: the mean of the two rotations cancels the Gc coupling of the
* pair exactly, and the ratio of the responses to summing-node and node
* injection is the cascode's current transfer.

* ------------------------------------------------------------------ section 1 node 1
xn1_1 n1_1_i_p n1_1_i_n n1_1_q_p n1_1_q_n n1_1_si_p n1_1_si_n n1_1_sq_p n1_1_sq_n fb_n1_1_i fb_n1_1_q fb_n1_1_i fb_n1_1_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_integrator
xf_n1_1_gm1_i vcm vcm n1_1_si_p n1_1_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_n1_1_gm2_i vcm vcm n1_1_si_p n1_1_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_n1_1_gq_i vcm vcm n1_1_si_p n1_1_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_n1_1_gq_i n1_1_i_n n1_1_i_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_n1_1_gm4_i n1_1_i_p n1_1_i_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_n1_1_i0 n1_1_i_p n1_1_i_n sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xpad_n1_1_i1 n1_1_i_n n1_1_i_p sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xgnd_n1_1_ip n1_1_i_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n1_1_in n1_1_i_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n1_1_ip n1_1_i_p 0 20f
cws_n1_1_ip n1_1_si_p 0 15f
cw_n1_1_in n1_1_i_n 0 20f
cws_n1_1_in n1_1_si_n 0 15f
xf_n1_1_gm1_q vcm vcm n1_1_sq_p n1_1_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_n1_1_gm2_q vcm vcm n1_1_sq_p n1_1_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_n1_1_gq_q vcm vcm n1_1_sq_p n1_1_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_n1_1_gq_q n1_1_q_n n1_1_q_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xr_n1_1_gm4_q n1_1_q_p n1_1_q_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_n1_1_q0 n1_1_q_p n1_1_q_n sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xpad_n1_1_q1 n1_1_q_n n1_1_q_p sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
xgnd_n1_1_qp n1_1_q_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n1_1_qn n1_1_q_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n1_1_qp n1_1_q_p 0 20f
cws_n1_1_qp n1_1_sq_p 0 15f
cw_n1_1_qn n1_1_q_n 0 20f
cws_n1_1_qn n1_1_sq_n 0 15f

* ------------------------------------------------------------------ section 1 node 2
xn2_1 n2_1_i_p n2_1_i_n n2_1_q_p n2_1_q_n n2_1_si_p n2_1_si_n n2_1_sq_p n2_1_sq_n fb_n2_1_i fb_n2_1_q fb_n2_1_i fb_n2_1_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_integrator
xf_n2_1_gm4_i vcm vcm n2_1_si_p n2_1_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xr_n2_1_gm2_i n2_1_i_n n2_1_i_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xr_n2_1_gm1_i n2_1_i_p n2_1_i_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xpad_n2_1_i0 n2_1_i_p n2_1_i_n sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpad_n2_1_i1 n2_1_i_n n2_1_i_p sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xgnd_n2_1_ip n2_1_i_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n2_1_in n2_1_i_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n2_1_ip n2_1_i_p 0 20f
cws_n2_1_ip n2_1_si_p 0 10f
cw_n2_1_in n2_1_i_n 0 20f
cws_n2_1_in n2_1_si_n 0 10f
xf_n2_1_gm4_q vcm vcm n2_1_sq_p n2_1_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xr_n2_1_gm2_q n2_1_q_n n2_1_q_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xr_n2_1_gm1_q n2_1_q_p n2_1_q_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xpad_n2_1_q0 n2_1_q_p n2_1_q_n sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xpad_n2_1_q1 n2_1_q_n n2_1_q_p sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xgnd_n2_1_qp n2_1_q_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n2_1_qn n2_1_q_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n2_1_qp n2_1_q_p 0 20f
cws_n2_1_qp n2_1_sq_p 0 10f
cw_n2_1_qn n2_1_q_n 0 20f
cws_n2_1_qn n2_1_sq_n 0 10f

* ------------------------------------------------------------------ section 2 node 1
xn1_2 n1_2_i_p n1_2_i_n n1_2_q_p n1_2_q_n n1_2_si_p n1_2_si_n n1_2_sq_p n1_2_sq_n fb_n1_2_i fb_n1_2_q fb_n1_2_i fb_n1_2_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_integrator
xf_n1_2_gm1_i vcm vcm n1_2_si_p n1_2_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_n1_2_gm2_i vcm vcm n1_2_si_p n1_2_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_n1_2_gq_i vcm vcm n1_2_si_p n1_2_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.065 tail=0.45
xr_n1_2_gq_i n1_2_i_n n1_2_i_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.065 tail=0.45
xr_n1_2_gm4_i n1_2_i_p n1_2_i_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_n1_2_i0 n1_2_i_p n1_2_i_n sky130_fd_pr__cap_mim_m3_1 w=3.84 l=3.84
xpad_n1_2_i1 n1_2_i_n n1_2_i_p sky130_fd_pr__cap_mim_m3_1 w=3.84 l=3.84
xgnd_n1_2_ip n1_2_i_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n1_2_in n1_2_i_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n1_2_ip n1_2_i_p 0 20f
cws_n1_2_ip n1_2_si_p 0 15f
cw_n1_2_in n1_2_i_n 0 20f
cws_n1_2_in n1_2_si_n 0 15f
xf_n1_2_gm1_q vcm vcm n1_2_sq_p n1_2_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xf_n1_2_gm2_q vcm vcm n1_2_sq_p n1_2_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xf_n1_2_gq_q vcm vcm n1_2_sq_p n1_2_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.065 tail=0.45
xr_n1_2_gq_q n1_2_q_n n1_2_q_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.065 tail=0.45
xr_n1_2_gm4_q n1_2_q_p n1_2_q_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xpad_n1_2_q0 n1_2_q_p n1_2_q_n sky130_fd_pr__cap_mim_m3_1 w=3.84 l=3.84
xpad_n1_2_q1 n1_2_q_n n1_2_q_p sky130_fd_pr__cap_mim_m3_1 w=3.84 l=3.84
xgnd_n1_2_qp n1_2_q_p 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgnd_n1_2_qn n1_2_q_n 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
cw_n1_2_qp n1_2_q_p 0 20f
cws_n1_2_qp n1_2_sq_p 0 15f
cw_n1_2_qn n1_2_q_n 0 20f
cws_n1_2_qn n1_2_sq_n 0 15f

* ------------------------------------------------------------------ section 2 node 2
xn2_2 n2_2_i_p n2_2_i_n n2_2_q_p n2_2_q_n n2_2_si_p n2_2_si_n n2_2_sq_p n2_2_sq_n fb_n2_2_i fb_n2_2_q fb_n2_2_i fb_n2_2_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_integrator
xf_n2_2_gm4_i vcm vcm n2_2_si_p n2_2_si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xr_n2_2_gm2_i n2_2_i_n n2_2_i_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xpad_n2_2_i0 n2_2_i_p n2_2_i_n sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
xpad_n2_2_i1 n2_2_i_n n2_2_i_p sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
cws_n2_2_ip n2_2_si_p 0 10f
cl_n2_2_ip n2_2_i_p 0 0.5p
cws_n2_2_in n2_2_si_n 0 10f
cl_n2_2_in n2_2_i_n 0 0.5p
xf_n2_2_gm4_q vcm vcm n2_2_sq_p n2_2_sq_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2
xr_n2_2_gm2_q n2_2_q_n n2_2_q_p hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xpad_n2_2_q0 n2_2_q_p n2_2_q_n sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
xpad_n2_2_q1 n2_2_q_n n2_2_q_p sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
cws_n2_2_qp n2_2_sq_p 0 10f
cl_n2_2_qp n2_2_q_p 0 0.5p
cws_n2_2_qn n2_2_sq_n 0 10f
cl_n2_2_qn n2_2_q_n 0 0.5p

* ------------------------------------------------------------------ test currents
inode_n1_1_ip 0 n1_1_i_p dc 0 ac 0
inode_n1_1_in 0 n1_1_i_n dc 0 ac 0
inode_n1_1_qp 0 n1_1_q_p dc 0 ac 0
inode_n1_1_qn 0 n1_1_q_n dc 0 ac 0
isum_n1_1_ip 0 n1_1_si_p dc 0 ac 0
isum_n1_1_in 0 n1_1_si_n dc 0 ac 0
isum_n1_1_qp 0 n1_1_sq_p dc 0 ac 0
isum_n1_1_qn 0 n1_1_sq_n dc 0 ac 0
inode_n2_1_ip 0 n2_1_i_p dc 0 ac 0
inode_n2_1_in 0 n2_1_i_n dc 0 ac 0
inode_n2_1_qp 0 n2_1_q_p dc 0 ac 0
inode_n2_1_qn 0 n2_1_q_n dc 0 ac 0
isum_n2_1_ip 0 n2_1_si_p dc 0 ac 0
isum_n2_1_in 0 n2_1_si_n dc 0 ac 0
isum_n2_1_qp 0 n2_1_sq_p dc 0 ac 0
isum_n2_1_qn 0 n2_1_sq_n dc 0 ac 0
inode_n1_2_ip 0 n1_2_i_p dc 0 ac 0
inode_n1_2_in 0 n1_2_i_n dc 0 ac 0
inode_n1_2_qp 0 n1_2_q_p dc 0 ac 0
inode_n1_2_qn 0 n1_2_q_n dc 0 ac 0
isum_n1_2_ip 0 n1_2_si_p dc 0 ac 0
isum_n1_2_in 0 n1_2_si_n dc 0 ac 0
isum_n1_2_qp 0 n1_2_sq_p dc 0 ac 0
isum_n1_2_qn 0 n1_2_sq_n dc 0 ac 0
inode_n2_2_ip 0 n2_2_i_p dc 0 ac 0
inode_n2_2_in 0 n2_2_i_n dc 0 ac 0
inode_n2_2_qp 0 n2_2_q_p dc 0 ac 0
inode_n2_2_qn 0 n2_2_q_n dc 0 ac 0
isum_n2_2_ip 0 n2_2_si_p dc 0 ac 0
isum_n2_2_in 0 n2_2_si_n dc 0 ac 0
isum_n2_2_qp 0 n2_2_sq_p dc 0 ac 0
isum_n2_2_qn 0 n2_2_sq_n dc 0 ac 0

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale
* range A
op
let vds5_n1_1 = v(n1_1_i_p) - v(n1_1_si_p)
let vds5_n2_1 = v(n2_1_i_p) - v(n2_1_si_p)
let vds5_n1_2 = v(n1_2_i_p) - v(n1_2_si_p)
let vds5_n2_2 = v(n2_2_i_p) - v(n2_2_si_p)
wrdata ratios_a_op.txt vds5_n1_1 vds5_n2_1 vds5_n1_2 vds5_n2_2
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(n1_1_i_p) + v(n1_1_i_n)) / 2
let cm_1 = (v(n1_1_q_p) + v(n1_1_q_n)) / 2
let cm_2 = (v(n2_1_i_p) + v(n2_1_i_n)) / 2
let cm_3 = (v(n2_1_q_p) + v(n2_1_q_n)) / 2
let cm_4 = (v(n1_2_i_p) + v(n1_2_i_n)) / 2
let cm_5 = (v(n1_2_q_p) + v(n1_2_q_n)) / 2
let cm_6 = (v(n2_2_i_p) + v(n2_2_i_n)) / 2
let cm_7 = (v(n2_2_q_p) + v(n2_2_q_n)) / 2
wrdata op_a.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7
alter @inode_n1_1_ip[acmag] = 1u
alter @inode_n1_1_in[acmag] = 1u
alter @inode_n1_1_in[acphase] = 180
alter @inode_n1_1_qp[acmag] = 1u
alter @inode_n1_1_qn[acmag] = 1u
alter @inode_n1_1_qp[acphase] = -90
alter @inode_n1_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_a_n1_1_node_pos.txt vd
alter @inode_n1_1_ip[acmag] = 1u
alter @inode_n1_1_in[acmag] = 1u
alter @inode_n1_1_in[acphase] = 180
alter @inode_n1_1_qp[acmag] = 1u
alter @inode_n1_1_qn[acmag] = 1u
alter @inode_n1_1_qp[acphase] = 90
alter @inode_n1_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_a_n1_1_node_neg.txt vd
alter @inode_n1_1_ip[acmag] = 0
alter @inode_n1_1_in[acmag] = 0
alter @inode_n1_1_qp[acmag] = 0
alter @inode_n1_1_qn[acmag] = 0
alter @isum_n1_1_ip[acmag] = 1u
alter @isum_n1_1_in[acmag] = 1u
alter @isum_n1_1_in[acphase] = 180
alter @isum_n1_1_qp[acmag] = 1u
alter @isum_n1_1_qn[acmag] = 1u
alter @isum_n1_1_qp[acphase] = -90
alter @isum_n1_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_a_n1_1_sum_pos.txt vd
alter @isum_n1_1_ip[acmag] = 1u
alter @isum_n1_1_in[acmag] = 1u
alter @isum_n1_1_in[acphase] = 180
alter @isum_n1_1_qp[acmag] = 1u
alter @isum_n1_1_qn[acmag] = 1u
alter @isum_n1_1_qp[acphase] = 90
alter @isum_n1_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_a_n1_1_sum_neg.txt vd
alter @isum_n1_1_ip[acmag] = 0
alter @isum_n1_1_in[acmag] = 0
alter @isum_n1_1_qp[acmag] = 0
alter @isum_n1_1_qn[acmag] = 0
alter @inode_n2_1_ip[acmag] = 1u
alter @inode_n2_1_in[acmag] = 1u
alter @inode_n2_1_in[acphase] = 180
alter @inode_n2_1_qp[acmag] = 1u
alter @inode_n2_1_qn[acmag] = 1u
alter @inode_n2_1_qp[acphase] = -90
alter @inode_n2_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_a_n2_1_node_pos.txt vd
alter @inode_n2_1_ip[acmag] = 1u
alter @inode_n2_1_in[acmag] = 1u
alter @inode_n2_1_in[acphase] = 180
alter @inode_n2_1_qp[acmag] = 1u
alter @inode_n2_1_qn[acmag] = 1u
alter @inode_n2_1_qp[acphase] = 90
alter @inode_n2_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_a_n2_1_node_neg.txt vd
alter @inode_n2_1_ip[acmag] = 0
alter @inode_n2_1_in[acmag] = 0
alter @inode_n2_1_qp[acmag] = 0
alter @inode_n2_1_qn[acmag] = 0
alter @isum_n2_1_ip[acmag] = 1u
alter @isum_n2_1_in[acmag] = 1u
alter @isum_n2_1_in[acphase] = 180
alter @isum_n2_1_qp[acmag] = 1u
alter @isum_n2_1_qn[acmag] = 1u
alter @isum_n2_1_qp[acphase] = -90
alter @isum_n2_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_a_n2_1_sum_pos.txt vd
alter @isum_n2_1_ip[acmag] = 1u
alter @isum_n2_1_in[acmag] = 1u
alter @isum_n2_1_in[acphase] = 180
alter @isum_n2_1_qp[acmag] = 1u
alter @isum_n2_1_qn[acmag] = 1u
alter @isum_n2_1_qp[acphase] = 90
alter @isum_n2_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_a_n2_1_sum_neg.txt vd
alter @isum_n2_1_ip[acmag] = 0
alter @isum_n2_1_in[acmag] = 0
alter @isum_n2_1_qp[acmag] = 0
alter @isum_n2_1_qn[acmag] = 0
alter @inode_n1_2_ip[acmag] = 1u
alter @inode_n1_2_in[acmag] = 1u
alter @inode_n1_2_in[acphase] = 180
alter @inode_n1_2_qp[acmag] = 1u
alter @inode_n1_2_qn[acmag] = 1u
alter @inode_n1_2_qp[acphase] = -90
alter @inode_n1_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_a_n1_2_node_pos.txt vd
alter @inode_n1_2_ip[acmag] = 1u
alter @inode_n1_2_in[acmag] = 1u
alter @inode_n1_2_in[acphase] = 180
alter @inode_n1_2_qp[acmag] = 1u
alter @inode_n1_2_qn[acmag] = 1u
alter @inode_n1_2_qp[acphase] = 90
alter @inode_n1_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_a_n1_2_node_neg.txt vd
alter @inode_n1_2_ip[acmag] = 0
alter @inode_n1_2_in[acmag] = 0
alter @inode_n1_2_qp[acmag] = 0
alter @inode_n1_2_qn[acmag] = 0
alter @isum_n1_2_ip[acmag] = 1u
alter @isum_n1_2_in[acmag] = 1u
alter @isum_n1_2_in[acphase] = 180
alter @isum_n1_2_qp[acmag] = 1u
alter @isum_n1_2_qn[acmag] = 1u
alter @isum_n1_2_qp[acphase] = -90
alter @isum_n1_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_a_n1_2_sum_pos.txt vd
alter @isum_n1_2_ip[acmag] = 1u
alter @isum_n1_2_in[acmag] = 1u
alter @isum_n1_2_in[acphase] = 180
alter @isum_n1_2_qp[acmag] = 1u
alter @isum_n1_2_qn[acmag] = 1u
alter @isum_n1_2_qp[acphase] = 90
alter @isum_n1_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_a_n1_2_sum_neg.txt vd
alter @isum_n1_2_ip[acmag] = 0
alter @isum_n1_2_in[acmag] = 0
alter @isum_n1_2_qp[acmag] = 0
alter @isum_n1_2_qn[acmag] = 0
alter @inode_n2_2_ip[acmag] = 1u
alter @inode_n2_2_in[acmag] = 1u
alter @inode_n2_2_in[acphase] = 180
alter @inode_n2_2_qp[acmag] = 1u
alter @inode_n2_2_qn[acmag] = 1u
alter @inode_n2_2_qp[acphase] = -90
alter @inode_n2_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_a_n2_2_node_pos.txt vd
alter @inode_n2_2_ip[acmag] = 1u
alter @inode_n2_2_in[acmag] = 1u
alter @inode_n2_2_in[acphase] = 180
alter @inode_n2_2_qp[acmag] = 1u
alter @inode_n2_2_qn[acmag] = 1u
alter @inode_n2_2_qp[acphase] = 90
alter @inode_n2_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_a_n2_2_node_neg.txt vd
alter @inode_n2_2_ip[acmag] = 0
alter @inode_n2_2_in[acmag] = 0
alter @inode_n2_2_qp[acmag] = 0
alter @inode_n2_2_qn[acmag] = 0
alter @isum_n2_2_ip[acmag] = 1u
alter @isum_n2_2_in[acmag] = 1u
alter @isum_n2_2_in[acphase] = 180
alter @isum_n2_2_qp[acmag] = 1u
alter @isum_n2_2_qn[acmag] = 1u
alter @isum_n2_2_qp[acphase] = -90
alter @isum_n2_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_a_n2_2_sum_pos.txt vd
alter @isum_n2_2_ip[acmag] = 1u
alter @isum_n2_2_in[acmag] = 1u
alter @isum_n2_2_in[acphase] = 180
alter @isum_n2_2_qp[acmag] = 1u
alter @isum_n2_2_qn[acmag] = 1u
alter @isum_n2_2_qp[acphase] = 90
alter @isum_n2_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_a_n2_2_sum_neg.txt vd
alter @isum_n2_2_ip[acmag] = 0
alter @isum_n2_2_in[acmag] = 0
alter @isum_n2_2_qp[acmag] = 0
alter @isum_n2_2_qn[acmag] = 0

* range B
alterparam range=1
reset
op
let vds5_n1_1 = v(n1_1_i_p) - v(n1_1_si_p)
let vds5_n2_1 = v(n2_1_i_p) - v(n2_1_si_p)
let vds5_n1_2 = v(n1_2_i_p) - v(n1_2_si_p)
let vds5_n2_2 = v(n2_2_i_p) - v(n2_2_si_p)
wrdata ratios_b_op.txt vds5_n1_1 vds5_n2_1 vds5_n1_2 vds5_n2_2
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(n1_1_i_p) + v(n1_1_i_n)) / 2
let cm_1 = (v(n1_1_q_p) + v(n1_1_q_n)) / 2
let cm_2 = (v(n2_1_i_p) + v(n2_1_i_n)) / 2
let cm_3 = (v(n2_1_q_p) + v(n2_1_q_n)) / 2
let cm_4 = (v(n1_2_i_p) + v(n1_2_i_n)) / 2
let cm_5 = (v(n1_2_q_p) + v(n1_2_q_n)) / 2
let cm_6 = (v(n2_2_i_p) + v(n2_2_i_n)) / 2
let cm_7 = (v(n2_2_q_p) + v(n2_2_q_n)) / 2
wrdata op_b.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7
alter @inode_n1_1_ip[acmag] = 1u
alter @inode_n1_1_in[acmag] = 1u
alter @inode_n1_1_in[acphase] = 180
alter @inode_n1_1_qp[acmag] = 1u
alter @inode_n1_1_qn[acmag] = 1u
alter @inode_n1_1_qp[acphase] = -90
alter @inode_n1_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_b_n1_1_node_pos.txt vd
alter @inode_n1_1_ip[acmag] = 1u
alter @inode_n1_1_in[acmag] = 1u
alter @inode_n1_1_in[acphase] = 180
alter @inode_n1_1_qp[acmag] = 1u
alter @inode_n1_1_qn[acmag] = 1u
alter @inode_n1_1_qp[acphase] = 90
alter @inode_n1_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_b_n1_1_node_neg.txt vd
alter @inode_n1_1_ip[acmag] = 0
alter @inode_n1_1_in[acmag] = 0
alter @inode_n1_1_qp[acmag] = 0
alter @inode_n1_1_qn[acmag] = 0
alter @isum_n1_1_ip[acmag] = 1u
alter @isum_n1_1_in[acmag] = 1u
alter @isum_n1_1_in[acphase] = 180
alter @isum_n1_1_qp[acmag] = 1u
alter @isum_n1_1_qn[acmag] = 1u
alter @isum_n1_1_qp[acphase] = -90
alter @isum_n1_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_b_n1_1_sum_pos.txt vd
alter @isum_n1_1_ip[acmag] = 1u
alter @isum_n1_1_in[acmag] = 1u
alter @isum_n1_1_in[acphase] = 180
alter @isum_n1_1_qp[acmag] = 1u
alter @isum_n1_1_qn[acmag] = 1u
alter @isum_n1_1_qp[acphase] = 90
alter @isum_n1_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_1_i_p) - v(n1_1_i_n)
wrdata ratios_b_n1_1_sum_neg.txt vd
alter @isum_n1_1_ip[acmag] = 0
alter @isum_n1_1_in[acmag] = 0
alter @isum_n1_1_qp[acmag] = 0
alter @isum_n1_1_qn[acmag] = 0
alter @inode_n2_1_ip[acmag] = 1u
alter @inode_n2_1_in[acmag] = 1u
alter @inode_n2_1_in[acphase] = 180
alter @inode_n2_1_qp[acmag] = 1u
alter @inode_n2_1_qn[acmag] = 1u
alter @inode_n2_1_qp[acphase] = -90
alter @inode_n2_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_b_n2_1_node_pos.txt vd
alter @inode_n2_1_ip[acmag] = 1u
alter @inode_n2_1_in[acmag] = 1u
alter @inode_n2_1_in[acphase] = 180
alter @inode_n2_1_qp[acmag] = 1u
alter @inode_n2_1_qn[acmag] = 1u
alter @inode_n2_1_qp[acphase] = 90
alter @inode_n2_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_b_n2_1_node_neg.txt vd
alter @inode_n2_1_ip[acmag] = 0
alter @inode_n2_1_in[acmag] = 0
alter @inode_n2_1_qp[acmag] = 0
alter @inode_n2_1_qn[acmag] = 0
alter @isum_n2_1_ip[acmag] = 1u
alter @isum_n2_1_in[acmag] = 1u
alter @isum_n2_1_in[acphase] = 180
alter @isum_n2_1_qp[acmag] = 1u
alter @isum_n2_1_qn[acmag] = 1u
alter @isum_n2_1_qp[acphase] = -90
alter @isum_n2_1_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_b_n2_1_sum_pos.txt vd
alter @isum_n2_1_ip[acmag] = 1u
alter @isum_n2_1_in[acmag] = 1u
alter @isum_n2_1_in[acphase] = 180
alter @isum_n2_1_qp[acmag] = 1u
alter @isum_n2_1_qn[acmag] = 1u
alter @isum_n2_1_qp[acphase] = 90
alter @isum_n2_1_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_1_i_p) - v(n2_1_i_n)
wrdata ratios_b_n2_1_sum_neg.txt vd
alter @isum_n2_1_ip[acmag] = 0
alter @isum_n2_1_in[acmag] = 0
alter @isum_n2_1_qp[acmag] = 0
alter @isum_n2_1_qn[acmag] = 0
alter @inode_n1_2_ip[acmag] = 1u
alter @inode_n1_2_in[acmag] = 1u
alter @inode_n1_2_in[acphase] = 180
alter @inode_n1_2_qp[acmag] = 1u
alter @inode_n1_2_qn[acmag] = 1u
alter @inode_n1_2_qp[acphase] = -90
alter @inode_n1_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_b_n1_2_node_pos.txt vd
alter @inode_n1_2_ip[acmag] = 1u
alter @inode_n1_2_in[acmag] = 1u
alter @inode_n1_2_in[acphase] = 180
alter @inode_n1_2_qp[acmag] = 1u
alter @inode_n1_2_qn[acmag] = 1u
alter @inode_n1_2_qp[acphase] = 90
alter @inode_n1_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_b_n1_2_node_neg.txt vd
alter @inode_n1_2_ip[acmag] = 0
alter @inode_n1_2_in[acmag] = 0
alter @inode_n1_2_qp[acmag] = 0
alter @inode_n1_2_qn[acmag] = 0
alter @isum_n1_2_ip[acmag] = 1u
alter @isum_n1_2_in[acmag] = 1u
alter @isum_n1_2_in[acphase] = 180
alter @isum_n1_2_qp[acmag] = 1u
alter @isum_n1_2_qn[acmag] = 1u
alter @isum_n1_2_qp[acphase] = -90
alter @isum_n1_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_b_n1_2_sum_pos.txt vd
alter @isum_n1_2_ip[acmag] = 1u
alter @isum_n1_2_in[acmag] = 1u
alter @isum_n1_2_in[acphase] = 180
alter @isum_n1_2_qp[acmag] = 1u
alter @isum_n1_2_qn[acmag] = 1u
alter @isum_n1_2_qp[acphase] = 90
alter @isum_n1_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n1_2_i_p) - v(n1_2_i_n)
wrdata ratios_b_n1_2_sum_neg.txt vd
alter @isum_n1_2_ip[acmag] = 0
alter @isum_n1_2_in[acmag] = 0
alter @isum_n1_2_qp[acmag] = 0
alter @isum_n1_2_qn[acmag] = 0
alter @inode_n2_2_ip[acmag] = 1u
alter @inode_n2_2_in[acmag] = 1u
alter @inode_n2_2_in[acphase] = 180
alter @inode_n2_2_qp[acmag] = 1u
alter @inode_n2_2_qn[acmag] = 1u
alter @inode_n2_2_qp[acphase] = -90
alter @inode_n2_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_b_n2_2_node_pos.txt vd
alter @inode_n2_2_ip[acmag] = 1u
alter @inode_n2_2_in[acmag] = 1u
alter @inode_n2_2_in[acphase] = 180
alter @inode_n2_2_qp[acmag] = 1u
alter @inode_n2_2_qn[acmag] = 1u
alter @inode_n2_2_qp[acphase] = 90
alter @inode_n2_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_b_n2_2_node_neg.txt vd
alter @inode_n2_2_ip[acmag] = 0
alter @inode_n2_2_in[acmag] = 0
alter @inode_n2_2_qp[acmag] = 0
alter @inode_n2_2_qn[acmag] = 0
alter @isum_n2_2_ip[acmag] = 1u
alter @isum_n2_2_in[acmag] = 1u
alter @isum_n2_2_in[acphase] = 180
alter @isum_n2_2_qp[acmag] = 1u
alter @isum_n2_2_qn[acmag] = 1u
alter @isum_n2_2_qp[acphase] = -90
alter @isum_n2_2_qn[acphase] = 90
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_b_n2_2_sum_pos.txt vd
alter @isum_n2_2_ip[acmag] = 1u
alter @isum_n2_2_in[acmag] = 1u
alter @isum_n2_2_in[acphase] = 180
alter @isum_n2_2_qp[acmag] = 1u
alter @isum_n2_2_qn[acmag] = 1u
alter @isum_n2_2_qp[acphase] = 90
alter @isum_n2_2_qn[acphase] = 270
ac dec 20 10k 100meg
let vd = v(n2_2_i_p) - v(n2_2_i_n)
wrdata ratios_b_n2_2_sum_neg.txt vd
alter @isum_n2_2_ip[acmag] = 0
alter @isum_n2_2_in[acmag] = 0
alter @isum_n2_2_qp[acmag] = 0
alter @isum_n2_2_qn[acmag] = 0
.endc
.end
