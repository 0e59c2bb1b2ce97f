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

Each failure met on the way is listed with its cause and fix. The figures
of sections 2.1 to 2.6 come from the runs of the block work (one run folder
for each of the transconductor, cascode, CMFB and bias blocks) and of the
first whole-filter runs, made with ``signoff sim`` at tt unless a corner is
named; those of 2.7 to
2.9 from the closure work runs (final1: ac, noise, im3, cmloop and startup at
three corners; final_rat: ratios; base_tt and base_corners: the tree before
the change). From 2.10 on, each figure names its run (section 5). None of
their output is committed.

2.1 Range B common-mode latch
-----------------------------

Started from its operating point in range B at tt, the whole filter left it
within 0.5 us, and the node common modes swung between 0.15 V and 1.1 V, I
against Q (lead startup run of the first cut, range B at tt). The cause is the Gc tail capacitance: a common-mode move at a Gc
input moves its tail node, and the charging current leaves through the pair
into the other path's summing node with the opposite sign. The two Gc of a
pair make a positive common-mode loop whose gain is about (C_tail / 2 C_node)
squared, above 1 with both slices on. Each integrator node now carries 0.5 pF
a side of grounded MIM (the floating MIM is reduced to keep C_T). The I-to-Q
coupling, which the cmloop bench now prints, fell from 2.0 to 0.20 in range B
(lead cmloop runs at tt before and after the change).

2.2 Common-mode loop read from the node
---------------------------------------

The first cmloop bench took the loop gain as H / (1 - H) with H the node
common mode over v(vcm). The sense network makes H tend to 1.0027 at low
frequency, so the derived loop gain changed sign and the margin read 426
degrees (the first lead cmloop run, tt). The bench now reads the error amplifier's own inputs: H = v(vs) /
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

- Plain NMOS sinks gave noise factors of 5.3 (unit) and 8.9 (Gc) (transconductor
  work, isolated cell noise at tt), because the model's thermal noise is about
  twice 4 k T gm. The sinks are source degenerated.
- A pair at L = 0.35 um gave Gc 13.6 uS of output conductance (transconductor
  work, ota bench at tt); L = 1 um.
- A tail at L = 1 um drifted 3.5% per volt of V_SD against its replica
  (transconductor work, device check at tt); L = 4 um.
- Degeneration resistors 1.41 um wide set sigma(Gm)/Gm at 0.26% for Gc;
  2.85 um wide gives 0.13% (transconductor work, mismatch runs at tt).

2.5 Folded cascode
------------------

- A plain L = 1 um M4 gave 674 uS of noise conductance a side
  (cascode work, deck noise_m4plain_tt_2MHz); a 4.9 kOhm
  source resistor cuts it about three times.
- An M5 of 20 x 0.5 um added 98 fF to the summing node (cascode
  work, tt); a small
  weak-inversion M5 (8 x 0.26 um) keeps phf over 200 MHz.
- Epsilon of range B over range A reached 1.11 at ss_cold (cascode work, decks
  node1rec_nomc) because M5B and M4B
  load the summing node only when on; the MOS capacitor fixes it.
- A minimum-size M4B gate switch reached 0.9 MOhm at ss_cold (cascode work,
  tg.py); an lvt PMOS
  brings it to 20 to 35 kOhm.

2.6 Common-mode feedback
------------------------

- A plain diode-mirror CMFB settled 49 mV low (CMFB work, stand-in plant
  at tt), because the mirror ratio was
  15% off and range B leaves too little gain to correct it. An integral path
  (a slow second pair into a MIM) removes the static error.
- With every pair unit feeding vcmfb the net signal was zero; one unit on the
  sense side is returned to vss.
- The degenerated M4 needs a degenerated replica at vcmfb; a plain diode put
  the node on the rail.

2.7 IM3 and noise closure
-------------------------

- The first whole filter gave -29.8 dBc of IM3 at tt against -35 dBc, and
  307 uVrms of noise against 300 uVrms (closure run base_tt). Injecting a cubic current beside each
  position in turn showed that the transconductors reading full-swing nodes
  set IM3 (Gm1, Gm2 and Gc at node 2, each -39 to -44 dB, adding with
  different phases; closure runs x/inj), and that Gc's own -57 dBc reaches the
  output about 21 dB higher (closure run x/Lc3). Raising every tail to 0.7 V x Gm only reached -30.5 dBc (closure work), because a
  degenerated pair's cubic term at a given tail ratio hardly depends on its
  sizing. Gc became a main transconductor of 4.945 Gu less an undegenerated
  one of 0.945 Gu with swapped outputs, whose cubic term cancels the main
  one's, and Gm1 and Gm2 run at 0.6 V x Gm. IM3 is now -40.5 dBc at tt
  (closure run final1; -40.3 dBc in run full2).
