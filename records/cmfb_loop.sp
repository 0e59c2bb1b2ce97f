* cmfb_loop.sp: common-mode loop gain of the four I-path nodes, both ranges, by double injection
.include ../spice/glemira_integrator.spice
.include cmfb_loop.spice
.include ../benches/fixture.spice
.param vdd=1.8
.param range=0

vsup vdd 0 {vdd}
vsupref vddref 0 {vdd}
vsi_p si_p vcm dc 0
vsi_n si_n vcm dc 0
vsq_p sq_p vcm dc 0
vsq_n sq_n vcm dc 0
vrange rangesrc 0 {range*vdd}
rrange rangesrc range_b 1k

* ------------------------------------------------------------------ loop probes
* Each CMFB output reaches its M4 gates through a 0 V source, which injects the
* test voltage, and a current source drives the gate side for the test current.
* T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the impedances at the cut.
vz_xsec1_1_i xdut.xsec1.fb1_i xdut.xsec1.ctl1_i dc 0 ac 0
vz_xsec1_1_q xdut.xsec1.fb1_q xdut.xsec1.ctl1_q dc 0 ac 0
vz_xsec1_2_i xdut.xsec1.fb2_i xdut.xsec1.ctl2_i dc 0 ac 0
vz_xsec1_2_q xdut.xsec1.fb2_q xdut.xsec1.ctl2_q dc 0 ac 0
vz_xsec2_1_i xdut.xsec2.fb1_i xdut.xsec2.ctl1_i dc 0 ac 0
vz_xsec2_1_q xdut.xsec2.fb1_q xdut.xsec2.ctl1_q dc 0 ac 0
vz_xsec2_2_i xdut.xsec2.fb2_i xdut.xsec2.ctl2_i dc 0 ac 0
vz_xsec2_2_q xdut.xsec2.fb2_q xdut.xsec2.ctl2_q dc 0 ac 0
iz_xsec1_1_i 0 xdut.xsec1.ctl1_i dc 0 ac 0
iz_xsec1_1_q 0 xdut.xsec1.ctl1_q dc 0 ac 0
iz_xsec1_2_i 0 xdut.xsec1.ctl2_i dc 0 ac 0
iz_xsec1_2_q 0 xdut.xsec1.ctl2_q dc 0 ac 0
iz_xsec2_1_i 0 xdut.xsec2.ctl1_i dc 0 ac 0
iz_xsec2_1_q 0 xdut.xsec2.ctl1_q dc 0 ac 0
iz_xsec2_2_i 0 xdut.xsec2.ctl2_i dc 0 ac 0
iz_xsec2_2_q 0 xdut.xsec2.ctl2_q dc 0 ac 0

