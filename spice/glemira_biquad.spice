* =============================================================================
* glemira_biquad.spice: one complex biquad, I and Q paths
* =============================================================================
* node 1 (n1_*) and node 2 (out_*) of each path; node 2 is the section output
*   s C v1 = Gm1 vin - Gm2 v2 - Gq v1 -/+ Gc v1'
*   s C v2 = Gm4 v1              -/+ Gc v2'

.subckt glemira_biquad in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss
+ gq=2.07 pad1=10 pad2=10 gnd1=10

* ------------------------------------------------------------------ integrator pairs
xint1 n1_i_p n1_i_n n1_q_p n1_q_n s1_i_p s1_i_n s1_q_p s1_q_n fb1_i fb1_q fb1_i fb1_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss glemira_integrator
xint2 out_i_p out_i_n out_q_p out_q_n s2_i_p s2_i_n s2_q_p s2_q_n fb2_i fb2_q fb2_i fb2_q
+ vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss glemira_integrator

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
.ends glemira_biquad
