# Glemira

Glemira is a complex (polyphase) Gm-C channel-select filter for the low-IF
receiver of a 2.4 GHz short-range radio, designed on SKY130 at transistor
level. It realises a fourth-order Butterworth low-pass prototype shifted to
the IF as two cascaded complex biquads, and passes the wanted channel at +f_IF
while it rejects the image at -f_IF. One pin selects the range: range A is
centred at 2 MHz with a 1 MHz passband for 1 Mb/s channels, and range B doubles
every transconductance for 4 MHz and 2 MHz. Every integrator node is isolated by
an NMOS-input folded cascode, which is sized from three ratios of each node
(section 3).

## 1. Block diagram

The filter is built from four leaf cells (xschem) and three levels of
hand-written SPICE above them.

```
             glemira (spice/glemira.spice)
 in_i ──►┌───────────────────┐ mid ┌───────────────────┐──► out_i
 in_q ──►│ glemira_biquad    │────►│ glemira_biquad    │──► out_q
         │ section 1, Q 0.541│     │ section 2, Q 1.307│
         └───────────────────┘     └───────────────────┘
  iref ──►┌──────────────┐  vbp, vbm, vbn, vnc, vpc, rb, rbn (to every cell)
range_b ─►│ glemira_bias │──► vcm (pin and every CMFB)
          └──────────────┘

 glemira_biquad:     two glemira_integrator pairs, Gm1, Gm2, Gq, Gm4 (I and Q),
                     padding MIM
 glemira_integrator: I and Q nodes: glemira_cascode, glemira_cmfb, Gc
                     (glemira_ota), floating and grounded MIM
```

## 2. Results

The datasheet (`doc/datasheet.rst`) gives every row of the last sign-off runs
with its limit, its value at each corner, its state and its source. Each
figure is marked extracted core, schematic or model from the deck that its
testbench ran, and the open rows are listed with their reasons from
`signoff/pending`. The committed datasheet is generated from
`signoff run signoff/glemira.toml` and `signoff run signoff/glemira_integrator.toml`
at f36e841 (the runs of `.ci/run` on a clean clone, 34 minutes in all), with
its curves in `doc/sheet_*_f36e841.png`. Every one of the 521 values of the
filter's run equals that of the run at c6febac, which the tables below
quote.

`signoff run signoff/glemira.toml` at c6febac made every figure below, with
the drawn and extracted glemira_integrator in all four positions of the
filter (every row that is not met stands in `signoff/pending` with its
reason). That run of `.ci/run` on a clean clone ended SIGNOFF FAIL for one
item only, a pending row for im3_a_tt_hot under which nothing failed, and
bfa9961 removes that row. Rows limited to tt by the specification show the
other corners for information where the run made them. The offset rows give
the mean plus 3 sigma that the row judges, with the mean less 3 sigma beside
it, and the image rejection rows the worst of the fixed-seed 30-sample
mismatch run at tt. The design notes (`doc/design_notes.rst`) give the
offset repair behind this circuit in section 2.17, the lower Q of section 2
and the sizes of Gm1, Gm2 and Gm4 in section 2.21, the schematic comparison
in section 6.3 (of the earlier circuit at 321d5d1) and the runs in section 5.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| fc_a_typ, range A centre (MHz) | 1.9 to 2.1 at tt | 1.934 | (1.685) | (2.259) | met |
| fc_a (MHz) | 1.4 to 2.6 | 1.934 | 1.685 | 2.259 | met |
| fc_ratio, B over A | 1.94 to 2.06 | 1.992 | 1.996 | 1.987 | met |
| main_bw_a_typ, range A bandwidth (MHz) | 0.9 to 1.1 at tt | 0.930 | | | met |
| main_gain_a (dB) | -2 to 2 | -0.21 | -0.77 | 0.70 | met |
| main_gain_b (dB) | -2 to 2 | -0.86 | -1.36 | 0.14 | met |
| irr_a, image rejection A (dB) | at least 30 (stretch 40) | 48.6 worst of 30 | | | met, stretch met |
| irr_b (dB) | at least 30 (stretch 40) | 52.0 worst of 30 | | | met, stretch met |
| offset_i_a / offset_q_a (mV) | at most 10 | 4.96 / 9.05 (mean + 3 sigma); -4.66 / -8.43 (mean - 3 sigma) | | | met |
| offset_i_b / offset_q_b (mV) | at most 10 | 4.51 / 5.76 (mean + 3 sigma); -5.28 / -6.47 (mean - 3 sigma) | | | met |
| im3_a (dBc) | at most -35 (stretch -45) | -38.6 | -42.3 | -37.1 | met, stretch missed |
| noise_a, input-referred (uVrms) | at most 300 | 240.2 | 188.8 | 244.8 | met |
| idd_a (mA) | at most 1.0 at tt | 0.972 | | | met |
| idd_b (mA) | at most 2.0 at tt | 1.935 | | | met |
| cm_pm_a, CM loop margin (deg) | at least 45 | 83.5 | 88.2 | 80.7 | met |
| cm_pm_b (deg) | at least 45 | 64.3 | 61.2 | 64.8 | met |
| startup_a, CM error (mV) | at most 50 | 1.77 | 1.41 | 1.23 | met |
| startup_b (mV) | at most 50 | 0.88 | 0.09 | 1.77 | met |
| model_fc_a, model against transistors, range A fc (%) | at most 3 | 0.008 | 0.060 | 0.027 | met |
| model_fc_b (%) | at most 3 | 0.010 | 0.018 | 0.020 | met |
| ctrl_bench, failures of the self-checking testbench | 0 | 0 | | | met |
| ctrl_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_setup_slow / flow_setup_fast (ns) | at least 0 | 22.22 / 23.92 | | | met |
| flow_hold_slow / flow_hold_fast (ns) | at least 0 | 0.84 / 0.10 | | | met |
| flow_route, routing and antenna violations | 0 | 0 | | | met |