- Noise was set by the Gc output sinks (38%), the cascode M4 (20%) and M7
  (12%) (closure run x/nz0). The sinks and M4 are now degenerated by 0.13 V instead of 0.07 V,
  with V_SUM raised from 0.27 V to 0.33 V and V_CM from 2/7 to 3/10 of vdd,
  and M7 is degenerated by 0.25 V from its own bias line (vbm_a, vbm_b).
- With a pfet_01v8 M6 and M7 under that degeneration, their gate lines had to
  sit at or below ground at ss_cold and M7 ran 20% low (closure work, ss_cold); M6, M7 and their
  replicas are pfet_01v8_lvt.
- Tails that differed by node position (Gc at 0.45 V at node 1 and 1.0 V at
  node 2) made the transconductances drift apart over corners (ss_cold bw_a
  0.43 MHz, ff_hot fc_ratio 2.18; closure runs x/s_tc1 and x/ffac_a). Every Gc is one cell, and only Gm1 and Gm2
  differ, near the tail ratio at which Gm is flat over corners.
- The cancelling pair and the larger Gm1 and Gm2 add about 20 fF to the node 1
  summing node (closure runs x/rat_noB and x/rat_g45), so epsilon at ff_hot rose from 0.038 to 0.042 (closure runs
  base_rat and final_rat; open, see section 4).

2.8 Node capacitance
--------------------

- With one padding size for every node the output node, which carries the
  0.5 pF load, was 3.9% heavier than the others (lead ratios run at tt before commit
  4f76945). The padding of each position
  is now set from the ratios bench, and the spread is under 0.1% at tt (0.08%, run full2).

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
  the fault now reads fc_a = -1.79 MHz at tt (lead fault run) and the
  healthy filter's figures are unchanged.

2.10 Range switching
--------------------

- The range_step bench read 10.0 us from range A to B at tt against the
  5 us of the project's row (closure run final_off), and at ss_cold the
  record ended before the output settled (lead range_step run at ss_cold).
  At the A-to-B change the output common mode jumped by about 230 mV and
  stayed near 1.26 V for about 4 us (lead probe of the range_step deck at
  tt). The slice B bias lines were made by switching transmission gates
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
  ff_hot, the B-to-A change being the longer (range work run r3). The cost
  is about 0.09 mA of supply current in range B: idd_b 1.885 mA at tt
  against 1.792 mA before (range work runs g2 and b2).

2.11 Ratios at ff_hot: alpha and epsilon
----------------------------------------

At ff_hot the sense resistors are lower and the transconductors' output
conductance higher, so alpha fell under 45 and epsilon rose over 0.04 at
node 1 of each section, whose summing node carries Gm1, Gm2, Gq and the
cancelling Gc pair besides Gc.

- Alpha: the sense resistors were lengthened from 5 x 400 um to 5 x 800 um,
  4.0 MOhm a side, and their bypass MIM doubled to 256 fF (section 2.12).
  Alpha of range A at ff_hot rose from 34.2 to 48.6 and of range B from
  46.6 to 58.4 (lead run w5 against range work run g1).
- Epsilon, attempt 1 (closure work): M5 at L = 0.5 um raised its output
  resistance but added gate capacitance on the summing node, so epsilon
  rose. Rejected.
- Epsilon, attempt 2 (lead run v2): every cascode branch at 14 uA instead of
  12 uA (seven M7 fingers) raised gm5 and gave 0.037 (A) and 0.039 (B) at
  ff_hot, but the supply current rose to 0.983 mA (A) and 1.960 mA (B) at
  tt, 1.7% and 2.0% under the rows, and over them at ff_hot. Rejected.
- Epsilon, attempt 3 (lead run v3): only the node 1 cascodes at 14 uA (a
  cell parameter for the M7 finger count) gave 0.038 (A) and 0.0400 (B) at
  ff_hot, with no margin left in range B, and alpha of range A at ff_hot
  fell back to 44.4 because the stronger branch has the lower output
  resistance; idd_a 0.964 mA at tt. Rejected.

