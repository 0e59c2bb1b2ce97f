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
  iref ──►┌──────────────┐  vbp, vbn, vnc, vpc, rb, rbn  (to every cell)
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
Each figure names the run that made it; the runs are listed in
`doc/design_notes.rst`, section 3.

RESULTS_TABLE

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
