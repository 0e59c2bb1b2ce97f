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

The table gives the figures of the first complete transistor-level filter, from
the schematic netlists with estimated wire loads (no layout is drawn yet).
The runs are described in the design notes (`doc/design_notes.rst`),
section 5.

`signoff run` at 7b11d16 (in a clean clone, 2026-12-24,
verdict SIGNOFF OPEN) made every figure below; all come from the schematic
netlists, none from layout. Rows limited to tt by the specification show
the other corners for information. The offset rows give 3 sigma and the image
rejection rows the worst of the fixed-seed 30-sample mismatch run at tt.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| fc_a_typ, range A centre (MHz) | 1.9 to 2.1 at tt | 1.930 | (1.727) | (2.193) | met |
| fc_a (MHz) | 1.4 to 2.6 | 1.930 | 1.727 | 2.193 | met |
| fc_ratio, B over A | 1.94 to 2.06 | 2.005 | 2.005 | 2.010 | met |
| main_bw_a_typ, range A bandwidth (MHz) | 0.9 to 1.1 at tt | 0.934 | (0.890) | (0.988) | met |
| main_gain_a (dB) | -2 to 2 | 0.52 | 0.22 | 0.87 | met |
| main_gain_b (dB) | -2 to 2 | 0.88 | 0.47 | 1.40 | met |
| irr_a, image rejection A (dB) | at least 30 (stretch 40) | 46.6 worst of 30 | | | met, stretch met |
| irr_b (dB) | at least 30 (stretch 40) | 50.4 worst of 30 | | | met, stretch met |
| offset_i_a / offset_q_a (mV) | at most 10 | 9.74 / 9.41 (3 sigma) | | | met, thin |
| offset_i_b / offset_q_b (mV) | at most 10 | 8.38 / 6.51 (3 sigma) | | | met |
| im3_a (dBc) | at most -35 (stretch -45) | -40.3 | -41.9 | -38.8 | met, stretch missed |
| noise_a, input-referred (uVrms) | at most 300 | 260.7 | 199.6 | 276.7 | met |
| idd_a (mA) | at most 1.0 at tt | 0.948 | (0.902) | (0.981) | met |
| idd_b (mA) | at most 2.0 at tt | 1.885 | (1.795) | (1.948) | met |
| cm_pm_a, CM loop margin (deg) | at least 45 | 74.3 | 67.3 | 78.9 | met |
| cm_pm_b (deg) | at least 45 | 93.5 | 82.6 | 99.4 | met |
| startup_a, CM error (mV) | at most 50 | 0.55 | 0.42 | 0.87 | met |
| startup_b (mV) | at most 50 | 0.57 | 0.43 | 0.98 | met |
| model_fc_a, model_fc_b, ctrl_*, flow_* | | | | | not built yet (pending) |

Margins at tt: noise 13% under its limit (260.7 of 300 uVrms), IM3 5.3 dB
better than -35 dBc, supply current 5.2% (range A) and 5.7% (range B) under
the limits.

The project's own rows, from the plan and its review:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| alpha_a / alpha_b (least over nodes) | at least 45 | 62.5 / 75.8 | 66.7 / 80.9 | 48.6 / 58.4 | met |
| epsilon_a / epsilon_b (largest) | at most 0.04 | 0.037 / 0.039 | 0.034 / 0.035 | 0.042 / 0.044 | open at ff_hot (pending) |
| epsilon_match, B against A (%) | at most 10 | 3.4 | 4.2 | 3.4 | met |
| gamma_a / gamma_b (largest) | at most 0.005 | 0.039 / 0.038 | 0.029 / 0.029 | 0.061 / 0.058 | open (pending) |
| node_ct_a / node_ct_b, C_T spread (%) | at most 1 | 0.08 / 0.20 | 0.53 / 0.57 | 0.45 / 0.36 | met |
| cm_cross_a / cm_cross_b, I-to-Q CM coupling | at most 0.5 | 0.07 / 0.24 | 0.12 / 0.35 | 0.05 / 0.21 | met |
| gm_ratio_gc / gm_ratio_unit, range B Gm over range A | 1.994 to 2.006 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | met |
| range_settle, both directions (us) | at most 5 | 4.47 | 4.61 | 4.94 | met, thin |

The I output's response of range A at tt over signed frequency, from
`make sim` at commit 7b11d16 (the circuit of `signoff run` at 7b11d16):

![Range A response at tt](doc/response_tt_A_7b11d16.png)

The planted fault (one Gc with its outputs swapped) reads fc_a = -0.88 MHz
at tt and is caught by fc_a_typ in the same run.

## 3. Sizing method

Each node is characterised by alpha (the prototype pole over the node's loss
pole), epsilon (the excess phase of the cascode input pole, referred to the
node as a negative conductance) and gamma (the summing-node conductance over
the cascode's gm5). The `ratios` testbench builds each node position of the I
path with its own loads, opens the filter's loops around it, and measures all
three, with C_T, from AC admittances. The first-cut values are given in
`doc/design_notes.rst`.

## 4. Ports

The top cell `glemira` has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| in_i_p, in_i_n, in_q_p, in_q_n | input | differential I and Q inputs at V_CM |
| out_i_p, out_i_n, out_q_p, out_q_n | output | last integrator nodes, capacitive load only |
| iref | input | 10 uA reference current into the pin |
| range_b | input | 0 selects range A, 1 selects range B, CMOS levels |
| vcm | output | common-mode reference (0.30 of vdd), high impedance |

The control logic (glemira_ctrl, not built yet) will synchronise the
baseband's range request and hold ready low while the filter settles. The
baseband must hold each new range_req value until range_b equals it and ready
is high, because a request withdrawn within the synchroniser would otherwise
still switch the filter a cycle later.

## 5. Use

Two commands cover daily work:

```
make sim CORNER=tt RANGE=A     # I+jQ response from -8 to +8 MHz, PNG in build/plots
make test                      # unit tests and the whole sign-off
```

`make mc RANGE=B` runs the ac testbench over the fixed-seed 30-sample mismatch
run and prints each sample's image rejection and the worst. `make core`,
`make model` and `make datasheet` are not built yet and stop with an error
that says so.

The checks need these tools on the machine: `signoff` (the project's sign-off
command), ngspice 45, xschem 3.4 and the sky130A PDK under `$PDK_ROOT`; and the
Python packages of `requirements.txt`. `.ci/run` installs the Python packages
in `build/venv` and runs `make test`. Only a last line of SIGNOFF PASS from
`signoff run signoff/glemira.toml` is signed off. While rows stay in
`signoff/pending`, the run ends SIGNOFF OPEN, and the list says why each row
is open.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, typed out by `scripts/schematics` |
| spice | glemira_integrator, glemira_biquad and glemira |
| benches | ngspice testbenches, one a file |
| glemira | measurements that turn the testbenches' tables into figures |
| signoff | the configuration, the locked limits and the pending list |
| tests | unit tests, planted faults (tests/faults) |
| doc | design notes, design review and plots |
