* =============================================================================
* glemira_open.spice: the filter with its CM loops brought out
* =============================================================================
* typed out by scripts/open_loops.py from spice/glemira.spice,
* spice/glemira_biquad.spice and benches/fixture.spice

.subckt glemira_biquad_open in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n vcm vbp_a vbp_b vbm_a
+ vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss fb1_i fb1_q ctl1_i ctl1_q fb2_i fb2_q ctl2_i ctl2_q gq=2.07
+ pad1=10 pad2=10 gnd1=10

* ------------------------------------------------------------------ integrator pairs
xint1 n1_i_p n1_i_n n1_q_p n1_q_n s1_i_p s1_i_n s1_q_p s1_q_n fb1_i fb1_q ctl1_i ctl1_q vcm vbp_a vbp_b vbm_a
+ vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss glemira_integrator
xint2 out_i_p out_i_n out_q_p out_q_n s2_i_p s2_i_n s2_q_p s2_q_n fb2_i fb2_q ctl2_i ctl2_q vcm vbp_a vbp_b
+ vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss glemira_integrator

* ------------------------------------------------------------------ node 1
* Gm1 and Gm2 read full-swing nodes, so their tails run at 0.6 V x Gm for IM3.
* Gm2 and Gm4 run 1.12 units to widen the band that the extra Gq of section 2
* narrows. Gm1 at 1.07 units holds the gain at the IM3 tones near 0 dB.
xgm1_i in_i_p  in_i_n  s1_i_p s1_i_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.07 tail=0.6
xgm1_q in_q_p  in_q_n  s1_q_p s1_q_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.07 tail=0.6
xgm2_i out_i_n out_i_p s1_i_p s1_i_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.12 tail=0.6
xgm2_q out_q_n out_q_p s1_q_p s1_q_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.12 tail=0.6
xgq_i  n1_i_n  n1_i_p  s1_i_p s1_i_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units={gq}
xgq_q  n1_q_n  n1_q_p  s1_q_p s1_q_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units={gq}

* ------------------------------------------------------------------ node 2
* Gm4's input pair is twice as wide and long (pw=pl=2): in section 2 its offset
* is the next largest share of the output offset after Gc's.
xgm4_i n1_i_p  n1_i_n  s2_i_p s2_i_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.12 pw=2 pl=2
xgm4_q n1_q_p  n1_q_n  s2_q_p s2_q_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=1.12 pw=2 pl=2

* ------------------------------------------------------------------ padding MIM
* Brings every node to the C_T of the most heavily loaded one.
xp1i1 n1_i_p  n1_i_n  sky130_fd_pr__cap_mim_m3_1 w={pad1} l={pad1}
xp1i2 n1_i_n  n1_i_p  sky130_fd_pr__cap_mim_m3_1 w={pad1} l={pad1}
xp1q1 n1_q_p  n1_q_n  sky130_fd_pr__cap_mim_m3_1 w={pad1} l={pad1}
xp1q2 n1_q_n  n1_q_p  sky130_fd_pr__cap_mim_m3_1 w={pad1} l={pad1}
xp2i1 out_i_p out_i_n sky130_fd_pr__cap_mim_m3_1 w={pad2} l={pad2}
xp2i2 out_i_n out_i_p sky130_fd_pr__cap_mim_m3_1 w={pad2} l={pad2}
xp2q1 out_q_p out_q_n sky130_fd_pr__cap_mim_m3_1 w={pad2} l={pad2}
xp2q2 out_q_n out_q_p sky130_fd_pr__cap_mim_m3_1 w={pad2} l={pad2}

* ------------------------------------------------------------------ grounded MIM, node 1
* The wider Gc input pairs couple more of one path's common mode into the
* other's; grounded capacitance at the node lowers that coupling, and the
* floating padding is cut by half as much to keep C_T.
xg1ip n1_i_p vss sky130_fd_pr__cap_mim_m3_1 w={gnd1} l={gnd1}
xg1in n1_i_n vss sky130_fd_pr__cap_mim_m3_1 w={gnd1} l={gnd1}
xg1qp n1_q_p vss sky130_fd_pr__cap_mim_m3_1 w={gnd1} l={gnd1}
xg1qn n1_q_n vss sky130_fd_pr__cap_mim_m3_1 w={gnd1} l={gnd1}

* ------------------------------------------------------------------ wire load estimates
* Routes from the drawn pairs to the transconductors outside them.
cw1i_p n1_i_p vss 20f
cw1i_n n1_i_n vss 20f
cw1q_p n1_q_p vss 20f
cw1q_n n1_q_n vss 20f
cws1i_p s1_i_p vss 15f
cws1i_n s1_i_n vss 15f
cws1q_p s1_q_p vss 15f
cws1q_n s1_q_n vss 15f
cws2i_p s2_i_p vss 10f
cws2i_n s2_i_n vss 10f
cws2q_p s2_q_p vss 10f
cws2q_n s2_q_n vss 10f
.ends glemira_biquad_open

.subckt glemira_open vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n iref range_b vcm
+ fb_n1_1_i fb_n1_1_q ctl_n1_1_i ctl_n1_1_q fb_n2_1_i fb_n2_1_q ctl_n2_1_i ctl_n2_1_q fb_n1_2_i fb_n1_2_q
+ ctl_n1_2_i ctl_n1_2_q fb_n2_2_i fb_n2_2_q ctl_n2_2_i ctl_n2_2_q

xbias vdd vss iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias

