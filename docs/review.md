# Review table

Each finding of the design review of the plan (R1 to R12) and of the second review of the plan
(cases S1 to S3), with the test or run that shows it handled, or the pending row that says it is
not handled yet. A figure names the run that made it: `sim BENCH CORNERS` stands for
`signoff sim signoff/gmc_filter.toml BENCH --corner CORNERS --samples 0` on the tree of the commit
named, and "CI" for the whole `signoff run` that `.ci/run` makes.

## The design review of the plan (R1 to R12)

| Finding | How it is handled | Shown by | Status |
|---|---|---|---|
| R1 Excess phase is never calibrated | Phase lead at the ladder: res_high_po in series with each floating integrating cap, tau = 5 ns against the cells' 1.78 degrees at tt; internal poles as listed in docs/design-notes.md | vi_loop prints phase_1m_deg: 1.78 (tt), 1.55 (ss_cold), 2.14 (ss_hot), 1.44 (ff_cold) degrees (sim vi_loop at the four corners, commit 417a7d4); f3db 1.0053 MHz at tt after calibration (sim filter tt, commit 417a7d4) and 1.0233 MHz at ss_hot (CI rehearsal, commit 1b3300a) | Partly: the cell's own lag misses the 0.4 degree budget (design notes); f3db fails at ss_cold (calibration on code 1) and is not measured at ff_cold (signoff/pending gmc_filter:spec:f3db) |
| R2 The master measured another G with the replica's offset in it | v_cal = 50 mV; correlated double sampling over +-v_cal for every decision (cds) | gm_dc prints chord_err_pct: 0.013 (tt), 0.006 (ss_cold), 0.014 (ss_hot), -0.007 (ff_cold) % against 0.3 (sim gm_dc at the four corners, commit 417a7d4); spread 10.7% over 30 samples (CI rehearsal, commit 1b3300a) | Chord met; the spread row is open (signoff/pending gmc_filter:spec:spread), first because of S3 |
| R3 The SC node's value and settling were undefined | v_out sampled at the fall of phi1 on the capacitor side (S2); C_h about C_sc; 10 cycles a polarity, 20 a bit; done at 152 cycles | At tt the frozen code, 28, equals the best code of the exhaustive sweep of ovr_code (28: 1.0055 MHz; 27: 0.992; 29: 1.018) (sim filter tt, commit 417a7d4; sim code_sweep tt, deck of commit 47df835); done_cycles = 152 at tt, ss_cold and ss_hot (CI rehearsal, commit 1b3300a) | Met at tt; the sweeps at ss_hot and ff_cold are not run yet, and the ss_cold calibration fails (signoff/pending, design notes) |
| R4 Cell B's CMFB ran open | Common mode by node: each pair's sinks take the control of the CMFB owning the node it feeds; B's CMFB senses vref and is unused (levels/ladder.sp) | Node common modes at the operating point: -3.04 mV on n1, n2 and n3 at the frozen code (sim filter tt, commit 417a7d4), at most 20.1 mV from vref on any node over the 30 mismatch samples, against the plan's 20 mV (CI rehearsal, commit 1b3300a); -3.65 mV at code 0 and -2.45 mV at code 63 on every node, CMFB controls 0.697 and 0.779 V (sim code_sweep tt, deck of commit 47df835) | Met at tt and codes 0 and 63; over the mismatch samples 0.1 mV past the plan's 20 mV (the CMFB's offset: next issue) |
| R5 Transmission gates barely conduct at ss_cold | Replica R1 four times larger, C_sc about 1.26 pF; native-n transmission gates (lvt n was off at ss_cold: design notes) | Row sc_switch_err (sc_res.sc_err_pct within +-0.2% at every corner): 0.111 (tt), 0.039 (ss_cold), 0.036 (ss_hot), 0.191 (ff_cold) % (CI rehearsal, commit 1b3300a) | Met |
| R6 .ac and .noise would run at code 0 | Transistor-level override mux in itune_dac; the filter bench reloads with ovr_en high and ovr_code at the frozen code, and prints the code from the operating point | code = 28 and code_op = 28 (sim filter tt, commit 417a7d4); ovr_code 0 and 63 give different curves: f3db 0.624 and 1.457 MHz (sim code_sweep tt, deck of commit 47df835) | Met at tt |
| R7 The integrators were lossier than budgeted | 2 Mohm sense resistors, cascoded outputs; the replica's CMFB senses its shorted out2, so only the SC resistors load out1 | gain_db = -0.119 dB at tt (sim filter tt, commit 417a7d4), against the plan's 0.1 dB; gr_node4 50 to 106 (sim gm_dc at the four corners) | Open budget (design notes): the f3db rows carry it |
| R8 M1's gate cannot rise high enough at ss_cold | M1 is the native nfet_03v3_nvt; the gain cell is folded | vgate_max = 1.210 V at ss_cold, below vdd - 0.2 V = 1.42 V (sim vi_loop ss_cold, commit 417a7d4) | Met |
| R9 The replica ran outside its cell's budgets | v_cal = 50 mV; vi_loop checks both loops at the replica's point (rk = 4, v_d = +50 mV) | pm_deg, the least over both loops at codes 0 and 63 and the replica point: 66.4 (tt), 77.4 (ss_cold), 69.9 (ss_hot), 63.7 (ff_cold) degrees (sim vi_loop at the four corners, commit 417a7d4); frozen code 28 (tt), 54 (ss_hot), 1 (ss_cold) (CI rehearsal, commit 1b3300a) | Loops met; the code range 3..60 is not: ss_cold freezes on code 1 (signoff/pending gmc_filter:spec:f3db) |
| R10 Stretch noise did not close | I1 sinks 72 um^2 | vn_nv = 300 nV/rtHz at tt (sim filter tt, commit 417a7d4): noise row (500) met, noise_stretch (250) missed | Stretch open (design notes); the binding row is met |
| R11 The noise bench could read 2x off | One differential source vd split +-1/2 into the two legs (benches/fixture.sp) | pytest tests/test_measure.py::test_noise_differential_referral: a .noise run of the same split into a resistive load gives sqrt(4kT 4 kohm) input-referred | Met |
| R12 The power row left the logic out | The SAR's gate-level netlist at transistor level in the filter bench, once the flow exists | power_mw = 3.50 at tt with the SAR in d_cosim, which draws nothing (sim filter tt, commit 417a7d4) | Open: signoff/pending sar_flow |

