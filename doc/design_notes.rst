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
  (``signoff sim signoff/glemira.toml im3 --corner tt`` at 514c35b; -40.3 dBc in ``signoff run`` at 7b11d16).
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

- Epsilon at ff_hot, 0.042 (A) and 0.044 (B) against 0.04: section 2.11.
  Listed in the pending list.
- Gamma, 0.029 to 0.039 at tt and up to 0.061 at ff_hot against 0.005: the
  transconductors' output conductance on the summing node is about ten times
  what the plan assumed (Gc alone shows 4.9 uS at tt, ota bench). It scales
  the loss of every transconductor of a node alike, so fc_ratio and the
  passband rows hold. Closing it would need cascoded transconductor outputs,
  which take headroom from a stack that leaves the Gc tails 0.32 V of V_SD
  at ss_cold (``signoff run`` at 7b11d16, startup bench); it is left open and
  listed in the pending list.
- Thin margins, all met (``signoff run`` at 7b11d16): offset_i_a at 9.74 mV of 10 mV (3 sigma
  of 30 samples), range_settle at 4.94 us of 5 us at ff_hot (the B-to-A
  change), im3_a at -38.8 dBc at ff_hot against -35 dBc. The supply current
  rows hold at tt; at ff_hot, where no row applies, idd_b reads 1.948 mA.
- Not built yet: the control logic, the real-number model, the drawn and
  extracted core and their faults (pending list).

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
