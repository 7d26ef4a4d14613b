# Design notes

Each failure met while designing, with its cause and its fix. Figures name the run that made them.

## Benches and logic

- **The SAR could not run a second analysis.** Cause: the filter bench runs .op, .ac and .noise
  after its transient in one deck (R6), and Icarus's libvvp, loaded by d_cosim as `ivlng`, can run
  once per process: the second analysis printed "This VVP simulation has already run and can not
  be reused" and d_cosim's port-count mismatch, which voids the run. Fix: d_cosim loads the SAR as
  Verilator's library built by ngspice's `vlnggen` script (`make`, build/sar_cosim.so), which
  re-instantiates for every analysis; seen in a stand-in run of the filter deck (code_op equal to
  code, no error in the log).
- **A `.if` in the filter deck broke the kit's models.** Cause: with any `.if ... .endif` block in
  the deck, ngspice 45 reports undefined parameters (rrdl, cp1f, ...) inside sky130's model files.
  Fix: no conditional netlist; the .op/.ac/.noise pass is the same circuit reloaded by `alterparam`
  and `reset` with ovr_en high and ovr_code at the frozen code.
- **d_cosim bit order.** A vector in an `A` instance connects its first node to the module port's
  MSB (found with a stand-in comparator in a plain ngspice deck); the deck lists the nodes so.
- **The filter bench took over 15 minutes and timed out.** Cause: with XSPICE 'A' devices in a
  deck, ngspice forces trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices"), and the
  configuration asked for reltol = 1e-4: about 2,300 time points a microsecond of the 10 MHz
  clocked circuit, against about 700 with the defaults. Fix: `set xtrtol=7` restores ngspice's
  default trtol in the filter deck, reltol is left at its default 1e-3 (the master was designed
  and measured at both defaults), and the master's clock stops once done is high (below). The
  run at tt then takes 14.3 minutes on one thread (`signoff sim ... filter --corner tt` at commit
  417a7d4), still over the first cut's 5-minute goal: about 900 transistors evaluated at every
  time point of a 36.5 us transient. Open, listed in signoff/pending.
- **The planted fault stopped applying.** Cause: comments of gm_cell.sp inside the patch's
  context were tidied after the patch was made, so in the CI rehearsal (commit 1b3300a) patch
  refused a hunk and the fault check ended in an error. Fix: the patch was made again against the
  cells as they are, and tests/test_faults.py now checks with pytest that every fault patch
  applies, long before a whole sign-off run would show it.

## Blocks

A figure below with no run named comes from the block's own design runs (signoff sim of its
design benches and work decks, one corner at a time), made before the commit that added the block:
b09e6c1 for gm_cell, vi_opamp, cmfb_amp, bias and itune_dac; babace1 for clkgen, sc_res, cds and
strongarm.

- **The calibration clock ran on after done.** Cause: clkgen had no enable, so the master kept
  switching at 10 MHz beside the filter for as long as the chip runs, and the bench paid for every
  edge. Fix: clkgen takes the SAR's done (pin stop) and holds phi1 low and phi2 high; C_sc rests
  reset to vref.
- **Excess phase of G is 1.44 to 2.14 degrees at 1 MHz** (vi_loop at the four corners, commit
  417a7d4), against the plan's 0.4: about 0.66 degree from the V-to-I loop (unity gain near
  92 MHz at tt), 0.4 from the gain-cell diode node, 0.6 from the PMOS mirror node, 0.1 from the
  output. Fix in the first cut: a phase lead at the ladder, res_high_po in series with each
  floating integrating cap, tau = 5 ns (tan 1.78 degrees over 2 pi 1 MHz), which puts the filter at
  1.0053 MHz at tt after calibration (filter bench at tt, commit 417a7d4). The lag's spread over
  the corners, about +-0.35 degree, is about +-1% of f0, which the master cannot see (R1). Open
  budget: faster internal nodes.
- **Noise per cell is 188 to 236 nV/rtHz at 100 kHz** (gm_dc at the four corners, commit 417a7d4) against the
  plan's 160: flicker noise of the gain-cell devices (W*L = 49 um^2) first, then the main sinks
  and the PMOS mirrors. The filter reads 300 nV/rtHz at tt (filter bench, commit 417a7d4): the
  binding 500 holds, the stretch 250 does not. Larger devices cost excess phase: the trade is open.
- **G*R_node is 50 to 106** (gm_dc, four pairs on a node, four corners, commit 417a7d4) against the plan's 100: the lvt PMOS
  output cascodes' output resistance, worse when hot. The filter's DC gain is -0.119 dB at tt
  (filter bench, commit 417a7d4) against the plan's 0.1 dB (R7). Open: gain-boosted or longer
  cascodes, traded against excess phase.
- **G lost 20% through mismatched mirror and cascode sizes.** Fix: output copies are nf = 2 of
  the input side's own finger (same width, same narrow-width threshold).
- **Output mirrors in triode with L = 2 um cascodes.** Fix: cascodes W/L = 20 at L = 1 um.
- **The CMFB had 45 degrees of margin with four pairs on a node.** Fix: smaller trim gates, a
  20 uA source follower on cmfb_ctl and Cc = 5 pF; 62 degrees worst (gm_dc at the four corners, commit 417a7d4).
  Open: the CMFB amplifier's tail keeps only 23 mV above VDSsat at ss_cold.
- **Plain pfet_01v8 does not fit under 1.62 V** (|Vt| about 1.05 V at tt): every PMOS of the
  transconductor is pfet_01v8_lvt.