The model rows come from the model bench of the same run, on the same
circuit and drawn pair (section 4 describes the model). The ctrl rows come
from the Verilator testbench around the model and the Icarus reset test,
and the flow rows from the stock OpenROAD flow (section 5).

The project's own rows, from the plan and its reviews, at the same run:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| alpha_a / alpha_b (least over nodes) | at least 45 | 59.0 / 72.8 | 59.6 / 71.7 | 48.5 / 59.3 | met |
| epsilon_a / epsilon_b (largest) | at most 0.04 | 0.076 / 0.074 | 0.069 / 0.068 | 0.084 / 0.083 | missed (pending) |
| epsilon_match, B against A (%) | at most 10 | 3.7 | 3.5 | 2.3 | met |
| gamma_a / gamma_b (largest) | at most 0.005 | 0.039 / 0.039 | 0.030 / 0.030 | 0.061 / 0.061 | missed (pending) |
| node_ct_a / node_ct_b, C_T spread (%) | at most 1 | 0.01 / 0.46 | 0.40 / 0.45 | 0.49 / 0.85 | met |
| cm_gain_a / cm_gain_b, CM loop DC gain (dB) | at least 60 | 116.6 / 116.1 | 116.5 / 116.7 | 112.5 / 111.8 | met |
| cm_cross_a / cm_cross_b, I-to-Q CM coupling | at most 0.5 | 0.12 / 0.36 | 0.15 / 0.42 | 0.12 / 0.36 | met |
| gm_ratio_gc / gm_ratio_unit | 1.994 to 2.006 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | met |
| im3_a_tt_hot, im3_a at tt and 85 C, 1.62 / 1.98 V (dBc) | at most -35 | -35.8 / -36.4 | | | met |
| range_settle with glemira_ctrl (us) | at most 5 | 14.25 | 12.10 | 19.27 | missed (pending) |
| range_ready, ready's rise after the settling that range_step measures (us) | at least 0 | 17.84 | 24.50 | 20.73 | met |
| headroom of every leaf (mV over V_DSAT) | at least 50 | 95.9 | 75.1 | 55.4 | met |
| op_cm_*_mc, settled CM error under mismatch (mV) | at most 10 | 4.0 to 18.3 | | | missed (pending) |
| op_fallbacks_*, operating points from the transient fallback | 0 | 0 | 0 | 0 | met |

range_step takes range_settle and range_ready against a final value that is
still moving, because the slice B tails float in range A (floating_tail_b).
The same run prints figures that no row judges. The envelope after a range
change comes within 1% of its final value in 22.2, 15.5 and 3.2 us at tt,
ss_cold and ff_hot, inside glemira_ctrl's settle count of 40 us. The
passband ripple is 2.13, 1.85 and 2.56 dB in range A and 2.29, 1.98 and
2.79 dB in range B. After the common-mode kick of the startup testbench the
kicked pair's Q node overshoots vcm by 242 to 337 mV and recovers to 5 mV in
11.7 to 17.9 us (cmfb_kick_overshoot in `signoff/pending`).

`signoff run signoff/glemira_integrator.toml` at bfa9961 signs off the drawn
pair alone: DRC with no error, an LVS match, the extraction, and the pair
bench, whose common-mode loop margin reads 60.5, 56.5 and 61.4 deg at tt,
ss_cold and ff_hot. Its rows stay open because the bench biases the pair
with glemira_bias and loads it with glemira_ota, which are not drawn.

The drawn pair (`doc/layout_glemira_integrator_f36e841.png`) measures
393.1 x 1303.8 um (512,498 um2), passes DRC with no error and matches its LVS
reference (`signoff run signoff/glemira_integrator.toml` at f36e841).

