* =============================================================================
* glemira.spice: complex Gm-C channel filter, two biquads and bias
* =============================================================================

.include glemira_integrator.spice
.include glemira_biquad.spice

.subckt glemira vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n
+ iref range_b vcm

xbias vdd vss iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias

* ------------------------------------------------------------------ sections
* Section 1 carries the low-Q pole pair (Q 0.541), section 2 the high-Q pair (Q 1.307).
* Gq of section 2 is 1.065 units against the prototype's 0.857 (0.765 x 1.12).
* The summing-node lag puts a negative conductance of about epsilon Gu on each
* node, which peaks the upper band edge, and the extra 0.21 units take most of
* it out.
xsec1 in_i_p in_i_n in_q_p in_q_n mid_i_p mid_i_n mid_q_p mid_q_n vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b
+ vpc vnc_a vnc_b rb rbn vdd vss glemira_biquad gq=2.07 pad1=2.98 pad2=5.4 gnd1=13.95
xsec2 mid_i_p mid_i_n mid_q_p mid_q_n out_i_p out_i_n out_q_p out_q_n vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b
+ vpc vnc_a vnc_b rb rbn vdd vss glemira_biquad gq=1.065 pad1=3.84 pad2=5.23 gnd1=13.95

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
.ends glemira
