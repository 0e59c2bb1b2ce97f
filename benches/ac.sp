* ac.sp: Glemira frequency response and image rejection, both ranges
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* Quadrature inputs at V_CM, 1 V differential; Q lags I by 90 degrees for a
* positive-frequency input.
vsi_p si_p vcm dc 0 ac 0.5 0
vsi_n si_n vcm dc 0 ac 0.5 180
vsq_p sq_p vcm dc 0 ac 0.5 -90
vsq_n sq_n vcm dc 0 ac 0.5 90
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* range A

alter @vsq_p[acphase] = -90
alter @vsq_n[acphase] = 90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_a_pos.txt hi hq

alter @vsq_p[acphase] = 90
alter @vsq_n[acphase] = -90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_a_neg.txt hi hq

* range B
alterparam range=1
reset

alter @vsq_p[acphase] = -90
alter @vsq_n[acphase] = 90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_b_pos.txt hi hq

alter @vsq_p[acphase] = 90
alter @vsq_n[acphase] = -90
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata ac_b_neg.txt hi hq
.endc
.end
