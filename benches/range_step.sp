* range_step.sp: output settling after range changes, glemira_ctrl in the loop
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* A positive-frequency tone at 2.5 MHz, 50 mV peak differential, sits inside
* both passbands' skirts. range_req rises at t_up and falls at t_down, each
* after ready has risen from the change before.
.param t_reset=0.5u
.param t_up=42u
.param t_down=84u
.param t_stop=144u
.param t_edge=1n
.param t_clock=31.25n
vsi_p si_p vcm dc 0 sin(0 25m 2.5meg 0 0 90)
vsi_n si_n vcm dc 0 sin(0 -25m 2.5meg 0 0 90)
vsq_p sq_p vcm dc 0 sin(0 25m 2.5meg 0 0 0)
vsq_n sq_n vcm dc 0 sin(0 -25m 2.5meg 0 0 0)

* ------------------------------------------------------------------ control logic
* Clock, reset and request reach glemira_ctrl as analog edges through bridges.
* The 32 MHz clock is a full-swing sine, as from a clipped-sine oscillator,
* because a pulse's corners cut the time step at every edge and made the run
* seven times longer. The bridge sees each sine edge at the first time point
* past its threshold, up to one 10 ns step late.
vclk clk 0 sin({vdd/2} {vdd/2} {1/t_clock} 0 0 -90)
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
vreq range_req 0 pwl(0 0 {t_up} 0 {t_up+t_edge} {vdd} {t_down} {vdd} {t_down+t_edge} 0)
aread [clk rst_n range_req] [clk_d rst_n_d range_req_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

actrl [clk_d rst_n_d range_req_d] [range_b_d ready_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/glemira_ctrl.vvp"]

adrive [range_b_d ready_d] [rangesrc readysrc] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rrange rangesrc range_b 1k
rready readysrc ready 1k
cready ready 0 10f

.control
set num_threads=1
* a fallback operating point must outlast the CMFB trim, which settles in
* tens of us; ngspice's own fallback stops after 10 us
optran 1 1 1 1u 1m 0
set wr_vecnames
set wr_singlescale

* Icarus inside d_cosim starts only once in a run, so the operating point is
* the transient's first point, not an analysis of its own.
save out_i_p out_i_n out_q_p out_q_n vcm range_req range_b ready vdd vsup#branch
save xdut.xsec1.n1_i_p xdut.xsec1.n1_i_n xdut.xsec1.n1_q_p xdut.xsec1.n1_q_n
save xdut.mid_i_p xdut.mid_i_n xdut.mid_q_p xdut.mid_q_n
save xdut.xsec2.n1_i_p xdut.xsec2.n1_i_n xdut.xsec2.n1_q_p xdut.xsec2.n1_q_n
tran 10n 144u 0 10n

* operating point
let supply = v(vdd)[0]
let idd = -i(vsup)[0]
let vcm_op = v(vcm)[0]
let cm_0 = (v(xdut.xsec1.n1_i_p)[0] + v(xdut.xsec1.n1_i_n)[0]) / 2
let cm_1 = (v(xdut.xsec1.n1_q_p)[0] + v(xdut.xsec1.n1_q_n)[0]) / 2
let cm_2 = (v(xdut.mid_i_p)[0] + v(xdut.mid_i_n)[0]) / 2
let cm_3 = (v(xdut.mid_q_p)[0] + v(xdut.mid_q_n)[0]) / 2
let cm_4 = (v(xdut.xsec2.n1_i_p)[0] + v(xdut.xsec2.n1_i_n)[0]) / 2
let cm_5 = (v(xdut.xsec2.n1_q_p)[0] + v(xdut.xsec2.n1_q_n)[0]) / 2
let cm_6 = (v(out_i_p)[0] + v(out_i_n)[0]) / 2
let cm_7 = (v(out_q_p)[0] + v(out_q_n)[0]) / 2
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let cmi = (v(out_i_p) + v(out_i_n)) / 2
let cmq = (v(out_q_p) + v(out_q_n)) / 2
let vref = v(vcm)
let request = v(range_req)
let range = v(range_b)
let vready = v(ready)
wrdata range_step.txt vi vq cmi cmq vref request range vready
setplot new
let supply = tran1.supply
let idd = tran1.idd
let vref = tran1.vcm_op
let cm_0 = tran1.cm_0
let cm_1 = tran1.cm_1
let cm_2 = tran1.cm_2
let cm_3 = tran1.cm_3
let cm_4 = tran1.cm_4
let cm_5 = tran1.cm_5
let cm_6 = tran1.cm_6
let cm_7 = tran1.cm_7
wrdata op_a.txt supply idd vref cm_0 cm_1 cm_2 cm_3 cm_4 cm_5 cm_6 cm_7
.endc
.end