![Drawn integrator pair](doc/layout_glemira_integrator_f36e841.png)

The I output's response of range A at tt with the drawn pair, from
`make sim` at 5083332 (fc_a 1.934 MHz, bw_a 0.930 MHz):

![Range A response at tt](doc/response_tt_A_5083332.png)

Four faults are planted as patches applied to a copy, and the runs at c6febac
(the filter) and bfa9961 (the drawn pair) caught every one of them. The I path's Gm4 of each biquad with
its outputs swapped reads fc_a = -1.89 MHz at tt (`signoff run` at f780100) and is caught by fc_a_typ.
One unit of the MIM array map typed as an I unit where a Q unit belongs is
caught by LVS of the drawn pair. glemira_ctrl's settle counter one bit short
lets ready rise after 8 us and is caught by ctrl_bench. Gm2 of each biquad with slice B wired to
slice A's bias lines is caught by model_fc_a, because the model's block runs
bias every transconductor as its leaf intends: at tt the transistors read
fc_a = 2.462 MHz against the model's 1.933 MHz, an error of 21.5%
(`signoff sim signoff/glemira.toml model --corner tt` on a patched copy at
ca41157), while range B stays within 0.01%.

## 3. Sizing method

Each node is characterised by alpha (the prototype pole over the node's loss
pole), epsilon (the excess phase of the cascode input pole, referred to the
node as a negative conductance) and gamma (the summing-node conductance over
the cascode's gm5). The `ratios` testbench builds each node position of the I
path with its own loads, opens the filter's loops around it, and measures all
three, with C_T, from AC admittances. The first-cut values are given in
`doc/design_notes.rst`.

## 4. Real-number model

The model (`model/glemira_model.sv`) integrates the state equations of both
biquads with one trapezoidal step a rising edge of clk. Each transconductor is
its Gm with a first-order lag for its excess phase at f_IF and a cubic term.
Each node is its capacitance, a shunt loss and a series R-C loss branch that
gives the measured rise of the loss with frequency, fed through the cascode's
current transfer 1/((1 + gamma)(1 + s/w_phf)). The cross-coupling at each node
is the drawn pair's own net Gc, split into its main and cancelling parts with
the lags of their leaf sizes. The model has the ports below.

| Port | Direction | Description |
|---|---|---|
| clk | input | one state update a rising edge, step DT_S (default 3.90625 ns) |
| range_b | input | 0 selects range A, 1 range B |
| in_i, in_q | input, real | differential input voltages (V) |
| out_i, out_q | output, real | differential output voltages (V) |

The parameters sit in `glemira_params.svh`, one `localparam real` a line,
found through the include path. The committed copy in `model/` is the
typical set, written by `make model CORNER=tt`. The model bench writes its
own copy at each corner from two block runs, both typed out from the netlists
in `spice/` so that sizes and padding follow the circuit:

| Block run | Parameters |
|---|---|
| every transconductor size alone, both ranges | Gm, lag and cubic term of Gm1, Gm2, Gq and Gm4 of each section, lag and cubic term of each Gc part |
| the filter with its loops opened and the extracted pair, both ranges | each node's capacitance, loss and loss slope, gamma, phf, and the pair's net Gc |

The bench then builds the model under Verilator, forms the I output's
response to a positive- and a negative-frequency input from impulse
responses, takes fc by the ac testbench's rule, and runs the ac testbench on
the whole filter at the same corner. Note that the drawn pair's net Gc is
3.5% under that of the leaf at the same sizes (66.96 uS against 69.36 uS in
range A at tt, `make model CORNER=tt` at 1532be0), so the model takes Gc from
the pair in place.

Two records use the model outside CI. `make model-response` sets the model's
response from -8 to +8 MHz beside the transistors' at every corner
(`doc/model_response_7f50904.txt` and `.png`). The centre frequencies agree
within 0.17% and the bandwidths within 1.1%. The image side differs below
-65 dB, because the model holds no I/Q mismatch. `make model-twotone` sweeps
the level of the im3 testbench's complex two-tone in range A
(`doc/model_twotone_tt_f6f2fb5.txt` and `.png`). At 50 mV a tone the model
reads -39.1 dBc against the transistors' -36.1 dBc (`signoff run` at
f780100), so its cubic terms, taken from each transconductor alone, are
about 3 dB optimistic. `make model-mismatch` draws every path's Gm and C
errors 100 times from the spread of the model bench's own block runs over 10
mismatch samples at tt (`doc/model_mismatch_9d14a38.txt` and `.png`). The
median over sets of 30 of the worst image rejection is 40.7 dB in range A
and 39.9 dB in range B, against 47.0 dB and 49.1 dB for the worst of the
transistors' 30 samples (`signoff run` at f780100). The model is 6 to 9 dB
pessimistic there. Its sigmas rest on 10 samples and every part is drawn
alone, and the cause is not isolated.

