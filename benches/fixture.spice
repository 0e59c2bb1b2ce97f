* =============================================================================
* fixture.spice: supply, reference current, filter and its loads
* =============================================================================
* The reference current is a 10 uA source with 20 MOhm of output resistance,
* fed from vddref so that idd is the filter's alone. Inputs see 2 kOhm a side;
* each output carries 0.5 pF a side. Each deck supplies vdd and vddref.

iref vddref iref dc 10u
rref vddref iref 20meg

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n iref range_b vcm glemira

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
.nodeset v(xdut.xsec1.n1_i_p)={0.3*vdd} v(xdut.xsec1.n1_i_n)={0.3*vdd} v(xdut.xsec1.n1_q_p)={0.3*vdd} v(xdut.xsec1.n1_q_n)={0.3*vdd}
.nodeset v(xdut.mid_i_p)={0.3*vdd} v(xdut.mid_i_n)={0.3*vdd} v(xdut.mid_q_p)={0.3*vdd} v(xdut.mid_q_n)={0.3*vdd}
.nodeset v(xdut.xsec2.n1_i_p)={0.3*vdd} v(xdut.xsec2.n1_i_n)={0.3*vdd} v(xdut.xsec2.n1_q_p)={0.3*vdd} v(xdut.xsec2.n1_q_n)={0.3*vdd}
.nodeset v(out_i_p)={0.3*vdd} v(out_i_n)={0.3*vdd} v(out_q_p)={0.3*vdd} v(out_q_n)={0.3*vdd}
.nodeset v(xdut.xsec1.s1_i_p)=0.31 v(xdut.xsec1.s1_i_n)=0.31 v(xdut.xsec1.s1_q_p)=0.31 v(xdut.xsec1.s1_q_n)=0.31
.nodeset v(xdut.xsec1.s2_i_p)=0.31 v(xdut.xsec1.s2_i_n)=0.31 v(xdut.xsec1.s2_q_p)=0.31 v(xdut.xsec1.s2_q_n)=0.31
.nodeset v(xdut.xsec2.s1_i_p)=0.31 v(xdut.xsec2.s1_i_n)=0.31 v(xdut.xsec2.s1_q_p)=0.31 v(xdut.xsec2.s1_q_n)=0.31
.nodeset v(xdut.xsec2.s2_i_p)=0.31 v(xdut.xsec2.s2_i_n)=0.31 v(xdut.xsec2.s2_q_p)=0.31 v(xdut.xsec2.s2_q_n)=0.31
.nodeset v(xdut.xsec1.fb1_i)=0.85 v(xdut.xsec1.fb1_q)=0.85 v(xdut.xsec1.fb2_i)=0.85 v(xdut.xsec1.fb2_q)=0.85
.nodeset v(xdut.xsec2.fb1_i)=0.85 v(xdut.xsec2.fb1_q)=0.85 v(xdut.xsec2.fb2_i)=0.85 v(xdut.xsec2.fb2_q)=0.85

* trim integrators near balance
.include trim_nodesets.spice