## The second review of the plan (cases S1 to S3)

The cases were found by reading; each was checked here with the shortest simulation that shows it.

| Case | Held for the plan? | What was done | Shown by | Status |
|---|---|---|---|---|
| S1 The SAR cannot round to the nearest code | Yes: six one-bit trials only bracket the target | The replica's DAC output is half an I_lsb below the four filter outputs at every code (84 against 85 half-LSB fingers of base), so the unchanged search ends on the nearest code; the offset is left out of the output-matching figure | Rows rounding_c0, rounding_c28, rounding_c63 (itune_dac.half_lsb_lsb_* within 0.45..0.55 at every corner): 0.50002 (tt), 0.50067 (ss_cold), 0.50043 (ss_hot), 0.49946 (ff_cold) LSB at each of the three codes (CI rehearsal, commit 1b3300a) | Fixed |
| S2 The switch resistance gives a 3% calibration error | Yes: sampled on the node side, the error reads +3.97% at tt and +2.3 to +6.7% over the corners | v_out is sampled on the capacitor side of the phi1 switch (sc_res's capp/capn into cds) | Row sc_switch_err: sc_err_pct = 0.111% against sc_err_node_pct = 3.97% on the node side (sim sc_res tt, commit 417a7d4) | Fixed |
| S3 The double sampling does not cancel the StrongARM's offset | Yes: 3.68 mV sigma over 30 samples at tt (row cmp_offset, CI rehearsal at commit 1b3300a), 0.48 times attenuated islands in front: about 7.7% of G sigma | Not fixed yet: the auto-zeroed preamplifier is not built | Row cmp_offset (strongarm.vos_mv, sigma of 30 samples at most 0.144 mV), listed in signoff/pending; the spread row with it | Still open (listed) |
