* rangepin.sp: range A with range_b left open against range A driven
.include ../spice/glemira.spice
.param vdd=1.8

* ------------------------------------------------------------------ two filters
* Each filter has its own supply, reference, input network and loads, as in
* fixture.spice, and the quadrature inputs of a positive-frequency sweep.
* range_b of xopen has no source at all
vsup_open vdd_open 0 {vdd}
vsupref_open vddref_open 0 {vdd}
iref_open vddref_open iref_open dc 10u
rref_open vddref_open iref_open 20meg
xopen vdd_open 0 in_i_p_open in_i_n_open in_q_p_open in_q_n_open out_i_p_open out_i_n_open out_q_p_open out_q_n_open
+ iref_open range_b_open vcm_open glemira
rsi_p_open si_p_open in_i_p_open 2k
rsi_n_open si_n_open in_i_n_open 2k
rsq_p_open sq_p_open in_q_p_open 2k
rsq_n_open sq_n_open in_q_n_open 2k
cl_i_p_open out_i_p_open 0 0.5p
cl_i_n_open out_i_n_open 0 0.5p
cl_q_p_open out_q_p_open 0 0.5p
cl_q_n_open out_q_n_open 0 0.5p
vsi_p_open si_p_open vcm_open dc 0 ac 0.5 0
vsi_n_open si_n_open vcm_open dc 0 ac 0.5 180
vsq_p_open sq_p_open vcm_open dc 0 ac 0.5 -90
vsq_n_open sq_n_open vcm_open dc 0 ac 0.5 90
.nodeset v(xopen.xsec1.n1_i_p)={0.3*vdd} v(xopen.xsec1.n1_i_n)={0.3*vdd} v(xopen.xsec1.n1_q_p)={0.3*vdd} v(xopen.xsec1.n1_q_n)={0.3*vdd}
.nodeset v(xopen.mid_i_p)={0.3*vdd} v(xopen.mid_i_n)={0.3*vdd} v(xopen.mid_q_p)={0.3*vdd} v(xopen.mid_q_n)={0.3*vdd}
.nodeset v(xopen.xsec2.n1_i_p)={0.3*vdd} v(xopen.xsec2.n1_i_n)={0.3*vdd} v(xopen.xsec2.n1_q_p)={0.3*vdd} v(xopen.xsec2.n1_q_n)={0.3*vdd}
.nodeset v(out_i_p_open)={0.3*vdd} v(out_i_n_open)={0.3*vdd} v(out_q_p_open)={0.3*vdd} v(out_q_n_open)={0.3*vdd}
.nodeset v(xopen.xsec1.s1_i_p)=0.31 v(xopen.xsec1.s1_i_n)=0.31 v(xopen.xsec1.s1_q_p)=0.31 v(xopen.xsec1.s1_q_n)=0.31
.nodeset v(xopen.xsec1.s2_i_p)=0.31 v(xopen.xsec1.s2_i_n)=0.31 v(xopen.xsec1.s2_q_p)=0.31 v(xopen.xsec1.s2_q_n)=0.31
.nodeset v(xopen.xsec2.s1_i_p)=0.31 v(xopen.xsec2.s1_i_n)=0.31 v(xopen.xsec2.s1_q_p)=0.31 v(xopen.xsec2.s1_q_n)=0.31
.nodeset v(xopen.xsec2.s2_i_p)=0.31 v(xopen.xsec2.s2_i_n)=0.31 v(xopen.xsec2.s2_q_p)=0.31 v(xopen.xsec2.s2_q_n)=0.31
.nodeset v(xopen.xsec1.fb1_i)=0.85 v(xopen.xsec1.fb1_q)=0.85 v(xopen.xsec1.fb2_i)=0.85 v(xopen.xsec1.fb2_q)=0.85
.nodeset v(xopen.xsec2.fb1_i)=0.85 v(xopen.xsec2.fb1_q)=0.85 v(xopen.xsec2.fb2_i)=0.85 v(xopen.xsec2.fb2_q)=0.85

