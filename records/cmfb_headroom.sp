* cmfb_headroom.sp: operating margins of the CMFB and of what it drives, section 1 node 1 I, both ranges
.param vdd=1.8
.param range=0

* ------------------------------------------------------------------ node from its leaf cells
* The I node of section 1 node 1 is built from the leaves, so that their devices
* can be probed: bias, cascode, CMFB, the Gc pair reading a Q node held at vcm,
* the transconductors that feed the summing node and Gq reading the node itself,
* with the integrator's MIM on the node. Only the DC point is recorded.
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
xgc vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=4.945 tail=0.6435
xgcx vcm vcm si_n si_p vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=0.945 tail=0.3475
xgm1 vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1 tail=0.6
xgm2 vcm vcm si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1 tail=0.6
xgq i_n i_p si_p si_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.848
xci1 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xci2 i_n i_p sky130_fd_pr__cap_mim_m3_1 w=34.16 l=34.16
xgi_p i_p 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgi_n i_n 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.control
set num_threads=1
save vcm vcmfb i_p i_n xcmfb.tp xcmfb.da xgc.tail_a vdd @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat] @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vds] @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id]
* range A
tran 20n 40u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_err_a_v avg cm from=30u to=40u
meas tran vcmfb_a_v avg v(vcmfb) from=30u to=40u
meas tran tp_a_v avg v(xcmfb.tp) from=30u to=40u
meas tran da_a_v avg v(xcmfb.da) from=30u to=40u
let vsd_gc = v(vdd) - v(xgc.tail_a)
meas tran vsd_gc_a_v avg vsd_gc from=30u to=40u
meas tran i_m4a_a_a avg @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran i_md_a_a avg @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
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
let margin = abs(@m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mdb_a_v avg margin from=30u to=40u
let margin = abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m4a_a_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gc_a_v avg margin from=30u to=40u

* range B
alterparam range=1
reset
save vcm vcmfb i_p i_n xcmfb.tp xcmfb.da xgc.tail_a vdd @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmna.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmnm.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds] @m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat] @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vds] @m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vdsat] @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u 0 50n uic
let cm = (v(i_p) + v(i_n)) / 2 - v(vcm)
meas tran cm_err_b_v avg cm from=30u to=40u
meas tran vcmfb_b_v avg v(vcmfb) from=30u to=40u
meas tran tp_b_v avg v(xcmfb.tp) from=30u to=40u
meas tran da_b_v avg v(xcmfb.da) from=30u to=40u
let vsd_gc = v(vdd) - v(xgc.tail_a)
meas tran vsd_gc_b_v avg vsd_gc from=30u to=40u
meas tran i_m4a_b_a avg @m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran i_md_b_a avg @m.xcmfb.xmda.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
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
let margin = abs(@m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xmdb.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mdb_b_v avg margin from=30u to=40u
let margin = abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcasc.xm4ap.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m4a_b_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmta.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gc_b_v avg margin from=30u to=40u
let margin = abs(@m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgc.xmtb.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_gcb_b_v avg margin from=30u to=40u
.endc
.end