* ------------------------------------------------------------------ sections
* Section 1 carries the low-Q pole pair (Q 0.541), section 2 the high-Q pair (Q 1.307).
* Gq of section 2 is 1.065 units against the prototype's 0.857 (0.765 x 1.12).
* The summing-node lag puts a negative conductance of about epsilon Gu on each
* node, which peaks the upper band edge, and the extra 0.21 units take most of
* it out.
xsec1 in_i_p in_i_n in_q_p in_q_n mid_i_p mid_i_n mid_q_p mid_q_n vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc
+ vnc_a vnc_b rb rbn vdd vss fb_n1_1_i fb_n1_1_q ctl_n1_1_i ctl_n1_1_q fb_n2_1_i fb_n2_1_q ctl_n2_1_i
+ ctl_n2_1_q glemira_biquad_open gq=2.07 pad1=2.98 pad2=5.4 gnd1=13.95
xsec2 mid_i_p mid_i_n mid_q_p mid_q_n out_i_p out_i_n out_q_p out_q_n vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b
+ vpc vnc_a vnc_b rb rbn vdd vss fb_n1_2_i fb_n1_2_q ctl_n1_2_i ctl_n1_2_q fb_n2_2_i fb_n2_2_q ctl_n2_2_i
+ ctl_n2_2_q glemira_biquad_open gq=1.065 pad1=3.84 pad2=5.23 gnd1=13.95

* ------------------------------------------------------------------ grounded MIM, section 1 output
* As at node 1 of each section; the last node has the output load instead.
xgmid_i_p mid_i_p vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgmid_i_n mid_i_n vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgmid_q_p mid_q_p vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xgmid_q_n mid_q_n vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95

* ------------------------------------------------------------------ wire load estimates
cwmid_i_p mid_i_p vss 20f
cwmid_i_n mid_i_n vss 20f
cwmid_q_p mid_q_p vss 20f
cwmid_q_n mid_q_n vss 20f
cwbias_p vbp_a vss 50f
cwbias_n vbn_a vss 50f
.ends glemira_open

* ------------------------------------------------------------------ fixture, with the opened filter
* The reference current is a 10 uA source with 20 MOhm of output resistance,
* fed from vddref so that idd is the filter's alone. Inputs see 2 kOhm a side;
* each output carries 0.5 pF a side. Each deck supplies vdd and vddref.

iref vddref iref dc 10u
rref vddref iref 20meg

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n iref range_b vcm fb_n1_1_i fb_n1_1_q
+ ctl_n1_1_i ctl_n1_1_q fb_n2_1_i fb_n2_1_q ctl_n2_1_i ctl_n2_1_q fb_n1_2_i fb_n1_2_q ctl_n1_2_i ctl_n1_2_q
+ fb_n2_2_i fb_n2_2_q ctl_n2_2_i ctl_n2_2_q glemira_open

rsi_p si_p in_i_p 2k
rsi_n si_n in_i_n 2k
rsq_p sq_p in_q_p 2k
rsq_n sq_n in_q_n 2k

cl_i_p out_i_p 0 0.5p
cl_i_n out_i_n 0 0.5p
cl_q_p out_q_p 0 0.5p
cl_q_n out_q_n 0 0.5p

* ------------------------------------------------------------------ operating point
* Integrator nodes at V_CM, summing nodes near V_SUM and CMFB lines near the
* M4 gate, all ports of glemira_integrator.
.nodeset v(xdut.xsec1.n1_i_p)={0.3*vdd} v(xdut.xsec1.n1_i_n)={0.3*vdd} v(xdut.xsec1.n1_q_p)={0.3*vdd}
+ v(xdut.xsec1.n1_q_n)={0.3*vdd}
.nodeset v(xdut.mid_i_p)={0.3*vdd} v(xdut.mid_i_n)={0.3*vdd} v(xdut.mid_q_p)={0.3*vdd}
+ v(xdut.mid_q_n)={0.3*vdd}
.nodeset v(xdut.xsec2.n1_i_p)={0.3*vdd} v(xdut.xsec2.n1_i_n)={0.3*vdd} v(xdut.xsec2.n1_q_p)={0.3*vdd}
+ v(xdut.xsec2.n1_q_n)={0.3*vdd}
.nodeset v(out_i_p)={0.3*vdd} v(out_i_n)={0.3*vdd} v(out_q_p)={0.3*vdd} v(out_q_n)={0.3*vdd}
.nodeset v(xdut.xsec1.s1_i_p)=0.31 v(xdut.xsec1.s1_i_n)=0.31 v(xdut.xsec1.s1_q_p)=0.31
+ v(xdut.xsec1.s1_q_n)=0.31
.nodeset v(xdut.xsec1.s2_i_p)=0.31 v(xdut.xsec1.s2_i_n)=0.31 v(xdut.xsec1.s2_q_p)=0.31
+ v(xdut.xsec1.s2_q_n)=0.31
.nodeset v(xdut.xsec2.s1_i_p)=0.31 v(xdut.xsec2.s1_i_n)=0.31 v(xdut.xsec2.s1_q_p)=0.31
+ v(xdut.xsec2.s1_q_n)=0.31
.nodeset v(xdut.xsec2.s2_i_p)=0.31 v(xdut.xsec2.s2_i_n)=0.31 v(xdut.xsec2.s2_q_p)=0.31
+ v(xdut.xsec2.s2_q_n)=0.31
.nodeset v(fb_n1_1_i)=0.85 v(fb_n1_1_q)=0.85 v(fb_n2_1_i)=0.85 v(fb_n2_1_q)=0.85
.nodeset v(fb_n1_2_i)=0.85 v(fb_n1_2_q)=0.85 v(fb_n2_2_i)=0.85 v(fb_n2_2_q)=0.85

* trim integrators near balance
.include trim_nodesets.spice