* range_b of xdriven is held at range A through 1 kOhm
vsup_driven vdd_driven 0 {vdd}
vsupref_driven vddref_driven 0 {vdd}
iref_driven vddref_driven iref_driven dc 10u
rref_driven vddref_driven iref_driven 20meg
xdriven vdd_driven 0 in_i_p_driven in_i_n_driven in_q_p_driven in_q_n_driven out_i_p_driven out_i_n_driven out_q_p_driven out_q_n_driven
+ iref_driven range_b_driven vcm_driven glemira
rsi_p_driven si_p_driven in_i_p_driven 2k
rsi_n_driven si_n_driven in_i_n_driven 2k
rsq_p_driven sq_p_driven in_q_p_driven 2k
rsq_n_driven sq_n_driven in_q_n_driven 2k
cl_i_p_driven out_i_p_driven 0 0.5p
cl_i_n_driven out_i_n_driven 0 0.5p
cl_q_p_driven out_q_p_driven 0 0.5p
cl_q_n_driven out_q_n_driven 0 0.5p
vsi_p_driven si_p_driven vcm_driven dc 0 ac 0.5 0
vsi_n_driven si_n_driven vcm_driven dc 0 ac 0.5 180
vsq_p_driven sq_p_driven vcm_driven dc 0 ac 0.5 -90
vsq_n_driven sq_n_driven vcm_driven dc 0 ac 0.5 90
.nodeset v(xdriven.xsec1.n1_i_p)={0.3*vdd} v(xdriven.xsec1.n1_i_n)={0.3*vdd} v(xdriven.xsec1.n1_q_p)={0.3*vdd} v(xdriven.xsec1.n1_q_n)={0.3*vdd}
.nodeset v(xdriven.mid_i_p)={0.3*vdd} v(xdriven.mid_i_n)={0.3*vdd} v(xdriven.mid_q_p)={0.3*vdd} v(xdriven.mid_q_n)={0.3*vdd}
.nodeset v(xdriven.xsec2.n1_i_p)={0.3*vdd} v(xdriven.xsec2.n1_i_n)={0.3*vdd} v(xdriven.xsec2.n1_q_p)={0.3*vdd} v(xdriven.xsec2.n1_q_n)={0.3*vdd}
.nodeset v(out_i_p_driven)={0.3*vdd} v(out_i_n_driven)={0.3*vdd} v(out_q_p_driven)={0.3*vdd} v(out_q_n_driven)={0.3*vdd}
.nodeset v(xdriven.xsec1.s1_i_p)=0.31 v(xdriven.xsec1.s1_i_n)=0.31 v(xdriven.xsec1.s1_q_p)=0.31 v(xdriven.xsec1.s1_q_n)=0.31
.nodeset v(xdriven.xsec1.s2_i_p)=0.31 v(xdriven.xsec1.s2_i_n)=0.31 v(xdriven.xsec1.s2_q_p)=0.31 v(xdriven.xsec1.s2_q_n)=0.31
.nodeset v(xdriven.xsec2.s1_i_p)=0.31 v(xdriven.xsec2.s1_i_n)=0.31 v(xdriven.xsec2.s1_q_p)=0.31 v(xdriven.xsec2.s1_q_n)=0.31
.nodeset v(xdriven.xsec2.s2_i_p)=0.31 v(xdriven.xsec2.s2_i_n)=0.31 v(xdriven.xsec2.s2_q_p)=0.31 v(xdriven.xsec2.s2_q_n)=0.31
.nodeset v(xdriven.xsec1.fb1_i)=0.85 v(xdriven.xsec1.fb1_q)=0.85 v(xdriven.xsec1.fb2_i)=0.85 v(xdriven.xsec1.fb2_q)=0.85
.nodeset v(xdriven.xsec2.fb1_i)=0.85 v(xdriven.xsec2.fb1_q)=0.85 v(xdriven.xsec2.fb2_i)=0.85 v(xdriven.xsec2.fb2_q)=0.85
vrange_driven rangesrc_driven 0 0
rrange_driven rangesrc_driven range_b_driven 1k

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale

op
let idd = -i(vsup_open)
let vref = v(vcm_open)
let cm_0 = (v(xopen.xsec1.n1_i_p) + v(xopen.xsec1.n1_i_n)) / 2
let cm_1 = (v(xopen.xsec1.n1_q_p) + v(xopen.xsec1.n1_q_n)) / 2
let cm_2 = (v(xopen.mid_i_p) + v(xopen.mid_i_n)) / 2
let cm_3 = (v(xopen.mid_q_p) + v(xopen.mid_q_n)) / 2
let cm_4 = (v(xopen.xsec2.n1_i_p) + v(xopen.xsec2.n1_i_n)) / 2
let cm_5 = (v(xopen.xsec2.n1_q_p) + v(xopen.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p_open) + v(out_i_n_open)) / 2
let cm_7 = (v(out_q_p_open) + v(out_q_n_open)) / 2
wrdata op_open.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7
let idd = -i(vsup_driven)
let vref = v(vcm_driven)
let cm_0 = (v(xdriven.xsec1.n1_i_p) + v(xdriven.xsec1.n1_i_n)) / 2
let cm_1 = (v(xdriven.xsec1.n1_q_p) + v(xdriven.xsec1.n1_q_n)) / 2
let cm_2 = (v(xdriven.mid_i_p) + v(xdriven.mid_i_n)) / 2
let cm_3 = (v(xdriven.mid_q_p) + v(xdriven.mid_q_n)) / 2
let cm_4 = (v(xdriven.xsec2.n1_i_p) + v(xdriven.xsec2.n1_i_n)) / 2
let cm_5 = (v(xdriven.xsec2.n1_q_p) + v(xdriven.xsec2.n1_q_n)) / 2
let cm_6 = (v(out_i_p_driven) + v(out_i_n_driven)) / 2
let cm_7 = (v(out_q_p_driven) + v(out_q_n_driven)) / 2
wrdata op_driven.txt idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7

ac lin 1600 5k 8meg
let hi = v(out_i_p_open) - v(out_i_n_open)
wrdata rangepin_open.txt hi
let hi = v(out_i_p_driven) - v(out_i_n_driven)
wrdata rangepin_driven.txt hi

.endc
.end