Epsilon stays open at 0.042 (A) and 0.044 (B) at ff_hot, with 0.037 and
0.035 at tt. It sets how much the cascode input pole raises Q; the rows that
it would move (bandwidth, gain and peaking of both ranges, and fc_ratio) are
met at every corner. Closing it needs less summing-node capacitance from the
transconductors' outputs: the Gc cell alone shows 155 fF of output
capacitance at tt (ota bench, range work run r3), against a summing node of
about 180 fF estimated from phf and gm5 at a gm/ID of 20. That means a
smaller sink and pair finger, which is work for the next issue.

2.12 Start-up at ss_cold after the longer sense resistors
---------------------------------------------------------

- With 4.0 MOhm sense resistors and the old 128 fF bypass MIM, range A at
  ss_cold started into a common-mode oscillation of the I and Q nodes that
  lasted to the end of the record: cm_err 162 mV against 50 mV, the supply
  current swinging between 0.57 and 1.08 mA (lead run full1, startup at
  ss_cold). The small-signal margin at the settled point still read 57.8
  degrees (lead run v1), so the loop was short of margin away from it.
- Cause: the bypass MIM and the gate load on the sense node (MA, MX and the
  long MAI) form a divider, and with twice the resistance its pole and zero
  fell to about 130 and 310 kHz, below the loop's crossover. A 64 fF bypass
  made it worse (30.7 degrees at ss_cold and the same start-up fault, lead
  run w3); 3.0 and 3.5 MOhm with 128 fF started cleanly but left alpha of
  range A at 42.6 and 45.8 at ff_hot (lead runs w1, w2).
- Fix: a 256 fF bypass (11.3 x 11.3 um) with 4.0 MOhm. The margin of range A
  at ss_cold rose to 67.3 degrees and every corner starts cleanly (lead run
  w5). The bypass adds about 1.1% to each node's capacitance, so the
  integrator's floating MIM went from 34.38 to 34.16 um a side, which puts
  the typical centre of range A back at 1.930 MHz (lead run w5, ac at tt).

3. First-cut ratios
===================

The ratios bench builds each node position of the I path with its own loads
and prints the three ratios, the input pole phf, C_T and the M5 current. The
values of the first cut at tt are below (run full2, ratios at tt); n1 and n2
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

Over the three corners (run full2) the least alpha is 48.6 (A) and 58.4 (B)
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
  at ss_cold (run full2, startup bench); it is left for the next issue and
  listed in the pending list.
- Thin margins, all met (run full2): offset_i_a at 9.74 mV of 10 mV (3 sigma
  of 30 samples), range_settle at 4.94 us of 5 us at ff_hot (the B-to-A
  change), im3_a at -38.8 dBc at ff_hot against -35 dBc. The supply current
  rows hold at tt; at ff_hot, where no row applies, idd_b reads 1.948 mA.
- Not built yet: the control logic, the real-number model, the drawn and
  extracted core and their faults (pending list).

5. Runs
=======

Figures in these notes and in the README name one of the runs below. None of
their output is committed.

- full2: ``signoff run signoff/glemira.toml -j 8`` (``make signoff``) in a
  clean clone of commit 7b11d16 on 2026-12-24, every bench at tt, ss_cold
  and ff_hot and the 30-sample mismatch runs at tt. Its verdict was SIGNOFF
  OPEN, with the rows of the pending list open and every other row met.
- full1: the same at commit 69b53e5 (4 MOhm sense, 128 fF bypass), which
  showed the start-up fault of section 2.12.
- lead runs v1, v2, v3, w1 to w5: ``signoff sim`` runs of single changes on
  copies of the tree (v1: 4 MOhm sense; v2: every cascode at 14 uA; v3: node
  1 cascodes at 14 uA; w1, w2: 3.0 and 3.5 MOhm sense; w3, w4: 64 and 256 fF
  bypass; w5: the committed change), at the corners each note gives.
- lead fault run: the ac bench at tt on a copy with the planted Gc fault
  applied, before the fault entered a whole run.
- range work runs r3, g1, g2, g3 and b2: ``signoff sim`` runs of the range
  switching change on a copy of the tree (r3: range_step at three corners;
  g1: ac, noise, cmloop and ratios; g2: im3 and startup; g3: offset with 30
  samples; b2: the tree before the change).

6. Layout
=========

The drawn core is one glemira_integrator pair, written as the Magic Tcl script
``layout/glemira_integrator.tcl`` and built by ``make core``, which also runs
DRC and LVS through the sign-off. Every device is a kit generator cell
(``magic::gencell``), placed and strapped by explicit coordinates. The
extracted pair replaces all four integrator instances of the filter in every
testbench of ``signoff/glemira.toml``. A plot of the cell, made from the GDS by
``scripts/layout_plot.py``, is ``doc/layout_glemira_integrator_e20363a.png``.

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

