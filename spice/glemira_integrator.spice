* =============================================================================
* glemira_integrator.spice: one complex integrator pair, I and Q nodes
* =============================================================================
* i_*, q_*      integrator nodes (high impedance, V_CM)
* si_*, sq_*    summing nodes, where the other transconductors land
* cmfb_*        CMFB outputs
* cmctl_*       the cascodes' M4 gate lines; the level above joins each to its
*               CMFB output, so that a bench can break the common-mode loop there

.subckt glemira_integrator i_p i_n q_p q_n si_p si_n sq_p sq_n cmfb_i cmfb_q cmctl_i cmctl_q vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b
+ vpc vnc_a vnc_b rb rbn vdd vss

* ------------------------------------------------------------------ I node
xcasc_i si_p si_n i_p i_n cmctl_i vbm_a vbm_b vpc vnc_a vnc_b rb rbn vdd vss glemira_cascode
xcmfb_i i_p i_n vcm cmfb_i vbp_a vdd vss glemira_cmfb
* -Gc v(Q) into the I node. Gc is a main transconductor of 4.945 Gu less an
* undegenerated one of 0.945 Gu (outputs swapped), whose cubic term cancels the
* main one's: Gc reads full-swing nodes and its distortion set the filter's IM3.
xgc_i q_n q_p si_p si_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=4.945 tail=0.6435
xgcx_i q_n q_p si_n si_p vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=0.945 tail=0.3475

* ------------------------------------------------------------------ Q node
xcasc_q sq_p sq_n q_p q_n cmctl_q vbm_a vbm_b vpc vnc_a vnc_b rb rbn vdd vss glemira_cascode
xcmfb_q q_p q_n vcm cmfb_q vbp_a vdd vss glemira_cmfb
* +Gc v(I) into the Q node
xgc_q i_p i_n sq_p sq_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=4.945 tail=0.6435
xgcx_q i_p i_n sq_n sq_p vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=0.945 tail=0.3475

* ------------------------------------------------------------------ capacitors
* Two antiparallel floating MIMs a node, so that both plates load both sides alike.
* Their size sets the typical centre frequency of range A at 1.93 MHz.
xci1 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xci2 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xcq1 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xcq2 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16

* Grounded MIM, 0.5 pF a side. Without it the Gc tail capacitance couples the
* I and Q common modes into a loop of gain above 1 in range B, and the pair
* latches; see the design notes.
xgi_p i_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgi_n i_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgq_p q_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgq_n q_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------ wire load estimates
cwi_p i_p vss 10f
cwi_n i_n vss 10f
cwq_p q_p vss 10f
cwq_n q_n vss 10f
cwsi_p si_p vss 5f
cwsi_n si_n vss 5f
cwsq_p sq_p vss 5f
cwsq_n sq_n vss 5f
cwcmfb_i cmfb_i vss 3f
cwcmfb_q cmfb_q vss 3f
cwcmctl_i cmctl_i vss 2f
cwcmctl_q cmctl_q vss 2f
.ends glemira_integrator
