* cmfb_headroom.sp: CMFB margins, supply and trim unwinding, section 1 node 1 I, both ranges
.param vdd=1.8
.param range=0

* ------------------------------------------------------------------ node from its leaf cells
* The I node of section 1 node 1 is built from the leaves, so that their devices
* can be probed: bias, cascode, CMFB, the Gc pair reading a Q node held at vcm,
* the transconductors that feed the summing node and Gq reading the node itself,
* with the integrator's MIM on the node.
.param t_ramp=10u
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
vsupref vddref 0 pwl(0 0 {t_ramp} {vdd})
vrange rangesrc 0 pwl(0 0 {t_ramp} {range*vdd})
rrange rangesrc range_b 1k
iref vddref iref dc 10u
rref vddref iref 20meg
xb vdd 0 iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias
xcasc si_p si_n i_p i_n vcmfb vbm_a vbm_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_cascode
xcmfb i_p i_n vcm vcmfb vbp_a vdd 0 glemira_cmfb
xgc vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=4.9 tail=0.6435 pw=3 cq=0.26404
xgcx vcm vcm si_n si_p vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=0.9 tail=0.3475 pw=4 pl=4
xgm1 vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xgm2 vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xgq i_n i_p si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07
xci1 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xci2 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xgi_p i_p 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgi_n i_n 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------ rail kicks
* 20 uA into (or out of) both sides holds the node at the upper (or lower) rail
* for 2 us, long enough for the integrator to drive the trim to its limit.
.param t_kick=40u
.param t_kick_len=2u
.param t_edge=10n
.param i_kick_on=20u
.param i_kick=0
ikick_p 0 i_p pwl(0 0 {t_kick} 0 {t_kick+t_edge} {i_kick} {t_kick+t_kick_len} {i_kick}
+ {t_kick+t_kick_len+t_edge} 0)
ikick_n 0 i_n pwl(0 0 {t_kick} 0 {t_kick+t_edge} {i_kick} {t_kick+t_kick_len} {i_kick}
+ {t_kick+t_kick_len+t_edge} 0)

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
* range A, operating point
save vcm vcmfb i_p i_n vdd xcmfb.tp xcmfb.da xcmfb.q xgc.tail_a @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]
+ @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[id] @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[id] @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 40u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_err_a_v avg cm from=30u to=40u
meas tran vcmfb_a_v avg v(vcmfb) from=30u to=40u
meas tran tp_a_v avg v(xcmfb.tp) from=30u to=40u
meas tran da_a_v avg v(xcmfb.da) from=30u to=40u
meas tran q_a_v avg v(xcmfb.q) from=30u to=40u
let vsd_gc = v(vdd) - v(xgc.tail_a)
meas tran vsd_gc_a_v avg vsd_gc from=30u to=40u
meas tran i_m4a_a_a avg @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran i_md_a_a avg @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
let trim = @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[id] - 0.95 * @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran i_trim_a_a avg trim from=30u to=40u
let cell = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[id])
meas tran i_cell_a_a avg cell from=30u to=40u
let margin = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_ma_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mb_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mna_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnb_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnm_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mda_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mti1_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mia_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mib_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnia_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnib_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mps1_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mns_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mtq_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mqa_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mqb_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mnta_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntb_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntm_a_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntd_a_v avg margin from=30u to=40u
let margin = abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m4a_a_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gc_a_v avg margin from=30u to=40u

* range A, kicks to the upper and lower rail
alterparam i_kick=i_kick_on
reset
save vcm i_p i_n xcmfb.q
tran 20n 80u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_end_up_a_v avg cm from=70u to=80u
meas tran q_end_up_a_v avg v(xcmfb.q) from=70u to=80u
meas tran q_max_up_a_v max v(xcmfb.q) from=40u to=50u
let settle = abs(cm - cm_end_up_a_v)
meas tran t_node_up_a_s trig at=42.01u targ settle val=5m fall=last
let settle = abs(v(xcmfb.q) - q_end_up_a_v)
meas tran t_unwind_up_a_s trig at=42.01u targ settle val=5m fall=last
meas tran q_low_up_a_v min v(xcmfb.q) from=42.01u to=80u
let q_over_up_a_v = q_end_up_a_v - q_low_up_a_v
print q_over_up_a_v

