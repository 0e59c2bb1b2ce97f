* noise.sp: range A input-referred noise over 1.5 to 2.5 MHz
.include ../spice/glemira.spice
.include fixture.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}

* ------------------------------------------------------------------ stimulus
* The quadrature gain is measured here, because .noise drives one source only
* and an I-only gain reads 6 dB low.
vsi_p si_p vcm dc 0 ac 0.5 0
vsi_n si_n vcm dc 0 ac 0.5 180
vsq_p sq_p vcm dc 0 ac 0.5 -90
vsq_n sq_n vcm dc 0 ac 0.5 90
vrange range_b 0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1600 5k 8meg
let hi = v(out_i_p) - v(out_i_n)
let hq = v(out_q_p) - v(out_q_n)
wrdata noise_gain.txt hi hq

noise v(out_i_p, out_i_n) vsi_p lin 201 1.4meg 2.6meg
setplot noise1
wrdata noise_a.txt onoise_spectrum
.endc
.end