.control
set num_threads=1
* range A
alter @vz_xsec1_1_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec1.fb1_i) / v(xdut.xsec1.ctl1_i)
set voltage_run = $curplot
alter @vz_xsec1_1_i[acmag] = 0
alter @iz_xsec1_1_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec1_1_i[acmag] = 0
let ti = -i(vz_xsec1_1_i) / (i(vz_xsec1_1_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_a_n1_1_db find tdb at=1k
meas ac fu_a_n1_1_hz when tdb=0 fall=1
meas ac pm_a_n1_1_deg find tpm when tdb=0 fall=1
meas ac f135_a_n1_1_hz when tpm=45 fall=1
alter @vz_xsec1_2_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec1.fb2_i) / v(xdut.xsec1.ctl2_i)
set voltage_run = $curplot
alter @vz_xsec1_2_i[acmag] = 0
alter @iz_xsec1_2_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec1_2_i[acmag] = 0
let ti = -i(vz_xsec1_2_i) / (i(vz_xsec1_2_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_a_n2_1_db find tdb at=1k
meas ac fu_a_n2_1_hz when tdb=0 fall=1
meas ac pm_a_n2_1_deg find tpm when tdb=0 fall=1
meas ac f135_a_n2_1_hz when tpm=45 fall=1
alter @vz_xsec2_1_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec2.fb1_i) / v(xdut.xsec2.ctl1_i)
set voltage_run = $curplot
alter @vz_xsec2_1_i[acmag] = 0
alter @iz_xsec2_1_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec2_1_i[acmag] = 0
let ti = -i(vz_xsec2_1_i) / (i(vz_xsec2_1_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_a_n1_2_db find tdb at=1k
meas ac fu_a_n1_2_hz when tdb=0 fall=1
meas ac pm_a_n1_2_deg find tpm when tdb=0 fall=1
meas ac f135_a_n1_2_hz when tpm=45 fall=1
alter @vz_xsec2_2_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec2.fb2_i) / v(xdut.xsec2.ctl2_i)
set voltage_run = $curplot
alter @vz_xsec2_2_i[acmag] = 0
alter @iz_xsec2_2_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec2_2_i[acmag] = 0
let ti = -i(vz_xsec2_2_i) / (i(vz_xsec2_2_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_a_n2_2_db find tdb at=1k
meas ac fu_a_n2_2_hz when tdb=0 fall=1
meas ac pm_a_n2_2_deg find tpm when tdb=0 fall=1
meas ac f135_a_n2_2_hz when tpm=45 fall=1

* range B
alterparam range=1
reset
alter @vz_xsec1_1_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec1.fb1_i) / v(xdut.xsec1.ctl1_i)
set voltage_run = $curplot
alter @vz_xsec1_1_i[acmag] = 0
alter @iz_xsec1_1_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec1_1_i[acmag] = 0
let ti = -i(vz_xsec1_1_i) / (i(vz_xsec1_1_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_b_n1_1_db find tdb at=1k
meas ac fu_b_n1_1_hz when tdb=0 fall=1
meas ac pm_b_n1_1_deg find tpm when tdb=0 fall=1
meas ac f135_b_n1_1_hz when tpm=45 fall=1
alter @vz_xsec1_2_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec1.fb2_i) / v(xdut.xsec1.ctl2_i)
set voltage_run = $curplot
alter @vz_xsec1_2_i[acmag] = 0
alter @iz_xsec1_2_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec1_2_i[acmag] = 0
let ti = -i(vz_xsec1_2_i) / (i(vz_xsec1_2_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_b_n2_1_db find tdb at=1k
meas ac fu_b_n2_1_hz when tdb=0 fall=1
meas ac pm_b_n2_1_deg find tpm when tdb=0 fall=1
meas ac f135_b_n2_1_hz when tpm=45 fall=1
alter @vz_xsec2_1_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec2.fb1_i) / v(xdut.xsec2.ctl1_i)
set voltage_run = $curplot
alter @vz_xsec2_1_i[acmag] = 0
alter @iz_xsec2_1_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec2_1_i[acmag] = 0
let ti = -i(vz_xsec2_1_i) / (i(vz_xsec2_1_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_b_n1_2_db find tdb at=1k
meas ac fu_b_n1_2_hz when tdb=0 fall=1
meas ac pm_b_n1_2_deg find tpm when tdb=0 fall=1
meas ac f135_b_n1_2_hz when tpm=45 fall=1
alter @vz_xsec2_2_i[acmag] = 1
ac dec 40 1k 1g
let tv = -v(xdut.xsec2.fb2_i) / v(xdut.xsec2.ctl2_i)
set voltage_run = $curplot
alter @vz_xsec2_2_i[acmag] = 0
alter @iz_xsec2_2_i[acmag] = 1
ac dec 40 1k 1g
alter @iz_xsec2_2_i[acmag] = 0
let ti = -i(vz_xsec2_2_i) / (i(vz_xsec2_2_i) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(loop)
let tpm = 180 + 180 / pi * cph(loop)
meas ac t0_b_n2_2_db find tdb at=1k
meas ac fu_b_n2_2_hz when tdb=0 fall=1
meas ac pm_b_n2_2_deg find tpm when tdb=0 fall=1
meas ac f135_b_n2_2_hz when tpm=45 fall=1
.endc
.end
