====================
Glemira design notes
====================

1. Sizing method
================

Every integrator node is isolated by a folded cascode, and the stage is sized
from three ratios of each node and range:

- alpha, the prototype pole over the node's loss pole (g_node / C_T), at least
  45 with the CMFB sense resistors included;
- epsilon = (f_IF / f_p)(f_IF / phf), where phf = gm5 / C_x is the cascode's
  input pole, at most 0.04 and equal in both ranges within 10%;
- gamma, the transconductors' output conductance at the summing node over
  gm5, at most 0.005.

Near f_IF the input pole turns the large Gc current into a negative
conductance of epsilon Gu per node, which raises Q. Epsilon is kept equal in
both ranges by switching the whole cascode branch with the range (M4, M5 and
M7 in two slices), and a MOS capacitor on the summing node, inverted in range A
only, keeps C_x the same when the slice B devices switch off.

The first-cut values are given in section 3 with the runs that made them.

2. Design failures
==================

Each failure met on the way is listed with its cause and fix, and each
figure names the command that made it and the commit it ran on. Where a run
was made on a copy of a commit with one change, the change is named too.
The isolated-cell decks of sections 2.4 to 2.6 were plain ngspice decks of
one leaf with a stand-in load, run on the tree that became the commit
named. None of their output is committed.

2.1 Range B common-mode latch
-----------------------------

Started from its operating point in range B at tt, the whole filter left it
within 0.5 us, and the node common modes swung between 0.15 V and 1.1 V, I
against Q (``signoff sim signoff/glemira.toml startup --corner tt`` at 46a4f39, range B). The cause is the Gc tail capacitance: a common-mode move at a Gc
input moves its tail node, and the charging current leaves through the pair
into the other path's summing node with the opposite sign. The two Gc of a
pair make a positive common-mode loop whose gain is about (C_tail / 2 C_node)
squared, above 1 with both slices on. Each integrator node now carries 0.5 pF
a side of grounded MIM (the floating MIM is reduced to keep C_T). The I-to-Q
coupling, which the cmloop bench now prints, fell from 2.0 to 0.20 in range B
(``signoff sim signoff/glemira.toml cmloop --corner tt`` at 46a4f39 and at 7025b76).

2.2 Common-mode loop read from the node
---------------------------------------

The first cmloop bench took the loop gain as H / (1 - H) with H the node
common mode over v(vcm). The sense network makes H tend to 1.0027 at low
frequency, so the derived loop gain changed sign and the margin read 426
degrees (``signoff sim signoff/glemira.toml cmloop --corner tt`` at 46a4f39). The bench now reads the error amplifier's own inputs: H = v(vs) /
v(vcm), which gives the loop gain exactly whatever the sense network does.

2.3 Model bins and finger widths
--------------------------------

Run without ``ngbehavior=hsa``, SKY130's binned models stop ngspice at some
widths and give a different current per finger for nf = 1 and for narrow
totals. Every project run uses hsa, where the current per finger does not
depend on nf, but it still depends on the finger's width and length. Every
device biased from a shared line is therefore built from the finger of its
replica in ``glemira_bias``: PMOS sources 8 x 4 um at 2 uA, sinks 1 x 1 um at
1 uA, M5 4 x 0.26 um, M6 4 x 0.6 um.

2.4 Transconductor
------------------

- Plain NMOS sinks gave noise factors of 5.3 (unit) and 8.9 (Gc) (isolated-cell
  .noise deck at tt, tree of 3b53e95), because the model's thermal noise is about
  twice 4 k T gm. The sinks are source degenerated.
- A pair at L = 0.35 um gave Gc 13.6 uS of output conductance (transconductor
  tree of 3b53e95, ota deck at tt); L = 1 um.
- A tail at L = 1 um drifted 3.5% per volt of V_SD against its replica
  (single-device deck at tt, tree of 3b53e95); L = 4 um.
- Degeneration resistors 1.41 um wide set sigma(Gm)/Gm at 0.26% for Gc;
  2.85 um wide gives 0.13% (isolated-cell mismatch deck at tt, 30 samples, tree of 3b53e95).

2.5 Folded cascode
------------------

- A plain L = 1 um M4 gave 674 uS of noise conductance a side
  (isolated-cell .noise deck at tt and 2 MHz, tree of 3b53e95); a 4.9 kOhm
  source resistor cuts it about three times.
- An M5 of 20 x 0.5 um added 98 fF to the summing node (isolated-cell ac
  deck at tt, tree of 3b53e95); a small
  weak-inversion M5 (8 x 0.26 um) keeps phf over 200 MHz.
- Epsilon of range B over range A reached 1.11 at ss_cold (isolated node-1 ac
  deck at ss_cold, tree of 3b53e95) because M5B and M4B
  load the summing node only when on; the MOS capacitor fixes it.
- A minimum-size M4B gate switch reached 0.9 MOhm at ss_cold (switch deck at
  ss_cold, tree of 3b53e95); an lvt PMOS
  brings it to 20 to 35 kOhm.

2.6 Common-mode feedback
------------------------

- A plain diode-mirror CMFB settled 49 mV low (isolated-cell transient deck
  with a stand-in node at tt, tree of 2824fd0), because the mirror ratio was
  15% off and range B leaves too little gain to correct it. An integral path
  (a slow second pair into a MIM) removes the static error.
- With every pair unit feeding vcmfb the net signal was zero; one unit on the
  sense side is returned to vss.
- The degenerated M4 needs a degenerated replica at vcmfb; a plain diode put
  the node on the rail.

2.7 IM3 and noise closure
-------------------------