alterparam i_kick=-i_kick_on
reset
save vcm i_p i_n xcmfb.q
tran 20n 80u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_end_down_a_v avg cm from=70u to=80u
meas tran q_end_down_a_v avg v(xcmfb.q) from=70u to=80u
meas tran q_min_down_a_v min v(xcmfb.q) from=40u to=50u
let settle = abs(cm - cm_end_down_a_v)
meas tran t_node_down_a_s trig at=42.01u targ settle val=5m fall=last
let settle = abs(v(xcmfb.q) - q_end_down_a_v)
meas tran t_unwind_down_a_s trig at=42.01u targ settle val=5m fall=last
meas tran q_high_down_a_v max v(xcmfb.q) from=42.01u to=80u
let q_over_down_a_v = q_high_down_a_v - q_end_down_a_v
print q_over_down_a_v

* range B, operating point
alterparam range=1
alterparam i_kick=0
reset
save vcm vcmfb i_p i_n vdd xcmfb.tp xcmfb.da xcmfb.q xgc.tail_a @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vds]
+ @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]
+ @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat] @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vds]
+ @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[id] @m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[id] @m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[id]
+ @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 40u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_err_b_v avg cm from=30u to=40u
meas tran vcmfb_b_v avg v(vcmfb) from=30u to=40u
meas tran tp_b_v avg v(xcmfb.tp) from=30u to=40u
meas tran da_b_v avg v(xcmfb.da) from=30u to=40u
meas tran q_b_v avg v(xcmfb.q) from=30u to=40u
let vsd_gc = v(vdd) - v(xgc.tail_a)
meas tran vsd_gc_b_v avg vsd_gc from=30u to=40u
meas tran i_m4a_b_a avg @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran i_md_b_a avg @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
let trim = @m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[id] - 0.95 * @m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran i_trim_b_a avg trim from=30u to=40u
let cell = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[id])
meas tran i_cell_b_a avg cell from=30u to=40u
let margin = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_ma_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mb_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mna_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnb_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnm_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mda_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmti1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mti1_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mia_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmib.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mib_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnia.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnia_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmnib.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mnib_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmps1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mps1_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmns.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mns_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmtq.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mtq_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmqa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mqa_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmqb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mqb_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmnta.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mnta_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntb_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntm_b_v avg margin from=30u to=40u
let margin = abs(@m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xmntd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran margin_mntd_b_v avg margin from=30u to=40u
let margin = abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m4a_b_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gc_b_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gcb_b_v avg margin from=30u to=40u

* range B, kicks to the upper and lower rail
alterparam i_kick=i_kick_on
reset
save vcm i_p i_n xcmfb.q
tran 20n 80u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_end_up_b_v avg cm from=70u to=80u
meas tran q_end_up_b_v avg v(xcmfb.q) from=70u to=80u
meas tran q_max_up_b_v max v(xcmfb.q) from=40u to=50u
let settle = abs(cm - cm_end_up_b_v)
meas tran t_node_up_b_s trig at=42.01u targ settle val=5m fall=last
let settle = abs(v(xcmfb.q) - q_end_up_b_v)
meas tran t_unwind_up_b_s trig at=42.01u targ settle val=5m fall=last
meas tran q_low_up_b_v min v(xcmfb.q) from=42.01u to=80u
let q_over_up_b_v = q_end_up_b_v - q_low_up_b_v
print q_over_up_b_v

alterparam i_kick=-i_kick_on
reset
save vcm i_p i_n xcmfb.q
tran 20n 80u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_end_down_b_v avg cm from=70u to=80u
meas tran q_end_down_b_v avg v(xcmfb.q) from=70u to=80u
meas tran q_min_down_b_v min v(xcmfb.q) from=40u to=50u
let settle = abs(cm - cm_end_down_b_v)
meas tran t_node_down_b_s trig at=42.01u targ settle val=5m fall=last
let settle = abs(v(xcmfb.q) - q_end_down_b_v)
meas tran t_unwind_down_b_s trig at=42.01u targ settle val=5m fall=last
meas tran q_high_down_b_v max v(xcmfb.q) from=42.01u to=80u
let q_over_down_b_v = q_high_down_b_v - q_end_down_b_v
print q_over_down_b_v
.endc
.end
