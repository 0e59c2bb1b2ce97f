* headroom.sp: saturation margin of every leaf transistor, both ranges, and a sweep of range_b
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
iref vddref iref dc 10u
rref vddref iref 20meg
vfraction fraction 0 dc {range}
erange range_b 0 fraction 0 {vdd}
xbias vdd 0 iref range_b vcm vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn glemira_bias
ehold hold 0 xbias.xsum 0 1

* ------------------------------------------------------------------ node 1 of section 1
* The I node of the busiest position, built from the leaves: its cascode and
* CMFB, every transconductor on its summing node (the Q node that Gc reads
* rests at vcm) and the Gm4 that reads it, with its output held at V_SUM.
xcasc sum_p sum_n node_p node_n cmfb vbm_a vbm_b vpc vnc_a vnc_b rb rbn vdd 0 glemira_cascode
xcmfb node_p node_n vcm cmfb vbp_a vdd 0 glemira_cmfb
xgc vcm vcm sum_p sum_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=4.9 tail=0.6435 pw=3 cq=0.26404
xgcx vcm vcm sum_n sum_p vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=0.9 tail=0.3475 pw=4 pl=4
xgm1 vcm vcm sum_p sum_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.07 tail=0.6
xgm2 vcm vcm sum_p sum_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.6
xgq node_n node_p sum_p sum_n vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=2.07 tail=0.45
xgm4 node_p node_n hold hold vbp_a vbp_b vbn_a vbn_b vdd 0 glemira_ota units=1.12 tail=0.45 pw=2 pl=2

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale
set altshow
* range A
op
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(node_p) + v(node_n)) / 2
wrdata op_a.txt idd vref cm_0
show m : id vds vdsat > headroom_a.txt

* range B
alterparam range=1
reset
op
let idd = -i(vsup)
let vref = v(vcm)
let cm_0 = (v(node_p) + v(node_n)) / 2
wrdata op_b.txt idd vref cm_0
show m : id vds vdsat > headroom_b.txt

* range_b from 0 to vdd
dc vfraction 0 1 0.005
let idd = -i(vsup)
wrdata sweep.txt idd
.endc
.end
