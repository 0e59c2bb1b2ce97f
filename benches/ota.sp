* ota.sp: transconductor sizes, Gm, gm/ID, degeneration, cubic term, capacitances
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

* ------------------------------------------------------------------ stimulus
* One differential input drives every size through its own ammeter. The
* outputs are held at the bias replica's summing-node voltage through ammeters.
vd inp vcm dc 0 ac 0.5
ed inn vcm inp vcm -1
ehold hold 0 xb.xsum 0 1

* ------------------------------------------------------------------ sizes, as in the filter
* Gc is the main transconductor less a small cancelling one, as in
* glemira_integrator; unit is the unit transconductor, fed is Gm2 (Gm1 runs
* 1.07 units), q1 and q2 are the Gq of sections 1 and 2.
vigc gc_in inp dc 0
xgc gc_in inn gc_p gc_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=4.9 tail=0.6435 pw=3 cq=0.26404
xgcx gc_in inn gc_n gc_p vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=0.9 tail=0.3475 pw=4 pl=4
vgc_p gc_p hold dc 0 ac 0
vgc_n gc_n hold dc 0
vifed fed_in inp dc 0
xfed fed_in inn fed_p fed_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
vfed_p fed_p hold dc 0 ac 0
vfed_n fed_n hold dc 0
viunit unit_in inp dc 0
xunit unit_in inn unit_p unit_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1 tail=0.45
vunit_p unit_p hold dc 0 ac 0
vunit_n unit_n hold dc 0
viq1 q1_in inp dc 0
xq1 q1_in inn q1_p q1_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
vq1_p q1_p hold dc 0 ac 0
vq1_n q1_n hold dc 0
viq2 q2_in inp dc 0
xq2 q2_in inn q2_p q2_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.065 tail=0.45
vq2_p q2_p hold dc 0 ac 0
vq2_n q2_n hold dc 0

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale
* range A
op
let gm_gc = @m.xgc.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_gc = @m.xgc.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_unit = @m.xunit.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_unit = @m.xunit.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_q1 = @m.xq1.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_q1 = @m.xq1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_q2 = @m.xq2.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_q2 = @m.xq2.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata ota_a_op.txt gm_gc id_gc gm_unit id_unit gm_q1 id_q1 gm_q2 id_q2 gm_fed id_fed
dc vd -0.2 0.2 0.005
let io_gc = (i(vgc_p) - i(vgc_n)) / 2
let io_unit = (i(vunit_p) - i(vunit_n)) / 2
let io_q1 = (i(vq1_p) - i(vq1_n)) / 2
let io_q2 = (i(vq2_p) - i(vq2_n)) / 2
let io_fed = (i(vfed_p) - i(vfed_n)) / 2
wrdata ota_a_dc.txt io_gc io_unit io_q1 io_q2 io_fed
alter @vd[acmag] = 0.5
alter @vgc_p[acmag] = 0
alter @vunit_p[acmag] = 0
alter @vq1_p[acmag] = 0
alter @vq2_p[acmag] = 0
alter @vfed_p[acmag] = 0
ac lin 3 100k 5meg 10meg
let gm_ac_gc = (i(vgc_p) - i(vgc_n)) / 2
let yin_gc = -i(vigc) / 0.5
let gm_ac_unit = (i(vunit_p) - i(vunit_n)) / 2
let yin_unit = -i(viunit) / 0.5
let gm_ac_q1 = (i(vq1_p) - i(vq1_n)) / 2
let yin_q1 = -i(viq1) / 0.5
let gm_ac_q2 = (i(vq2_p) - i(vq2_n)) / 2
let yin_q2 = -i(viq2) / 0.5
let gm_ac_fed = (i(vfed_p) - i(vfed_n)) / 2
let yin_fed = -i(vifed) / 0.5
wrdata ota_a_in.txt gm_ac_gc yin_gc gm_ac_unit yin_unit gm_ac_q1 yin_q1 gm_ac_q2 yin_q2 gm_ac_fed yin_fed
alter @vd[acmag] = 0
alter @vgc_p[acmag] = 1
alter @vunit_p[acmag] = 1
alter @vq1_p[acmag] = 1
alter @vq2_p[acmag] = 1
alter @vfed_p[acmag] = 1
ac lin 3 100k 5meg 10meg
let yout_gc = -i(vgc_p)
let yout_unit = -i(vunit_p)
let yout_q1 = -i(vq1_p)
let yout_q2 = -i(vq2_p)
let yout_fed = -i(vfed_p)
wrdata ota_a_out.txt yout_gc yout_unit yout_q1 yout_q2 yout_fed

* range B
alterparam range=1
reset
op
let gm_gc = @m.xgc.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_gc = @m.xgc.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_unit = @m.xunit.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_unit = @m.xunit.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_q1 = @m.xq1.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_q1 = @m.xq1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_q2 = @m.xq2.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_q2 = @m.xq2.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_fed = @m.xfed.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata ota_b_op.txt gm_gc id_gc gm_unit id_unit gm_q1 id_q1 gm_q2 id_q2 gm_fed id_fed
dc vd -0.2 0.2 0.005
let io_gc = (i(vgc_p) - i(vgc_n)) / 2
let io_unit = (i(vunit_p) - i(vunit_n)) / 2
let io_q1 = (i(vq1_p) - i(vq1_n)) / 2
let io_q2 = (i(vq2_p) - i(vq2_n)) / 2
let io_fed = (i(vfed_p) - i(vfed_n)) / 2
wrdata ota_b_dc.txt io_gc io_unit io_q1 io_q2 io_fed
alter @vd[acmag] = 0.5
alter @vgc_p[acmag] = 0
alter @vunit_p[acmag] = 0
alter @vq1_p[acmag] = 0
alter @vq2_p[acmag] = 0
alter @vfed_p[acmag] = 0
ac lin 3 100k 5meg 10meg
let gm_ac_gc = (i(vgc_p) - i(vgc_n)) / 2
let yin_gc = -i(vigc) / 0.5
let gm_ac_unit = (i(vunit_p) - i(vunit_n)) / 2
let yin_unit = -i(viunit) / 0.5
let gm_ac_q1 = (i(vq1_p) - i(vq1_n)) / 2
let yin_q1 = -i(viq1) / 0.5
let gm_ac_q2 = (i(vq2_p) - i(vq2_n)) / 2
let yin_q2 = -i(viq2) / 0.5
let gm_ac_fed = (i(vfed_p) - i(vfed_n)) / 2
let yin_fed = -i(vifed) / 0.5
wrdata ota_b_in.txt gm_ac_gc yin_gc gm_ac_unit yin_unit gm_ac_q1 yin_q1 gm_ac_q2 yin_q2 gm_ac_fed yin_fed
alter @vd[acmag] = 0
alter @vgc_p[acmag] = 1
alter @vunit_p[acmag] = 1
alter @vq1_p[acmag] = 1
alter @vq2_p[acmag] = 1
alter @vfed_p[acmag] = 1
ac lin 3 100k 5meg 10meg
let yout_gc = -i(vgc_p)
let yout_unit = -i(vunit_p)
let yout_q1 = -i(vq1_p)
let yout_q2 = -i(vq2_p)
let yout_fed = -i(vfed_p)
wrdata ota_b_out.txt yout_gc yout_unit yout_q1 yout_q2 yout_fed
.endc
.end