The summing-node rows (2 to 6) are adjacent, so that the summing-node spines
are about 200 um long. The CMFB rows form one region between the cascodes and
the MIM array, so that a redesigned CMFB can replace them without moving the
rest. The cell measures 391.2 x 1043.8 um (408,300 um2).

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
     - MA (four fingers) and MB (five) as single fingers B A B A B A B A B
   * - CMFB sense strings
     - Forty 100 um strips a side, p and n interleaved, a shorted dummy strip
       at each end
   * - MIM array
     - 48 units of 9.72 um in a 6 x 8 array inside a ring of 32 dummy units;
       every group point-symmetric about the centre, I and Q alternating as
       on a chequerboard

Each floating capacitor half is ten units and each grounded capacitor two
units (0.39 pF a side). The unit lines of ``spice/glemira_integrator.spice``
are typed out from the array map by ``scripts/mim_units.py``, and a unit test
checks that they agree and that every group shares the centre. Dummy MIM units
and dummy strips have both terminals on vss, so LVS drops them as shorted
dummies. The MOS devices have no dummy fingers: each generator cell carries
its own guard ring.

The nodes (i_p, i_n, q_p, q_n) and the summing nodes (si_p, si_n, sq_p, sq_n)
are wired as matched groups. Their tracks are drawn to the farthest pin of the
group and start at the group's outermost spine, each track and spine runs
between two vss lines two pitches away, and a group's track order is reversed
in every other row. In the MIM array every node track runs between two vss
tracks, and the track order is reversed in alternate unit rows so that the
metal5 drops of every node cross the same number of tracks. The extracted
capacitances of the matched nets at commit e20363a
(``signoff extract signoff/glemira_integrator.toml glemira_integrator``) are
listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - i_p, i_n, q_p, q_n
     - 1321.6, 1321.3, 1321.3, 1325.4
     - 919.6, 917.0, 919.3, 923.3
   * - si_p, si_n, sq_p, sq_n
     - 272.7, 275.3, 282.7, 286.8
     - 166.9, 169.9, 170.4, 171.9

The coupling of each node to each node of the other path is 36 to 39 fF, and
of p to n within a node 217 fF.

6.3 Results
-----------

The drawn pair passes DRC with no error, matches its LVS reference, and the
planted layout fault (one unit of the array map typed as an I unit where a Q
unit belongs) is caught by LVS (``signoff run signoff/glemira_integrator.toml``
at commit d84ba8d, verdict SIGNOFF OPEN, the pair's margin row waiting for
its testbench). The LVS reference is the pair and its leaves with every ideal
wire-load capacitor removed (``build/lvs``). The extracted wiring totals
12.45 pF.

With the extracted pair in all four positions the filter gives the figures
below (``signoff sim signoff/glemira.toml ac --samples 0`` at commit e20363a).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - fc_a (MHz)
     - 1.929
     - 2.403
   * - bw_a (MHz)
     - 0.913
     - 0.519
   * - gain_a (dB)
     - 1.40
     - 3.54
   * - gain_b (dB)
     - 1.72
     - 4.91
   * - irr_a (dB), no mismatch
     - 71.7
     - 69.7
   * - fc_ratio
     - 2.014
     - 2.050

At ff_hot the gain rows of both ranges (at most 2 dB) are missed, and bw_a
falls to half its schematic value: see section 6.4.1. The ratios testbench
and the cmloop testbench probe devices and nets inside the pair, which the
flat extracted netlist does not hold, so neither runs on the extracted pair
as committed. On a copy of commit e20363a whose ratios deck reads a fixed
12.3 uA for the M5 current, ``signoff sim signoff/glemira.toml ratios --corner
tt`` gave node_ct 0.08% (A) and 0.21% (B), so pad1 and pad2 stay as they are,
and epsilon 0.084 (A and B) with phf 95.5 MHz at node 1 of section 1. On a
copy whose cmloop deck reads the extracted net xcmfb_i_vs, ``signoff sim
signoff/glemira.toml cmloop --corner tt`` gave 47.1 degrees (A) and 65.0
degrees (B) of common-mode margin and an I-to-Q coupling of 0.42 in range B.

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
commit f418972 with the 9.72 um unit, and at commit e20363a). The fix still open is either a summing-node floorplan that
keeps the four nets within one compact group of rows, or the series lead
resistor with the MIM that the architecture allows for the residual phase.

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