## 5. Ports

The top cell `glemira` has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| in_i_p, in_i_n, in_q_p, in_q_n | input | differential I and Q inputs at V_CM |
| out_i_p, out_i_n, out_q_p, out_q_n | output | last integrator nodes, 0.5 pF load each |
| iref | input | 10 uA reference current into the pin |
| range_b | input | 0 selects range A, 1 selects range B, CMOS levels |
| vcm | output | common-mode reference (0.30 of vdd), high impedance |

The rows hold with 0.5 pF on each output. The load is part of the last
node's capacitance, so the centre frequency moves with it.

The control logic glemira_ctrl (`rtl/glemira_ctrl.sv`) sits in the
baseband's 32 MHz clock domain and drives the filter's range_b pin. Its ports
are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz baseband clock |
| rst_n | input | reset, active low, asserted asynchronously and released through two flip-flops |
| range_req | input | requested range, asynchronous to clk |
| range_b | output | registered range select to the filter |
| ready | output | high once range_b has been stable for 1280 cycles (40.0 us) |

range_req passes a two-flip-flop synchroniser. A new value is taken once both
stages hold it, so range_b follows and ready falls on the third rising clock
edge after range_req moves, more than two and at most three periods later. A
request that the first stage holds for one cycle only, because it was
withdrawn, leaves range_b and ready unchanged. ready rises 1280 cycles (40.0 us) after range_b last moved, and
1282 cycles after rst_n rises, and a change during the count starts it again.
The count is the longest measured range change (29.3 us for the envelope to
come within 1% after a change to range A at tt, design notes section 9)
plus 36%. That figure is
taken against a final value that is still moving. After a change to range A
the response near the upper band edge still drifts when ready rises, because
the slice B tails float in range A (floating_tail_b in `signoff/pending`).
Because ready can
stay high for up to three cycles after range_req moves, the baseband must
trust ready only once range_b equals its request.

## 6. Use

Two commands cover daily work:

```
make sim CORNER=tt RANGE=A     # I+jQ response from -8 to +8 MHz, PNG in build/plots
make test                      # unit tests and the whole sign-off
```

`make mc RANGE=B` runs the ac testbench over the fixed-seed 30-sample mismatch
run and prints each sample's image rejection and the worst. `make core` draws
the integrator pair with Magic (`layout/glemira_integrator.tcl`), extracts it,
and runs DRC and LVS through the sign-off. `make model CORNER=tt` runs the
model bench at one corner, prints the model's parameters and both fc errors,
and at tt writes the parameters to `model/glemira_params.svh`. `make ctrl` runs glemira_ctrl's
Verilator testbench around the real-number model and its Icarus reset test,
`make flow` takes it through the stock OpenROAD flow on sky130hd (about a
minute, in `build/flow`), and `make cosim` compiles it for the range_step
testbench, which runs it in ngspice through d_cosim.

`make datasheet` writes `doc/datasheet.rst` and its plots from the reports in
`build/signoff` and the revision files that `make signoff` writes beside them
in `build/runs` (command, commit, whether the tree had uncommitted changes,
and the digest of the report). It runs no simulation. In a fresh clone it
stops with an error that names the missing report, so run `make signoff`
first. It also stops when a report, table or revision file is missing,
garbled or from another run, and a report of `make core` (DRC and LVS only)
counts as from another run. The layout plot of a new run is drawn with
`$PYTHON_EXE`, which has KLayout's Python module.

The checks need these tools on the machine: `signoff` (the project's sign-off
command), ngspice 45, xschem 3.4, Magic, Icarus Verilog 13, Verilator 5, Yosys,
OpenROAD with its flow under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`; and the
Python packages of `requirements.txt`. `.ci/run` installs the Python packages
in `build/venv` and runs `make test`, which runs the unit tests and then
`signoff run` on `signoff/glemira.toml` (the filter with the extracted pair)
and on `signoff/glemira_integrator.toml` (the drawn pair). Magic is needed for
the layout. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. While rows stay in
`signoff/pending`, the run ends SIGNOFF OPEN, and the list says why each row
is open.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, typed out by `scripts/schematics` |
| spice | glemira_integrator, glemira_biquad and glemira |
| rtl | glemira_ctrl, the range synchroniser and settle timer |
| benches | ngspice testbenches, one a file, and the logic's testbenches |
| model | real-number SystemVerilog model, its testbench and typical parameters |
| flow | OpenROAD flow settings, constraints and script for glemira_ctrl |
| glemira | measurements that turn the testbenches' tables into figures |
| signoff | the configuration, the locked limits and the pending list |
| tests | unit tests, planted faults (tests/faults) |
| doc | design notes, design review, datasheet and plots |
| layout | Magic Tcl script of the drawn integrator pair |
| records | decks and configurations of runs kept outside CI (crossings, long ramps) |
