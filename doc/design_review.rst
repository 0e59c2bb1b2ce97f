=====================
Glemira design review
=====================

1. Scope
========

The plan of the filter was reviewed before design work, and a second set of
cases was read against it later. Each finding was worked as a concrete case.
The table below gives the project's answer to each: the failing case in short,
its severity, what was done, and the testbench or run that now covers it.
Figures quoted here come from ``signoff run`` at 7b11d16, the whole run of the
schematic netlists described in the design notes (section 5), at the
typical corner unless a row says otherwise.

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
