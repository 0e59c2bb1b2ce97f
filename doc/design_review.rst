=====================
Glemira design review
=====================

1. Scope
========

The plan of the filter was reviewed before design work, and a second set of
cases was read against it later. Each finding was worked as a concrete case.
The table below gives the project's answer to each: the failing case in short,
its severity, what was done, and the testbench or run that now covers it.
Figures of sections 2 and 3 come from ``signoff run`` at 7b11d16, the whole
run of the schematic netlists described in the design notes (section 5), at
the typical corner unless a row says otherwise. Sections 4 and 5 quote
``signoff run signoff/glemira.toml`` at 230b72f, which simulates the extracted
pair in all four positions, unless a row names another run.

2. Findings of the plan review
==============================

The twelve findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A 10 uA cascode branch lets M5 cut off at the two-tone level in range B,
       and M5 also carries the residual of every tail and sink.
     - serious
     - M7 is built in two range slices of 12 uA a side, M5 and M4 follow the
       range, and M4 alone takes the residual because the CMFB drives it.
       During the range A two-tone M5 keeps at least 3.4 uA (ss_cold).
     - ``benches/im3.sp`` (im3, ``m5_min_ua``)
   * - R2
     - The cascode input pole acts as a negative conductance near f_IF and
       raises Q, most in range B.
     - serious
     - The stage is sized to epsilon, equal in both ranges because the whole
       branch switches with the range; the summing node carries a MOS
       capacitor in range A only, so its capacitance does not change.
       Epsilon is 0.030 to 0.039 at tt and equal between ranges within
       4.2% at every corner; at ff_hot it reaches 0.042 (A) and 0.044 (B).
       Three attempts to close it are recorded in the design notes (section
       2.11); open and listed.
     - ``benches/ratios.sp`` (ratios, ``eps_max_a``, ``eps_match_pct``);
       ``benches/ac.sp`` (ac, ``fc_ratio``)
   * - R3
     - With every tail at 0.5 V x Gm the filter reaches only about -30 dBc.
     - serious
     - Tails at 0.80 and 0.45 V x Gm gave only -29.8 dBc on the whole filter
       (``signoff sim signoff/glemira.toml im3 --corner tt`` at 934fff7), because the transconductors reading
       full-swing nodes (Gm1, Gm2 and Gc at node 2) add their distortion
       with different phases. Gc is now a
       main transconductor less a small cancelling one, and Gm1 and Gm2 run
       at 0.6 V x Gm: -40.3 dBc at tt and -38.8 dBc at ff_hot within the
       1.0 mA budget.
     - ``benches/im3.sp`` (im3, ``im3_a_dbc``)
   * - R4
     - A degeneration factor of 2.5 at a 10 uA tail forces deep weak
       inversion, which loads the summing node and fills the headroom.
     - serious
     - The pairs run at a gm/ID of about 12 with L = 1 um (offset and output
       conductance set the choice) and the degeneration follows the tail
       ratio. The single-tail stack fits the 1.62 V supply at ss_cold, and
       the startup bench prints the tails' source-drain voltages.
     - ``benches/startup.sp`` (startup at ss_cold)
   * - R5
     - ``.noise`` drives one source, so an I-only gain reads 6 dB low and the
       input-referred noise 6 dB high.
     - serious
     - The noise deck measures the quadrature gain itself and prints it; the
       measurement divides the integrated output noise by it.
     - ``benches/noise.sp`` (noise, ``gain_q_db``);
       ``tests/test_benches.py`` (known spectrum, factor of 2, swapped Q phase)
   * - R6
     - A 3 mV offset sigma puts a 30-sample 3 sigma over 10 mV one time in
       three.
     - serious
     - The sinks are degenerated to cut their mismatch. The 30-sample 3 sigma
       is under 10 mV in every row: 9.74 and 9.41 mV for I and Q of range
       A, 8.38 and 6.51 mV in range B. Range A has little margin left since
       Gc carries the cancelling pair.
     - ``benches/offset.sp`` (offset, 30 samples)
   * - R7
     - The image-rejection table came from one draw and read 2 to 3 dB high.
     - minor
     - Judged by the 30-sample run itself, worst sample: 46.6 dB (A) and
       50.4 dB (B).
     - ``benches/ac.sp`` (ac, 30 samples)
   * - R8
     - The output load sits on the last node only, so node capacitances
       differ.
     - minor
     - Padding MIM in ``glemira_biquad`` evens the nodes out.
     - ``benches/ratios.sp`` (ratios, ``ct_spread_a_pct``)
   * - R9
     - At ss_cold the V_CM window is nearly empty.
     - minor
     - V_CM is 0.30 of vdd. At ss_cold the startup bench prints the
       tails' V_SD: 0.32 V for Gc, 0.34 V for the unit transconductors and
       0.42 V for the CMFB tail, and every node settles within 0.5 mV.
     - ``benches/startup.sp`` (startup at ss_cold)
   * - R10
     - ready stays high up to three cycles after range_req changes.
     - minor
     - The control logic is not built yet; listed in ``signoff/pending``.
     - none yet
   * - R11
     - 1 MOhm sense resistors leave alpha under 45.
     - minor
     - The sense resistors are 4.0 MOhm a side, bypassed by 256 fF. The
       least alpha is 62.5 (A) at tt and 48.6 (A) at ff_hot. The longer
       resistors first broke start-up at ss_cold with the old bypass; the
       design notes (section 2.12) give the cause and the fix.
     - ``benches/ratios.sp`` (ratios, ``alpha_min_a``, ``alpha_min_b``)
   * - R12
     - The cold corner with low passives lands above 2.6 MHz for a typical
       centre near 2.0 MHz.
     - minor
     - The typical centre is placed at 1.930 MHz by the integrator MIM;
       over the corners range A spans 1.727 MHz (ss_cold) to 2.193 MHz
       (ff_hot).
     - ``benches/ac.sp`` (ac, ``fc_a_mhz``)

