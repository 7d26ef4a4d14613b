..  ------------------------------------------------------------------
..  design_review.rst  findings of the design reviews and their handling
..  ------------------------------------------------------------------

========================
gmc_filter design review
========================

1. Scope
========

This table holds every finding of the reviews of the filter: the review of the plan (R1 to
R12), the second review of the plan (S1 to S3), the review of the first cut (F1 to F8), the
review after three landings (G1 to G9, L1 to L5, D1 to D5), the review of the change to the
master's decision (H1 to H4) and the findings on commit 95cffa7 (V1, V2).
Each row gives the failing case, its severity, the fix and the run or test that shows it handled,
or the row of ``signoff/pending`` that keeps it open. Severity is *high* where a binding row of
the specification fails, *medium* where a budget or a bench's truth is at stake, and *low*
otherwise.

A figure names the run that made it. ``sim BENCH C`` stands for
``signoff sim signoff/gmc_filter.toml BENCH --corner C --samples 0`` on the tree of the commit
named, ``sim BENCH tt x30`` for the same with ``--samples 30``, and "the CI rehearsal" or "the
CI" for ``bash .ci/run`` on a clean clone of the commit named. "Four corners" means tt, ss_cold,
ss_hot and ff_cold.

2. Review of the plan
=====================

The findings below were made on the plan before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R1 Excess phase is never calibrated: f3db at every corner
     - high
     - A phase lead at the ladder, res_high_po in series with each floating integrating cap,
       tau = 6.06 ns against the cell's 2.18 degrees at tt.
     - vi_loop prints phase_1m_deg 2.18 (tt), 2.07 (ss_cold), 2.60 (ss_hot), 1.78 (ff_cold)
       (sim vi_loop at the four corners, commit cddea4e; 2.09 to 3.10 with the drawn wiring, commit
       30b7b45); f3db 0.989 to 1.021 MHz at the four corners after calibration (CI rehearsal,
       commit ae56bce).
     - f3db met; the 0.4 degree budget is not (design notes, "Budgets of the plan")
   * - R2 The master measured a G with the replica's offset in it: spread, f3db at tt
     - high
     - v_cal = 50 mV, correlated double sampling over +-v_cal for every decision.
     - chord_err_pct 0.008 (tt), 0.002 (ss_cold), 0.004 (ss_hot), 0.012 (ff_cold) % against 0.3
       (sim gm_dc at the four corners, commit cddea4e); row spread.
     - met for the chord; spread as in the README's results
   * - R3 The SC node's value and settling were undefined: calibration at tt
     - high
     - v_out sampled at the fall of phi1 on the capacitor side; C_h about C_sc. The SC node is
       preset at the start of each half by shorting its sides, so a half settles as
       v_out*(1 - a^n) with a scale common to both halves: HALF = 5, a decision cycle, done at 74
       cycles (140 before, with HALF = 9 and no preset).
     - master bench: +-0.5% of G read within 3% of its expected input and decided right at the
       four corners (see G1); done_cycles 74 at the four corners; at tt the frozen code is 28,
       the exhaustive sweep's best (CI of commit 369ef69; code_sweep tt, commit ae56bce).
     - met at tt; at the other corners the frozen code is off the sweep's best:
       ``frozen_code_vs_sweep`` in signoff/pending
   * - R4 Cell B's CMFB ran open: the operating point at tt
     - medium
     - Common mode by node; cell B's CMFB amplifier is now powered down (pin cmen low).
     - cm_n1_mv to cm_n3_mv -3.0 (tt), 2.8 (ss_cold), -1.2 (ss_hot), -4.3 (ff_cold) mV
       (CI rehearsal, commit ae56bce); node CM within 16.3 mV of vref over 30
       samples (sim gm_dc tt x30, commit dc43514).
     - met
   * - R5 Transmission gates barely conduct at ss_cold: the SC resistor at ss_cold
     - high
     - Replica R1 four times larger, C_sc about 1.26 pF, native-n transmission gates.
     - row sc_switch_err: 0.075 (tt), 0.005 (ss_cold), 0.002 (ss_hot), 0.153 (ff_cold) % against
       +-0.2 (sim sc_res at the four corners, commit 896fea0).
     - met
   * - R6 .ac and .noise would run at code 0: the filter bench at every corner
     - high
     - Transistor-level override mux; the bench reloads with ovr_en high at the frozen code.
     - code_op equals code at the four corners (29, 45, 52, 9; CI rehearsal, commit ae56bce).
     - met
   * - R7 The integrators were lossier than budgeted: node n1 at tt
     - medium
     - 2 Mohm sense resistors, cascoded folded outputs; only the SC resistors load the replica's
       out1.
     - gain_db -0.086 (tt) to -0.105 (ff_cold) dB (CI rehearsal, commit ae56bce); gr_node4 130.5 (tt), 113.6 (ss_cold), 86.1 (ss_hot), 155.3 (ff_cold) (sim gm_dc,
       commit cddea4e).
     - G*R_node under 100 at ss_hot (design notes, "Budgets of the plan"); the f3db rows carry it
   * - R8 M1's gate cannot rise high enough at ss_cold
     - high
     - M1 is the native nfet_03v3_nvt; the gain cell is folded.
     - vgate_max 1.211 V at ss_cold against vdd - 0.2 V = 1.42 V (sim vi_loop ss_cold, commit
       cddea4e).
     - met
   * - R9 The replica ran outside its cell's budgets
     - medium
     - v_cal = 50 mV; vi_loop checks both loops at the replica's point.
     - pm_deg 62.2 to 79.4 degrees over the four corners (sim vi_loop, commit 30b7b45); frozen
       codes 9 to 52 (CI rehearsal, commit ae56bce).
     - met
   * - R10 Stretch noise did not close: noise at tt
     - low
     - I1 sinks 512 um^2, gain-cell devices 80 um^2.
     - vn_nv 217 to 239 nV/rtHz over the four corners (CI rehearsal, commit ae56bce):
       noise_stretch met.
     - met
   * - R11 The noise bench could read 2x off
     - medium
     - One differential source vd split +-1/2.
     - pytest tests/test_measure.py::test_noise_differential_referral.
     - met
   * - R12 The power row left the logic out
     - medium
     - The SAR's gate-level netlist at transistor level in the filter bench, once the flow
       exists.
     - power_mw 3.76 at tt with the SAR in d_cosim, which draws nothing (CI rehearsal, commit
       ae56bce); the routed SAR in kit cells draws 9.03 uW over a calibration in its own bench
       (``signoff sim`` of ``sar_power``, commit 4284de7), which the datasheet adds.
     - in part: the SAR's netlist is not in the filter bench: ``sar_netlist_in_filter`` in
       signoff/pending