- The first whole filter gave -29.8 dBc of IM3 at tt against -35 dBc, and
  307 uVrms of noise against 300 uVrms (``signoff sim signoff/glemira.toml im3 noise --corner tt`` at 934fff7). Injecting a cubic current beside each
  position in turn showed that the transconductors reading full-swing nodes
  set IM3 (Gm1, Gm2 and Gc at node 2, each -39 to -44 dB, adding with
  different phases; im3 deck on copies of 934fff7 with one injected cubic
  current each), and that Gc's own -57 dBc reaches the
  output about 21 dB higher (im3 deck on a copy of 934fff7 with Gc's cubic term alone). Raising every tail to 0.7 V x Gm only reached -30.5 dBc (im3 deck on a copy of 934fff7), because a
  degenerated pair's cubic term at a given tail ratio hardly depends on its
  sizing. Gc became a main transconductor of 4.945 Gu less an undegenerated
  one of 0.945 Gu with swapped outputs, whose cubic term cancels the main
  one's, and Gm1 and Gm2 run at 0.6 V x Gm. IM3 is now -40.5 dBc at tt
  (``signoff sim signoff/glemira.toml im3 --corner tt`` at 514c35b; -40.3 dBc in ``signoff run`` at 7b11d16). Section 2.17
  later moved the split to 4.9 and 0.9 Gu for the wider pairs of the offset
  repair.
- Noise was set by the Gc output sinks (38%), the cascode M4 (20%) and M7
  (12%) (noise deck at tt on 934fff7, each device's share). The sinks and M4 are now degenerated by 0.13 V instead of 0.07 V,
  with V_SUM raised from 0.27 V to 0.33 V and V_CM from 2/7 to 3/10 of vdd,
  and M7 is degenerated by 0.25 V from its own bias line (vbm_a, vbm_b).
- With a pfet_01v8 M6 and M7 under that degeneration, their gate lines had to
  sit at or below ground at ss_cold and M7 ran 20% low (``signoff sim signoff/glemira.toml im3 --corner ss_cold`` on a copy of 934fff7 with the new degeneration); M6, M7 and their
  replicas are pfet_01v8_lvt.
- Tails that differed by node position (Gc at 0.45 V at node 1 and 1.0 V at
  node 2) made the transconductances drift apart over corners (ss_cold bw_a
  0.43 MHz, ff_hot fc_ratio 2.18; ac deck at ss_cold and ff_hot on a copy of 934fff7 with node-dependent tails). Every Gc is one cell, and only Gm1 and Gm2
  differ, near the tail ratio at which Gm is flat over corners.
- The cancelling pair and the larger Gm1 and Gm2 add about 20 fF to the node 1
  summing node (ratios deck at ff_hot on copies of 934fff7 without slice B and with the new Gm1 and Gm2), so epsilon at ff_hot rose from 0.038 to 0.042 (``signoff sim signoff/glemira.toml ratios
  --corner ff_hot`` at 934fff7 and at 514c35b; open, see section 4).

2.8 Node capacitance
--------------------

- With one padding size for every node the output node, which carries the
  0.5 pF load, was 3.9% heavier than the others (``signoff sim signoff/glemira.toml ratios --corner tt`` at
  514c35b). The padding of each position
  is now set from the ratios bench, and the spread is under 0.1% at tt (0.08%, ``signoff run`` at 7b11d16).

2.9 Testbenches
---------------

- An ``if $key eq b`` loop in a control block drew ngspice warnings under the
  project's start-up file, which voids a run; the decks are written out for
  each range instead.
- The planted fault that swaps one Gc's outputs moved the passband to the
  image side, and the ac measurement, which searched the positive-frequency
  sweep only, stopped at "the lower -3 dB edge lies outside the sweep": the
  fault gave no value, so the sign-off could not judge it and the CI run
  failed. The response of a complex filter is now read over signed
  frequency (the negative-frequency sweep at -f), as ``make sim`` plots it;
  the fault now reads fc_a = -1.79 MHz at tt (``signoff sim signoff/glemira.toml ac --corner tt`` on a copy of 06d44af with tests/faults/gc_output_swapped.patch applied) and the
  healthy filter's figures are unchanged.

2.10 Range switching
--------------------

- The range_step bench read 10.0 us from range A to B at tt against the
  5 us of the project's row (``signoff sim signoff/glemira.toml range_step --corner tt`` at 514c35b), and at ss_cold the
  record ended before the output settled (the same at ss_cold).
  At the A-to-B change the output common mode jumped by about 230 mV and
  stayed near 1.26 V for about 4 us (range_step deck at
  tt on 514c35b, with the output common mode saved). The slice B bias lines were made by switching transmission gates
  onto the slice A lines: the B lines, parked at a rail in range A, shared
  their charge with the A lines (whose PMOS lines carry tens of pF of gate),
  so every slice A tail and sink moved at once, and the B tails, sinks, M7B,
  M5B and M4B came on at different rates, leaving a residual current larger
  than the common-mode loop can take up.
- Fix: each slice B line has a reference of its own in ``glemira_bias``,
  built from copies of the slice A devices (same model bins), switched at
  the source of its reference current, held off in range A by a pull-up,
  and pulled to within one lvt threshold of its slice A line at turn-on by
  a boost device, so no charge moves on the slice A lines. The vbn_b column
  and a lead pair (MLA, MLB) follow vbp_b, so the B sinks never lag the B
  tails. M7B is built from 2 x 1 um fingers instead of 8 x 4 um, so its
  small gate charge lets it come on with M4B; its own reference (MMRB) uses
  the same finger.
- With the change range_step reads 4.50, 4.62 and 4.13 us at tt, ss_cold and
  ff_hot, the B-to-A change being the longer (``signoff sim signoff/glemira.toml range_step`` at the three corners, at 93238da). The cost
  is about 0.09 mA of supply current in range B: idd_b 1.885 mA at tt
  against 1.792 mA before (``signoff sim signoff/glemira.toml startup --corner tt`` at 93238da and at 06d44af).

2.11 Ratios at ff_hot: alpha and epsilon
----------------------------------------

At ff_hot the sense resistors are lower and the transconductors' output
conductance higher, so alpha fell under 45 and epsilon rose over 0.04 at
node 1 of each section, whose summing node carries Gm1, Gm2, Gq and the
cancelling Gc pair besides Gc.

- Alpha: the sense resistors were lengthened from 5 x 400 um to 5 x 800 um,
  4.0 MOhm a side, and their bypass MIM doubled to 256 fF (section 2.12).
  Alpha of range A at ff_hot rose from 34.2 to 48.6 and of range B from
  46.6 to 58.4 (``signoff sim signoff/glemira.toml ratios --corner ff_hot`` at 7b11d16 and at 93238da).
- Epsilon, attempt 1 (ratios deck at ff_hot on a copy of 934fff7 with M5 at L = 0.5 um): M5 at L = 0.5 um raised its output
  resistance but added gate capacitance on the summing node, so epsilon
  rose. Rejected.
- Epsilon, attempt 2 (``signoff sim signoff/glemira.toml ratios startup`` on a copy of 69b53e5 with every cascode at 14 uA): every cascode branch at 14 uA instead of
  12 uA (seven M7 fingers) raised gm5 and gave 0.037 (A) and 0.039 (B) at
  ff_hot, but the supply current rose to 0.983 mA (A) and 1.960 mA (B) at
  tt, 1.7% and 2.0% under the rows, and over them at ff_hot. Rejected.
- Epsilon, attempt 3 (``signoff sim signoff/glemira.toml ratios startup`` on a copy of 69b53e5 with the node 1 cascodes at 14 uA): only the node 1 cascodes at 14 uA (a
  cell parameter for the M7 finger count) gave 0.038 (A) and 0.0400 (B) at
  ff_hot, with no margin left in range B, and alpha of range A at ff_hot
  fell back to 44.4 because the stronger branch has the lower output
  resistance; idd_a 0.964 mA at tt. Rejected.

Epsilon stays open at 0.042 (A) and 0.044 (B) at ff_hot, with 0.037 and
0.035 at tt. It sets how much the cascode input pole raises Q; the rows that
it would move (bandwidth, gain and peaking of both ranges, and fc_ratio) are
met at every corner. Closing it needs less summing-node capacitance from the
transconductors' outputs: the Gc cell alone shows 155 fF of output
capacitance at tt (``signoff sim signoff/glemira.toml ota --corner tt`` at 93238da), against a summing node of
about 180 fF estimated from phf and gm5 at a gm/ID of 20. That means a
smaller sink and pair finger.

2.12 Start-up at ss_cold after the longer sense resistors
---------------------------------------------------------

- With 4.0 MOhm sense resistors and the old 128 fF bypass MIM, range A at
  ss_cold started into a common-mode oscillation of the I and Q nodes that
  lasted to the end of the record: cm_err 162 mV against 50 mV, the supply
  current swinging between 0.57 and 1.08 mA (``signoff run`` at 69b53e5, startup at
  ss_cold). The small-signal margin at the settled point still read 57.8
  degrees (``signoff sim signoff/glemira.toml cmloop --corner ss_cold`` at 69b53e5), so the loop was short of margin away from it.
- Cause: the bypass MIM and the gate load on the sense node (MA, MX and the
  long MAI) form a divider, and with twice the resistance its pole and zero
  fell to about 130 and 310 kHz, below the loop's crossover. A 64 fF bypass
  made it worse (30.7 degrees at ss_cold and the same start-up fault, ``signoff sim signoff/glemira.toml cmloop startup --corner ss_cold`` on a copy of 69b53e5 with a 64 fF bypass); 3.0 and 3.5 MOhm with 128 fF started cleanly but left alpha of
  range A at 42.6 and 45.8 at ff_hot (``signoff sim signoff/glemira.toml ratios startup`` on copies of 69b53e5 with 3.0 and 3.5 MOhm).
- Fix: a 256 fF bypass (11.3 x 11.3 um) with 4.0 MOhm. The margin of range A
  at ss_cold rose to 67.3 degrees and every corner starts cleanly (``signoff sim signoff/glemira.toml cmloop startup`` at every corner, at
  7b11d16). The bypass adds about 1.1% to each node's capacitance, so the
  integrator's floating MIM went from 34.38 to 34.16 um a side, which puts
  the typical centre of range A back at 1.930 MHz (``signoff sim signoff/glemira.toml ac --corner tt`` at 7b11d16).

2.13 Common-mode feedback, second design
----------------------------------------

The CMFB of sections 2.6 and 2.12 is replaced by a proportional loop with a
bounded integrating trim. The proportional path alone sets the loop's
crossover and margin, and a replica of M4A holds its balance point over the
corners. A slow integrator steers at most 0.26 uA into or out of vcmfb, a
quarter of the proportional path's span, so it removes the static error
without being able to wind the loop beyond what the proportional path
corrects (2.13.10). The port list (outp, outn, vcm, vcmfb, vbp_a, vdd, vss)
is unchanged, and the supply current of a cell rises from 6.0 to 6.2 uA.
Subsections 2.13.2 to 2.13.7 give the proportional loop as first built and
its runs (listed in 2.13.9); 2.13.10 gives the trim and the figures of the
cell as now built.

2.13.1 Limit cycle of the first design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 100 us supply ramp at ss_cold (range A) left every integrator pair in a
common-mode oscillation of period 2.46 us. The I and Q common modes of a pair
move in antiphase, section 1 node 1 between 0.39 V under and 0.51 V over
vcm and the output Q pair between 0.44 V under and 0.96 V over, while idd
averages 0.74 mA (run old100). The same circuit under the startup bench of
this section never settles after its 200 us ramp or after the kick, in
either range, and a 1 ms ramp and a kick to the lower rail do the same
(run old_cmfb). The peak node errors are listed below.

.. list-table::
   :header-rows: 1

   * - Case, ss_cold
     - Range A (mV)
     - Range B (mV)
   * - 10 us ramp
     - 0.4
     - 0.4
   * - 200 us ramp
     - 981
     - 945
   * - 1 ms ramp
     - 982
     - 945
   * - kick to the upper rail
     - 981
     - 945
   * - kick to the lower rail
     - 982
     - 946

The cycle is a relaxation oscillation of the antiphase mode of each pair.
Three effects make it.

- Starvation. A node common mode more than about 0.18 V over vcm takes the
  tails of the Gc cells that read it out of saturation (the Gc tail keeps
  0.32 V of V_SD at ss_cold, run headroom). Their 56 uA no longer reaches
  the other path's summing node, whose sinks keep pulling, so the other
  node is pulled to ground. In run old100 the Gc tail V_SD fell to 0.012 V
  at each I peak and the Q summing node to 0.077 V.
- Little authority in the fast path. The error pair put nine tenths of its
  6 uA tail into vcmfb with the signal of one unit, so the current that the
  pair put into vcmfb could move only between 4.8 and 6 uA. The rest of the control came
  from M3 and the integrator (MAI, MBI, CI), charged with 70 nA.
- Windup. While a node was held at a rail the pair saturated and the
  integrator kept charging. In run old100 its output q swings between 0.78
  and 0.89 V over each period, which moves the M3 current between 1.3 and
  3.3 uA, more than the 1.2 uA span of the pair. A released node therefore
  overshoots past vcm into the starving range of its partner, and the cycle
  repeats. The falling
  node also discharges the Gc tails that read it into the other summing
  node (section 2.1), which pushes the partner up in the same direction.

A slow ramp enters the cycle because the bias lines come up while vdd is
between about 1.2 and 1.45 V, where the Gc stacks cannot be met, so the
pairs are starved in turn while the integrators charge (q rose from 0 to
0.79 V between 76 and 88 us in run old100). With a 10 us ramp the supply
passes that range in about 1.5 us, too short for the 70 nA integrator to
wind.
The small-signal margin describes only the loop near balance and cannot
show this state.

2.13.2 Topology
~~~~~~~~~~~~~~~

The node common mode is sensed as before by two res_high_po strings into vs,
each bypassed by a MIM to its node. A pfet_01v8_lvt pair compares vs with
vcm. The drain of MA feeds an NMOS diode (MNA) whose mirror (MNM) takes its
current out of vcmfb, and MB feeds a matched diode (MNB) to vss. A PMOS
source (MP) supplies 4 uA into vcmfb, and the remainder flows into MD, a
replica of M4A. A node above vcm lowers the MA current, so MD and every M4A
on vcmfb carry more and the node falls. A feedforward MIM (CF) from vs to
vcmfb adds a zero that cancels the pole of vcmfb. The pair's drains sit at
a diode voltage, 0.25 V under tp at x_ff_lowv, where the first design had
them at vcmfb and in triode.

The devices and their reasons are given in the table below. Every
transistor is typed out with its junction areas by the leaf script.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - RSP0-9, RSN0-9
     - res_high_po 0.35 x 400 um, ten a side, 3.7 MOhm a side
     - alpha of range A at ff_hot, short equal strips for folding
   * - CBP, CBN
     - MIM 11.3 um square, 0.26 pF, bottom plate on the node
     - vs follows the node inside the loop band
   * - MT
     - pfet_01v8 8/4 um, one finger, 2 uA from vbp_a
     - the finger of the bias replica
   * - MA, MB
     - pfet_01v8_lvt 4/1 um in two fingers, 1 uA each
     - gm sets the crossover, small gate load on vs
   * - MNA, MNB
     - nfet_01v8 4.2/2 um (2.1/1 um until section 2.19)
     - low drain voltage for the pair, pole at da well above the crossover
   * - MNM
     - nfet_01v8 4.0/2 um (2.0/1 um until section 2.19)
     - 0.95 of the MA current, which centres the error over the corners
   * - MP
     - pfet_01v8 16/4 um, two fingers, 4 uA from vbp_a
     - the finger of the bias replica
   * - MDA, MDB
     - nfet_01v8 4/1 um each, in series, common gate on vcmfb
     - the M4A finger, so the ratio holds over the corners
   * - RD0-3
     - four R4 in series (1.41 x 46.25 um), 0.13 V at 3 uA
     - the degeneration of M4A, scaled by four
   * - CF
     - MIM 6.5 um square, 88 fF, bottom plate on vcmfb
     - zero at the vcmfb pole, range B margin

MDB works in its linear region by design, as the lower half of a device of
twice the M4A length. The stacked pair carries M4A's current over four
(M4A over MD is 3.978 to 4.028 over the eight corners, run headroom),
where a single 2 um finger drifted by 1.8% against the 4 um fingers of M4A
(run first_cut).

2.13.3 Bias and balance
~~~~~~~~~~~~~~~~~~~~~~~

At balance MD carries the 4 uA of MP less 0.95 of the 1 uA of MA, and the
M4A of each side of the node takes four times that. At tt that is 3.06 uA in
MD and 12.29 uA in each M4A with the node 3.6 mV over vcm (run headroom).
In range B the M4B of each side joins M4A through its gate switch, so the
same MD current sets 24 uA a side, and the loop gain doubles. The span of
MD, about 2 to 4 uA, is the whole authority of the loop, so each M4A can be
driven between about 8 and 16 uA (16 and 32 uA in range B). The cell draws
6 uA from vdd as before, and idd is unchanged at 0.948 mA (A) and 1.885 mA
(B) at tt (run main).

The settled error comes from the balance drifting against the M4A current
that each node needs. That current follows M7 (vbm_a), less the net current
of the transconductors on the summing node, which changes with the corner,
while MT and MP follow vbp_a. With the loop's DC gain this leaves the errors
of 2.13.6, all under 13 mV.

2.13.4 Headroom
~~~~~~~~~~~~~~~

The operating points at ss, 1.62 V, -40 C and at ff, 1.62 V, 85 C are given
below for range A (range B differs by under 10 mV). The record builds the I
node of section 1 node 1 from its leaf cells, so that their devices can be
probed, and its node error agrees with the whole filter's within 0.5 mV. The
margin is V_DS less V_DSAT as the models report it (run headroom).

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss_cold
     - x_ff_lowv
     - x_ff_highrc
   * - vcm (V)
     - 0.486
     - 0.486
     - 0.486
   * - tp (V)
     - 1.184
     - 0.808
     - 0.807
   * - da (V)
     - 0.682
     - 0.561
     - 0.562
   * - vcmfb (V)
     - 0.902
     - 0.818
     - 0.839
   * - margin of MT (V)
     - 0.301
     - 0.639
     - 0.641
   * - margin of MA, MB (V)
     - 0.417, 0.429
     - 0.118, 0.105
     - 0.114, 0.105
   * - margin of MNA, MNM (V)
     - 0.620, 0.841
     - 0.474, 0.731
     - 0.475, 0.752
   * - margin of MP, MDA (V)
     - 0.584, 0.665
     - 0.630, 0.534
     - 0.608, 0.537

Over all eight corners (tt, ss_cold, ff_hot and the five crossings) and both
ranges, the least margin of a CMFB device meant to be saturated is 0.105 V
(MB at x_ff_lowv and x_ff_highrc), and MT keeps at least 0.298 V
(x_ss_lowrc). Two devices outside the cell are recorded by the same run:
M4A keeps at least 0.050 V (ff_hot) and the Gc tail at least 0.316 V of
V_SD, 0.182 V over its V_DSAT (ss_cold).

2.13.5 Loop gain and margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop was cut at each CMFB output of the four I-path node positions, with
the other seven loops closed, and measured by double injection (run loop).
The table gives, per corner, the DC gain, the dominant pole (crossover over
DC gain), the crossover, the least phase margin and the least frequency at
which the phase reaches -135 degrees, which stands for the first
non-dominant pole.

.. list-table::
   :header-rows: 1

   * - Corner
     - A: DC gain (dB), pole (kHz)
     - A: crossover (MHz), margin (deg)
     - B: DC gain (dB), pole (kHz)
     - B: crossover (MHz), margin (deg)
     - -135 deg (MHz)
   * - tt
     - 39 to 44, 15 to 43
     - 2.4 to 4.1, 96.8
     - 38 to 43, 39 to 97
     - 5.2 to 8.7, 84.6
     - 166
   * - ss_cold
     - 38 to 47, 12 to 52
     - 2.6 to 4.3, 95.6
     - 37 to 46, 29 to 111
     - 5.6 to 9.0, 83.3
     - 188
   * - ff_hot
     - 37 to 40, 22 to 54
     - 2.1 to 3.8, 95.2
     - 36 to 39, 56 to 128
     - 4.8 to 8.5, 85.2
     - 145
   * - x_ss_cold
     - 38 to 47, 12 to 54
     - 2.7 to 4.6, 95.9
     - 38 to 45, 32 to 120
     - 5.8 to 9.8, 82.7
     - 174
   * - x_tt_cold
     - 39 to 46, 13 to 48
     - 2.7 to 4.6, 95.7
     - 39 to 45, 34 to 105
     - 5.8 to 9.6, 82.6
     - 185
   * - x_ff_lowv
     - 33 to 37, 28 to 68
     - 1.9 to 3.3, 98.0
     - 33 to 36, 70 to 157
     - 4.4 to 7.4, 88.2
     - 147
   * - x_ss_lowrc
     - 37 to 44, 17 to 67
     - 2.7 to 4.8, 95.0
     - 36 to 42, 45 to 151
     - 5.9 to 10.6, 82.0
     - 156
   * - x_ff_highrc
     - 30 to 33, 43 to 95
     - 1.9 to 3.1, 100.1
     - 31 to 34, 88 to 180
     - 4.2 to 6.8, 89.4
     - 160

With the proportional path alone the DC gain of 30 to 47 dB misses the
project's rows cm_gain_a and cm_gain_b (60 dB). The trim of 2.13.10 closes
them.

2.13.6 Start-up and settled error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench runs a 10 us and a 200 us ramp of vdd and vddref in each
range and, 30 us after the fast ramp, drives 20 uA into both sides of
section 1 node 1 I for 2 us. Its error is the largest distance of any of the
eight node common modes from vcm in a settled window, so an oscillation
counts at its full swing. The recovery time runs from the end of the kick until every node
stays within 5 mV of its settled value. The results are below (runs main
and crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - cm_err_a (mV)
     - cm_err_b (mV)
     - recovery A, B (us)
     - idd A, B (mA)
   * - tt
     - 3.51
     - 0.42
     - 4.48, 3.97
     - 0.948, 1.885
   * - ss_cold
     - 9.64
     - 11.98
     - 5.26, 4.39
     - 0.903, 1.795
   * - ff_hot
     - 10.84
     - 3.99
     - 3.76, 3.48
     - 0.981, 1.948
   * - x_ss_cold
     - 7.66
     - 11.77
     - 4.19, 3.53
     - 0.905, 1.799
   * - x_tt_cold
     - 8.40
     - 6.45
     - 4.26, 3.72
     - 0.911, 1.811
   * - x_ff_lowv
     - 10.01
     - 11.25
     - 4.69, 4.22
     - 0.946, 1.880
   * - x_ss_lowrc
     - 4.43
     - 10.69
     - 3.23, 2.74
     - 0.907, 1.804
   * - x_ff_highrc
     - 6.75
     - 12.51
     - 5.91, 5.27
     - 0.944, 1.877

At every corner the three cases agree within 0.02 mV, so each figure is the
settled offset of the balance and no case leaves a residue. The record runs
with 1 us and 1 ms ramps and with the kick reversed (20 uA out of both
sides, node 1 I held at the lower rail) give the same errors within 0.02 mV
at tt, ss_cold and ff_hot in both ranges, and recover from the lower rail
in 2.7 to 3.9 us (run long).

2.13.7 Why no latched or oscillating state exists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The proportional path holds no integrator (the bounded trim of 2.13.10
  does not change this argument). Its nets are diode or source nodes, far
  faster than the loop, except vs. From CB, CF and the gate of MA, vs is
  estimated to take about 0.8 of a node step at once and the rest within
  about 1 us through the strings. That state is passive and stays between
  the node voltages and ground, so it cannot run beyond them.
- The drive of M4A is a fixed, monotonic function of the present node
  common mode, with authority to both sides of the balance (2.13.3). A node
  above vcm always sees more sink than source, and a node below vcm less,
  whatever happened before.
- The static couplings between nodes pull down only. A high node starves the tails
  that read it and pulls other nodes low, and a low node gives the reading
  tails more headroom and starves nothing. So a high node is always pulled
  back by its own loop, and a node held low recovers once it is released.
- The one upward push is the charge of the Gc tails when the other node of
  the pair falls. It lasts only as long as the fall. After the kick the Q
  node of the kicked pair overshoots vcm by at most 0.14 V at tt and
  0.10 V at ss_cold (range A). That is under the rise that would starve the
  Gc tails reading it, 0.18 V at ss_cold and 0.49 V at tt (run headroom),
  and every node then settles within the recovery times of 2.13.6
  (startup bench at tt and ss_cold, run main).
- Both rails are covered: the kick holds node 1 I at the upper rail (1.23 V
  over vcm at tt, with the Q node pulled to 0.46 V under) and the record
  deck holds it at the lower rail for 2 us (run long). Ramps from 1 us to 1 ms cover a supply that
  passes the low range quickly and one that dwells in it.

With the trim of 2.13.10 the fourth point no longer holds. The CMFB design
review (design review, C1) measured an overshoot of the kicked pair's Q node
of 0.33 to 0.38 V in range A, which starves the Gc tail that reads it, and
a trim that winds during the undershoot and then holds the node 26 to 39 mV
low for about 12 us. Every case it ran recovered, but the margin argued
above is not there. The fix is listed open (cmfb_kick_overshoot).

2.13.8 Design failures
~~~~~~~~~~~~~~~~~~~~~~

- First cut (single 2/1 um MD, 1/4 um diodes under the pair). The pair was
  out of saturation at x_ff_lowv and x_ff_highrc (MB 0.03 V short, da at
  0.68 V), and the node error reached 42 mV at x_ff_lowv in range B, because
  the narrow MD drifted by 1.8% against the 4 um fingers of M4A over the
  corners (run first_cut). Fix: the 2.1/1 um diodes and the stacked
  replica of 2.13.2, with MNM at 0.95 of MNA to centre the error.
- Range B margin. Without CF the vcmfb pole, which the gates of M4B double
  in range B while the loop gain doubles, left 55.7 degrees in range B at
  x_ss_lowrc, and cm_cross_b rose to 0.43 at ss_cold against 0.35 with the
  first design (run full2), because the higher crossover moved the peaking
  of the node impedance to where the Gc tail coupling is stronger (run
  loop_1efe5a3).
  Fix: CF, 88 fF. The least margin of range B rose to 82.0 degrees and
  cm_cross_b fell to 0.27 at ss_cold (runs loop and main).

2.13.9 Runs
~~~~~~~~~~~

The runs below made the figures of this section. Commits d8da6a4 and
1811676 hold the same circuit and startup bench, 1811676 only mends the
range B half of the headroom record. The exploratory decks are not
committed. The cut-loop record deck of runs loop_1efe5a3 and loop was
removed later, because the cmloop bench measures the same cut at every
node position in CI.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and commit
   * - old100
     - a copy of ``benches/startup.sp`` of a13defa with a 100 us ramp and
       probes on section 1 node 1, ``signoff sim`` at ss_cold, and a DC
       point of the first design's M3 alone at ss_cold
   * - old_cmfb
     - ``signoff sim signoff/glemira.toml startup --corner ss_cold`` and
       ``signoff sim records/startup_long.toml startup_long --corner ss_cold``
       at 1811676 with ``scripts/schematics/glemira_cmfb.py`` and
       ``xschem/glemira_cmfb.sch`` of a13defa (the post stops at the kick,
       so the errors were read from its tables with the bench's functions)
   * - first_cut
     - an exploratory operating-point deck on the uncommitted first cut,
       parent a13defa, ``signoff sim`` with ``records/crossings.toml`` corners
   * - loop_1efe5a3
     - ``signoff sim records/cmfb_loop.toml cmfb_loop --corner C`` at the
       eight corners and ``signoff sim signoff/glemira.toml cmloop --corner
       ss_cold``, at 1efe5a3
   * - loop
     - ``signoff sim records/cmfb_loop.toml cmfb_loop --corner C`` at the
       eight corners, at d8da6a4
   * - headroom
     - ``signoff sim records/cmfb_loop.toml cmfb_headroom --corner C`` at
       the eight corners, at 1811676
   * - main
     - ``signoff sim signoff/glemira.toml BENCH --corner C`` for startup,
       cmloop, ratios and ac at tt, ss_cold and ff_hot, at 1811676
   * - crossings
     - ``signoff sim records/crossings.toml BENCH --corner C`` for startup
       and cmloop at the five crossings, at d8da6a4
   * - long
     - ``signoff sim records/startup_long.toml startup_long --corner C`` at
       tt, ss_cold and ff_hot, at 1811676 (ff_hot through a copy of that
       configuration under another name, to run beside the others)

The ratios and ac benches of run main show the filter unchanged by the new
cell: alpha is at least 49.6 (A) and 58.8 (B) at ff_hot against 48.6 and
58.4 before, and the typical centre of range A is 1.929 MHz.

2.13.10 Integrating trim
~~~~~~~~~~~~~~~~~~~~~~~~

The trim is a two-stage Miller integrator of vs against vcm followed by a
steering pair. The first stage (MIA, MIB, with the mirror MNIA and MNIB) runs
on 32 nA in weak inversion, the second (MNS) drives the integrating node q,
and CI (0.15 pF, bottom plate on q) closes the Miller loop. The steering pair
MQA and MQB compares q with vcm and splits a 65 nA tail. Four-finger lvt
mirrors take up to 0.26 uA out of vcmfb (MNTM) or out of the proportional
path's diode MNA (MNTD), so the trim is centred on zero and bounded both
ways by the steering tail, whatever voltage q holds.

The reasons this adds no windup state are the following.

- The trim's authority, 0.26 uA at tt, is a quarter of the 1 uA span of the
  proportional path (2.13.3). With q at either rail the proportional loop
  still reaches balance, with a static error of the trim current over its
  transconductance, and no node is left at a rail.
- q can run to a rail while a node is held at one, but then the steering
  pair is simply fully switched. On release the node recovers through the
  proportional path within microseconds, and q unwinds afterwards at the
  integrator's slow rate, monotonically, because the proportional loop keeps
  the node within millivolts of vcm all the while.
- The integral path crosses the proportional one near 140 kHz at tt, more
  than eight times under the loop's crossover at every corner, so the
  margin is the proportional loop's.

The cut-loop figures of the cmloop bench, least over the four I-path node
positions, are below (``signoff sim signoff/glemira.toml cmloop --corner C``
at 9feac21, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain A, B (dB)
     - margin A, B (deg)
     - cm_cross A, B
   * - tt
     - 111.4, 110.8
     - 98.7, 84.2
     - 0.063, 0.195
   * - ss_cold
     - 112.5, 112.1
     - 100.0, 82.9
     - 0.105, 0.280
   * - ff_hot
     - 105.4, 105.4
     - 98.1, 84.9
     - 0.051, 0.186

The startup bench (10 us and 200 us ramps and the kick, both ranges) gives
the worst settled node common-mode error and the recovery after the kick
below (``signoff sim signoff/glemira.toml startup --corner C`` and
``signoff sim records/crossings.toml startup --corner C`` at 9feac21). The
error is the largest distance of any node from vcm in the settled windows,
so it also bounds any residue of the kick.

.. list-table::
   :header-rows: 1

   * - Corner
     - cm_err A, B (mV)
     - recovery A, B (us)
     - idd A, B (mA)
   * - tt
     - 0.003, 0.002
     - 8.4, 6.4
     - 0.949, 1.886
   * - ss_cold
     - 0.023, 0.027
     - 7.2, 7.0
     - 0.904, 1.796
   * - ff_hot
     - 0.023, 0.031
     - 11.0, 8.2
     - 0.982, 1.949
   * - x_ff_lowv
     - 0.059, 0.058
     - 12.5, 11.1
     - 0.947, 1.881
   * - x_ss_lowrc
     - 0.025, 0.029
     - 6.0, 6.2
     - 0.909, 1.805

The recovery is longer than with the proportional path alone (2.7 to
5.9 us), because the last millivolts follow the trim's unwinding; the
5 mV window of the recovery figure is reached within 12.5 us everywhere.

The CMFB review found that the kick of the startup bench makes the Q node of
the kicked pair overshoot vcm far more than 2.13.7 gave, which starves the
Gc tail that reads that node, and that the trim then holds a node off vcm
for several microseconds (design review, C1). The startup bench now prints
two more figures per range, with no row: the largest rise of the kicked
pair's Q node over vcm after the kick (kick_overshoot_a_mv,
kick_overshoot_b_mv) and the least V_SD of the tail of xgc_i, the Gc that
reads that node, after the kick (vsd_gc_min_a_v, vsd_gc_min_b_v). The
schematic run's pair brings the tail of each transconductor out under the
extracted pair's net name (``scripts/wired_pair.py``), so that one deck
probes both. The figures with the drawn pair are below (``signoff sim
signoff/glemira.toml startup --corner C`` at cc0de08, with the pair of
``make core``).

.. list-table::
   :header-rows: 1

   * - Corner
     - overshoot A, B (mV)
     - least Gc tail V_SD A, B (V)
     - recovery A, B (us)
   * - tt
     - 246, 295
     - 0.418, 0.369
     - 17.1, 14.6
   * - ss_cold
     - 254, 255
     - 0.102, 0.101
     - 14.9, 11.8
   * - ff_hot
     - 274, 344
     - 0.709, 0.641
     - 18.0, 16.2

Every case recovers, with a settled error of at most 1.9 mV. The schematic
pair of the same commit reads 208 to 234 mV (A) and 161 to 204 mV (B) of
overshoot, a least V_SD of 0.131 V at ss_cold and a recovery of 8.4 to
12.0 us (the same command with ``-D pair_layout= -D
pair_schematic=<the wired pair of cc0de08> -D pair_extracted=``).

The overshoot was taken apart on copies of the tt run of the startup deck
(drawn pair, range A kick only), with probes on the kicked pair and with the
trim node q of its CMFBs held at its level before the kick by a switch to a
source from 39.9 us. The figures are below.

.. list-table::
   :header-rows: 1

   * - Case
     - Q overshoot (mV)
     - least Gc tail V_SD (V)
     - I node after the kick
   * - trims free
     - 246
     - 0.418
     - 37 to 42 mV under vcm from 48 to 53 us, within 5 mV at 57.4 us
   * - Q trim held
     - 157
     - 0.506
     - as with the trims free, within 5 mV at 57.6 us
   * - both trims held
     - 160
     - 0.504
     - within 5 mV at 47.7 us

- I-to-Q coupling. The kick holds the I node 1.22 V over vcm, which takes
  the tail of xgc_q (the Gc reading the I node) to 0 V of V_SD. Its net
  output current into the Q summing node falls from +0.20 to -31 uA, and
  the Q node is pulled 0.45 V under vcm. That static pull is what the Q node
  recovers from. The charge of the Gc tails as the I node falls adds about
  0.55 uA over the settled current, for under 1 us after the release.
- Proportional loop. On release the Q node rises at about 0.7 V/us, and vs
  of its CMFB follows with a lag: with both trims held, at 42.5 us the node
  is 48 mV under vcm while vs is still 152 mV under, so vs has taken 0.56 of
  the node's rise.
  M4A therefore sinks less than at balance as the node passes vcm, and the
  node overshoots by 160 mV with both trims held. 2.13.7 estimated 0.8 of a
  step at once. The 6/6 um MIB on vs (section 2.15) is the likely cause of
  the difference, which has not been isolated.
- Trim. The Q trim adds 86 mV to the overshoot. During the 2 us kick its q
  falls from 0.555 to 0.20 V, and it reaches 0.06 V, where the steering
  pair takes the whole trim current out of vcmfb. The I trim adds nothing to
  the overshoot but winds to q = 1.12 V after the release. The I node then
  sits 37 to 42 mV under vcm while q unwinds at 0.05 V/us, and that sets the
  recovery time (15.4 us against 5.7 us with both trims held).

The trim winds for two reasons. Whenever vs is more than about 0.1 V from
vcm, the first stage drives CI with its whole 32 nA (0.2 V/us), and a fast
swing of vs also drives the first stage through the gate-to-well
capacitance of MIB, whose well is ti. On the schematic pair the 1 V rise of
vs at the kick lifted ti by 0.17 V within 0.15 us, MIA passed that charge to
ia, and MNIB pulled ib from 0.50 to 0.01 V. q first fell with ib through CI
and then wound up while ib recovered (diagnostic deck of attempt 2).

Three attempts on the schematic of glemira_cmfb are recorded below. Each was
committed first, then run through a diagnostic deck (a copy of the range A
kick of the startup deck at tt with the schematic pair of the commit) and,
for attempt 3, through the benches. None is kept. The committed cell is
again that of cc0de08, which matches the drawn pair.

- Attempt 1 (879795a). The integrator tail is taken from a gate. MGA (gate
  da) and MGB (gate db), nfet_01v8 0.42/3.2 um in series, copy the error
  pair's diodes at about 1/30 into a PMOS diode copy (MGP0, MGP1) of MTI0
  and MTI1, whose gates move from vbp_a to gp. The tail then follows the
  smaller of the two pair currents and stops while vs is far from vcm. The
  deck read an overshoot of 218 mV and a recovery of the kicked pair of
  11.1 us, against 210 mV and 9.5 us for the schematic pair of cc0de08.
  Cause: gp carries the four 0.42 x 20 um gates (about 0.3 pF), and once the
  stack stops it rises only as the diode's own current decays. That leaves
  an estimated 10 nA in the tail 1 us after the kick's edge, and q of the
  Q trim still fell from 0.555 to 0.15 V.
- Attempt 2 (c7cbb08). One 0.42/4 um tail (MTI) mirrors one 0.42/4 um
  diode (MGP), so gp follows the gate within 0.3 us. The deck read 215 mV
  and 9.2 us, and q of the I trim still fell to 0.08 V at the kick's edge
  and wound to 0.99 V. Cause: the swing of vs reached the first stage
  through ti, as described above, with the tail already off.
- Attempt 3 (4bcf74a). Attempt 2 with the well of MIA and MIB on vdd. The
  deck read 172 mV and 4.3 us, with q of both trims inside 0.48 to 0.64 V.
  A control copy of cc0de08 with only the well moved read 219 mV and 8.5 us,
  so the well alone does not help, because the first stage still slews on
  its tail. The benches with the schematic pair of 4bcf74a read the
  figures below (``signoff sim signoff/glemira.toml startup --corner C -D
  pair_layout= -D pair_schematic=build/sch/glemira_integrator.spice -D
  pair_extracted=`` after ``make netlist`` at 4bcf74a), against the
  schematic pair of cc0de08 in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - overshoot A, B (mV)
     - least Gc tail V_SD A, B (V)
     - recovery A, B (us)
     - cm_err A, B (mV)
   * - tt
     - 169 (208), 144 (174)
     - 0.498 (0.460), 0.520 (0.492)
     - 4.3 (9.5), 3.9 (8.5)
     - 0.026 (0.003), 0.034 (0.001)
   * - ss_cold
     - 157 (215), 121 (161)
     - 0.180 (0.131), 0.213 (0.173)
     - 5.2 (8.5), 4.5 (8.4)
     - 0.198 (0.013), 0.187 (0.016)
   * - ff_hot
     - 198 (234), 193 (204)
     - 0.785 (0.753), 0.793 (0.786)
     - 4.0 (12.0), 5.6 (9.3)
     - 0.165 (0.014), 0.172 (0.016)

Attempt 3 is not kept, for two faults.

- The cmloop post refuses tt, ss_cold and ff_hot (the same command with
  cmloop): the loop gain at 1 Hz is negative
  (-1.4e5 at tt, -8.3e4 at ss_cold, -1.2e5 at ff_hot), and the phase comes
  back to that of the integrator only above about 1 kHz. The gate of
  attempt 2 alone gives the same (-1.4e5 at tt), and the well alone does not
  (117.6 dB, as the schematic pair of cc0de08 with 117.3 dB). With the
  gate of MGA also moved to db (a diagnostic copy of 4bcf74a), the bench
  reads 118.3 dB and 96.9 degrees in range A at tt, so the fault is the
  path through da: MNTD takes the trim current out of MNA, which moves da,
  the gate's tail current and so the first stage's output. That local loop
  turns the sign of the trim's DC gain. The start-up transients still
  settle, but the trim holds a positive feedback at DC, which 2.13.7 rules
  out.
- The headroom row of the CMFB misses: MGB, the lower device of the gate
  stack, works in its linear region (-41.7 mV at ss_cold, -54.0 at tt,
  -64.9 at ff_hot). The bench leaves out only a lower device that shares the
  upper one's gate, and MGA and MGB have gates of their own. Every other
  CMFB device keeps at least 0.23 V at these corners, and MTI, with ti now
  at 1.08 V at tt, is not the least.

The gated tail carries 24, 33 and 42 nA at ss_cold, tt and ff_hot, where
MPS carries 42, 32 and 29 nA, so ib no longer rests at ia, and the settled
error rises to 0.2 mV at ss_cold. The supply current rises by 0.3 uA.

The ac and offset benches at tt (``signoff sim signoff/glemira.toml ac
offset -j 1 --samples 0`` with the schematic pair of 4bcf74a) read the
same centre, gain and image rejection as the schematic pair of cc0de08
(2.2893 MHz, 0.152 dB and 69.6 dB in range A), and an offset under 1e-9 mV
without mismatch. The mismatch samples of the offset and ac rows were not
run.

The fix proposed for review is attempt 3 with the gate changed as below.
The gate must not read a node that the trim drives, and its lower device
must stay saturated. Neither change has been run.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MIA, MIB
     - as now, well on vdd
     - a swing of vs no longer reaches the first stage through ti
   * - MGB
     - nfet_01v8 0.42/6.4 um, gate db
     - sets the tail at about 32 nA from the MB current, and stops it when
       vs is far under vcm
   * - MGA
     - nfet_01v8 4.2/3.2 um, its gate on a node that follows the MA current
       but not the trim (a small copy of MA into a diode of its own, to be
       sized), not on da
     - ten times as wide as MGB, so MGB stays saturated under it; it stops
       the tail when vs is far over vcm, and the trim does not reach it
   * - MGP, MTI
     - pfet_01v8 0.42/4 um each
     - diode and tail mirror, gp follows the gate within 0.3 us

The figures expected are those of attempt 3 above. Before it is drawn, the
changed gate needs the startup, cmloop and headroom benches at every
corner, the mismatch samples of the ac and offset benches (MIA and MIB set
the trim's offset, and their well moves), and the crossings. The tail
follows the MB current while MPS follows vbp_a, so the settled error of
0.2 mV at ss_cold is expected to stay. The proportional part of the
overshoot (160 mV at tt with the drawn pair) is left, and with it a least
Gc tail V_SD of about 0.18 V at ss_cold on the schematic pair.

The runs behind these figures are listed below. The diagnostic decks and
the wired pairs of the copies are under build/ and are not committed.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and commit
   * - drawn
     - ``signoff sim signoff/glemira.toml startup --corner C`` at cc0de08
       (tt again at 4bcf74a, whose drawn pair and startup deck are those of
       cc0de08)
   * - schematic before
     - the same, and cmloop, ac and offset at tt, with ``-D pair_layout= -D
       pair_schematic=P -D pair_extracted=``, P being the wired pair made
       by ``scripts/wired_pair.py`` of cc0de08 from its glemira_cmfb
   * - kick decks
     - copies of the tt run deck of the startup bench, range A kick only,
       with probes and switched holds of q: on the drawn pair, and on the
       schematic pairs of cc0de08, 879795a, c7cbb08, 4bcf74a and of a copy
       of cc0de08 with the well of MIA and MIB on vdd
   * - attempt 3
     - ``signoff sim signoff/glemira.toml B --corner C`` with the schematic
       pair of 4bcf74a, for startup, cmloop and headroom at tt, ss_cold and
       ff_hot, and ac and offset at tt with ``-j 1 --samples 0``
   * - cause of the sign
     - cmloop at tt with the schematic pairs of c7cbb08, of the copy of
       cc0de08 with the well on vdd, and of a copy of 4bcf74a with the gate
       of MGA on db

2.14 Bias cell
--------------

glemira_bias makes every line of the filter from the 10 uA reference. Each
device on a shared line is a copy of the finger of the devices that it
biases, so the ratios hold over the corners. The slice B lines (vbp_b, vbm_b,
vbn_b, vnc_b) have references of their own, built from copies of the slice A
devices so that they fall in the same model bins, and a range change moves
no charge on the slice A lines. Every switched line is driven to a rail in
the range where it is unused (MUPB, MUMB, MDNB, MDNC, MDNX), so no line
drifts after a change.

The summing-node reference V_SUM is the drop of RSUM plus the V_GS of a
thin-oxide (MNX) and a thick-oxide (MNXG) diode in parallel, over that of M5.
The thin-oxide device alone rises with temperature and the thick-oxide one
falls with it and with process, so together they hold V_SUM near 0.35 V at
ss_cold and under it at ff, 85 C with high passives, where M5 left
saturation during the two-tone (design review, R19).

The range input is a chain of three inverters, each starved by a source from
vbp_a and a sink mirrored from iref, so no level of range_b draws more than
their 0.5 to 2 uA. A 500 kOhm res_high_po pull-down reads an open pin as
range A. The figures of ``signoff run signoff/glemira.toml`` at 230b72f are
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - least saturation margin of the bias cell (mV)
     - 113.9
     - 93.7
     - 75.7
   * - crowbar over a sweep of range_b (uA)
     - 0.40
     - 0.04
     - 0.57
   * - range A centre, pin open (MHz)
     - 1.9220
     - 1.7143
     - 2.1893
   * - supply current, pin open (mA)
     - 0.948
     - 0.903
     - 0.979
   * - open against driven, centre (%) and current (uA)
     - 8e-08, 1e-08
     - 3e-07, 5e-08
     - 9e-09, 8e-08

2.15 Operating points under mismatch
------------------------------------

The whole run at 5e9e884 (``signoff run signoff/glemira.toml -j 6``) read a
largest node common-mode error of 25 to 107 mV in the 30 typical mismatch
samples, and every sample's operating point came from ngspice's transient
fallback (six a sample in the ac deck, two in the offset deck). The
fallback runs 10 us, and the CMFB trim settles in tens of microseconds, so
the point it returned held the trims railed and unsettled. Sample 1 on the
schematic pair read 64 mV with the 10 us fallback. Run for 300 us or 1 ms, it
settles with seven of its eight trims inside their range, and the error falls
to 14 mV. Both lengths give the same point within 0.2 mV (its operating point
alone, with the optran command of ngspice).

Newton fails from the old nodesets because the trim integrator's nodes start
far from balance. Nodesets on the trim nodes (q, ia, ib, ti, tq, ta, tb) and
on vs, tp, da and db of each CMFB, generated by ``scripts/trim_nodesets.py``,
bring every typical sample to its operating point by Newton alone, and each
sample's ac run fell from about 250 s to 40 s. Where a fallback still
happens, every deck now runs it for 1 ms. The schematic run's pair writes
its CMFBs flat with the extracted pair's net names
(``scripts/wired_pair.py``), so that the same nodesets serve both.

The settled error is the trim integrator's own input offset, which the
proportional loop does not see. In the run at 230b72f it is 8.9 to 24.4 mV over the 30 typical samples,
against the project's 10 mV row. MIA and MIB grew from 2/2 to 6/6 um lvt
(a third of their offset), and the whole run at f780100 reads 4.2 to
18.1 mV: the row is still missed, and the rest of the spread (the 1/4 um
loads MNIA and MNIB account for about 2.4 mV of input offset sigma) has not
been isolated. In that run one sample (14) holds one trim of section 2's
first pair at its rail (its q node at 1 mV, its ib at 0.86 V): the trim's
0.33 uA of authority was short for that sample's tail and sink mismatch.
Newton does not reach that point from the nodesets, and the ac and offset
decks of the sample fall back to the transient (3 and 2 times), which
settles it with a largest node common-mode error of 11.7 mV. The samples at ss_cold and ff_hot, which no row runs, still fall back in
some decks (``signoff sim signoff/glemira.toml ac offset im3 --corner
tt,ss_cold,ff_hot --samples 2`` on the tree of 521cf50), and the im3 deck at
ss_cold falls back in its transient's own operating point after the
explicit one has converged.

2.16 Range change with the drawn pair
-------------------------------------

The range_settle row (output envelope within 0.5 mV and every output common
mode within 2 mV) reads 3.84 to 4.82 us on the schematic pair with the trim
(``signoff sim`` at 230b72f with the schematic pair, section 5) and
9.7 to 12.4 us with the drawn pair (``signoff run`` at 230b72f). The
envelope reaches 1% of its final value in 4.1 to 6.1 us with the drawn
pair. The drawn pair raises the node Q (epsilon 0.050 to 0.062 over the corners) and lowers the
bandwidth, so the envelope rings longer inside the 0.5 mV window, but the
share of each has not been isolated. The row is listed open, and the control
logic's settle count will be taken from the longer figure. With the circuit
of section 2.17 (``signoff run`` at f780100) the row reads 12.0 to 21.4 us
and the 1% envelope 3.7 to 29.3 us, the slowest after a change to range A at
tt; the larger trim input pair (MIA, MIB) and the slower cancelling Gc pairs
are the suspects, and neither has been isolated.

The causes were isolated on a copy of the range_step deck of ``signoff sim
signoff/glemira.toml range_step`` at 62452a7, with range_b driven by a
source at 42.1 and 84.1 us, where glemira_ctrl moves it, and with the bias
lines, the CMFB nodes and the Gc tails saved. A run takes about 4 minutes
against more than 10 with the control logic. At tt the copy reads 13.65 us
after the change to range B (output common mode) and 13.58 us after the
change to range A (envelope), with the 1% envelope at 29.2 us, and at ff_hot
21.36 us, against 14.40, 29.3 and 21.29 us of the bench at a21b793. Three
causes add.

- Floating slice B tails. In range A nothing drives the tail of a slice B
  pair. After the change to range A the tail discharges through the pair
  below threshold and then through leakage, so it falls by about n U_T for
  every e-fold of time: the Gc main tail reads 0.69, 0.62 and 0.54 V at 1, 5
  and 55 us, the cancelling one 0.83, 0.74 and 0.65 V, and their DC points
  are 0.37 and 0.43 V. The pair's bulk is its tail, so the gate-to-bulk
  capacitance of the slice B pairs, whose gates sit on the integrator nodes,
  follows the tail voltage, and with the Gc pairs of section 2.17 it is a
  visible part of C_T. Range A's envelope at 2.5 MHz reads 21.99 mV at the
  operating point, 24.44 mV 16 us after the change back and 24.02 mV at the
  end of the record, so the final value that the bench averages is itself
  still moving. With every slice B tail held by an ideal switch in range A
  the envelope reads 15.31, 19.10 and 21.71 mV with the tail at 0, 0.2 and
  0.37 V, and with the crowbar below also removed it settles within 4.4 us.
  The pairs' subthreshold Gm at these tail voltages is estimated at under
  0.1% of Gc, so the drift is capacitive. What was listed as the slower
  cancelling Gc pairs is the floating tail of both Gc parts. The schematic
  pair carries no well capacitance, which is the likely reason for its
  shorter figures.
- Crowbar in the M4B gate switch. At the change to range B, rb rises within
  0.2 us and MSN connects g4b to vcmfb, but rbn, which holds MSD on, falls
  under 0.5 V only after about 0.7 us, because the third range inverter
  drives about 1 pF from 2 uA. MSN and MSD in series short vcmfb to vss for
  about 0.5 us. Every vcmfb falls to 0.01 V, M4A turns off, every node runs
  0.94 V over vcm and then 0.36 V under it, and the trim's q swings from
  0.555 V to 0.38 and 0.81 V and unwinds over 8 us. With MSD released by an
  ideal source 50 ns before the change, the common mode after the change to
  range B settles in 7.5 us instead of 13.7 us.
- Ringing of the trim. With both faults removed by ideal means the output
  common mode still settles in 7.5 us in both directions, and in 4.8 and
  3.1 us with CI replaced by 100 pF, which freezes the trim. The slice B
  devices do not switch together: M7B and the B tails follow rb, while the B
  sinks, M5B and MSD follow rbn, 0.2 to 0.5 us later. The nodes kick by
  about 0.3 V, q tilts by 50 to 70 mV, and the trim loop rings back with a
  7 mV overshoot at 5 to 6 us. With CI at 6 um it settles in 11.5 and
  14.7 us, at 12 um in 5.6 and 5.1 us. MIA and MIB at their former 2/2 um
  change the figures by under 0.5 us, so the larger trim input pair is not a
  cause.

Three attempts were made, each on a copy of 62452a7 with the change written
into the netlists of the diagnostic deck (the extracted pair, glemira_ota and
glemira_bias), and none is kept. The table below gives the row's figure of
each copy in us, with the change that settles last and the signal that sets
it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - none (the copy of 62452a7)
     - 13.65 (to B, common mode)
     - 12.47 (to B, common mode)
     - 21.36 (to A, envelope)
   * - 1. MSD 0.42/20 um, CI 12 um
     - 13.48 (to B, common mode)
     - not run
     - not run
   * - 2. B tails clamped, MSN removed, CI 12 um
     - 14.30 (to B, common mode)
     - 10.37 (to B, common mode)
     - not run
   * - 3. B tails clamped, MSD in series with an rs switch, CI 12 um
     - 10.17 (to A, common mode)
     - 9.37 (to B, common mode)
     - 12.39 (to A, common mode)

1. Resizes only. MSD at 0.42/20 um should limit the crowbar, and CI at
   12 um damps the trim. The long MSD still carries a few uA against the 4 uA
   of MP, every vcmfb falls to 0.65 V during the overlap and the nodes kick
   by up to 1.1 V. The envelope after the change to range A still reads
   10.97 us (1% at 28.0 us), because the tails still float.
2. Every slice B tail (every glemira_ota and both Gc parts of the pair) is
   pulled to vss in range A by an nfet_01v8 of 1/0.5 um gated by rbn. MSN
   is removed and MSP widened to 8/0.35 um, so that g4b is switched by rbn
   alone and MSD cannot overlap it, and CI is 12 um. The envelope after the
   change to range A settles in 5.3 us, but M4B now joins only when rbn falls,
   0.5 us after M7B, and the kick at the change to range B grows.
3. The clamp and CI as in attempt 2, MSN and MSP kept, and MSD in series with
   an nfet_01v8 of 1/0.5 um gated by rs, the first range inverter's output.
   The pull-down then conducts only while both rs and rbn are high, so it
   opens before MSN closes at the change to range B and closes after MSN
   opens at the change to range A. The change to range B settles in 5.6 us
   at tt, 9.4 us at ss_cold and 7.0 us at ff_hot, and the envelope after the
   change to range A in 5.3 us at tt and 7.5 us at ff_hot. What is left is
   the common mode and the trim's ringing. After the change to range A the B
   tails and M7B leave 0.2 to 0.3 us before the B sinks, M5B and MSD, the
   nodes fall by 0.33 V and the trim rings for 10 us. A stronger MDNB
   (1/1 um, run at tt and ff_hot) or M7B slowed through MUMB and MBMN (run at
   tt and ss_cold) moved the figures by at most 0.2 us, because every line
   switched by rbn still lags rb. The third range inverter at four times its
   current and width, so that rbn follows rb sooner, gives 9.36, 9.10 and
   11.37 us at tt, ss_cold and ff_hot, still set by the common mode after the
   change to range A. The longest 1% envelope time of that copy is 7.8 us
   (tt), against 29.2, 17.8 and 12.5 us of the copy of 62452a7.

The clamp and the series switch change the architecture (a device in every
transconductor, with rbn brought into glemira_ota, and a new rs line into
the pair), so they need a review before they are drawn. The clamp also
moves range A: at tt the envelope at 2.5 MHz reads 15.21 mV with the tails at
vss against 21.99 mV now, so the unit MIM must follow, and the clamp voltage
sets how far. None of the attempts ran through signoff, so range_step's
figure and the 1% envelope figure of the bench are unchanged, and so is the
settle count of glemira_ctrl.

2.17 Output offset
------------------

The offset rows (3 sigma of the 30 typical samples, at most 10 mV) read
10.52 mV (I) and 11.35 mV (Q) with the drawn pair (``signoff run`` at
230b72f). The share of each part was found by keeping the mismatch draws of
one group of devices at a time: the kit's mismatch term goes as
1/sqrt(w*l*mult) and mult scales nothing else, so mult=1e12 on a device
removes its mismatch while the draws of the others stay as the seed made them
(``scripts/offset_shares.py`` carries the split by instance; the split by
device kind below was made the same way with the devices grouped by kind).
Both ran on the offset decks of ``signoff sim signoff/glemira.toml offset
--corner tt --samples 2`` at e0fea6d, seeds 1 to 12, from the operating
point, which in sample 1 matches the transient's settled offset within
0.01 mV.

.. list-table:: Share of the output offset variance at e0fea6d (I, Q)
   :header-rows: 1

   * - Group
     - Share
   * - Gc main input pairs
     - 0.34, 0.48
   * - input pairs of Gm1, Gm2, Gq and Gm4
     - 0.27, 0.12
   * - Gc cancelling input pairs
     - 0.14, 0.08
   * - Gc sinks
     - 0.09, 0.12
   * - Gc resistors
     - 0.11, 0.04
   * - cascodes
     - 0.04, 0.04
   * - CMFB, bias, transconductor tails
     - under 0.01

By instance, of the input pairs alone, the Gc pairs of section 2's output
pair (s2.int2) carry 0.39 and 0.72, section 2's Gm4 0.22 and 0.14, section
2's first pair 0.05 and 0.04, and section 1 under 0.01: the output offset is
section 2's node 2 current offset over its DC conductance, and Gc, at about
four units, brings four times its input offset there. pfet_01v8_lvt matches
at 10.9 mV um against 5.9 for pfet_01v8, but the standard device needs
1.07 V of source-gate voltage at 1 uA against 0.55 V, which the tail has not
got at 1.62 V. So the pairs had to grow, and every growth costs phase.

Attempts, each on the schematic pair at tt unless named otherwise (the
schematic run of ``signoff sim`` with ``-D pair_layout= -D
pair_schematic=build/sch/glemira_integrator.spice -D pair_extracted=``;
sigma is of the same 12 seeds, 2.90 and 2.84 mV at e0fea6d):

1. Every input pair of glemira_ota twice as wide and twice as long
   (2cc6e59): sigma 1.85 and 1.95 mV, but range B lost its shape, gain_b
   8.24 dB, bw_b 0.37 MHz, fc_ratio 2.31. On the tree of 2cc6e59 with one
   group grown at a time, the Gc main pairs alone gave gain_b 7.71 dB, the
   other transconductors alone 1.23 dB and the cancelling pairs alone
   0.71 dB, against 1.09 dB at e0fea6d. The main Gc's added lag is the
   likely cause (a channel twice as long lowers its own pole about fourfold,
   and range B doubles the phase error); it was not isolated further.
2. The Gc main pairs twice as wide at L 1 um (cq 0.2922 V from the fit, so
   the ota bench's Gc reads 70.41 uS against 70.46), the cancelling pairs and
   Gm4 twice as wide and long (dbe2db2): sigma 2.16 and 2.37 mV; gain_b
   2.06 dB, ripple_b 6.2 dB and fc_ratio 2.107, with the node 1 padding not
   yet cut for Gm4's gates. The wider drains load the summing node, and
   epsilon rose from 0.037 to 0.044.
3. The cancelling pair's lag turned to use. Net Gc is the main part less the
   cancelling one, so a slower cancelling pair gives the net Gc a lead, and
   the cascode's lag on the Gc current, which is the largest current into
   the node at fc, is taken back. With the main pairs three times as wide,
   the cancelling pairs at 3/3 met both offset rows and every row at tt
   (``signoff run`` at 608ec3d: offset 7.18 and 8.97 mV), but main_gain_a and
   main_gain_b read 2.94 and 3.48 dB at ff_hot and im3_a -33.9 dBc at
   ss_cold. At ff_hot on the schematic pair (the tree of 608ec3d), the
   cancelling pairs at 4/4 gave gain_a and gain_b 0.87 and 0.60 dB against
   1.98 and 3.18 at 3/3 and 1.11 and 1.88 at e0fea6d. The longer cancelling
   pair then cancelled too much of the cubic term at ss_cold (cubic_gc_a of
   the ota bench +2.03 against -0.14 at e0fea6d); moving 0.045 units from
   both parts (main 4.9, cancelling 0.9, the cancelling one now lightly
   degenerated) centres it, from +1.50 at ss_cold to -2.57 at ff_hot.

The circuit of f780100 keeps attempt 3: Gc main pairs of 28 fingers of
6.66/1 um (pw=3, cq 0.26404 V; the ota bench reads Gc 69.36 uS at tt in the
run below, 1.6% under the 70.46 uS at e0fea6d, and the unit MIM absorbs it), cancelling pairs of three 8.88/4 um fingers
(pw=pl=4), Gm4 pairs of 4.44/2 um fingers in both sections, the node 1
padding cut to 7.55 and 7.89 um to keep C_T equal, the unit MIM cut from
9.72 to 8.95 um for the larger gate load, and the summing columns 1 um wider.
MIA and MIB of the CMFB trim are 6/6 um (section 2.15). Its whole run
(``signoff run signoff/glemira.toml -j 8`` at f780100) reads offset_i_a and
offset_q_a 7.04 and 7.23 mV, offset_i_b and offset_q_b 4.24 and 4.82 mV
(the mean plus 3 sigma, which the rows judge; the mean less 3 sigma is -8.52,
-8.82, -6.15 and -5.10 mV, so every magnitude stays under 10 mV),
main_gain_a and main_gain_b at most 1.68 and 1.17 dB (ff_hot), im3_a at worst
-36.07 dBc (tt), fc_a_typ 1.931 MHz and main_bw_a_typ 0.932 MHz, irr_a and
irr_b 47.0 and 49.1 dB at worst. The cost is epsilon, 0.069 to 0.083 over the
corners against 0.050 to 0.062 (the ratios bench does not see the lead of
the net Gc), cm_cross_b, 0.521 at ss_cold against 0.44 (the larger Gc gate
couples more of one path's common mode into the other's tails), and IM3,
1.1 to 2.8 dB less margin than before.

2.18 Common-mode coupling after the offset repair
-------------------------------------------------

The wider Gc input pairs of section 2.17 raised cm_cross_b to 0.521 at
ss_cold (``signoff run signoff/glemira.toml -j 8`` at f780100), over the
project's 0.5, and to 0.527 and 0.531 at the crossings x_ss_cold and
x_ss_lowrc. The coupling is the Gc tail capacitance over the node's own
common-mode capacitance (section 2.1). In the same run the last node, which
also carries the 0.5 pF output load, read 0.40 against 0.50 to 0.52 at the
other three positions, so the node's grounded capacitance sets it.

Each of the other three node positions now carries a grounded MIM of
13.95 x 13.95 um a side (about 0.4 pF) outside the drawn pair: at node 1 in
glemira_biquad and at the section 1 output in glemira. A floating capacitor
counts twice per side in the differential mode, so the floating padding
fell by half as much (pad1 7.55 to 2.98 um in section 1 and 7.89 to 3.72 um
in section 2, pad2 of section 1 8.82 to 5.38 um). C_T is unchanged within
0.02% (5.4826 to 5.4875 pF at tt, ``signoff sim signoff/glemira.toml ratios
--corner tt`` on the tree of this change).

.. list-table::
   :header-rows: 1

   * - Figure
     - before (f780100)
     - with the grounded MIM
   * - cm_cross_b at ss_cold
     - 0.521
     - 0.407
   * - cm_cross_b at x_ss_cold and x_ss_lowrc
     - 0.527, 0.531
     - 0.416, 0.427
   * - cm_pm_b at ss_cold (degrees)
     - 56.7
     - 64.0
   * - fc_a at tt (MHz)
     - 1.9307
     - 1.9310
   * - range_settle at tt (us)
     - 13.67
     - 13.88

The runs are ``signoff sim signoff/glemira.toml cmloop --corner ss_cold``,
``signoff sim signoff/glemira.toml ac range_step --corner tt`` and
``signoff sim records/crossings.toml cmloop --corner x_ss_cold,x_ss_lowrc``
on the tree of this change; the whole run of the commit that carries it is
in the README. All four node positions now read 0.39 to 0.41 at ss_cold.

2.19 Settled common-mode error under mismatch
---------------------------------------------

In the run at f780100 the largest node common-mode error of the 30 typical
samples reached 18.1 mV (op_cm_ac_a_mc, against the project's 10 mV), and one
sample's ac and offset decks fell back to the transient (section 2.15). The
share of each group of devices was found as in section 2.17, with
mult=1e12 on every kit device outside the group, on the ac deck of a sample
of that run (its operating point alone, by a one-off script that is not
kept). Every nominal-only case reads under 0.02 mV.

.. list-table::
   :header-rows: 1

   * - Devices that keep their mismatch
     - Sample 7, node errors (mV)
     - Sample 14, node errors (mV)
   * - every device
     - 18.1, 5.2, 0.5, -11.3, 4.9, -1.1, 3.7, 0.9
     - -11.8, 2.9, -4.2, -7.9, 11.3, 4.2, -3.3, -1.0
   * - the integrator's input pair MIA and MIB alone
     - 2.6, 0.8, -2.8, -4.9, 3.4, -2.7, 0.3, 1.0
     -
   * - its loads MNIA and MNIB alone
     - -6.0, -2.7, 3.3, -6.6, 1.6, 1.5, 3.4, -0.1
     -
   * - the error pair's loads MNA, MNB and MNM, with the rest of the filter
     - 6.4, 11.6, 0, 0, 0, 0, 0, 0
     - 0 at every node
   * - the error pair MA and MB, with the rest of the filter
     - 5.3, 0, 0, 0, 2.1, 0, 0, 0
     - 0 at every node
   * - the M4 replica's transistors, with the rest of the filter
     - 3.6, 0, 0, 0, 0, 0, 0, 0
     - 0 at every node

Two causes add. The integrator's own input offset (MIA and MIB, and the
1/4 um loads MNIA and MNIB, which weigh more) sets the error of every node.
In some samples the error pair's and the replica's mismatch ask more of the
trim than its 0.33 uA, the trim rails, and the proportional loop is left
with the rest (18.1 mV at node 1 of section 1 in sample 7, where the two
groups alone give 11 to 12 mV).

Three attempts were made, each drawn, extracted (``make core``: DRC 0, LVS
match) and run with ``signoff sim signoff/glemira.toml`` on the tree of the
attempt:

1. The integrator's loads four times the area (MNIA and MNIB 2/8 um, MNS
   4/8 um) and the trim's authority doubled (MNTM and MNTD eight fingers)
   with CI doubled to 12 um, so that the integral gain stays. The ac
   mismatch run at tt read 2.7 to 8.6 mV with no fallback, but the larger
   gates brought the mirror pole at ia down to about 0.25 MHz, near where
   the integral path meets the proportional one. cm_cross_a rose to 0.62
   at ss_cold with a sharp peak of the node impedance at 0.25 MHz, and the
   10 us ramp at ss_cold ended in the rail-to-rail common-mode oscillation
   of section 2.13.1 in both ranges.
2. The trim's authority and CI doubled, the loads as before. cm_cross_a
   read 0.37 at ss_cold, the settled startup error rose from 1.5 to 9.7 mV
   at ff_hot, and the 10 us ramp at ss_cold again ended in the same
   oscillation in both ranges. More authority in the integral path
   reopens the wind-up that section 2.13 closed.
3. The error pair's loads four times the area (MNA and MNB 4.2/2 um, MNM
   4.0/2 um, the same W/L), so that the trim has a quarter of their
   mismatch to take up, with the trim and the integrator as before. No
   sample's operating point falls back any more (op_fallbacks_ac_mc and
   op_fallbacks_offset_mc 0 of 30), and the largest node error reads 4.0 to
   16.5 mV (6 of 30 samples over 10 mV), against 4.2 to 18.1 mV. The
   margin of range B at ss_cold fell from 64.0 to 61.2 degrees, the 10 us
   and 200 us ramps settle at tt, ss_cold and ff_hot (largest settled error
   1.9 mV), cm_cross_a and cm_cross_b read at most 0.15 and 0.42, and MA
   keeps 0.13 V of saturation margin at x_ff_lowv (da 0.27 V under tp,
   ``signoff sim records/cmfb_headroom.toml cmfb_headroom --corner
   x_ff_lowv``). This circuit is kept.

The rows op_cm_ac_a_mc, op_cm_ac_b_mc and op_cm_offset_a_mc stay open with
the figure of attempt 3. What is left is the integrator's own input offset.
Its loads cannot grow without bringing the mirror pole at ia down into the
integral path (attempt 1), so the next step is a first stage with more
current in smaller, strongly inverted loads, whose gm is a smaller part of
the pair's, with CI scaled to keep the integral gain, checked against the
start-up ramps before it is drawn.

2.20 Summing-node conductance
-----------------------------

Gamma is the current lost in the summing node's own conductance, read as
the shortfall of the cascode's current transfer at 10 kHz. It comes out as
g_sum / (gm5 + gmb5 + gds5). The operating point of node 1 of section 1 in
range A at tt (schematic pair, the ratios deck stopped after its operating
point, on a copy of 19bd2fb) gives gm5 + gmb5 + gds5 = 300 uS at 12 uA, and
the parts of g_sum below, each drain conductance reduced by its source
degeneration. Their sum, 10.7 uS, is within 6% of the 11.4 uS that the
measured gamma of 0.038 implies.

.. list-table::
   :header-rows: 1

   * - Device on the summing node
     - Current (uA)
     - Conductance (uS)
   * - Gc, sink (28 fingers)
     - 28
     - 3.0
   * - Gc, input pair drain
     - 28
     - 2.9
   * - Gq, sink and pair
     - 7
     - 1.7
   * - M4
     - 12
     - 1.1
   * - Gm1 and Gm2, sink and pair
     - 5 each
     - 1.7
   * - cancelling Gc
     - 3
     - 0.4

The row's 0.005 needs g_sum under 1.5 uS at this gm5. Gc carries the
largest current on the node, and its conductance scales with that current,
so the gap cannot be closed by sizing. A cascode on each transconductor
output would close it, but the node sits at 0.34 V and the sinks below it
already use 0.21 V of drain voltage and 0.13 V of degeneration, so there is
no room for one at the 1.62 V supply. Three attempts were run with the
ratios bench at tt on the schematic pair (``signoff sim
signoff/glemira.toml ratios --corner tt`` with the schematic-pair defines,
on a copy of 19bd2fb with the change named), against 0.0380 (A), 0.0381
(B), epsilon 0.0523 (A) and 0.0516 (B) and epsilon_match 2.6% without it.

1. Every transconductor sink, and its copy in glemira_bias, at L = 2 um
   and twice the width: gamma 0.0307 in both ranges, epsilon 0.072 (A) and
   0.081 (B), and epsilon_match 12.8%, over its 10% row. The longer sinks
   halve their own part but add their drain capacitance to the summing
   node. Rejected.
2. As 1, and M4 at L = 2 um and twice the width: gamma 0.0295, epsilon
   0.076 (A) and 0.088 (B), epsilon_match 15.3%. Rejected.
3. M5 of every cascode, and its copy in glemira_bias, twice as wide (W =
   16 um): gamma 0.0314, epsilon 0.0501 (A) and 0.0497 (B), epsilon_match
   1.6%, and M5's V_DS falls from 196 to 169 mV. Four times as wide gave
   gamma 0.0277, epsilon 0.052 and V_DS 143 mV, so gm5 is near its weak
   inversion limit at 12 uA. Not drawn in this revision: it moves gamma by
   17% and epsilon by 4%, neither row would be met, and the drawn pair,
   the saturation margins and the crossings would all be rerun.

gamma_a and gamma_b stay open. They scale every transconductance of a node
alike, so fc_ratio, main_gain and the model's centre frequency already
carry their effect (model bench, section 8).

2.21 IM3 with typical devices at 85 C
-------------------------------------

The specification's IM3 row holds at every corner, while the locked corners
pair 85 C with fast devices and low passives only. The project row
im3_a_tt_hot runs the im3 bench at tt, 85 C, 1.62 and 1.98 V. It read
-31.39 and -32.37 dBc against -35 dBc (``signoff sim signoff/glemira.toml
im3 --corner tt --at temp=85 --at vdd=1.98,1.62`` on the tree of c46666f).
The cause is the one of section 7.1. From 27 to 85 C the unit transconductor
falls 6.5% and the net Gc 4.3% (``signoff sim signoff/glemira.toml ota
--corner tt --at temp=27,85``, same tree), so at 85 C and 1.62 V the centre
falls to 1.840 MHz and the band narrows to 0.829 MHz (ac bench at that
point). The peak of the upper edge, raised by the negative conductance that
the summing-node lag puts on every node, then sits on the tones, which leave
the filter at 57.9 mV for 50 mV in.

A phase lead was tried first as a diagnostic: an ideal resistor in series
with every MIM of the drawn pair, on a copy of its extracted netlist. With
5 and 10 kOhm the row reads -34.12 and -36.55 dBc at 85 C and 1.62 V, but a
fixed lead is twice as large in range B, where the lag it cancels is not, so
10 kOhm takes fc_ratio to 1.953 and gain_b to -2.42 dB. It was not pursued.

The attempts below lower section 2's Q by the negative conductance instead,
which scales with the range as every transconductor does. Each ran on a copy
of c46666f with the change named (``signoff sim signoff/glemira.toml ac im3
noise --corner tt --samples 0``, whose im3 bench also runs the two points of
the row, and ``ac --corner ss_cold --samples 0`` where given). Sizes are in
units of Gu. The circuit before read gain_b -0.08 dB and noise_a
261.9 uVrms at tt (``signoff run`` at 9ac5ba2).

.. list-table:: Attempts at im3_a_tt_hot
   :header-rows: 1

   * - Change
     - im3_a at 85 C, 1.62 / 1.98 V (dBc)
     - im3_a at tt (dBc)
     - bw_a at tt (MHz)
     - gain_b at tt / ss_cold (dB)
     - noise_a at tt (uVrms)
   * - 1. Gm1, Gm2 and Gm4 at 1.1, Gq 2.033 and 1.045 (attempt 2 of
       section 7.1)
     - -34.32 / -34.88
     - -37.23
     - 0.917
     - -0.07 / not run
     - 228.8
   * - 2. As 1 at 1.15, Gq 2.125 and 1.2
     - -34.52 / -34.91
     - -36.87
     - 0.891
     - -0.01 / not run
     - not run
   * - 3. As 1 with Gm1 at 1.0
     - -37.55 / -38.51
     - -41.09
     - 0.916
     - -1.72 / not run
     - 261.3
   * - 4. As 1 with Gm1 at 1.05
     - -35.89 / -36.48
     - -38.65
     - 0.917
     - -0.88 / -1.38
     - 244.4
   * - 5. Gm2 and Gm4 at 1.12, Gm1 at 1.05, Gq 2.07 and 1.065
     - -36.50 / -37.12
     - -39.21
     - 0.932
     - -1.19 / -1.73
     - 247.0
   * - 6. As 5 with Gm1 at 1.07
     - -35.89 / -36.50
     - -38.67
     - 0.932
     - -0.86 / -1.36
     - 240.5

Attempts 1 and 2 lower the peak and gain about 3 dB. The lower Q narrows
the band, which the stronger loop transconductors give back in 1, while 2
lowers Q further and misses main_bw_a_typ. Gm1
then sets the gain at the tones, which the peak had raised by 1.4 dB at
85 C. Attempt 3 meets the row by 2.5 dB but leaves gain_b 0.28 dB from its
limit at tt, and ss_cold reads about 0.5 dB lower than tt in attempts 4 and
5. Attempt 6 is kept (f1e1535): it holds main_bw_a_typ by 32 kHz where
attempt 4 holds it by 17 kHz, and gain_b at ss_cold by 0.64 dB where
attempt 5 holds it by 0.27 dB. Gm1, Gm2 and Gm4 keep their finger counts, so
only the added Gq finger of each section raises idd_a, from 0.948 to
0.972 mA. That finger loads node 1 of each section, and the padding MIMs
were reset to 2.98, 5.4, 3.84 and 5.23 um, which takes the C_T spread to
0.007% in range A and 0.46% in range B at tt (ratios bench at f1e1535).
The attempts ran with the old padding; the figures of the kept circuit at
every corner come from the whole run named in section 5.

3. First-cut ratios
===================

The ratios bench builds each node position of the I path with its own loads
and prints the three ratios, the input pole phf, C_T and the M5 current. The
values of the first cut at tt are below (``signoff run`` at 7b11d16, ratios at tt); n1 and n2
are node 1 and node 2, _1 and _2 the sections.

.. list-table::
   :header-rows: 1

   * - Node, range
     - alpha
     - epsilon
     - gamma
     - phf (MHz)
     - C_T (pF)
     - M5 (uA)
   * - n1_1, A
     - 62.5
     - 0.0373
     - 0.0393
     - 214
     - 5.707
     - 12.3
   * - n2_1, A
     - 71.7
     - 0.0296
     - 0.0297
     - 270
     - 5.707
     - 12.3
   * - n1_2, A
     - 65.4
     - 0.0355
     - 0.0360
     - 225
     - 5.707
     - 12.3
   * - n2_2, A
     - 71.7
     - 0.0296
     - 0.0297
     - 270
     - 5.702
     - 12.3
   * - n1_1, B
     - 75.8
     - 0.0386
     - 0.0385
     - 415
     - 5.728
     - 24.6
   * - n2_1, B
     - 89.7
     - 0.0305
     - 0.0290
     - 525
     - 5.722
     - 24.6
   * - n1_2, B
     - 80.0
     - 0.0367
     - 0.0352
     - 436
     - 5.724
     - 24.6
   * - n2_2, B
     - 89.6
     - 0.0305
     - 0.0290
     - 525
     - 5.716
     - 24.6

Over the three corners (``signoff run`` at 7b11d16) the least alpha is 48.6 (A) and 58.4 (B)
at ff_hot, the largest epsilon 0.0423 (A) and 0.0437 (B) at ff_hot, epsilon
of the two ranges agrees within 4.2%, gamma reaches 0.061 at ff_hot, and
the node capacitances agree within 0.53% (A) and 0.57% (B), both at ss_cold.

4. Open items
=============

Every open row stands in ``signoff/pending`` with its figure and reason. In
short:

- Epsilon and gamma (sections 2.11 and 4 of the first cut). With the drawn
  pair of f780100 epsilon is 0.069 to 0.083 over the corners (0.050 to 0.062
  before section 2.17) and gamma 0.029 to 0.058; the ac bench prints the
  passband ripple instead (1.53 to 2.99 dB in range A, 1.64 to 4.17 dB in
  range B, ``signoff run`` at f780100).
- The trim integrator's input offset leaves a settled common-mode error of
  4.0 to 16.5 mV over the 30 typical samples under mismatch (section 2.19,
  three attempts). No sample's operating point falls back any more.
- range_settle, section 2.16: 12.1 to 21.4 us at 9ac5ba2. The floating
  slice B tails and the crowbar of the M4B gate switch need changes of
  architecture. Their plan was reviewed (design review, section 6): a clamp
  to vss would spread the range ratio over its window and forward-bias the
  idle pairs' drains, so the revised plan holds the tails near the summing
  node from a source of their own, and sequences M7B after M5B.
- The drawn pair's net Gc is 3.5% under the leaf's at the same sizes
  (section 8); the cause is not isolated.
- The kick overshoot found by the CMFB design review (2.13.7).
- Two crossings (section 7, at f1e1535): im3_a reads -34.1 dBc at x_ff_lowv
  (section 7.1), and the cascode's headroom 49.6 mV at x_tt_hot_lowv.
- Not built yet: the control logic, the real-number model, their rows and
  faults.

5. Runs
=======

Every figure in these notes and in the README names its command and the
commit it ran on. The whole runs behind the tables are listed below. None of
their output is committed.

- ``signoff run signoff/glemira.toml -j 8`` (``make signoff``) in a clean
  clone of 7b11d16 on 2026-12-24: every bench at tt, ss_cold and ff_hot and
  the 30-sample mismatch runs at tt. Its verdict was SIGNOFF OPEN, with the
  rows of the pending list open and every other row met.
- The same at 69b53e5 (4 MOhm sense, 128 fF bypass), which showed the
  start-up fault of section 2.12.
- ``signoff run signoff/glemira.toml -j 6`` at 5e9e884 (2960 s), the first
  whole run with the drawn pair in all four positions. It showed the
  unsettled operating points of section 2.15.
- ``signoff run signoff/glemira.toml -j 4 --out /tmp/final/ext`` and
  ``signoff run signoff/glemira_integrator.toml -j 4`` at 230b72f: the drawn
  pair in all four positions, every bench at tt, ss_cold and ff_hot and the
  30-sample mismatch runs at tt. That the filter decks simulated the
  extracted pair was checked in ``spec/ac/tt/cells.spice`` of the run, whose
  glemira_integrator is headed "extracted by the project".
- ``signoff sim signoff/glemira.toml BENCH... -D pair_layout= -D
  pair_schematic=build/sch/glemira_integrator.spice -D pair_extracted=`` at
  230b72f: the same benches on the schematic pair with its estimated wire
  loads, for the comparison of section 6.3.
- ``signoff sim records/crossings.toml ota headroom ac im3 noise cmloop
  --corner x_ss_cold,x_ff_lowv,x_ss_lowrc,x_ff_highrc,x_tt_cold --samples 0``
  at 230b72f: the crossings of section 7.
- ``signoff sim signoff/glemira.toml offset --corner tt --samples 2`` at
  e0fea6d, whose decks the offset split of section 2.17 ran on.
- ``signoff sim signoff/glemira.toml ratios ac`` and ``offset --samples 12``
  on the schematic pair (``-D pair_layout= -D
  pair_schematic=build/sch/glemira_integrator.spice -D pair_extracted=``)
  at e0fea6d, 2cc6e59 and dbe2db2, and ``ac``, ``im3`` and ``ota`` at tt,
  ss_cold and ff_hot on the trees of those commits and of 4ed7edc, 0b39cf3
  and 608ec3d with the one-line changes named in section 2.17: its attempts.
- ``signoff run signoff/glemira.toml -j 8`` at 608ec3d (attempt 3 with the
  cancelling pairs at 3/3) and at f780100, the circuit that section 2.17
  keeps.
- ``signoff run signoff/glemira.toml`` and ``signoff run
  signoff/glemira_integrator.toml`` at 9ac5ba2, the runs of ``.ci/run`` on a
  clean clone (25.6 minutes in all), with the CMFB loads of section 2.19, the
  control logic and the model: the README's results and the datasheet come
  from these runs. Both end SIGNOFF OPEN, with every failing row listed in
  ``signoff/pending``, and every planted fault caught.
- ``signoff sim signoff/glemira.toml ac im3 noise --corner tt --samples 0``
  and ``ac --corner ss_cold --samples 0`` on copies of c46666f with the
  changes of section 2.21: its attempts.
- ``signoff sim records/crossings.toml ota headroom ac im3 noise cmloop``
  at seven crossings at f1e1535: the crossings of section 7 for the circuit
  of section 2.21.
- ``.ci/run`` on a clean clone of c6febac (2660 s): ``signoff run
  signoff/glemira.toml``, the figures of the README for the circuit of
  section 2.21. It ended SIGNOFF FAIL for one item, the pending row of
  im3_a_tt_hot under which nothing failed, and bfa9961 removes that row;
  every other failing row is on the pending list and the three planted
  faults were caught. ``signoff run signoff/glemira_integrator.toml`` in the
  same clone at bfa9961 ended SIGNOFF OPEN with its four pair rows pending.
- ``.ci/run`` on a clean clone of f36e841 (2044 s): both configurations end
  SIGNOFF OPEN, the failing rows are those of ``signoff/pending``, every
  planted fault is caught, and all 521 values of the filter's run equal
  those at c6febac. Its ``make datasheet`` stopped on the places of
  im3_a_tt_hot, which carry their temperature and supply, and the datasheet
  reads them since the commit after it; the committed datasheet was written
  from this run's reports by that generator.

6. Layout
=========

The drawn core is one glemira_integrator pair, written as the Magic Tcl script
``layout/glemira_integrator.tcl`` and built by ``make core``, which also runs
DRC and LVS through the sign-off. Every device is a kit generator cell
(``magic::gencell``), placed and strapped by explicit coordinates. The
extracted pair replaces all four integrator instances of the filter in every
testbench of ``signoff/glemira.toml``. A plot of the cell, made from the GDS by
``scripts/layout_plot.py``, is ``doc/layout_glemira_integrator_f36e841.png``.

6.1 Floorplan
-------------

The devices stand in rows, and each row has a routing channel above it. Every
terminal rises on metal3 to a metal2 track of its net in the channel, and nets
that leave a row run on vertical metal3 spines at the left edge, where the
ports are labelled. The rows are listed below from the bottom.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1
     - Transconductor sink resistors; the 379 um sinks of the cancelling
       parts folded into four strips each
   * - 2, 3
     - Transconductor sinks, one row a slice
   * - 4
     - Cascode NMOS: M5 and M4 of both slices, MC, MSN, MSD
   * - 5, 6
     - Gc and cancelling input pairs, one row a slice
   * - 7
     - Degeneration resistors
   * - 8, 9
     - Transconductor tails, one row a slice
   * - 10
     - Cascode resistors R4 and R7
   * - 11
     - Cascode PMOS: M7A, M7B, M6, MSP
   * - 12 to 15
     - The two CMFBs: error amplifiers, replica and integrator NMOS, bypass
       and integrator MIM, sense strings with the replica resistor RD
   * - 16
     - MIM array

Every device with a terminal on a summing node stands in that node's
column, and the four columns line up through the sink, cascode and input-pair
rows (2 to 6). Each column holds the main and cancelling Gc devices that drive
its node and the cascode's M5, M4 and MC on it. A summing node never reaches
the channels or the left spines: it is a metal4 comb inside its column, one
short strip a row just over the devices, joined by a vertical spine at the
column's left edge, with no shields. The M4B gate switches stand outside the
columns, I at the left and Q at the right. The CMFB rows form one region
between the cascodes and the MIM array. The cell measured 393.1 x 1293.6 um
(508,491 um2) at c770ded, and with the wider Gc pairs of section 2.17 it
measures 393.1 x 1303.6 um (512,420 um2, ``$PYTHON_EXE scripts/layout_plot.py``
at f780100); the summing columns are 61 um wide, from 60.

6.2 Matching
------------

The common-centroid groups are given in the next table. I and Q mean the two
nodes of the pair, p and n the two sides of a node.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Gc input pairs
     - Each 28-finger device in two halves of 14, in the order I p, I n, Q p,
       Q n, Q n, Q p, I n, I p: one centroid for all four, one row a slice
   * - Cancelling Gc pairs
     - Three fingers each, so whole devices in the order I p, Q n, Q p, I n
   * - Degeneration resistors
     - Each resistor in two series halves, in the order of the input pairs
   * - Cascode M5 and M4
     - Single fingers in the order of the input pairs, for each slice
   * - Gc tails
     - Halves of 14 fingers in the order I, Q, Q, I
   * - CMFB error pair
     - MA and MB as single fingers A B B A between two dummies; the trim's
       integrator and steering pairs side by side, each group between two
       dummies
   * - CMFB sense strings
     - Forty 100 um strips a side, p and n interleaved, a shorted dummy strip
       at each end
   * - MIM array
     - 48 units of 8.95 um (9.72 um before section 2.17) in a 6 x 8 array inside a ring of 32 dummy units;
       every group point-symmetric about the centre, I and Q alternating as
       on a chequerboard

Each floating capacitor half is ten units and each grounded capacitor two
units (0.39 pF a side). The unit lines of ``spice/glemira_integrator.spice``
are typed out from the array map by ``scripts/mim_units.py``, and a unit test
checks that they agree and that every group shares the centre. Dummy MIM units
and dummy strips have both terminals on vss, so LVS drops them as shorted
dummies. Each matched MOS row ends in a dummy device with every terminal on
one supply, which LVS drops the same way; each generator cell carries its
own guard ring.

The nodes (i_p, i_n, q_p, q_n) are wired as a matched group, and the summing
nodes (si_p, si_n, sq_p, sq_n) as four equal combs (section 6.1). The node
tracks are drawn to the farthest pin of the
group and start at the group's outermost spine, each track and spine runs
between two vss lines two pitches away, and a group's track order is reversed
in every other row. In the MIM array every node track runs between two vss
tracks, and the track order is reversed in alternate unit rows so that the
metal5 drops of every node cross the same number of tracks. The extracted
capacitances of the matched nets at commit c770ded
(``signoff extract signoff/glemira_integrator.toml glemira_integrator``) are
listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - i_p, i_n, q_p, q_n
     - 1271.6, 1270.3, 1269.7, 1274.0
     - 889.7, 887.5, 889.6, 892.1
   * - si_p, si_n, sq_p, sq_n
     - 97.5, 96.8, 96.9, 96.9
     - 35.7, 36.6, 38.6, 37.7

The coupling of each node to each node of the other path is 36 to 38 fF, and
of p to n within a node 216 fF. The wiring of the whole cell totals
12.11 pF.

6.3 Results
-----------

The drawn pair passes DRC with no error and matches its LVS reference
(``make core`` at cc05cbe, and at 72aa5e6 with the reference's CMFBs written flat), and the planted layout fault (one unit of the
array map typed as an I unit where a Q unit belongs) is caught by LVS. The
LVS reference is the pair and its leaves with every ideal wire-load
capacitor removed and the two CMFBs written flat with the extracted net
names (``build/lvs``), so that the testbench nodesets of section 2.15 also
hold for ``signoff sim --schematic``. Magic's extraction lists each finger as a
device, 804 of them, and ``scripts/merge_fingers.py`` joins the parallel
fingers of one gate, bulk and channel length into 128 devices and drops 78
dummies before the filter simulates it.

The table gives the rows of ``signoff/glemira.toml`` for the circuit of
9ac5ba2 (the repair of section 2.17 and the CMFB loads of section 2.19): the
extracted pair (``signoff run signoff/glemira.toml`` at 9ac5ba2, in
``.ci/run``) beside the schematic pair with its estimated wire loads
(``signoff sim signoff/glemira.toml ac ratios noise offset im3 startup cmloop
range_step headroom rangepin ota -D pair_layout= -D
pair_schematic=build/sch/glemira_integrator.spice -D pair_extracted=`` at
321d5d1, which holds the same circuit). The unit MIM is set for 1.93 MHz
with the drawn pair, so the schematic pair, which lacks the wiring, runs
about 18% fast and misses fc_a_typ and main_bw_a_typ there. The headroom
and ota benches simulate the leaves alone, so their figures are the same in
both. A sample row gives the worst of its 30 samples (the least for irr,
the largest for the rest), and an offset row gives both 3-sigma bounds. The
model, ctrl and flow rows have no schematic counterpart and are left out.
The comparison for the circuits of f780100 and 230b72f is in the history of
this file. The table was written from the two runs' ``spec/values.csv`` by a
short script that is not kept, and the figures are the runs' own.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, schematic
     - tt, extracted
     - ss_cold, schematic
     - ss_cold, extracted
     - ff_hot, schematic
     - ff_hot, extracted
   * - fc_a_typ
     - 2.289
     - 1.931
     -
     -
     -
     -
   * - fc_a
     - 2.289
     - 1.931
     - 1.984
     - 1.683
     - 2.704
     - 2.303
   * - fc_ratio
     - 1.991
     - 1.991
     - 1.997
     - 1.996
     - 2
     - 1.989
   * - irr_a
     - 47.76 least of 30
     - 47.53 least of 30
     -
     -
     -
     -
   * - irr_b
     - 49.94 least of 30
     - 51.24 least of 30
     -
     -
     -
     -
   * - irr_a_stretch
     - 47.76 least of 30
     - 47.53 least of 30
     -
     -
     -
     -
   * - irr_b_stretch
     - 49.94 least of 30
     - 51.24 least of 30
     -
     -
     -
     -
   * - offset_i_a
     - 5.47 / -5.5
     - 4.81 / -4.59
     -
     -
     -
     -
   * - offset_q_a
     - 7.87 / -7.97
     - 8.64 / -8.01
     -
     -
     -
     -
   * - offset_i_b
     - 4.11 / -4.29
     - 4.46 / -5.26
     -
     -
     -
     -
   * - offset_q_b
     - 6.03 / -6.38
     - 5.59 / -6.27
     -
     -
     -
     -
   * - im3_a
     - -48.86
     - -36.06
     - -36.53
     - -37.15
     - -46.58
     - -36.2
   * - im3_a_stretch
     - -48.86
     - -36.06
     - -36.53
     - -37.15
     - -46.58
     - -36.2
   * - noise_a
     - 241.4
     - 261.9
     - 221.8
     - 199.3
     - 218.9
     - 254.7
   * - idd_a
     - 0.9477
     - 0.9481
     -
     -
     -
     -
   * - idd_b
     - 1.886
     - 1.887
     -
     -
     -
     -
   * - main_bw_a_typ
     - 1.083
     - 0.931
     -
     -
     -
     -
   * - main_gain_a
     - 0.1517
     - 0.6033
     - -0.1923
     - 0.1301
     - 0.8797
     - 1.714
   * - main_gain_b
     - -0.4392
     - -0.08286
     - -0.7163
     - -0.4946
     - 0.5407
     - 1.199
   * - cm_pm_a
     - 98.59
     - 83.47
     - 103
     - 88.12
     - 95.47
     - 80.64
   * - cm_pm_b
     - 78.57
     - 64.34
     - 78.04
     - 61.21
     - 78.49
     - 64.8
   * - startup_a
     - 0.002988
     - 1.874
     - 0.01333
     - 0.9027
     - 0.0144
     - 1.266
   * - startup_b
     - 0.001254
     - 0.8862
     - 0.0158
     - 0.1003
     - 0.01636
     - 1.786
   * - cm_cross_a
     - 0.0839
     - 0.1153
     - 0.07225
     - 0.1469
     - 0.09418
     - 0.1221
   * - cm_cross_b
     - 0.1361
     - 0.3631
     - 0.199
     - 0.4191
     - 0.1238
     - 0.3579
   * - cm_gain_a
     - 117.3
     - 117.2
     - 117.7
     - 117.3
     - 113
     - 113
   * - cm_gain_b
     - 116.7
     - 116.7
     - 117.3
     - 117.5
     - 112.2
     - 112.2
   * - gm_ratio_gc
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - gm_ratio_unit
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - alpha_a
     - 52.21
     - 60.31
     - 53.49
     - 61.07
     - 42.27
     - 49.51
   * - alpha_b
     - 64.8
     - 74.77
     - 64.63
     - 73.78
     - 52.1
     - 60.82
   * - epsilon_a
     - 0.05232
     - 0.07571
     - 0.04714
     - 0.06875
     - 0.05857
     - 0.08325
   * - epsilon_b
     - 0.05164
     - 0.07363
     - 0.04685
     - 0.06702
     - 0.05852
     - 0.08214
   * - epsilon_match
     - 2.565
     - 3.711
     - 1.789
     - 3.468
     - 1.365
     - 2.315
   * - gamma_a
     - 0.03803
     - 0.03763
     - 0.0291
     - 0.02883
     - 0.05908
     - 0.0585
   * - gamma_b
     - 0.03812
     - 0.03771
     - 0.02921
     - 0.02892
     - 0.0589
     - 0.05831
   * - node_ct_a
     - 0.1053
     - 0.0904
     - 0.5628
     - 0.4953
     - 0.5037
     - 0.4317
   * - node_ct_b
     - 0.5447
     - 0.4732
     - 0.5773
     - 0.5086
     - 0.9151
     - 0.7852
   * - range_settle
     - 6.049
     - 14.22
     - 7.515
     - 12.08
     - 5.164
     - 21.39
   * - range_ready
     - 33.95
     - 10.8
     - 29.19
     - 22.14
     - 34.84
     - 18.61
   * - headroom_bias
     - 113.9
     - 113.9
     - 93.68
     - 93.68
     - 75.73
     - 75.73
   * - headroom_cascode
     - 95.94
     - 95.94
     - 75.12
     - 75.12
     - 55.55
     - 55.55
   * - headroom_ota
     - 108.2
     - 108.2
     - 129.5
     - 129.5
     - 71.11
     - 71.11
   * - headroom_cmfb
     - 333.3
     - 333.3
     - 214.4
     - 214.4
     - 235.3
     - 235.3
   * - range_crowbar
     - 0.3975
     - 0.3975
     - 0.04239
     - 0.04239
     - 0.5713
     - 0.5713
   * - rangepin_fc
     - -3.471e-07
     - 2.397e-07
     - 8.604e-06
     - 8.746e-06
     - -4.127e-08
     - 7.289e-09
   * - rangepin_idd
     - -3e-08
     - 1e-08
     - -1.3e-07
     - 6e-08
     - 2e-08
     - 0
   * - op_fallbacks_ac
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_noise
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_im3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_range_step
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_ratios
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_ota
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_headroom
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_rangepin
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_fallbacks_ac_mc
     - 0 worst of 30
     - 0 worst of 30
     -
     -
     -
     -
   * - op_fallbacks_offset_mc
     - 0 worst of 30
     - 0 worst of 30
     -
     -
     -
     -
   * - op_fallbacks_cmloop
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_cm_cmloop_a
     - 0.001103
     - 0.0012
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_cmloop_b
     - 7.383e-05
     - 6.008e-05
     - 0.0116
     - 0.01235
     - 0.01324
     - 0.01317
   * - op_cm_ac_a
     - 0.001103
     - 0.0012
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_ac_b
     - 7.384e-05
     - 6.008e-05
     - 0.0116
     - 0.01235
     - 0.01324
     - 0.01317
   * - op_cm_noise_a
     - 0.001103
     - 0.0012
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_im3_a
     - 0.001103
     - 0.0012
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_range_step_a
     - 0.001103
     - 0.0012
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_ratios_a
     - 0.001095
     - 0.001191
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_ratios_b
     - 7.459e-05
     - 5.894e-05
     - 0.0116
     - 0.01235
     - 0.01324
     - 0.01317
   * - op_cm_headroom_a
     - 0.001095
     - 0.001095
     - 0.01284
     - 0.01284
     - 0.01133
     - 0.01133
   * - op_cm_headroom_b
     - 7.455e-05
     - 7.455e-05
     - 0.01145
     - 0.01145
     - 0.01319
     - 0.01319
   * - op_cm_rangepin_open
     - 0.001095
     - 0.001191
     - 0.01284
     - 0.0136
     - 0.01144
     - 0.01141
   * - op_cm_ac_a_mc
     - 15.66 worst of 30
     - 16.46 worst of 30
     -
     -
     -
     -
   * - op_cm_ac_b_mc
     - 11.47 worst of 30
     - 12.78 worst of 30
     -
     -
     -
     -
   * - op_cm_offset_a_mc
     - 15.66 worst of 30
     - 16.46 worst of 30
     -
     -
     -
     -
   * - op_idd_ac_a
     - 0.9477
     - 0.9481
     - 0.9025
     - 0.903
     - 0.9789
     - 0.9794
   * - op_idd_noise_a
     - 0.9477
     - 0.9481
     - 0.9025
     - 0.903
     - 0.9789
     - 0.9794
   * - op_idd_im3_a
     - 0.9477
     - 0.9481
     - 0.9025
     - 0.903
     - 0.9789
     - 0.9794
   * - op_idd_range_step_a
     - 0.9477
     - 0.9481
     - 0.9025
     - 0.903
     - 0.9789
     - 0.9794
   * - op_idd_ac_b
     - 1.886
     - 1.887
     - 1.797
     - 1.798
     - 1.946
     - 1.947
   * - op_idd_offset_a_mc
     - 0.9773 worst of 30
     - 0.9775 worst of 30
     -
     -
     -
     -

The pair bench of ``signoff/glemira_integrator.toml`` reads a common-mode
loop margin of 79.1, 79.9 and 78.3 deg at tt, ss_cold and ff_hot on the LVS
reference (``signoff sim signoff/glemira_integrator.toml pair --schematic``
at 321d5d1) against 60.4, 56.4 and 61.3 deg with the extracted pair
(``signoff run`` at 9ac5ba2). The difference comes with the drawn pair's
parasitics, whose share by node was not isolated, and no operating point of
either run falls back.

6.4 Design failures
-------------------

6.4.1 Summing-node capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The summing nodes carry 273 to 287 fF of wiring (section 6.2) against the 5 fF
estimated in the schematic, because each summing net reaches five rows of
about 200 um. Epsilon at tt rose from 0.037 to 0.084 and phf fell from 214 to
96 MHz (ratios runs of section 6.3), and at ff_hot the raised Q gives 3.54 dB
(A) and 4.91 dB (B) of passband gain (ac run of section 6.3). Spacing the
shields two pitches away cut the summing-node wiring from 306 to 273 fF and
the ff_hot gain of range A from 4.04 to 3.54 dB (ac at ff_hot on the tree of
commit f418972 with the 9.72 um unit, and at commit e20363a). The floorplan of section 6.1 gives each summing node
its own column and a comb without shields, which cut the wiring to 97 fF a
node (c770ded). With it epsilon at tt is 0.054 (A), against 0.084 with the first floorplan, and the ff_hot
passband gain 1.35 dB (A) and 1.94 dB (B), within the 2 dB rows (``signoff run`` at 230b72f).

6.4.2 Lost via cuts
~~~~~~~~~~~~~~~~~~~

The first extraction left 16 ends of the folded sink resistors open. Their
via stacks sat at half-grid centres, Magic rounded each 0.26 um via1 square
to 0.255 um, and a square under the minimum size writes no cut. Every
coordinate is now snapped to the 5 nm grid before painting, and LVS matched
(``signoff extract`` at commit b18551e).

6.4.3 DRC of the MIM devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DRC run found the top-plate via of each CMFB MIM 0.55 um from its
bottom plate (capm.2b_a and capm.11 need 1.2 and 1.34 um), 0.26 um metal3
jumpers in the sense strings (0.3 um minimum), and a via4 on every array unit
that Magic read as an undersized MIM contact. The via is now 1.6 um out, the
jumpers 0.4 um, and the via4 beside the unit on a metal4 tab. DRC has been
clean since commit b18551e (``make core``).

6.4.4 Asymmetric node wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With plain tracks, the array's i_n and q_p tracks ran side by side and coupled
by 129 fF against 35 to 43 fF for the other I-to-Q pairs, i_p carried 71 fF
more to vss than i_n, and the image rejection without mismatch read 52.4 dB
(ac at tt, commit c7a55a4). The shields, equal track lengths and mirrored
track orders of section 6.2 bring the node capacitances within 0.3% of each
other and the rejection to 71.7 dB (ac at tt, commit e20363a).

6.4.5 Size reader
~~~~~~~~~~~~~~~~~

The sign-off's LVS size reader has no nint(), which the transconductor leaf
uses for its finger count. The LVS netlists replace it by floor(0.5 + x),
which is equal for positive arguments; the simulated leaf is unchanged.

7. Crossings
============

Each block's shortest bench was run once outside CI at the crossings that
the specification's ranges allow, with the drawn pair in the filter:
slow and cold (x_ss_cold: ss, 1.62 V, -40 C; x_tt_cold: tt, 1.62 V, -40 C),
fast and hot at low supply (x_ff_lowv: ff, 1.62 V, 85 C), and passives
against transistors (x_ss_lowrc: ss, 1.62 V, -40 C, low resistors and
capacitors; x_ff_highrc: ff, 1.62 V, 85 C, high ones). The run is
``signoff sim records/crossings.toml ota headroom ac im3 noise cmloop
--corner x_ss_cold,x_ff_lowv,x_ss_lowrc,x_ff_highrc,x_tt_cold --samples 0``
at 230b72f. The figures are below, with the row each is judged against.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - x_ss_cold
     - x_tt_cold
     - x_ff_lowv
     - x_ss_lowrc
     - x_ff_highrc
   * - ota gm_ratio_unit (1.994 to 2.006)
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
   * - headroom, least margin (50 mV)
     - 93.9
     - 97.3
     - 52.1
     - 94.1
     - 54.6
   * - fc_a (1.4 to 2.6 MHz)
     - 2.068
     - 2.052
     - 1.776
     - 2.531
     - 1.485
   * - fc_ratio (1.94 to 2.06)
     - 2.005
     - 2.005
     - 2.004
     - 2.007
     - 2.002
   * - gain_a (-2 to 2 dB)
     - 0.71
     - 0.70
     - 0.88
     - 1.05
     - 0.50
   * - gain_b (-2 to 2 dB)
     - 0.87
     - 0.90
     - 1.17
     - 1.28
     - 0.71
   * - ripple_a (dB)
     - 1.36
     - 1.38
     - 2.58
     - 1.63
     - 5.01
   * - im3_a (-35 dBc)
     - -36.6
     - -37.7
     - -29.8
     - -34.2
     - -37.1
   * - M5 least V_DS in the two-tone (mV)
     - 93
     - 112
     - 90
     - 117
     - 111
   * - noise_a (300 uVrms)
     - 216.3
     - 218.4
     - 274.7
     - 185.7
     - 223.2
   * - cm_pm_a (45 deg)
     - 83.6
     - 83.5
     - 84.2
     - 82.4
     - 85.6
   * - cm_pm_b (45 deg)
     - 63.8
     - 65.1
     - 71.4
     - 64.1
     - 71.5
   * - cm_gain_a (60 dB)
     - 112.5
     - 112.7
     - 96.3
     - 112.5
     - 95.5
   * - cm_cross_b (0.5)
     - 0.450
     - 0.402
     - 0.344
     - 0.457
     - 0.333

Every block works at every crossing, and every row holds except im3_a at x_ff_lowv (-29.8 dBc) and x_ss_lowrc (-34.2 dBc) against -35 dBc. At x_ss_lowrc the centre sits at 2.53 MHz, so the tones lie near the lower band edge; the cause at x_ff_lowv was not analysed. Neither was mended then, and both stand in signoff/pending with their figures. fc_a comes within 10% of its limits at x_ss_lowrc (2.531 MHz, limit 2.6) and x_ff_highrc (1.485 MHz, limit 1.4).

The same run with the circuit of section 2.17 (``signoff sim
records/crossings.toml ota headroom ac im3 noise cmloop --corner
x_ss_cold,x_ff_lowv,x_ss_lowrc,x_ff_highrc,x_tt_cold --samples 0`` at
dcf3524, the circuit of f780100) reads:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - x_ss_cold
     - x_tt_cold
     - x_ff_lowv
     - x_ss_lowrc
     - x_ff_highrc
   * - ota gm_ratio_unit (1.994 to 2.006)
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
   * - headroom, least margin (50 mV)
     - 93.9
     - 97.2
     - 52.0
     - 94.1
     - 54.5
   * - fc_a (1.4 to 2.6 MHz)
     - 2.047
     - 2.050
     - 1.826
     - 2.537
     - 1.514
   * - fc_ratio (1.94 to 2.06)
     - 1.996
     - 1.993
     - 1.975
     - 1.995
     - 1.977
   * - gain_a (-2 to 2 dB)
     - 0.44
     - 0.39
     - 0.85
     - 0.90
     - 0.33
   * - gain_b (-2 to 2 dB)
     - -0.23
     - -0.30
     - 0.11
     - 0.20
     - -0.40
   * - ripple_a (dB)
     - 1.45
     - 1.52
     - 3.16
     - 2.02
     - 5.08
   * - im3_a (-35 dBc)
     - -37.1
     - -39.5
     - -28.8
     - -35.7
     - -37.1
   * - M5 least V_DS in the two-tone (mV)
     - 92
     - 112
     - 92
     - 117
     - 110
   * - noise_a (300 uVrms)
     - 216.9
     - 219.2
     - 281.3
     - 184.0
     - 230.6
   * - cm_pm_a (45 deg)
     - 84.8
     - 84.4
     - 83.9
     - 83.6
     - 85.4
   * - cm_pm_b (45 deg)
     - 57.1
     - 58.8
     - 66.2
     - 57.3
     - 66.5
   * - cm_gain_a (60 dB)
     - 117.6
     - 117.9
     - 105.4
     - 117.6
     - 104.7
   * - cm_cross_b (0.5)
     - 0.527
     - 0.485
     - 0.415
     - 0.531
     - 0.404

im3_a now holds at x_ss_lowrc (-35.7 dBc) and misses at x_ff_lowv by more
than before (-28.8 dBc); the cause at x_ff_lowv is still not analysed.
cm_cross_b missed at x_ss_cold (0.527) and x_ss_lowrc (0.531), as at
ss_cold (section 2.17); with the grounded MIM of section 2.18 it reads 0.416
and 0.427 there. Every other row holds; fc_a comes within 10% of its
limits at x_ss_lowrc (2.537 MHz) and x_ff_highrc (1.514 MHz, 8% over 1.4),
and noise_a at x_ff_lowv is 281.3 uVrms against 300.

The circuit of section 2.21 was run at the same crossings and at two more,
typical devices and passives at 85 C with 1.62 V (x_tt_hot_lowv) and 1.98 V
(x_tt_hot_hiv): ``signoff sim records/crossings.toml ota headroom ac im3
noise cmloop --corner x_ss_cold,x_ff_lowv,x_ss_lowrc,x_ff_highrc,x_tt_cold,x_tt_hot_lowv,x_tt_hot_hiv
--samples 0`` at f1e1535.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - x_ss_cold
     - x_tt_cold
     - x_ff_lowv
     - x_ss_lowrc
     - x_ff_highrc
     - x_tt_hot_lowv
     - x_tt_hot_hiv
   * - ota gm_ratio_unit (1.994 to 2.006)
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
     - 1.9998
   * - headroom, least margin (50 mV)
     - 93.9
     - 97.1
     - 51.8
     - 94.1
     - 54.3
     - 49.6
     - 88.9
   * - fc_a (1.4 to 2.6 MHz)
     - 2.050
     - 2.053
     - 1.828
     - 2.538
     - 1.518
     - 1.843
     - 1.858
   * - fc_ratio (1.94 to 2.06)
     - 1.997
     - 1.994
     - 1.977
     - 1.997
     - 1.977
     - 1.981
     - 1.987
   * - gain_a (-2 to 2 dB)
     - -0.42
     - -0.45
     - 0.06
     - 0.09
     - -0.48
     - -0.04
     - 0.04
   * - gain_b (-2 to 2 dB)
     - -1.05
     - -1.10
     - -0.64
     - -0.57
     - -1.18
     - -0.73
     - -0.61
   * - ripple_a (dB)
     - 1.43
     - 1.58
     - 3.02
     - 1.47
     - 4.76
     - 2.73
     - 2.57
   * - im3_a (-35 dBc)
     - -39.1
     - -41.5
     - -34.1
     - -40.6
     - -40.2
     - -35.8
     - -36.4
   * - M5 least V_DS in the two-tone (mV)
     - 97
     - 117
     - 103
     - 127
     - 111
     - 78
     - 168
   * - noise_a (300 uVrms)
     - 200.6
     - 202.6
     - 260.4
     - 172.2
     - 215.8
     - 261.8
     - 261.1
   * - cm_pm_a (45 deg)
     - 86.6
     - 86.1
     - 84.0
     - 84.7
     - 86.0
     - 82.5
     - 81.2
   * - cm_pm_b (45 deg)
     - 61.1
     - 62.2
     - 67.8
     - 60.5
     - 68.6
     - 66.7
     - 65.0
   * - cm_gain_a (60 dB)
     - 116.8
     - 117.1
     - 105.1
     - 116.8
     - 104.3
     - 106.7
     - 114.8
   * - cm_cross_b (0.5)
     - 0.428
     - 0.394
     - 0.339
     - 0.440
     - 0.327
     - 0.354
     - 0.355

im3_a now holds at both new crossings and at every crossing but x_ff_lowv,
where it reads -34.1 dBc (section 7.1). The cascode's saturation margin at
x_tt_hot_lowv is 49.6 mV against the 50 mV row. ``signoff sim
records/crossings.toml headroom --corner x_tt_hot_lowv`` on the tree of
c46666f, before section 2.21, reads the same 49.6 mV, so the miss comes with
the crossing and not with the change. It is not mended and stands in
signoff/pending (crossing_headroom). Every other row holds.

7.1 IM3 at x_ff_lowv
--------------------

``signoff sim records/crossings.toml im3 --corner x_ff_lowv`` on the tree
of 07a9b57 reads im3_a -28.81 dBc with tones of 59.3 mV at the output, and
``signoff sim signoff/glemira.toml im3 --corner ff_hot`` on the same tree
reads -36.20 dBc with 52.7 mV. The table gives the same nodes at both
corners from those two runs and from ``signoff sim records/crossings.toml
headroom --corner x_ff_lowv`` on the same tree and ``signoff sim
signoff/glemira.toml headroom --corner ff_hot`` at 752d135, which holds the
same circuit (single leaves, range A, at rest). A swing is the largest
peak excursion of any side of the nodes named.

.. list-table:: Nodes at ff_hot and x_ff_lowv (07a9b57)
   :header-rows: 1

   * - Figure
     - ff_hot
     - x_ff_lowv
   * - V_CM (V)
     - 0.594
     - 0.486
   * - M5 V_DS, mean over the two-tone (mV)
     - 280 to 282
     - 159 to 161
   * - M5 least V_DS in the two-tone (mV)
     - 220.7
     - 91.7
   * - M5, M4 and Gc sink V_DS less V_DSAT at rest (mV)
     - 200, 56, 72
     - 78, 52, 71
   * - Gc tail V_DS less V_DSAT at rest (mV)
     - 815
     - 554
   * - swing at section 1 node 1, section 1 output (mV)
     - 18.2, 52.1
     - 26.0, 49.0
   * - swing at section 2 node 1, section 2 output (mV)
     - 19.4, 58.6
     - 37.0, 66.7
   * - output product at 1.85 and 2.15 MHz (mV)
     - 0.59, 0.82
     - 0.80, 2.15
   * - ota bench cubic_gc_a, cubic_unit_a, cubic_fed_a
     - -2.57, -13.7, -7.7
     - -1.06, -12.9, -6.7

V_SUM is held near 0.33 V by the bias while V_CM follows vdd, so at 1.62 V
M5 keeps about 9 mV over its V_DSAT at the trough of the output node. It is
not the cause, and neither is any other margin. Each row of the next table
comes from a copy of the x_ff_lowv deck of 07a9b57 with the one change
named, run directly in ngspice.

.. list-table:: One change at a time on the x_ff_lowv deck of 07a9b57
   :header-rows: 1

   * - Change
     - im3_a (dBc)
     - tone (mV)
   * - none
     - -28.81
     - 59.3
   * - vcm 40 mV higher (M5 least V_DS 127 mV)
     - -28.68
     - 60.1
   * - vnc_a 40 mV lower (V_SUM, so M4 and the sinks lose 40 mV)
     - -27.93
     - 62.0
   * - vdd 1.8 V (ff, 85 C, nominal passives)
     - -29.88
     - 59.4
   * - Gm4 tails at 0.6 V x Gm
     - -28.33
     - 60.5
   * - Gq tails at 0.6 V x Gm
     - -29.03
     - 59.2
   * - Gm1 and Gm2 tails at 0.8 V x Gm
     - -29.92
     - 59.3
   * - cancelling Gc pairs 15% wider, 15% narrower
     - -29.39, -28.56
     - 59.4, 59.2
   * - section 2 node 1 scaled down 1.5 times (its Gm1 and Gm2 over 1.5,
       its Gm4 times 1.5)
     - -29.33
     - 60.2
   * - inputs 22.5 mV in place of 25 mV a side
     - -31.31
     - 53.1
   * - section 2 Gq 0.85, 0.95 and 1.1 units in place of 0.765
     - -30.15, -31.27, -32.76
     - 58.7, 55.9, 51.4

Moving M5, M4 and the sinks 40 mV either way changes the figure by under
1 dB, and the same deck at 1.8 V still misses by 5 dB, so neither headroom
nor the supply sets it. The transconductors are no less linear than at
ff_hot, and making any one group more linear, or scaling down the busiest
internal node, gains at most 1.1 dB. IM3 falls 2.5 dB for 0.92 dB less
drive, so the distortion stays close to cubic. Only the damping of
section 2 moves it by more than that.

The cause is the shape of the passband. Its response rises towards the
upper band edge at every corner, where section 2's upper pole peaks, and
the tables below come from ``signoff sim signoff/glemira.toml ac --samples
0`` at tt and ff_hot and ``signoff sim records/crossings.toml ac --corner
x_ff_lowv --samples 0`` at 752d135 (the circuit of 07a9b57).

.. list-table:: Range A response at the tones and products (dB, 752d135)
   :header-rows: 1

   * - Frequency (MHz)
     - tt
     - ff_hot
     - x_ff_lowv
   * - 1.85
     - +0.37
     - +0.04
     - +0.96
   * - 1.95
     - +0.66
     - +0.27
     - +1.41
   * - 2.05
     - +0.95
     - +0.53
     - +1.86
   * - 2.15
     - +1.26
     - +0.92
     - +1.45
   * - 2.25
     - +1.42
     - +1.42
     - -2.61
   * - peak, at (MHz)
     - +1.43 at 2.235
     - +3.18 at 2.565
     - +1.93 at 2.085
   * - fc_a, bw_a (MHz)
     - 1.931, 0.931
     - 2.303, 0.794
     - 1.826, 0.791

At ff and 85 C with nominal passives the centre is low and the band is
narrow (Gc runs 4.10 times the unit transconductor there against 3.93 at
tt, from the ota bench at both corners on the circuit of 07a9b57), so the
peak of the upper edge falls at 2.085 MHz, between the tones and the upper
product, and the edge beyond it falls 4 dB in 0.1 MHz. Section 2 then rings
at the tones (node 1 swings twice as far as at ff_hot), and the small
amplitude-dependent Gm of every transconductor moves a steep edge under the
upper product, which is 2.7 times the lower one. At ff_hot the peak lies at
2.565 MHz, well above the product. The schematic pair, which runs about 18%
fast for want of its wiring (section 6.3), meets the row at the crossing:
``signoff sim records/crossings.toml im3 --corner x_ff_lowv`` on the
schematic pair (the options of section 5, tree of 07a9b57) reads
-39.26 dBc with tones of 48.1 mV. The rising passband is taken to be the
excess Q from the summing-node lag (section 6.4.1, and epsilon in section
4). A fix must either lower that Q or keep the upper edge well above
2.15 MHz for fast, hot devices at every passive corner, without a centre
over 2.6 MHz at x_ss_lowrc.

Attempts:

1. Gm1 and Gm2 tails at 0.8 V x Gm in place of 0.6 (8001d43, seven tail
   fingers in place of five, with every bench copy of them).
   ``signoff sim records/crossings.toml im3 --corner x_ff_lowv`` at
   8001d43 reads -29.92 dBc, and ``signoff sim signoff/glemira.toml im3``
   at 8001d43 reads -38.01 dBc at tt, -36.93 at ss_cold and -36.26 at
   ff_hot, with op_idd_a 0.980 mA at tt. Not kept (752d135 restores the
   tails): 1.1 dB at the crossing for 32 uA of the 52 uA left under the
   idd_a row.
2. Every prototype transconductor 10% stronger (Gm1, Gm2 and Gm4 at 1.1
   units, Gq at 2.033 units in section 1) and section 2's Q lowered further
   (its Gq at 1.045 units, which is 0.95 units scaled by 1.1), on
   copies of the im3 and ac decks of 07a9b57 and 8001d43 (the latter with
   its tails at 0.6 again). The wider band lifts the upper edge and the
   lower Q flattens it. im3_a reads -32.42 dBc at x_ff_lowv (tones
   56.0 mV), -37.23 at tt, -40.58 at ss_cold and -35.91 at ff_hot, with
   op_idd_a 0.972 mA at tt. The ac deck at tt reads fc_a 1.935 MHz, bw_a
   0.917 MHz, gain_a 0.60 dB and ripple_a 2.14 dB. Noise, start-up and
   headroom were not run. Not kept: it misses the row by 2.6 dB, leaves
   ff_hot 0.3 dB closer to it, takes main_bw_a_typ within 17 kHz of its
   limit, and would need the model and every bench copy of the
   transconductors to follow.
3. As 2 with section 2's Q lowered more. With section 2's Gq at 1.21 units
   the crossing reads -33.39 dBc and bw_a at tt 0.821 MHz. With every
   prototype transconductor 20% stronger (section 1 Gq 2.218, section 2 Gq
   1.32 units) it reads -33.19 dBc and 0.891 MHz, with op_idd_a 0.986 mA at
   x_ff_lowv. Both miss main_bw_a_typ (at least 0.9 MHz at tt). Not kept.

No attempt reaches -35 dBc. The best figure that keeps main_bw_a_typ met
is -32.42 dBc (attempt 2), and the circuit stays as at 07a9b57. The figures
of attempts 2 and 3 come from copies of the decks, not from a commit.

The circuit of section 2.21 (f1e1535), which takes section 2's Q lower and
sets Gm1 for the tones' gain, reads -34.08 dBc here with tones of 51.2 mV,
and -35.65 dBc at ff, 85 C and 1.98 V with nominal passives (the crossing
run above, whose im3 bench also ran the points of im3_a_tt_hot at each
corner).

8. Real-number model
====================

The model and its bench are described in the README (section 4). Three
faults of the first model were found against the transistors with the
model bench at tt, ss_cold and ff_hot, each with its cause and fix.

- A constant node loss put the model's range B centre 2.83% off at ff_hot.
  The loss of each node rises with frequency, by about 70 to 80 nS/MHz,
  and shifts the -3 dB edges. Fix: a series R-C loss branch at each node,
  fitted to the measured slope.
- The mean of the two rotations, which the ratios bench uses to cancel the
  pair's Gc, misreads the node admittance near the pair's resonance and
  gave range B losses of up to 3.15 uS. Fix: the model bench solves the
  pair's whole 2 x 2 admittance matrix from the I and Q node voltages. The
  ratios bench still takes the mean; whether that moves its alpha and
  gamma figures has not been checked.
- With the leaf's Gc the model put fc about 4% high at tt. The drawn pair's
  net Gc is 3.5% under the leaf's at the same sizes (66.96 against 69.36 uS
  in range A at tt, ``make model CORNER=tt`` at 1532be0), so the model takes
  Gc from the pair in place. The cause of the difference is not isolated.
  LVS does not compare resistor bodies, so the degeneration resistors of the
  drawn Gc are the first suspect; it is listed in section 4.

Verilator 5.046 stopped with an internal fault on a conditional expression
whose two arms call a function, inside a function called from an always
block; the model writes those as if and else.

9. Control logic
================

glemira_ctrl, its benches and its flow are described in the README
(section 4). The figures below are from ``signoff sim signoff/glemira.toml
ctrl`` and ``signoff sim signoff/glemira.toml flow`` on the tree of 07a9b57.

- Settle count. The longest measured range change is the B-to-A change at
  tt, whose envelope comes within 1% of its final value 29.3 us after
  range_b moves (range_step bench, ``signoff run`` at f780100). The count
  is 1280 cycles of 31.25 ns, 40.0 us, which covers it with 36%, more than
  the 25% that the specification's control logic asks for. ctrl bench:
  142 checks, 0 failures, settle_count_us 40, ready falling 2.03 to 2.97
  cycles after the request; reset test: 2931 samples, 0 unknowns.
- Withdrawn request. A new range is taken only while both flops of the
  synchroniser hold it, so a request withdrawn within the synchroniser
  leaves range_b and ready unchanged. The first stage then has one period
  less the compare's delay to resolve (about 30 ns at 32 MHz), and the
  latency from the request to range_b stays at three cycles.
- Flow. Stock OpenROAD flow on sky130hd with the ss -40 C 1.60 V and the
  ff -40 C 1.95 V libraries, a 5% derate and 0.25 ns of clock uncertainty:
  setup slack 22.22 ns slow and 23.92 ns fast, hold slack 0.84 ns slow and
  0.10 ns fast, no route violations.

Two faults of the first cut, each with its cause and fix:

- Bit order across d_cosim. The co-simulation wrapper declared its vectors
  [2:0] and [1:0]; d_cosim gives the first node of a port list to the
  leftmost bit, so the clock drove the request input and range_b came out
  on ready. range_step showed the filter never leaving range A. Fix: the
  wrapper declares [0:2] and [0:1] (benches/glemira_ctrl_cosim.sv, a21b793).
- Run time of range_step. A 32 MHz pulse clock made ngspice cut its step
  at every edge, and the bench ran about seven times longer than with a
  sine. The clock is now a full-swing sine, as from a clipped-sine
  oscillator, read through the same adc_bridge at vdd/2; the bridge sees
  each edge at the first time point past the threshold, up to one 10 ns
  step late. This is a deviation from a square clock, taken because the
  filter, not the clock's edge, sets the time step that the bench needs;
  the logic's own timing is judged by the ctrl bench and the flow.