3. Cases of the second review
=============================

The four cases read later against the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A common-mode margin shown on one node hides the other, differently
       loaded nodes.
     - serious
     - The cmloop bench takes the loop gain of every node position of the I
       path inside the whole filter and prints the least margin of each
       range. Doing so exposed a further fault: the I and Q common modes of
       one pair couple through the Gc tail capacitance and latched in range
       B. Each node now carries 0.5 pF a side to ground, and a project row
       bounds the coupling.
     - ``benches/cmloop.sp`` (cmloop, ``pm_a_deg``, ``pm_b_deg``,
       ``cm_cross_a``, ``cm_cross_b``)
   * - S2
     - A Gc with one tail per side makes its tail noise differential and
       eats the noise margin.
     - serious
     - Gc has one tail a slice, which fits the 1.62 V stack at ss_cold, so its
       tail noise stays common mode. The noise row is measured on the whole
       filter, tails included: 260.7 uVrms at tt and 276.7 uVrms at
       ff_hot.
     - ``benches/noise.sp`` (noise)
   * - S3
     - A settle time taken from the faster range change lets ready rise
       early.
     - minor
     - The range_step bench switches both ways with an in-band tone, judges
       the output envelope and both output common modes, and prints the
       longer time. A project row holds it to 5 us at every corner: 4.47 us
       at tt, 4.94 us at ff_hot, the B-to-A change being the longer. The
       first cut read 10.0 us (``signoff sim signoff/glemira.toml range_step --corner tt`` at 514c35b); the slice B bias lines now have their own
       references (design notes, section 2.10). The settle count of the
       control logic will be derived from this figure.
     - ``benches/range_step.sp`` (range_step, ``settle_us``)
   * - S4
     - A range request withdrawn within the synchroniser lets the baseband
       trust a filter that is about to switch.
     - minor
     - The control logic is not built yet. Its port rule is written down: the
       baseband holds each new range_req until range_b equals it and ready
       is high. Listed in ``signoff/pending``.
     - none yet

