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
* -Gc v(Q) into the I node. Gc is a main transconductor of 4.9 Gu less a
* lightly degenerated one of 0.9 Gu (outputs swapped), whose cubic term cancels
* the main one's: Gc reads full-swing nodes and its distortion sets the
* filter's IM3. The split centres the net cubic term between ss_cold and
* ff_hot (ota bench).
* The Gc of the output pair sets the filter's output offset, so the main part's
* input pair is three times as wide (pw=3, a third of the offset variance; cq
* scaled as (W/L)^-1/4 from the 2.22/1 um fit, and the ota bench then reads Gc
* 69.36 uS at tt, 1.6% under the 70.46 uS before, which the unit MIM absorbs). Its
* added lag raised the Q of both ranges at ff_hot; the cancelling part's pair,
* four times as wide and as long (pw=pl=4), lags more in turn and gives the
* net Gc the lead that takes it back (Glemira design notes, section 2.17).
xgc_i q_n q_p si_p si_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=4.9 tail=0.6435 pw=3 cq=0.26404
xgcx_i q_n q_p si_n si_p vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=0.9 tail=0.3475 pw=4 pl=4

* ------------------------------------------------------------------ Q node
xcasc_q sq_p sq_n q_p q_n cmctl_q vbm_a vbm_b vpc vnc_a vnc_b rb rbn vdd vss glemira_cascode
xcmfb_q q_p q_n vcm cmfb_q vbp_a vdd vss glemira_cmfb
* +Gc v(I) into the Q node
xgc_q i_p i_n sq_p sq_n vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=4.9 tail=0.6435 pw=3 cq=0.26404
xgcx_q i_p i_n sq_n sq_p vbp_a vbp_b vbn_a vbn_b vdd vss glemira_ota units=0.9 tail=0.3475 pw=4 pl=4

* ------------------------------------------------------------------ capacitors
* Unit MIMs of the drawn array, typed out by scripts/mim_units.py from the
* layout script. In each node A and B are the two antiparallel halves of the
* floating capacitor, so that both plates load both sides alike, and C and D
* are its grounded parts (about 0.5 pF a side). Without them the Gc tail
* capacitance couples the I and Q common modes into a loop of gain above 1 in
* range B, and the pair latches. The unit size sets the typical centre
* frequency of range A at 1.93 MHz.
xcm_1_1 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_2 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_3 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_4 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_5 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_6 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_7 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_1_8 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_1 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_2 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_3 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_4 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_5 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_6 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_7 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_2_8 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_1 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_2 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_3 i_p vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_4 q_p vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_5 i_n vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_6 q_n vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_7 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_3_8 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_1 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_2 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_3 q_n vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_4 i_n vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_5 q_p vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_6 i_p vss sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_7 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_4_8 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_1 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_2 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_3 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_4 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_5 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_6 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_7 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_5_8 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_1 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_2 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_3 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_4 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_5 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_6 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_7 q_p q_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
xcm_6_8 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95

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