3. Second review of the plan
============================

Each case was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Case
     - Severity
     - Fix
     - Shown by
     - Status
   * - S1 The SAR cannot round to the nearest code
     - high
     - The replica's DAC output is half an I_lsb below the filter outputs at every code.
     - rows rounding_c0, rounding_c28, rounding_c63: 0.4995 to 0.5007 LSB at the four corners and
       at the four crossings (sim itune_dac, commit c8142f3 and later).
     - met
   * - S2 The switch resistance gives a 3% calibration error
     - high
     - v_out sampled on the capacitor side of the phi1 switch.
     - row sc_switch_err (as R5).
     - met
   * - S3 The double sampling does not cancel the StrongARM's offset
     - high
     - A two-stage preamplifier with output offset storage in front of the latch, auto-zeroed
       while cds holds its islands at vref.
     - row cmp_offset: 0.062 mV sigma against 0.144 (sim strongarm tt x30, commit 896fea0).
     - met

4. Review of the first cut
==========================

The first cut was reviewed on its landed netlists with short benches.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - F1 The bench's integrator flipped the comparator: ss_cold froze on code 1
     - high
     - The preamplifier gives the latch 51 to 109 times its input, and the filter bench counts
       every decision that disagrees with the sign of the comparator's input (cmp_wrong).
     - row cmp_wrong 0 at the four corners, trapezoidal steps (CI rehearsal, commit ae56bce);
       ss_cold froze on code 45, 0.989 MHz. Mismatch sample 12 at tt decided one trial wrong
       (-1.93 mV), which gear integration decides right. In the CI of commit 4ada175 all 30
       samples decided every trial right.
     - met: row cmp_wrong_samples now judges all 30 samples at the 0.2 mV margin, 0 in the CI of
       commit 369ef69
   * - F2 Cell-to-cell G mismatch alone breaks the spread row
     - high
     - Degenerated pfet_01v8 fold reference and sources, 512 um^2 I1 sinks, no PMOS output
       mirrors (fixed degenerated sources and cascodes in their place).
     - row gm_sigma: 0.62% against 0.8% (sim gm_dc tt x30, commit dc43514); row spread.
     - met for the cell; spread as in the README's results
   * - F3 The offset came from the lvt PMOS output mirrors
     - high
     - The mirrors are gone; op-amp loads 16 um^2 and input pair 40 um^2.
     - row gm_offset: 5.82 mV against 8 mV (sim gm_dc tt x30, commit dc43514); row offset.
     - met for the cell; offset as in the README's results
   * - F4 Tails lacked headroom at ss_hot
     - medium
     - vi_opamp and cmfb_amp tails resized; the mirror cascode XMPC3 is gone.
     - vi_opamp tail 96 mV and cmfb_amp tail 70 mV above VDSsat at ss_hot, codes 0 and 63,
       +-50 mV a side (operating-point decks of the transconductor's design runs, commit
       d9d0196); block benches at the crossings (design notes, "Crossings").
     - met
   * - F5 The bias started too slowly for the SAR
     - high
     - A faster reference op-amp with a tail part that exists before the loop does, a second
       sense on the NMOS bias node, and a kick lifted by the vdd ramp.
     - row startup: 2.21 to 3.63 us at the four corners, measured to the +-1% band; row bias_pm:
       51.9 to 64.2 degrees (sim bias at the four corners, commit c8142f3).
     - met
   * - F6 A spurious strobe before phi1
     - medium
     - The strobe window is plain logic with no stored state: phi2 AND dec AND NOT(dec's
       delayed complement), in the decision cycle.
     - row decisions: 6 strobes for 6 bits at the four corners (CI of commit 369ef69).
     - met
   * - F7 The filter bench cost too much
     - medium
     - Clocked nfets out of the failing -40 C bin (L = 0.18 um or W = 0.65 um), tmax 10 ns, the
       sine right after the offset window, one settling and one FFT period; 74 clocks to done
       with the SC node preset; no clock edges through most of the reset hold.
       A smooth clock and a digital clock through a dac_bridge were tried and kept out: the
       first stepped over the clock edges, the second saved 5% (design notes, "Benches and
       logic").
     - 7 min 37 s to 11 min 31 s a run with eight in parallel, 11,860 time points at tt (CI of
       commit 369ef69), against 15 to 17 minutes before; on the extraction, with couplings under
       1 fF grounded, KLU and tmax 50 ns through the reset hold, 3 min 16 s to 4 min 56 s a run
       with eight in parallel (CI of commit 8115b5c), within the architecture's 5 minutes.
     - met
   * - F8 Schematics and benches were idealised
     - medium
     - Junction areas on every device, estimated wire loads on every block but sc_res
       (gm_cell's taken from its own extraction, cells/gm_wires.sp), vref through 1 kohm with
       10 pF decoupling in the core, clk through 500 ohm with 2 ns edges, rst_n through 1 kohm.
     - the filter rows with those sources (CI rehearsal, commit ae56bce).
     - met; sc_res's wire loads came later, with G5 of the review after three landings

5. Review after three landings
==============================

Four reviewers read commit cfa1c44 (circuits, layout, documents and tests, and the planned
change to the master) and measured its clean-clone CI and waveforms. Each finding's status is in
the table; those not met are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - G1 Decisions against the input's sign, unseen: 20 of 204 decisions in the 34 filter runs,
       up to +0.786 mV decided low, with cmp_wrong's 1 mV margin counting none
     - high
     - Decisions on still nodes: the cap nodes hold each sample (sc_res's reset skipped in the
       smp and decision cycles), sample A is stored at pol's fall about 50 ns after they stop,
       and the comparator is strobed in a decision cycle over 100 ns after sample B. The margin
       is 0.2 mV and the filter bench prints every decision's input.
     - master bench: +-0.21 to +-0.22 mV (0.5% of G) decided right in 6 of 6 trials at the four
       corners; row cmp_settle 0.018 to 0.060 uV at the strobe; rows cmp_wrong and
       cmp_wrong_samples 0 at the 0.2 mV margin at the four corners and in all 30 samples, where
       199 of the 204 decisions agree with the sign of their input and the other five lie
       within 0.08 mV of zero (CI of commit 369ef69)
     - met
   * - G2 A mismatch part outside +-4%: tt sample 19 at 1.0471 MHz
     - high
     - G1; row f3db_every_sample judges each of the 30 samples.
     - row f3db_every_sample: 0.9787 to 1.0278 MHz over the 30 samples, sample 19 at 1.0147 MHz
       (CI of commit 369ef69)
     - met
   * - G3 The master's and the filter's systematic errors: ss_hot balanced 2 codes high with
       every decision right, an ideal master puts the model filter at 0.978 MHz at ss_cold
     - medium
     - The filter bench prints code_miss_lsb from .ac at the frozen code and its neighbour
       towards 1.00 MHz; row f3db_close holds f3db within 1%. The filter-side error that moved
       with temperature was the poly lead resistors against the cell's excess phase: they are
       n+ diffusion now (design notes, section 4). The replica's out1 loss is found and sized,
       not reduced.
     - code_miss_lsb -0.24 (tt), +0.28 (ss_cold), +1.68 (ss_hot), -0.21 (ff_cold) against
       +0.24, about -1.1, +2.2 and -0.6 before; out1_loss_pct 0.25 to 0.83% (``sim filter`` and
       ``sim master`` at the four corners on the tree of this change, before its commit); on
       the matched drawing -0.17, +0.53, +2.00 and -0.30 (CI of commit 582447b)
     - partly met: ``gmc_filter:spec:f3db_close`` (ss_hot) and ``replica_out1_resistance`` in
       signoff/pending
   * - G4 The double sampling keeps 9.5% of the replica's offset: C1 switched fully in the +
       half and about half in the - half
     - medium
     - A 0.241 pF C_x joins each cap node while the islands float, so both halves switch
       Cg + C1; Cg is trimmed to keep R_sc.
     - row replica_offset: a 10 mV replica offset moves the balance by -0.756 LSB before the fix
       and by -0.006 to +0.003 LSB after it at the four corners (``sim master_offset`` on the
       cells of commit cfa1c44 before, the CI of commit 369ef69 after); the halves' switched capacitance 10.17% apart
       before, within 0.06% after.
     - met
   * - G5 The capacitor ratio from four unit sizes, cap nodes without wire loads
     - medium
     - Cg, cds's C1 and C2, the hold caps and the ladder's C1 to C3 are counts of one 5.3 um
       MIM unit; each ladder node's own capacitance (node_cap bench on the extraction) comes off
       its count; sc_res and cds carry estimated wire loads on the cap, out1, v_cal and C_x
       nodes. C_x stays a plate of its own, since it follows the island's C_in.
     - ``sim node_cap tt``: 0.796 pF on n1, 0.757 pF on n2 and n3; ``sim sc_res`` at the four
       corners: sc_switch_err -0.19 to +0.06%, the halves 0.06 to 0.40% apart (halves_pct)
     - met
   * - G6 Loop benches at typical currents, vi_loop exciting one half only
     - medium
     - vi_loop takes ib and Itune from bias and itune_dac at codes 0 and 63 and drives each
       loop differentially and in common mode; pm_deg is the lesser. gm_dc takes the same
       currents into its K instances in two operating-point steps. On those currents the
       four-pair common-mode loop had 49.29 degrees at ff_cold, so cmfb_amp's load mirror is
       now 2/1 and its Rz 40 kohm.
     - old against new method on the schematic: 62.2 to 79.4 and 60.9 to 78.1 degrees; on the
       extraction the common-mode loop is the lesser, 55.9 to 72.1 degrees (design notes,
       section 4). cmfb_pm on the corner's own currents, new drawing: 54.88 to 61.26 degrees at
       the four corners and 54.21 to 62.36 at the crossings (design notes, section 4)
     - met
   * - G7 The filter bench starts settled: vdd DC, bias and replica at their operating point
     - high
     - vdd and vref ramp from 0 V over 1 us, each source keeping its dc value for .op, .ac and
       .noise; the code is read against the final supply. The ramp showed that the DAC and the
       common-mode loops need up to 18 us to start, so rst_n must stay low for 24 us from
       the ramp's start (datasheet, section 3.1), clkgen is stopped with out1 tied to vref
       while rst_n is low, and the bench releases rst_n at exactly 24 us.
     - the filter bench prints bias_start_us, cm_start_us and start_margin_us: the output common
       mode settles 12.2 (tt), 17.7 (ss_cold), 14.8 (ss_hot) and 10.1 us (ff_cold) after the
       ramp's start, 7.0 to 14.6 us before the first trial, and 11.7 to 12.8 us in the 30
       samples (CI of commit 369ef69)
     - met
   * - G8 The DAC has no junction capacitance
     - medium
     - tools/itune_dac_netlist.py writes ad, as, pd and ps on every transistor from its w and nf.
     - ``sim itune_dac`` at the four corners: rows rounding_* unchanged, settling 0.4 to 0.7 ns
       slower (commit b1614db)
     - met
   * - G9 CI at 78 to 92 minutes, and the extraction not in it
     - medium
     - 74 clocks from reset to done instead of 140 (N_START 8, HALF 5, a decision cycle). gm_cell's
       extraction is now in every instance by default, with couplings under 1 fF grounded, KLU
       and tmax 50 ns in the filter deck, and gm_cell's sign-off runs beside the filter's.
     - done_cycles 74 at the four corners (row done_fast); CI 61 min 44 s on the schematic
       (commit 369ef69), 70 min 39 s with the extraction in every instance (CI of commit
       74f7423), then 33 min 10 s (CI of commit 8115b5c) and 28 min 53 s (CI of commit
       582447b), against 90 min 49 s for cfa1c44; signoff's notes no longer list gm_cell among
       the blocks simulated without a layout
     - met, within the specification's aim of 30 minutes
   * - L1 to L5 Layout matching: pairs that set G and offset drawn apart, the top resistor row
       not mirrored, the sense string split without dummies, differential wiring unequal, no
       taps under the resistor and MIM block
     - medium
     - Pairs in common centroid in their rows (MFP/MFN with MB2, MP1/MP2 around MPR, MTA/MTB
       around MT0, MS1P/MS1N around MB0 and MB1, the op-amps' input pairs, the CM sinks at the
       axis), the top resistor row mirrored, R1 on the axis, the sense string interleaved
       between dummies, mirrored stubs and tracks for every differential net, ptap strips under
       the resistor and MIM block, ptap rings round the op-amps' input pairs and the cell.
     - gradient bench (make gradient): offset shifts 0.354 and 0.433 mV (out1, out2) and G
       -0.001% for the x gradient, 0.000 mV and -0.030% for y, against 0.5 mV and 0.06%;
       pair capacitances within 4.1% (tools/pair_caps.py); SIGNOFF PASS for gm_cell, 65,919
       um^2 (design notes, section 4)
     - met but for the sense string's ends: ``layout_sense_string_plate`` in signoff/pending
       (SIGNOFF PASS for gm_cell in the CI of commit 582447b)
   * - D1 to D5 Documents and tests: cited commits not in the history, outside targets quoted, no
       known-answer test of the filter's post step, the SAR bench ignoring pol and smp, the flow
       report accepting one corner
     - medium
     - The SAR bench checks pol, smp, pre and dec cycle by cycle and done at exactly 74
       cycles. The filter's post step has a known-answer test on a run written by
       tests/cases/make_filter_run.py, with three planted bugs (power's sign, power halved,
       offset's sign) that it must catch. flow_report.py fails unless both corners appear among
       its paths, and tests/cases/flow is written by its generator from a CI's flow reports.
       Every commit cited in README, the datasheet, doc/ and signoff/pending is in main's
       history (each checked with git merge-base). The model filter takes the ladder's
       capacitors from levels/ladder_caps.sp, the unit counts that the ladder's instances use.
     - ``sim sar``: 34 searches, 0 failures (commit 0cdd4e5); pytest: test_filter_post (the
       three planted bugs caught), test_flow_report (a report of one corner fails)
     - partly met: ``review_repairs`` in signoff/pending

6. Review of the change to the master's decision
================================================

Before the design work, one reviewer with no part in it read the specification, the changed
plan and the concrete change (SAR timing, reset hold, preset, sample A, strobe, C_x) and tried to
break it, by hand and with scratch decks of the cfa1c44 circuits.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - H1 The strobe, six delay stages after phi2's rise, comes before the preamplifier has
       settled: 8.2 ns after phi1's fall at ff_cold, 0.179 mV still to settle at the input
       (0.078 mV at tt), because the stages track gates and the preamp its R and C
     - high
     - A decision cycle: the comparator is strobed in its phi2, over 100 ns after sample B.
     - row cmp_settle: 0.018 to 0.060 uV at the four corners (CI of commit 369ef69)
     - met
   * - H2 The preset from the replica's inputs loads v_cal's taps, whose bias loop lets x move
       6.4 mV for about five clocks: -0.39% (tt) to -0.80% (ss_hot) of G in every decision
     - high
     - The preset shorts the two sides of the SC node and of the cap nodes, so no charge
       leaves the SC resistor; each half settles as v_out*(1 - a^4), a scale shared by both
       halves, and Cg is 1.7% smaller for it.
     - master bench: decisions at +-0.5% of G read 0.208 to 0.224 mV against 0.214 to 0.223
       expected, all right, at the four corners (``sim master`` at the four corners, tree of
       commit 125a30f); row sc_switch_err -0.15 to +0.07% (CI of commit 369ef69)
     - met
   * - H3 The specification's sentence on a first trial 3.2 us after the release no longer
       holds: with N_START = 8 it comes 0.8 us after the release
     - low
     - The datasheet states the hold: rst_n low for 24 us from the supply ramp's start, which
       the filter bench applies; the bias, the DAC and the loops start under reset.
     - filter bench's start_margin_us at the four corners (see G7)
     - met for the IP; the sentence is the specification's own
   * - H4 The design benches strongarm and sc_res still instantiated clkgen with its old ports
     - low
     - Every bench takes clkgen's run and idle pins and cds's new pins.
     - rows sc_switch_err and cmp_offset run (CI of commit 369ef69)
     - met

7. Findings on commit 95cffa7
=============================

The findings below were made on the landed circuit and datasheet of commit 95cffa7.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 30 16

   * - Finding and failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - V1 Common-mode V-to-I loop at 41.4 degrees at ff_cold in the ladder, which vi_loop read
       8 degrees high
     - high
     - Double injection into cell D in the ladder; Cc 15 x 15 um; phase lead 1.18 times
     - row pm, 61.1 (ff_cold) to 77.6 degrees (CI of commit 4900fe8)
     - met
   * - V2 Datasheet: three rows of section 4.2 one corner off; bias start-up without its vref
       condition
     - low
     - Figures under their corners; vref's condition and the 1 kohm case stated
     - datasheet, sections 4.2 and 4.4 (CI of commit 4900fe8)
     - met
