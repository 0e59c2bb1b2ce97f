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

Each failure met on the way is listed with its cause and fix.

2.1 Range B common-mode latch
-----------------------------

Started from its operating point in range B at tt, the whole filter left it
within 0.5 us, and the node common modes swung between 0.15 V and 1.1 V, I
against Q. The cause is the Gc tail capacitance: a common-mode move at a Gc
input moves its tail node, and the charging current leaves through the pair
into the other path's summing node with the opposite sign. The two Gc of a
pair make a positive common-mode loop whose gain is about (C_tail / 2 C_node)
squared, above 1 with both slices on. Each integrator node now carries 0.5 pF
a side of grounded MIM (the floating MIM is reduced to keep C_T). The I-to-Q
coupling, which the cmloop bench now prints, fell from 2.0 to 0.20 in range B.

2.2 Common-mode loop read from the node
---------------------------------------

The first cmloop bench took the loop gain as H / (1 - H) with H the node
common mode over v(vcm). The sense network makes H tend to 1.0027 at low
frequency, so the derived loop gain changed sign and the margin read 426
degrees. The bench now reads the error amplifier's own inputs: H = v(vs) /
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

- Plain NMOS sinks gave noise factors of 5.3 (unit) and 8.9 (Gc), because the
  model's thermal noise is about twice 4 k T gm. The sinks are source
  degenerated.
- A pair at L = 0.35 um gave Gc 13.6 uS of output conductance; L = 1 um.
- A tail at L = 1 um drifted 3.5% per volt of V_SD against its replica;
  L = 4 um.
- Degeneration resistors 1.41 um wide set sigma(Gm)/Gm at 0.26% for Gc;
  2.85 um wide gives 0.13%.

2.5 Folded cascode
------------------

- A plain L = 1 um M4 gave 674 uS of noise conductance a side; a 4.9 kOhm
  source resistor cuts it about three times.
- An M5 of 20 x 0.5 um added 98 fF to the summing node; a small
  weak-inversion M5 (8 x 0.26 um) keeps phf over 200 MHz.
- Epsilon of range B over range A reached 1.11 at ss_cold because M5B and M4B
  load the summing node only when on; the MOS capacitor fixes it.
- A minimum-size M4B gate switch reached 0.9 MOhm at ss_cold; an lvt PMOS
  brings it to 20 to 35 kOhm.

2.6 Common-mode feedback
------------------------

- A plain diode-mirror CMFB settled 49 mV low, because the mirror ratio was
  15% off and range B leaves too little gain to correct it. An integral path
  (a slow second pair into a MIM) removes the static error.
- With every pair unit feeding vcmfb the net signal was zero; one unit on the
  sense side is returned to vss.
- The degenerated M4 needs a degenerated replica at vcmfb; a plain diode put
  the node on the rail.

2.7 IM3 and noise closure
-------------------------

- The first whole filter gave -29.8 dBc of IM3 at tt against -35 dBc, and
  307 uVrms of noise against 300 uVrms. Injecting a cubic current beside each
  position in turn showed that the transconductors reading full-swing nodes
  set IM3 (Gm1, Gm2 and Gc at node 2, each -39 to -44 dB, adding with
  different phases), and that Gc's own -57 dBc reaches the output about 21 dB
  higher. Raising every tail to 0.7 V x Gm only reached -30.5 dBc, because a
  degenerated pair's cubic term at a given tail ratio hardly depends on its
  sizing. Gc became a main transconductor of 4.945 Gu less an undegenerated
  one of 0.945 Gu with swapped outputs, whose cubic term cancels the main
  one's, and Gm1 and Gm2 run at 0.6 V x Gm. IM3 is now -40.5 dBc at tt.
- Noise was set by the Gc output sinks (38%), the cascode M4 (20%) and M7
  (12%). The sinks and M4 are now degenerated by 0.13 V instead of 0.07 V,
  with V_SUM raised from 0.27 V to 0.33 V and V_CM from 2/7 to 3/10 of vdd,
  and M7 is degenerated by 0.25 V from its own bias line (vbm_a, vbm_b).
- With a pfet_01v8 M6 and M7 under that degeneration, their gate lines had to
  sit at or below ground at ss_cold and M7 ran 20% low; M6, M7 and their
  replicas are pfet_01v8_lvt.
- Tails that differed by node position (Gc at 0.45 V at node 1 and 1.0 V at
  node 2) made the transconductances drift apart over corners (ss_cold bw_a
  0.43 MHz, ff_hot fc_ratio 2.18). Every Gc is one cell, and only Gm1 and Gm2
  differ, near the tail ratio at which Gm is flat over corners.
- The cancelling pair and the larger Gm1 and Gm2 add about 20 fF to the node 1
  summing node, so epsilon at ff_hot rose from 0.038 to 0.042 (open, see
  section 4).

2.8 Node capacitance
--------------------

- With one padding size for every node the output node, which carries the
  0.5 pF load, was 3.9% heavier than the others. The padding of each position
  is now set from the ratios bench, and the spread is under 0.1% at tt.

2.9 Testbenches
---------------

- An ``if $key eq b`` loop in a control block drew ngspice warnings under the
  project's start-up file, which voids a run; the decks are written out for
  each range instead.