4. Repairs from the review of the first filter
==============================================

The review of 068f1a4 read the netlists and benches, ran the filter at four
crossings and in six cases outside the project's benches, and asked for the
eleven repairs below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13
     - A 100 us supply ramp at ss_cold leaves every pair in a rail-to-rail
       common-mode oscillation (2.46 us period); ramps of 70 us and slower
       oscillate.
     - serious
     - The CMFB is redesigned (design notes, section 2.13): the error pair's
       drains sit at diode voltages, the proportional path alone sets the
       crossover, and a bounded integrating trim removes the static error
       without winding the loop past it. The startup rows take the worst of
       a 10 us and a 200 us ramp and a common-mode kick in both ranges at
       every corner: largest settled error 0.09 to 0.55 mV against 50 mV, recovery from the kick 10.1 to 13.6 us. The CMFB design review (section 5)
       found no latch or oscillation with 200 us and 1 ms ramps at ss, tt
       and ff, and a slower kick recovery than the notes gave (C1).
     - ``benches/startup.sp`` (startup, ``cm_err_a_mv``, ``cm_err_b_mv``);
       ``records/startup_long.sp`` (1 us and 1 ms ramps)
   * - R14
     - At ff, 1.62 V, 85 C the CMFB error pair is in triode and the CM loop's
       DC gain falls to 10 to 17; XMPNC and XMPP of the bias cell are in
       triode there.
     - serious
     - The error pair's drains moved to diode voltages (2.13.2) and the bias
       lines were re-derived (2.14). The headroom bench judges every leaf
       transistor meant to be saturated at every corner, a series stack by
       its upper device, with a 50 mV row per leaf: least margins over tt, ss_cold and ff_hot of 76 mV (bias), 56 mV (cascode), 212 mV (cmfb), 71 mV (ota).
     - ``benches/headroom.sp`` (headroom, ``hr_*_mv``)
   * - R15
     - The cmloop bench derives T = H/(1 - H) from an injection at vcm, which
       reaches vs by other paths, so T turns negative at low frequency and a
       phase wrapped to 449 degrees.
     - serious
     - Each CMFB output is cut in turn, with the other loops closed, and
       measured by Middlebrook's double injection at every node position in
       both ranges; the bench prints the DC loop gain, the unity-gain
       frequency and the margin, and rows cm_gain_a and cm_gain_b hold the
       DC gain to 60 dB: DC gain at least 106.0 dB, margin at least 81.1 (A) and 63.2 degrees (B). ``glemira/loop.py`` has tests of
       a known two-pole loop, a wrapped phase and a loop that never
       crosses 1.
     - ``benches/cmloop.sp`` (cmloop); ``tests/test_loop.py``
   * - R16
     - The ac deck's operating point converged only through ngspice's
       transient fallback in 29 of 30 samples, the offset deck's in 26.
     - serious
     - Nodesets hold the integrator ports and the CMFB trim nodes
       (``benches/trim_nodesets.spice``), and a fallback, where one still
       happens, runs 1 ms so that the trim settles. Every deck that starts
       from an operating point prints the supply current, the largest node
       common-mode error and its fallback count, each held by a row. In the
       run at 230b72f none of the 30 ac and 30 offset samples fell back (against 29 and 26 at 068f1a4), and of the nominal decks only im3 at ss_cold did, in the operating point of its transient after the explicit one had converged; listed open. The default 10 us fallback had
       left the trim unsettled, and the run at 5e9e884 read 25 to 107 mV of
       common-mode error that the settled point does not have (design notes,
       section 2.15). The settled error of a mismatch sample is
       8.9 to 24.4 mV against the project's 10 mV row, from the trim
       integrator's input offset; listed open.
     - every bench (``op_fallbacks_*``, ``op_cm_*``, ``op_idd_*``)
   * - R17
     - range_b left floating lands in range B with 27 uA of crowbar at tt,
       and at ff_hot the filter is unbiased or latched.
     - serious
     - A 500 kOhm pull-down reads an open pin as range A, and the range input
       is a starved inverter chain whose current no input level can exceed
       (2.14). With range_b open the filter gives range A's centre frequency
       and supply current at every corner (the centre frequency and supply current of the open pin equal the driven pin's within the printed digits at tt, ss_cold and ff_hot), and the crowbar
       over a sweep of range_b is at most 0.57 uA (ff_hot).
     - ``benches/rangepin.sp`` (rangepin); ``benches/headroom.sp``
       (``crowbar_ua``)
   * - R18
     - After a change to range A the envelope settles to 1% only after 9 to
       40 us, following vnc_b; range_settle meets 5 us only with a 0.5 mV
       absolute tolerance.
     - moderate
     - Every switched bias line is driven to a rail in the state where it is
       unused (MDNC, MDNX, MUPB, MUMB), and range_step prints the time to 1%
       of the final envelope beside the absolute figure: 4.1 to 6.1 us.
       The absolute figure, range_settle, meets 5 us on the schematic pair
       (3.84 to 4.82 us) and reads 9.7 to 12.4 us with the drawn pair, whose
       higher node Q rings longer (design notes, section 2.16); listed
       open.
     - ``benches/range_step.sp`` (range_step, ``settle_us``,
       ``settle_1pct_us``)
   * - R19
     - M5 leaves saturation for 18% of the range A two-tone at ff, 1.62 V,
       85 C with high passives.
     - moderate
     - V_SUM comes from a thin- and a thick-oxide diode pair whose
       temperature and process drifts cancel (2.14), and the im3 bench
       prints M5's least drain-source voltage over the window:
       111 mV at that crossing.
     - ``benches/im3.sp`` (im3, ``m5_vds_min_mv``); crossing runs
       (design notes, section 7)
   * - R20
     - Thin margins at the crossings and at tt: fc_a 2.538 and 1.493 MHz, IM3
       -35.6 dBc, noise 286 uVrms, offset_i_a 9.74 mV.
     - moderate
     - Recorded with the reason where 10% (1 dB for IM3) is not reached:
       fc_a reads 2.531 MHz at x_ss_lowrc (limit 2.6) and 1.485 MHz at x_ff_highrc (limit 1.4), under 10% from the limits, because the untuned spread of Gm over C across the crossings is about 1.7 to 1 and the centre is held at 1.92 MHz at tt by fc_a_typ; IM3 misses -35 dBc at x_ff_lowv (-29.8 dBc) and x_ss_lowrc (-34.2 dBc), listed open; noise reaches 275 uVrms at the crossings; offset_i_a and offset_q_a miss 10 mV at tt with the trimmed CMFB (10.5 and 11.3 mV, 3 sigma of 30) and are listed open.
     - crossing runs (design notes, section 7); ``benches/offset.sp``
   * - R21
     - epsilon and gamma stay open with no figure of their effect.
     - minor
     - The ac bench prints the passband ripple of each range (largest less
       smallest gain over 80% of the passband, centred on the measured
       centre) at every corner: tt 1.77 (A) and 2.03 dB (B); ss_cold 1.74 (A) and 1.79 dB (B); ff_hot 2.40 (A) and 2.99 dB (B). No further attempt at epsilon
       or gamma was made with this repair.
     - ``benches/ac.sp`` (ac, ``ripple_a_db``, ``ripple_b_db``)
   * - R22
     - The notes and review named runs by who made them.
     - minor
     - Every run is named by its command and commit.
     - these documents
   * - R23
     - ``make sim CORNER=ff_hot RANGE=B`` stops with an error and no plot
       because a row held at tt alone is judged at ff_hot.
     - minor
     - ``make sim`` and ``make mc`` print and plot whatever the rows say and
       fail only when the run gave no figures. ``make sim CORNER=ff_hot
       RANGE=B`` at 230b72f printed the figures (fc_b 4.448 MHz, ripple_b
       2.99 dB) and wrote its plot, exit status 0.
     - ``Makefile`` (sim, mc)

5. Review of the second CMFB
============================

A reviewer who had no part in the redesign was given the specification and
the CMFB's plan (design notes, section 2.13, with the netlists it describes)
and worked start-up, headroom and loop gain on its own benches, built from
the plan's leaf netlists. It ran ramps of 200 us and 1 ms in both ranges at
ss (1.62 V, -40 C), tt (1.8 V, 27 C) and ff (1.98 V, 85 C), the
operating points at the three corners and the three crossings, and a
double-injection loop cut at each of the eight CMFB outputs at all six.

It found no latch and no oscillation: every pair settles within 0.3 us of
the end of the ramp, with at most 0.021 mV of error, and the 1 ms ramp
gives the state of the 200 us one. The least saturation margin of a CMFB
device is 0.107 V (MB at ff, 1.62 V, 85 C). Every loop crosses once, with a
DC gain of 96 to 119 dB, at least 85.9 degrees of margin and at least 42 dB
of gain margin. It did not run the 10 us ramp, mismatch or the extracted
pair. Its two faults are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - After the kick (20 uA into node 1 I for 2 us) the Q node of the kicked
       pair overshoots vcm by 0.33 to 0.38 V in range A, which starves the Gc
       tail that reads it (V_SD from 0.325 to 0.060 V at ss). The undershoot
       that follows winds the trim, and the node sits 26 mV (ss) to 39 mV
       (tt) low for about 12 us while it unwinds. Recovery to 5 mV takes
       14.7 to 16.4 us in range A, where the notes gave 7.2 to 11.0 us and
       an overshoot of at most 0.14 V.
     - moderate
     - Not fixed yet. The argument of design notes 2.13.7 held for
       the proportional loop alone and is marked there as not holding with
       the trim. The startup bench now prints the overshoot and the Gc
       tail's least V_SD: 246 to 344 mV and 0.10 V at ss_cold, with
       recovery in 11.8 to 18.0 us (``signoff run`` at 9ac5ba2), figures
       that differ from the review's own runs above. Three attempts at a gated trim first stage are
       recorded in design notes 2.13.10, none kept. Listed in
       ``signoff/pending`` (cmfb_kick_overshoot).
     - reviewer's runs; ``benches/startup.sp`` (recovery figure)
   * - C2
     - At ss, 1.62 V, -40 C in range A the DC operating point falls back to
       ngspice's 10 us transient, which leaves the trim railed, and the loop
       gain then reads 37 to 47 dB where the settled point gives 110 to
       119 dB.
     - minor
     - The same hazard was found in the mismatch runs. Every deck now runs a
       1 ms fallback and holds the trim nodes by nodesets, and the cmloop
       bench's fallback count is held to zero by op_fallbacks_cmloop
       (0 at tt, ss_cold and ff_hot).
     - ``benches/cmloop.sp`` (``op_fallbacks``)

6. Review of the range-change plan
==================================

The causes of the slow range change (design notes, section 2.16) led to a
plan: an nfet in every glemira_ota that clamps the idle slice B tail to vss
in range A, a break-before-make switch for the gate of M4B (MSD in series
with a device gated by rs, the first range inverter's output), CI at
12 x 12 um, and the third range inverter four times stronger. The plan was
reviewed before anything was drawn, with only the specification, the plan
and the four leaf netlists. The review rebuilt the range change from the
leaf netlists, reproduced the plan's own figures (idle tail 0.377 V at the
operating point, vcmfb pulled to 0.013 V at the change to range B), and
worked the cases below with decks of its own. None of the plan is drawn,
and the floating tail stays listed in ``signoff/pending``
(floating_tail_b), with range_settle.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - With the tail at vss the idle pair is only weakly accumulated, and its
       input capacitance per pin of a units=1 transconductor reads 58.2 fF in
       range A against 49.2 fF in range B at ss, -40 C, 1.62 V and 54.1
       against 59.1 fF at ff, 85 C, 1.62 V. The range A less range B
       capacitance spans 19.6 fF over the corners against 5.4 fF with
       today's floating tail, which by the review's estimate spreads the
       range ratio by 6.5 to 10.4%, wider than its 1.94 to 2.06 window.
     - serious
     - The clamp is not drawn. A revised plan holds the tail at a defined
       level near 0.45 to 0.55 V from a source of its own (the vcm divider,
       about 134 kOhm, cannot take the idle pairs' leakage), re-centres the
       ratio with slice B's size, and runs fc_ratio at every corner before
       it is drawn.
     - review decks; fc_ratio once built
   * - D2
     - The outputs sit at the summing node (0.32 to 0.40 V), so a tail at
       vss forward-biases every idle pair's drain junction. The clamp
       carries 120 nA per units=1 transconductor at fs, 85 C, 1.62 V, and
       one integrator's differential output resistance falls by 20%.
     - moderate
     - As D1: a clamp level at or above the summing node.
     - review decks
   * - D3
     - The break-before-make order at the change to range B rests on a
       threshold race: rb moves when rs crosses the second inverter's trip
       point while the series device still conducts. With 200 fF on rs the
       stack carries 0.84 uA for 85 ns, vcmfb dips by 21 mV and the
       common-mode kick grows from 0.65 to 0.79 V (ff, 85 C, 1.98 V).
     - moderate
     - A structural order: a lower trip point for the second inverter, or
       MSN gated by a NOR of rs and a delayed copy, and rs buffered in each
       pair.
     - review decks; range_step once built
   * - D4
     - rs loads the first inverter, which is starved to 0.5 uA, and each
       change starts 0.16 to 0.6 us later.
     - minor
     - As D3.
     - review decks
   * - D5
     - CI at 12 x 12 um slows the common mode once the overlap is gone: 2.07
       to 3.15 us (change to range B) and 1.96 to 2.98 us (change to range
       A) at tt with 1.4 pF per node. The halving of the plan was measured
       with the kick still present.
     - moderate
     - CI stays at 8.5 um, to be tuned with the new switch in place.
     - review decks
   * - D6
     - The change to range B still kicks the common mode, because M7B is
       enabled about 0.25 us before M5B (vbm_b at 1.02 V while vnc_b is
       still at 0 V, 0.30 us after the edge at tt). The kick is +0.18 V with
       1.4 pF loads even with no switch overlap.
     - moderate
     - M7B enabled after M5B, from a late signal derived from rbn or vnc_b.
       Needed because the plan's own range_settle figures (9.4 to 11.4 us)
       still miss the row.
     - review decks; range_step once built

The review found sound: the clamp's off-state leakage in range B (4.8 pA,
range B Gm unchanged), its charge injection (about 5 fC), the voltage on
every device at 1.98 V, the short float of g4b at both edges, the change to
range A, rbn's load with the third inverter four times stronger, and the
supply start-up with range_b at either level. It did not check the whole
filter, the Gm-ratio spread over corners, the wire loads of the range lines,
the sf and fs transients, or noise, IM3 and image rejection under the clamp.

7. Later findings
=================

The finding below came from a run outside the reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - tt, 85 C, 1.62 V: the upper band edge peaks on the IM3 tones,
       -31.4 dBc against -35.
     - serious
     - Section 2's Gq raised against the summing-node lag, Gm2 and Gm4 at
       1.12 units, Gm1 at 1.07.
     - im3_a_tt_hot