- **lvt switches are off at ss_cold.** An nfet_01v8_lvt with its source at 0.9 V and its gate at
  1.62 V measured 540 kohm a micrometre at -40 C (body effect); the reset did not complete and
  the SC error was +12.6%. Fix: the native nfet_03v3_nvt is the n side of every transmission
  gate of the master (1.5 to 4.1 kohm a micrometre over the corners).
- **The SC node's common mode wandered from 0.32 to 1.97 V** with only a floating hold cap, since
  the replica's CMFB holds out2, not out1. Fix: grounded hold and switched caps on each side
  (each side its own SC resistor to vref); out1's common mode now within 3 mV of vref.
- **Sample A lagged.** A 6 kohm island reset held the island while the cap node still ramped:
  -0.93 mV at sample A, +1.56% calibration error at tt. Fix: the reset opens only after sc_res's
  phi1 gate has frozen the cap node, with 0.4 to 1.1 kohm switches and half-size dummies: -0.04%.
- **Bias loop phase margin 21 degrees.** Cause: the load on vcalp through R_a + R_ref put a pole
  near 1.7 MHz, inside the 1.3 MHz crossover. Fix: tail cut to 0.5 uA, mirror load 1.6/8, 2 pF
  MIM on the gate node: 56 to 67 degrees. Limit: at most 1 pF on vcalp (49 degrees at 2 pF,
  ss_cold).
- **Bias start-up failed at ss_hot** (4 uA after 20 us): the start-up sensed the NMOS bias node,
  which leakage lifts when hot. Fix: it senses vcaln, and also pulls the cascode gate down
  (start-up at ss_cold was slow while the cascodes stayed off).
- **Bias outputs not flat at the top of their range.** Fix: main devices 64/8, cascodes 40/1.
- **DAC output flatness 0.4%** (units near triode, VDS 0.28 V against VDSsat 0.23 V). Fix: unit
  finger 1 um wide: 0.11 to 0.19%.
- **I_lsb 1.7% low at ss_cold** (itune_dac bench at ss_cold): the DAC's reference sink works at
  0.37 V while its diode sits near 0.7 V. Common to all five outputs, so the calibration absorbs it; an NMOS
  cascode would remove it. Open.
- **The StrongARM's offset is 3.68 mV sigma** (strongarm bench, 30 samples at tt: row cmp_offset in
  the CI rehearsal at commit 1b3300a), 0.48 times
  attenuated islands in front of it: about 7.7% of G sigma in the calibration against the
  spread's 2%. The auto-zeroed preamplifier that review case S3 calls for is not built. Open.

## Budgets of the plan that the first cut misses

| Budget (architecture) | Plan | Measured | Run |
|---|---|---|---|
| excess phase of G at 1 MHz | <= 0.4 deg | 1.44 to 2.14 deg | vi_loop, four corners, commit 417a7d4 |
| noise per cell at 100 kHz | <= 160 nV/rtHz | 188 to 236 | gm_dc, four corners, commit 417a7d4 |
| G*R_node | >= 100 | 50 to 106 | gm_dc (gr_node4), four corners, commit 417a7d4 |
| filter DC gain | within 0.1 dB of 0 dB | -0.119 dB | filter, tt, commit 417a7d4 |
| comparator offset at the decision | 0.3 mV sigma | 3.68 mV / 0.48 = 7.7 mV sigma | strongarm, 30 samples at tt (row cmp_offset, CI rehearsal at commit 1b3300a) |
| BIAS, DAC reference, v_cal, CDS, comparator, CLKGEN | <= 0.2 mA | bias 74 uA of which 60 uA delivered; DAC 173 uA (all units always on, the unused current dumped) | bias and itune_dac benches at tt, commit 417a7d4 |
| filter bench run time | <= 5 minutes | 14.3 minutes | filter, tt, commit 417a7d4 |

Met at tt: G = 50.29 uS at 20 uA, chord error 0.013%, 342 uA a cell (gm_dc); DAC output-to-output
mismatch 0.20 to 0.30% sigma (itune_dac with 30 samples at tt, the DAC's design run before commit
b09e6c1); phase margin 63.7 degrees worst over the corners (vi_loop); total power 3.50 mW
(filter, tt, commit 417a7d4).

## Open at the corners (measured, not chased: corners and mismatch are the next issue's)

- **The calibration lands on code 1 at ss_cold** (f3db 0.545 MHz; CI rehearsal on a clean clone of
  commit 1b3300a): every trial from 32 down to 2 was rejected (cmp = 1, "G too high") and code 1
  kept, so the master saw its balance near code 1.5, about 17 mV at the comparator from where it
  should be. The master alone balances where it should at ss_cold: at Itune = 24.1 uA with ideal
  bias and v_cal sources (`sim master ss_cold`, commit 417a7d4), and at 21.9 uA with the real bias
  block feeding ib and v_cal (the same bench with the bias cell in place of the sources, run from
  work/); both are codes near 36 to 42. What the filter bench adds is the DAC's orep output stepping
  at each trial and pol, smp and done from the SAR through d_cosim and its bridges; which of these
  moves the decision is not found yet. At ss_hot the calibration gives code 54 and 1.023 MHz, at tt
  code 28 and 1.005 MHz.
- **The filter bench does not finish at ff_cold** within its 40-minute time-out: Newton takes about
  15 iterations a time point there against 8 at tt (first 2 us: 39,542 iterations for 2,616 points
  at ff_cold, 11,730 for 1,491 at tt; the filter deck cut to 2 us, run from work/ at commit
  1b3300a). Some node converges badly at ff_cold; not found yet.
- **Spread and offset over 30 samples** are far outside their rows (figures in signoff/pending):
  the comparator's offset (S3) moves the frozen code by several LSB from sample to sample, and the
  cells' offsets add at the output.
