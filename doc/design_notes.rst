..  ------------------------------------------------------------------
..  design_notes.rst  design failures met, with cause and fix
..  ------------------------------------------------------------------

=======================
gmc_filter design notes
=======================

Each failure met while designing is kept here with its cause and its fix. A figure names the run
that made it. ``sim BENCH C`` stands for
``signoff sim signoff/gmc_filter.toml BENCH --corner C --samples 0`` on the tree of the commit
named. A figure with no run named comes from the block's own design runs (signoff sim of its
design benches and scratch decks outside the repository, one corner at a time), made before the
commit that added the block.

1. Benches and logic
====================

**The SAR could not run a second analysis.** Icarus's libvvp, loaded by d_cosim, runs once per
process, so the filter bench's .op, .ac and .noise after its transient failed. The SAR is loaded
as Verilator's library built by ngspice's ``vlnggen`` (``make``), which runs again for every
analysis.

**A ``.if`` in the filter deck broke the kit's models.** With any ``.if`` block in the deck,
ngspice 45 reported undefined parameters inside sky130's model files. The deck has no conditional
netlist: the .op/.ac/.noise pass is the same circuit reloaded by ``alterparam`` and ``reset``.

**d_cosim bit order.** A vector in an ``A`` instance connects its first node to the module's MSB;
the deck lists the nodes so.

**The planted fault stopped applying.** Comments inside a patch's context were tidied after the
patch was made. tests/test_faults.py now checks that every fault patch applies.

**The bench's integrator flipped the latch at ss_cold.** With trapezoidal steps, xtrtol 7 and a
5 ns tmax, ngspice stepped through the bare StrongARM's regeneration and resolved inputs down to
-19 mV to the wrong side, so ss_cold froze on code 1. Gear integration decided right at twice the
time points (14,065 against 7,233 in the first 8 us of the filter deck at tt, scratch runs at
commit 5fefe73), and with gear a second, spurious strobe appeared (12 strobes for 6 bits, filter
at tt with gear, commit 5fefe73). The fix is in the comparator: a preamplifier gives the latch
51 to 109 times its input, and the filter bench, back on trapezoidal steps, counts every decision
that disagrees with the sign of the comparator's input (row cmp_wrong, 0 at the four corners,
``sim filter`` at commit 8d4b213). Damping the trapezoidal rule (``xmu = 0.4``) was tried and
decided a +1.9 mV input wrong.

**The latch still flipped once under mismatch.** In the CI rehearsal of commit ae56bce, mismatch
sample 12 at tt decided its bit-3 trial high for -1.93 mV at the comparator's input and froze on
code 23 (0.944 MHz), while the other 29 samples and the four corners decided every trial right.
The same sample's deck, run up to that trial with gear integration, decides it low. So the
preamplifier does not make the trapezoidal steps safe in every sample; gear integration costs
twice the time points. In the CI of commit 4ada175, after the common-mode loop's compensation
changed, all 30 samples decided every trial right, sample 12 included (code 28, 1.0102 MHz). The
case no longer shows, but it is not ruled out, so the row cmp_wrong_samples now judges all 30
samples at the 0.2 mV margin: 0 in the CI of commit 369ef69, where five of the 204 decisions
went against inputs within 0.08 mV of zero, about twice the comparator's offset sigma.

**The filter bench is slow.** Newton takes about 5.3 iterations a time point and the clock
brings about 77 time points a cycle. Without the clock the same circuit needs 319 points in 3 us
against 2,675 with it, and removing the SAR's d_cosim and bridges changed nothing (scratch runs
of the filter deck at tt, commit 5fefe73). The cost therefore lies in the clocked analog blocks
(clkgen, sc_res, cds), not in the logic. Three steps were taken: HALF = 9 (140 cycles to done
instead of 152), the sine right after the offset window with one settling and one FFT period,
and tmax 10 ns. A run still takes 15 to 17 minutes at each corner with four in parallel (``sim
filter`` at the four corners, commit 8d4b213), against the 5 and 10 minutes asked.

Two more attempts were made on the clock. A smooth source (half vdd times one minus the tanh of a
cosine, edges about 3 ns) puts no breakpoints in the run and gave 384 time points in the first
1.3 us against 998 with the pulse (scratch cuts of the filter deck at tt, commit 969c0d3). The
saving was false: ngspice then stepped over the edges, one step of 6 ns taking clk from high to
low and phi2 from low to high at once, so cds's strobe window came out as a runt in most cycles.
The calibration froze on code 15 with an adc_bridge on clk for the SAR and on code 1 with an
exact digital clock (``sim filter tt`` with each source, commit 969c0d3). Along the way d_cosim
reported "XSPICE time is behind vtime": a step that held the SAR's clock event was rejected after
the co-simulation had run past it. A digital clock driving clk through a dac_bridge, with no pulse
breakpoints, gave clkgen alone 994 accepted time points in 1.3 us against 1,045 with the pulse
(scratch deck of clkgen at tt). The time points come from the transitions themselves. At each
clock edge about fifteen stages switch one after another (clkgen's gates and delay lines, then
cds's), and each takes two to three points. Reaching 5 minutes at tt would take about half of
those stages out of clkgen and cds. That redesign is not done, and the row stays in
signoff/pending.

**clkgen redesigned for fewer time points.** Scratch decks of clkgen driving sc_res, cds and the
comparator at tt (1.3 us, pol 1) showed that the time points follow the number of separate
switching moments after each clk edge, not the number of stages. A lean clkgen with one slow
node a side and equal gaps gave 1,032 accepted points against 971 for the old one, because cds's
strobe chain put the small steps back. The phi1-to-phi2 gap, where cds samples and the
comparator is strobed, is now one slow node (a 0.84/1 pfet charging 128 fF of MIM) feeding
phi2b = NAND(ckb, dly): 3.9, 6.5, 10.7 and 13.8 ns at ff_cold, tt, ss_hot and ss_cold, close to
the old gaps. The other edge only has to keep the switches apart, so phi1b = NAND(ck, NOT phi2)
senses phi2 at its own pin. Enabling phi1 from phi2b, one stage away, let phi1 cross 0.9 V 24 ps
before phi2 had fallen through it at ff_cold. An inverter with a low threshold and a slow rise
(pfet 0.42/0.5) now separates them by 0.34 ns at ff_cold and 0.70 ns at tt. The deck's points
fell from 971 to 872, and the filter bench at tt from 15 min 08 s (14,604 points) to 12 min 29 s
(13,428 points) with the same figures: code 29, 1.01575 MHz, -70.14 dBc, 0 wrong decisions
(``sim filter tt`` on the trees of commits 7c11bab and e308e66, each beside one other
simulation). With cds's three strobe-window stages cut out in scratch, the deck needs 738 points;
with clkgen stopped, 363 remain from the clock source's breakpoints. The master bench keeps
settle_cycles 8 (9 at ss_hot, as before), 6 strobes and 0 wrong decisions at the four corners
(``sim master`` at the four corners, commit e308e66). The filter bench at ff_cold, however, froze on
code 11 (1.0427 MHz, above the f3db row's 1.04) with three trials decided against the sign of the
comparator's input (cmp_wrong 3, ``sim filter ff_cold`` on the tree of commit e4889be). With the
old clkgen and everything else the same, the bench froze on code 9 (1.0075 MHz) and decided every
trial right (``sim filter ff_cold``, commit 01313d4). The redesign was therefore taken out again, and clkgen is
the one of commit 7c11bab. The filter bench was run at tt and ff_cold only with it, so the cause
at ff_cold (the phi2-to-phi1 separation of 0.34 ns there is the first suspect) is not known.

**Loop gain without probes.** The ideal 0 V probes inside gm_cell were removed, because LVS
refuses ideal elements. gm_dc takes T = H/(1-H) from vref to the sense mid-point, and vi_loop
took the same with H = v(sp)/v(inp) until the double injection below. On the schematic at tt
that method read 6 to 7 degrees lower than the probes on the V-to-I loops (62.8 against 69.9 at
the replica point) and 0.5 degree lower on the common-mode loop (60.2 against 60.7).

**The V-to-I loops read high.** T = H/(1-H) from the follower's closed-loop response is exact
only where the input reaches sp through the op-amp's differential gain alone. Near the 130 MHz
crossover it also reaches sp through the input pair's gate capacitance and tail, the op-amp's
common-mode gain and the drawn cell's inp-to-sp wiring, so the margin read about 8 degrees high.
The bench also drove the cell from 0 ohm with its outputs held, which cost another 3 to 4
degrees in the filter. vi_loop now breaks the loop at the gates of each op-amp's
inverting-input pair (gmcmeas/loop.py flattens the extraction or the schematic and moves those
gates to a net of their own) and takes T from one voltage and one current injection, both
halves at once, in antiphase and in phase. It measures cell D inside a copy of the ladder,
driven through 2 kohm a leg and loaded with 2 pF a side, and the replica, at codes 0 and 63. The
method gives a known two-stage loop behind 2 kohm to 0.1 degree, where the voltage injection
alone reads it 34 degrees off (tests/test_loop.py). On the circuit of commit 95cffa7 it read
41.35 degrees at ff_cold, in common mode (``sim vi_loop ff_cold`` on a worktree of 95cffa7 with
the new bench), and 50.2 (tt), 55.8 (ss_cold), 58.0 (ss_hot) and 43.2 degrees at ff, 1.98 V,
85 C with low passives (scratch runs of the same deck on that extraction). Cells A, B and C
take their inputs from the ladder's nodes, so a break in them also carries the ladder's own
loops, and at low frequency their T is below 1; they are not measured.
With both ladders (codes 0 and 63) in one circuit the operating point at ss_cold needed true
gmin stepping, and every .ac repeats the operating point: over 14 minutes a run. The deck now
runs once a code, with the four injections applied to cell D and the replica at once, in about
1.5 (tt) to 2.8 minutes (ss_cold).

**gm_dc's operating point on the extraction at ss_cold.** Gmin and source stepping fail and
ngspice falls back to a transient operating point, which takes 2 to 4 minutes each (scratch op
decks from the gm_dc run folder at ss_cold, commit 21c2953). The schematic converges at once at
the same corner. The filter bench's operating point converges at every corner on the same
extraction. On the extraction with its fingers merged (tools/merge_fingers.py) the operating
point converges at every corner and crossing, and no run falls back to a transient one (``sim
gm_dc`` at the four corners and through tools/crossings.toml with the extraction, commit
fc58ea1). The cause in the unmerged netlist was not found.

**The SAR bench and its reset test.** Four failures were met while the SAR's self-checking bench
was built (``signoff sim signoff/gmc_filter.toml sar``, commit 8e5e153):

- Icarus 13 takes the true branch of ``if ($isunknown(x))`` even where ``$display`` shows 0. The
  reset test compares the reduction ``^{...} === 1'bx`` instead.
- Verilator's model does not apply the asynchronous reset at time 0: with rst_n low from the
  start there is no falling edge, so the SAR keeps its power-up state (code 1) until the first
  clock edge, about 50 ns later. A synthesised flip-flop resets on the level, so the RTL is
  right. The bench judges the first hold from the first clock edge, and the Icarus test asserts
  reset after time 0, so that the reset itself is checked.
- The first hold check missed an ovr_en that did not reset the SAR when it came in the middle of
  a search. While reset or ovr_en holds the SAR, the code must now be the MSB trial alone (32).
- The architecture gives 2 × 10 cycles a bit, the RTL uses HALF = 9 (the master's settling in 8
  cycles allows it): every search ends 140 cycles after the release of reset.

**The SAR through the stock flow.** Four failures were met (``signoff sim`` of ``sar_flow`` and
``sar_power``, commits d75d791 to 7eff237):

- The flow's ``make lvs`` fails as installed: KLayout's netlist reader takes the CDL separator
  " / " in the platform CDL's spare-cell macro for a seventh pin of conb_1, which has six. LVS
  of the SAR is left out, as the Makefile and signoff/gmc_filter.toml say.
- On an 80 × 80 um die the placer warned that a density of 0.35 is too low (GPL-0302). The die
  is now 60 × 60 um at a density of 0.6.
- The flow's own Makefile does not redo synthesis after a change of the SDC or of config.mk, so
  ``make flow`` starts from an empty work folder.
- On transistors at ngspice's default trtol of 7, trapezoidal steps let the SAR's flip-flops race
  through at clock edges: the counter wrapped at 8 after the start wait and done never rose.
  Gear integration alone also miscounted, and trtol 1 with a 2 ns step limit raised done three
  edges early. trtol 1 with a 1 ns step limit counts right (done at 140 cycles, code 29), and
  Gear and trapezoidal integration then differ by about 6% on the SAR's power.

**The model's first fit.** G is not proportional to Itune: Itune/G rises from 0.385 to 0.412 V
between codes 0 and 63 at tt, so a fixed I_g·R1 erred by about ±3.5%. The gain cell's
compression enters as 1/G = I_g·R1/Itune + I_g·R1/I_k, with I_k of 163 to 246 uA, and the fit's
residual is at most 0.36%. The excess phase falls from 2.78 to 2.51 degrees at 1 MHz between
codes 0 and 63, so the pole's time constant is tau_x0 + tau_x1·I_ref/Itune (``sim model`` at the
four corners, commit 00fe898). Three traps of ngspice 45 were met on the way: it has no ``.osdi``
dot command, so the model files load their library with ``pre_osdi`` in a ``.control`` block;
``write name_c$c.raw`` reads ``$c.raw`` as one variable (``{$c}`` is needed); and an invalid
instance line is only a warning with exit status 0, so the bench fails on any line that starts
with "Error" and on any missing figure.

**The filter's post step against known figures.** tests/cases/make_filter_run.py writes a run
folder whose transient, .ac and .noise files are built from formulas: 3.6 mW drawn from vdd,
+3 mV of output offset, HD3 of -50 dBc, four decisions of which one is wrong and one lies within
the margin, known start-up times, and third-order Butterworth responses at 0.98 and 1.02 MHz for
the frozen code and its neighbour. tests/test_filter_post.py runs ``python3 -m gmcmeas filter``
on it and compares every figure. The test failed on copies of gmcmeas with the sign of power_mw
or of vos_mv flipped, and with power_mw halved; these three are kept as planted bugs in
tests/post_faults, each applied to a copy by the test. The same case showed that f3db read the
Butterworth response 0.12% low (0.97884 against 0.98 MHz): a straight line in dB against log f
between two points of a 40-points-a-decade sweep lies under the concave response. A cubic
through the four points around the crossing reads 0.97997 MHz. Every f3db of the filter, the
model bench and the master moves up by about 0.1% with it.

2. Blocks
=========

**Transconductor matching (F2, F3).** The first cut gave sigma(G)/G of 3.2 to 3.7% and 18 mV of
input offset. The lvt PMOS output mirrors went: each gain-cell drain now has a fixed,
degenerated pfet_01v8 source of 1.5 Itune and the rest goes to the output through an lvt
cascode, which needs two gain-cell output pairs. The fold reference and sources became pfet_01v8
with 80 mV of degeneration, the I1 sinks 512 um^2. Result: 0.62% and 5.82 mV sigma over 30
samples (``sim gm_dc`` with 30 samples at tt, commit dc43514). Failures met on the way:

- The fold reference was drawn as two units, so 20 uA went into a 10 uA reference and G fell to
  22 uS. One 16/16 unit.
- The vbpc lvt diode at W = 1 um had Vsg = 1.28 V from its narrow-width threshold, which put M1
  342 mV into triode at ss_hot. W = 2 um.
- The larger op-amp input pair and loads dropped the loop margin to 51 degrees. Rz doubled.
- Output cascodes at L = 0.5 um gave G*R_node = 67. W/L = 20/1 gives 130.
- The wider CMFB input pair raised its loop gain (52.8 degrees with four pairs). Rz 80 to 60 kohm.
- pfet_01v8 references ran out of headroom at 1.62 V. W/L 17, 80 mV degeneration and lvt
  cascodes on the I1 sinks.
- The powered-down CMFB amplifier drew more than the running one, because the grounded PI node
  let its input pair conduct backwards and the native follower conducts at Vgs = 0. The PI node
  goes to vdd and a PMOS switch opens the follower's drain.
- Smaller gain-cell output pairs cut the excess phase by 0.5 degree but raised the noise to
  175 nV/rtHz. They stay at 80 um^2.

**Cell B's CMFB amplifier** rail-ed and drew about 22 uA. gm_cell has a pin cmen; cell B ties it
low, which saves 19.6 uA.

**The replica as a parameter of the drawn cell.** The drawn cell cannot take a parameter for
R1, so the transconductor is split into gm_body and R1: gm_cell places four units in two series
pairs in parallel, gm_rep the same four in series.

**The drawn cell lost phase margin.** On the extraction the V-to-I margin fell to 50.0 degrees
at tt (49.8 at the schematic replica with the extracted wire loads), because M1's gate wiring is
about 80 fF against the 8 fF estimated. Cc went from 10 x 10 to 12 x 12 um: 60.8 to 75.2
degrees over the four corners (``sim vi_loop`` at the four corners, commit 21c2953), at an excess
phase of 2.74 degrees at tt, for which the ladder's phase lead was retuned.

**The common-mode V-to-I loop.** In common mode R1 carries no current, so M1's source sees only
the cascoded I1 sink and M1 follows its gate with a gain near 1 (0.78 in differential mode). The
loop gain is 1020 against 800 at ff_cold and the loop crosses over at 127 MHz instead of 104
MHz, where Cc = 12 x 12 um left 41.4 degrees. Attempts on the extraction of commit 95cffa7 with
the devices edited, at ff_cold (scratch runs of the vi_loop deck, common mode then differential,
in degrees):

- Cc 14 x 14 um: 55.2 and 67.9. 15 x 15 um: 61.1 and 73.8. 16 x 16 um: 66.6 and 79.1.
- Cc 14 x 14 um with Rz at l = 10 um: 51.9 and 60.6; at l = 20 um: 36.8 and 58.3.
- A MIM from each of R1's mid-points to vss, which gives the common mode the differential
  mode's degeneration above a few MHz: 50.8 (0.55 pF a mid-point), 53.1 (1 pF) and 54.0 (1.6
  pF), the differential loop's own 54.0 being the ceiling. With Cc 13 x 13 um and 1 pF: 59.8
  and 61.3.

Cc 15 x 15 um was kept: the op-amps' compensation alone, no new net in the drawing, and 62.5
degrees at ff, 1.98 V, 85 C with low passives. The slower loop adds 1.0 (ff_cold) to 1.7 ns
(ss_hot) to the cell's excess-phase time constant, which left f3db at the frozen codes 1.2%
(tt) to 4.2% (ss_hot) high. The ladder's phase-lead resistors are therefore 1.18 times longer,
the factor that leaves ss_cold and ff_cold about equally far inside 1%. The filter then gave
0.9994 (code 25), 1.0061 (45), 1.0258 (51) and 0.9939 MHz (5), with every other row of the
bench met as before (``signoff sim`` of filter at the four corners on the working tree of commit
978ff8d before its commit, with the replica's earlier wire loads). f3db at ss_hot is 0.6% higher
than before, because tau_x grows there more than the n+ diffusion lead does. The CI of commit
4900fe8 gave the same four figures, pm 61.06 (ff_cold) to 77.55 degrees and cmfb_pm 51.10 to
62.71 (52.30 to 62.74 before; 55.27 to 59.76 at the four crossings of tools/crossings.toml,
``signoff sim`` of gm_dc on the tree of commit d146994). Its mismatch figures moved: spread
1.05% (0.82%), the 30 samples 0.9787 to 1.0358 MHz (0.9922 to 1.0246), output offset 5.54 mV
(7.53), gm_sigma 0.64% (0.55%) and gm_offset 5.29 mV (3.79). The new extraction lists its
devices in another order (the first Cc moved from the 14th place to the last), so each sample's
draws fall on other devices. How much of the change comes from the circuit and how much from
the draws was not separated. Of the 204 comparator decisions of its 34 filter runs, 203 agree
with the sign of their input; decision 5 at tt reads -0.066 mV and decides high, inside the
0.2 mV margin of cmp_wrong, as in the CI of commit 0f5201b.

**The common-mode loop lost its margin on the extraction.** With every gm_cell instance on its
extraction, cmfb_pm fell to 39.0 to 49.4 degrees at the four corners, against 57 to 63 on the
schematic (``sim gm_dc`` at the four corners on the extraction of commit 969c0d3's layout). The
four-pair loop crosses at about 10 MHz, and the wiring of the amplifier's mirror node ya (56 fF)
and PI node z (71 fF), which the schematic's estimated loads leave out, moves its parasitic poles
close to that. The PI's mid-band gain sets that crossover, and its zero sets the margin of the
one-pair loop, which crosses at 0.6 to 1 MHz. Attempts, each run on the extraction at the four
corners or at the crossings (scratch copies of the gm_dc run folders with Rz and Cc edited):

- Rz 60 to 40 kohm, Cc 5 pF: four pairs 51.1 to 61.0 degrees, but one pair 39.9 to 46.0.
- Rz 40 kohm, Cc 7.4 pF: one pair 47.7 to 53.8.
- Rz 45 kohm, Cc 8.7 pF: four pairs 49.8 at ff_cold.
- Rz 40 kohm, Cc 10 pF: 53.7 to 63.8 at the corners. On the schematic, the one-pair loop had
  47.6 degrees at the crossing with low passives, ss and -40 C.
- Rz 44 kohm, Cc 12.8 pF (80 x 80 um, the sense capacitors moved beside it): on the extraction,
  51.97 to 62.31 degrees at the four corners and 52.72 to 58.70 at the crossings. On the
  schematic, 61.31 to 69.81 and 56.13 to 67.36 (``sim gm_dc`` with and without the extraction,
  and the same through tools/crossings.toml, commit fc58ea1). The drawn cell's area is unchanged.
- Load mirror 2/1 and Rz 40 kohm, after gm_dc took the corner's own currents: 54.88 to 61.26
  degrees at the four corners and 54.21 to 62.36 at the crossings (section 4).

**The filter on the extraction.** Magic writes each finger as its own transistor, which tripled
the devices of a cell (224 in place of 76). Each transistor has three body nodes, because the
kit's models use rbodymod 1. tools/merge_fingers.py joins fingers that share model, finger width,
length and nets into one device of nf fingers. This is how the schematic writes them, and the
kit's mismatch term scales with the total area. Every capacitance, resistor segment and shorted
dummy stays. signoff matches the result against the schematic before it simulates it. On it, the
first 1.3 us of the filter deck took 88 s against 63 s on the schematic (5,392 equations against
4,912; scratch cuts of the two tt decks run side by side). The 34 filter runs of a CI would then
take about two hours. The CI therefore keeps the schematic with estimated loads, and the extraction
runs through the -D set named in signoff/gmc_filter.toml. With that set the filter at tt froze on
code 29 and gave 1.0126 MHz, -69.66 dBc of HD3, 225.07 nV/rtHz and no wrong decision, and
vi_loop gave 60.67 to 75.04 degrees at the four corners (``sim filter tt`` and ``sim vi_loop``
with the set, commit fc58ea1).

**The drawn finger counts moved G.** Fingers taller than about 25 um break Magic's latch-up
rule, so the fold sources are drawn as 16 fingers, the output sources as 5 and the fold
reference as 4. The schematic carries the drawn counts.

**The master sits off the filter by -1 to +2 codes.** .ac at each frozen code and its
neighbours puts the code nearest 1.00 MHz one below the frozen code at tt, one above at ss_cold
and two below at ss_hot; ff_cold agrees (scratch cuts of the code_sweep deck at the four corners,
commit fc58ea1). Two causes are ruled out or sized. First, the replica's ratio: G_cell/G_rep is
3.996 to 3.998 at the four corners, at Itune = 20 uA and ib = 10 uA (scratch deck of gm_cell and
gm_rep from the netlists of the CI of commit 4ada175). Second, the kit's MIM model adds dw =
0.15 um to each side of a plate (0.245 um with high caps, 0.055 um with low). The switched caps
Cg (32.66 um) and the ladder caps (39.77 to 43.69 um) were sized without it, so Cg reads 0.93%
above its design and the ladder caps 0.69 to 0.76%. That puts the master's target about 0.2%
above the filter's need, far short of the 1 to 2% seen.

**The master's balance split.** At tt the ideal balance (replica with its outputs held at 0.9 V
against f·C_sc) lies at Itune = 20.17 uA. In the master's own conditions the replica's out1
conductance takes 0.37% of G (0.86% at ss_hot), the effective R_sc is 0.02% low and the
islands follow the cap samples exactly. The comparator read the cap node on a ramp: the strobe
came 0.8 ns after phi1's fall, while the cap node still moved with the replica current, and the
preamp lagged it by 0.47 mV input-referred, about 1% of G. The island release (smp AND NOT phi1)
was also true between smp's rise and phi1's rise, so the auto-zero stored 0.3 to 0.38 mV of
phi1's charge-sharing step, pulling the other way (scratch cuts of the master bench at tt, commit
7c11bab). The master bench's itune_bal_ua scales G_rep·R_sc as if G were proportional to Itune
and reads about 2% high because the gain cell compresses, so the bench now also prints
itune_cds_ua, where the comparator's input crosses zero.

A fix in cds, made on a branch whose commits never reached main's history, skipped sc_res's
reset in the decision cycle, strobed six long delay stages after phi2 rose on a still cap node,
released the islands only after phi1 or phi2 had been seen in the smp cycle, and timed each delay
chain on the delay stage's slow edge (6.7 ns falling against 2 ns rising at ss_cold; the first chain timed the fast edge, so at
ss_cold sample A came after phi2 had reset the cap nodes). The comparator then decides 0.20%
(tt), 0.42% (ss_cold), 0.66% (ss_hot) and 0.30% (ff_cold) above the ideal balance. With the
clkgen of that time the filter froze on 28 (1.0033 MHz) at tt, 45 (0.9889) at ss_cold, 52
(1.0211) at ss_hot and 8 (0.9894) at ff_cold, with no wrong decision (``sim filter`` at the four
corners, on that branch). Merged with the redesigned clkgen it froze on 28, 46 (0.9995), 52 and
10 (1.0246), but at ff_cold two trials were decided low for +1.33 and +2.94 mV at the comparator
(cmp_wrong 2, ``sim filter`` at the four corners on that branch merged with commit 4f1f0b5).
That clkgen alone also decided wrong at ff_cold (see "clkgen redesigned for fewer time points")
and was taken out. The cds fix was not run again with the old clkgen under mismatch in the time
left, so it is kept out of the product for now. The leftover error past the master is on the filter's side: Cg's MIM edge term (+0.93% at
tt) exceeds the ladder caps' (0.69 to 1.15%), and an ideal master lands the model filter at
0.978 MHz at ss_cold and 1.000 MHz at ss_hot, so no master that balances G alone reaches the
nearest code at every corner.

**Comparator offset (S3).** A two-stage preamplifier with its offset stored on 200 fF coupling
caps, auto-zeroed by cds's island reset, sits in front of the latch: 0.062 mV sigma over 30
samples against 3.68 mV for the bare latch (``sim strongarm`` with 30 samples at tt, commit
896fea0). Failures met on the way:

- An offset bench with a fixed 3 ns strobe read between -0.17 and +0.25 mV as reltol changed,
  because the latch had not decided within 3 ns at ss_cold. The bench strobes for the corner's
  own phi1-phi2 gap.
- ``{t_rel+100n}`` inside ``time - {...}`` in a behavioural source was substituted without
  brackets, so the bench's island swings began 200 ns early. A ``t0`` parameter.
- ``ln`` names a built-in function and cannot name a parameter.
- Control-block vectors vanish after each ``tran``; the offset search keeps its state in the
  const plot.

**The spurious strobe (F6)** came from the NOR arm latch, which Newton flipped at a large time
step just before phi1 while both its inputs were low. Arming from a later copy of phi1 did not
help; the strobe window is now plain logic with no state (phi1 delayed by three stages, AND NOT
phi1, AND NOT phi2).

**The slow nfet bin (F7).** A clocked nfet_01v8 of W = 1.3 um at L = 0.15 um took 4,486 Newton
iterations in the one-device deck, against 2,326 at L = 0.18 um. Splitting it into fingers did
not help, because the model bin follows the total width. Every clocked nfet of clkgen, cds and
the StrongARM wider than 0.65 um is at L = 0.18 um, and the DAC's mux logic at W = 0.65 um. The
filter bench at ff_cold now finishes (about 16 minutes) where it timed out at 40 minutes.

**Bias start-up (F5).** The first cut reached 1% in 6.03 us at ss_cold and 4.53 us at ff_cold,
and at tt it overshot to 13.5 uA and stayed outside +-1% until 3.74 us, which the bench did not
see because it looked only at the last crossing of 99%. The bench now takes the last exit from
the +-1% band. Attempts (scratch decks at the four corners, commit c8142f3):

1. Tail 2 uA with a strong-inversion 0.5/5 pair (the same gm, four times the slew), a faster
   kick and an lvt sense on vcaln: 4.33 us at ss_cold, 32 uA peak at ff_cold.
2. A second sense on the NMOS bias node nb: still 4.2 to 4.4 us, because the kick ended early and
   the op-amp crept the rest.
3. A common-gate kick from vg into a tap of the string: its own current lifted the tap and cut
   it off early, 4.6 us at ss_cold.
4. A fixed part of the op-amp's tail that exists before the loop does, the nb sense, and st
   lifted by a 128 fF cap from vdd so that the kick starts during the ramp: 2.21 to 3.63 us and
   51.9 to 64.2 degrees at the four corners (``sim bias``, commit c8142f3).

**The master's decision on still nodes.** The master now holds the cap nodes from each sample
to the next phi1 (sc_res's reset is skipped in the smp and decision cycles), stores sample A at
pol's fall, strobes in phi2 of a decision cycle after the - half and presets the SC node at the
start of each half, so a trial takes 11 clocks and done comes 74 clocks after the release. The
review of the change (design review, section 6) and the first runs met these failures:

- The strobe of the plan, six delay stages after phi2's rise, tracked gate delay while the
  preamplifier's time constant follows its resistors and caps. At ff_cold it came 8.2 ns after
  phi1's fall with 0.179 mV still to settle, referred to the input (finding H1). The strobe is
  now in phi2 of a decision cycle of its own, over 100 ns after sample B.
- The plan's preset tied the SC node to the replica's inputs. The v_cal taps then carried the
  node's charge, and the bias loop, which crosses over near 0.3 MHz, let x move by 6.4 mV for
  about five clocks, a -0.39% (tt) to -0.80% (ss_hot) bias of the decision (finding H2). The
  preset now shorts the two sides of the node and of the cap nodes, so each half settles from
  zero as v_out*(1 - a^4), a = 0.337, a scale that both halves share. Cg is 1.7% smaller for it.
- Sample A was first released by a set-reset latch 3 ns after phi1's fall. The held island still
  lagged vref by 0.10 mV from the cap node's ramp, and the preamplifier's first stage had not
  followed it back (1.85 mV at its output), so the auto-zero stored 0.22 mV. Every -0.22 mV trial
  was decided high (3 of 6 wrong, scratch runs of the master bench at tt before commit cc3e568). Native n auto-zero switches were ruled out as the cause: regular-VT ones gave the
  same offset. The islands are now released at pol's fall, about 50 ns after the cap nodes
  stop, which leaves no state in cds, and the master bench decides +-0.21 to +-0.22 mV right at
  the four corners (CI of commit 369ef69).
- With clkgen stopped under reset, the replica's out1 had no load and ran to a rail. While
  clkgen is idle, cds now keeps sc_res's phi1 gate on beside its reset, which ties out1 to vref.
  That alone did not mend the first trial: the filter bench still froze on code 32 (1.0558 MHz),
  its first trial reading -0.82 mV where the later ones extrapolate to about +1.4 mV (``sim
  filter tt`` with and without the tie, before commit 1960aeb). The cause was the start-up below.
- A supply ramp showed that the filter itself starts slowly. The DAC's output arrives 3 to 5 us
  after the ramp, the cells' and the replica's common-mode loops then start with their PI
  capacitors empty and slew them up at about 0.1 V/us, and the output common modes overshoot
  to the rail on the way (scratch cuts of the filter deck with rst_n held, run to 16 us, at the
  four corners). A release at 4 us calibrated a replica that was not working yet. rst_n must
  therefore stay low for 24 us from the start of the supply ramp, and the filter bench releases
  it at exactly that time. The output common mode is within 10 mV of its value at the release
  from 12.2 us (tt), 17.7 us (ss_cold), 14.8 us (ss_hot) and 10.1 us (ff_cold), 7.0 to 14.6 us
  before the first trial (cm_start_us and start_margin_us, CI of commit 369ef69). A faster start-up would need the common-mode loops'
  integrators preset, which changes the drawn cell.
- d_cosim drives no output before its first input event, so with the clock starting just
  before the release the DAC sat at code 0 through the hold and jumped to 32 at the first clk
  edge, which threw the ladder's common mode 230 mV off (``sim filter`` at tt before commit
  ba92465). A gate-level SAR drives its reset state
  at once; the bench gives d_cosim one clk pulse at 1.2 us for the same effect.
- With every decision right, the master still balanced 0.67 code above the filter's need at tt
  (code 29, 1.0157 MHz, where 28 gives 1.0034; ``sim filter`` at the four corners on the tree of
  commit 125a30f), the systematic error that the review after three landings calls G3. With the spread of the last CI (1.28% sigma over 30 samples) about a mean
  1.6% high, the largest of 30 samples can be expected near the +4% edge (an estimate). Cg is
  trimmed by 0.94% of the switched capacitance to centre tt: tt then froze on 28 (1.0033 MHz)
  and the 30 samples lay at 0.9787 to 1.0278 MHz, while ss_cold moved from 46 to 45 and ff_cold
  from 9 to 8 (CI of commit 369ef69).

Earlier failures of the first cut: the bias loop had 21 degrees of margin with the v_cal load
inside it (tail and mirror resized, 2 pF on vg); start-up failed at ss_hot while it sensed the
NMOS bias node alone (it senses the string too, and pulls the cascode gate down).

First-cut failures kept from the earlier notes: mismatched mirror and cascode sizes lost 20% of
G; L = 2 um output cascodes sat in triode; plain pfet_01v8 did not fit under 1.62 V in the
first-cut cell; lvt switches were off at ss_cold, so the master's transmission gates use the
native nfet_03v3_nvt; the SC node's common mode wandered with a floating hold cap, so each side
has its own grounded caps; a slow island reset lagged sample A, so the reset opens after sc_res's
phi1 gate; the DAC's units sat near triode until the unit finger was 1 um wide; I_lsb is 1.7% low
at ss_cold, common to all outputs, so the calibration absorbs it.

3. Crossings
============

Each block's shortest bench ran once, outside CI, at the crossings of the ranges that the four
corners leave out, with ``tools/crossings.toml`` (the project's configuration with four more
corners):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and MIM
   * - x_ss_cold_nom
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - x_ff_hot_lowv
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - x_ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - x_ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

The results are in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit
     - Result at the four crossings
   * - bias
     - after c8142f3
     - bias_pm 55.5 to 64.5 degrees, startup 1.88 to 2.92 us: met
   * - itune_dac
     - after c8142f3
     - rounding 0.4996 to 0.5007 LSB, DNL at most 0.046 LSB: met
   * - sc_res
     - 21c2953
     - sc_switch_err 0.022 to 0.126%: met
   * - strongarm
     - 21c2953
     - offset without mismatch -0.003 (x_ss_cold_nom), -0.202 (x_ff_hot_lowv), +0.002
       (x_ss_rc_low) and -1.320 mV (x_ff_rc_high): listed in signoff/pending
   * - strongarm
     - after 2e41dd0
     - with lvt n switches in stage 2's auto-zero: offset without mismatch 0.002, 0.0002, 0.002
       and -0.044 mV; at the four corners -0.006 to 0.002 mV; taken out again (wrong decision
       in the filter at ss_cold), see below
   * - master
     - 21c2953
     - 6 strobes, 0 wrong decisions, settling in 8 cycles, phi1-phi2 gap 5.1 to 11.5 ns: met
   * - vi_loop
     - ae56bce
     - pm 63.8 to 76.1 degrees; excess phase 2.32 to 3.04 degrees at 1 MHz: met
   * - vi_loop
     - 4900fe8
     - by double injection, cell D in the ladder and the replica, at the twelve crossings of
       1.62 and 1.98 V with -40 and 85 C for tt, ss and ff with low passives (the x_*_low
       corners): pm 60.96 (x_tt_198_m40_low, common mode) to 64.13 degrees: met
   * - gm_dc
     - ae56bce
     - cmfb_pm 49.77 degrees at x_ss_rc_low (50.0 needed) and up to 58.4 elsewhere; chord error
       at most 0.012%; G*R_node 78.7 at x_ff_hot_lowv
   * - gm_dc
     - fc58ea1
     - cmfb_pm 56.13 to 67.36 degrees on the schematic and 52.72 to 58.70 on the extraction,
       after the new PI compensation: met

**The comparator's offset at the hot fast crossings** was not seen at the four corners (0.03 mV
or less). Without the bench's 30 mV island drops (phi2 resetting the cap nodes) the offset at
x_ff_rc_high fell to 0.04 mV, so the drops were the cause, not the hold. Each drop drove the
second stage's coupling node b2p 0.53 V below vref, where the native n switch of the auto-zero,
its gate at 0 V, conducted at ff and 85 C. b2p ended 108 mV above b2n at zero input, 1.32 mV at
the comparator's inputs (scratch copies of the strongarm bench's deck at x_ff_rc_high). Stage 2's
n switches are now nfet_01v8_lvt, which stays off there, and the lvt p switch still closes the
auto-zero at ss_cold. The offset is now -0.044 mV at x_ff_rc_high (``sim strongarm`` through
tools/crossings.toml at the four crossings and at the four corners, tree after commit 2e41dd0),
and its sigma over 30 samples at tt fell from 0.062 to 0.047 mV (``sim strongarm tt x30``, the
same tree). The filter bench, however, decided a trial wrong with that
comparator at ss_cold (-1.05 mV at the comparator decided high, code 43, 0.9685 MHz) and in
mismatch sample 1 at tt, where the native switches decided every trial right (CI of commit
01313d4 against the CI of commit 4ada175). The lvt n switch is weak at ss_cold (1.62 V on its
gate, 0.9 V at its source), which is the first suspect. The native switches are back: the filter at ss_cold
then froze on code 45 (0.98887 MHz) with every trial decided right (``sim filter ss_cold``, the
tree of commit 01313d4 with the native switches). That wrong decision came with the strobe on a
moving cap node, which is gone (section 2, "The master's decision on still nodes"). All four
auto-zero n switches are now regular-VT nfet_01v8, which stay off at any swing of the coupling
nodes, while the lvt p switches close the auto-zero at ss_cold: the offset is 0.055 mV at
x_ff_rc_high and -0.010 to +0.016 mV at the other three crossings and the four corners (``sim
strongarm`` through tools/crossings.toml, tree of commit 125a30f), and the filter bench decides
every trial outside the 0.2 mV margin right at the four corners with them. The common-mode loop's margin at ss with low passives, 0.23
degree under its row at first, was mended with the compensation for the drawn cell (section 2).
The filter bench was not run at the crossings.

4. The extracted cell and the calibration's accuracy
====================================================

Runs named ``x-sim BENCH C`` below are ``signoff sim`` with the tree's default configuration
(gm_cell's extraction in every instance) on the working tree of this change, before its commit;
those marked "schematic" took ``--schematic -D gm_wires=gm_wires``.

**The extraction cost 1.4 to 1.8 times a schematic run.** The merged extraction holds 1,117
capacitors on 119 nets a cell, 999 of them couplings, and its sense resistors are 48 strips
with their own nodes. The time points were the same as the schematic's (11,883 against 11,860 at
tt), so the cost lay in each Newton iteration. Scratch cuts of the filter deck (3 us of
calibration at tt, four runs in parallel) took 215 s on the schematic, 308 s on the full
extraction, 261 s with the couplings under 1 fF grounded and 249 s with all of them grounded.
tools/ground_couplings.py (``make``) now moves every coupling under 1 fF to vss at both of its
nets, so each net keeps its total: 677 of 999 couplings go. The filter at the four corners on
the full and on the reduced extraction (commit 708506c's circuits, ``sim filter`` with each
netlist) froze on the same codes (28, 45, 52, 8), f3db 1.0002, 0.98513 against 0.98518,
1.0191 and 0.98446 against 0.98451 MHz, noise and power the same to five digits, hd3 within
0.04 dB (-69.586 against -69.550 dBc at tt), which is about twice what a change of tmax alone
moves it. Merging the sense resistor's strips saved a further 5% in a scratch cut and was left
out. Two bench settings did the rest, with figures unchanged (code, f3db to five digits, hd3
within 0.014 dB at tt and ff_cold): tmax 50 ns, which thins the reset hold from 2,266 to 588
points, and KLU, which factors the denser matrix in 28% less time than Sparse 1.3. ngspice's
noise analysis refuses KLU, so the deck takes Sparse back for its .op, .ac and .noise.

**Every MIM capacitor is a count of one unit.** Cg, cds's C1 and C2, the hold caps and the
ladder's C1 to C3 are now m = N instances of one 5.3 um unit (59.4 fF at tt). C_x stays a plate
of its own, because it stands in for C1's series term with the island's C_in, which no count of
MIM can follow. Its own edge term moves the halves apart by 0.06 to 0.40% over the corners
(halves_pct, ``x-sim sc_res`` at the four corners), half of which reaches the balance. The
sc_switch_err row now takes its reference from the node itself: the 40 units measured on a copy,
the 20 fF of estimated wiring and the switches' junctions measured on off copies (8.5 fF at tt).
Against the units and wiring alone it read -0.42% at tt, which was those junctions.

**Each ladder node's own capacitance.** The node_cap bench drives each pin pair of the extracted
cell with the others held: 17.5 fF (out1), 21.6 fF (out2), 42.2 fF (input) and 675.9 fF (sense
string) differential at tt. A ladder node therefore carries 0.796 pF (n1) or 0.757 pF (n2, n3)
of its own, where the ladder had subtracted only the sense string's design 0.625 pF. The MIM
counts now make up the rest.

**f3db within 1% at every corner (row f3db_close).** Three attempts, each ``x-sim filter`` at the
four corners; code_miss_lsb is the frozen code minus the fractional code of 1.00 MHz:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0: before (CI of commit 369ef69, schematic)
     - 28, 1.0033 MHz, +0.24
     - 45, 0.9889, about -1.1
     - 52, 1.0210, about +2.2
     - 8, 0.9894, about -0.6
   * - 1: one MIM unit, node capacitance subtracted, wire loads on sc_res and cds
     - 25, 0.9811, -1.32
     - 45, 0.9769
     - 51, 1.0015
     - 5, 0.9805
   * - 2: n+ diffusion lead resistors at 0.93 of tau_x, C1 of 118 units
     - 25, 1.0017, +0.12
     - 45, 1.0081, +0.83
     - 51, 1.0225, +2.29
     - 5, 0.9998, -0.01
   * - 3: the lead resistors at tau_lead = tau_x at tt
     - 25, 0.9968, -0.24
     - 45, 1.0030, +0.28
     - 51, 1.0160, +1.68
     - 5, 0.9961, -0.21

Attempt 1 printed code_miss_lsb only at tt (its noise analysis stopped on KLU, see above); the
others are read from f3db at the frozen code. The first attempt moved every corner by the same
amount, as a change of the capacitor ratio must. What moved with temperature was on the
filter's side: the model fits put the cell's excess phase at tau_x = 7.7 ns at tt, 7.7 ns at
ss_cold, 10.4 ns at ss_hot and 5.5 ns at ff_cold at the calibrated codes, while the poly lead
resistors gave 7.6, 9.5, 10.0 and 5.6 ns. Each nanosecond of surplus lowers f3db by about 0.8%
(the model filter at ss_cold with the lead resistors scaled, scratch runs of the model deck of
the CI of commit 369ef69). The lead resistors are now n+ diffusion, whose 1400 ppm/K leaves
0.9 ns at ss_cold. The model's ideal master now lands on the code nearest 1.00 MHz at tt, ss_cold
and ff_cold and one code high at ss_hot (``x-sim model_sweep`` at the four corners, attempt 2).
The transistor master sits one code above the model's at ss_cold and ss_hot, where the replica's
out1 conductance takes 0.53% and 0.83% of G (out1_loss_pct, ``x-sim master``; 0.33% at tt,
0.25% at ff_cold). That loss is g_o of the folded outputs against the SC resistor's 40 kohm a
side; halving it needs twice C_sc and G_rep = G/2, against the architecture's R1 x 4. So ss_hot
stays 1.6% high and the row stays in signoff/pending. The CI of commit 74f7423 gave attempt 3's
figures to every printed digit at the four corners, a spread of 0.69% (codes 24 to 27) and
0.9876 to 1.0240 MHz over the 30 samples.

**The V-to-I loops at the corner's own currents.** vi_loop now takes ib and Itune from the bias
block and the DAC at codes 0 and 63 (ib 8.60 uA at ss_hot to 11.93 uA at ff_cold, Itune 10.4 to
36.0 uA) and drives each instance's loop differentially and in common mode. On the schematic
with the old method the least margin was 62.2 to 79.4 degrees, with the new one 60.9 to 78.1
(``sim vi_loop`` at the four corners, tree of commit 708506c with and without the new bench).
On the extraction the common-mode loop is the lesser everywhere: 56.1 degrees at ff_cold
against 66.2 for the differential loop (merged extraction), 55.9 on the reduced one, the one
figure that the coupling reduction moved by more than 0.1 (``x-sim vi_loop`` at the four
corners). gm_dc's first version on the corner's own currents, with bias and the DAC in the deck, did not
reach a DC operating point on the extraction at tt (gmin stepping failed, then a transient op).
A second, run after the CI of commit 74f7423 with a 50 us pseudo-transient operating point, gave
cmfb_pm 48.99 degrees at ff_cold on the extraction: K4, four pairs at code 63, crossed at 12.1 MHz
with ib = 11.93 uA and Itune = 36.0 uA from the bias and the DAC, against 51.97 degrees at
10.0 MHz with the ideal 10 and 30.1 uA.

gm_dc now finds the corner's currents in two cheap steps. Bias and the DAC at codes 0 and 63
first drive voltage sources held at 0.7 V, which are then moved to each cell's ib and itune pin
voltages. The currents read there are copied into the cells' ideal sources, and a third
operating point solves the K instances. Every step converged by dynamic gmin stepping at the four
corners and the crossings. It reads ib 8.60 (ss_hot) to 11.93 uA (ff_cold), and Itune 10.4 to
14.5 uA at code 0 and 25.8 to 36.0 uA at code 63. On it, the present cmfb_amp gave 49.29 degrees
for K4 at ff_cold (12.1 MHz) and 57.86 for K1 at ss_hot (0.44 MHz). A stage AC of that loop at
ff_cold put about -32 degrees of excess phase at 12 MHz in the amplifier from mid to z: the load
mirror's pole on ya at about 11 MHz (52 fF of drawn wiring on two lvt pfets of 1/2) and z's pole
at about 36 MHz (71 fF against Rz). The follower added about -6 degrees, the node about -5, and
the sense capacitors +4. Four variants, each a scratch copy of the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Variant
     - K4 at ff_cold, degrees
     - K1 at ss_hot, degrees
     - output CM error at ff_cold, mV
   * - present: load mirror 1/2, Rz 44 kohm
     - 49.29
     - 57.86
     - 4.6
   * - load mirror 2/1, Rz 44 kohm
     - 51.18
     - 58.81
     - 9.2
   * - load mirror 2/1, Rz 40 kohm
     - 55.01
     - 55.29
     - 9.2 (6.7 at ss_hot)
   * - load mirror 2/0.5, Rz 44 kohm
     - 49.39
     - 59.92
     - 24.8
   * - Rz 38 kohm alone
     - 54.21
     - 52.39
     - 4.6

The third variant is drawn: the load mirror 2/1 (the same gate area) halves the ya pole's share,
and Rz 40 kohm lowers the mid-band gain and so the four-pair crossover, while the zero, now at
0.31 MHz, still leaves the one-pair loop 55 degrees. The mirror's lower Vsg moves the systematic
output common-mode error from 4.6 to at most 9.2 mV; no row limits it, and the filter's figures
did not move. On the new drawing (``signoff run signoff/gm_cell.toml``: SIGNOFF PASS, 54,850
um^2 as before) cmfb_pm is 59.18 (tt), 61.26 (ss_cold), 55.28 (ss_hot) and 54.88 degrees
(ff_cold), K1 the least at tt, ss_cold and ss_hot and K4 at ff_cold (``x-sim gm_dc`` at
the four corners), and 54.21 to 62.36 at the crossings, least at ss, -40 C with low passives
(``signoff sim tools/crossings.toml gm_dc``). The filter at the four corners froze on the same
codes with every figure unchanged to its printed digits (25, 45, 51, 5; f3db 0.99683, 1.00296,
1.01605, 0.99607 MHz; hd3 -69.51, -70.04, -67.93, -65.89 dBc; ``x-sim filter`` at the four
corners), and vi_loop's pm stayed 55.85 to 72.00 degrees (``x-sim vi_loop``). The CI of
commit 8115b5c gave the same figures at the four corners, the least mismatch-sample f3db 0.9879
and the greatest 1.0230 MHz, an offset sigma of 5.34 mV and gm_sigma 0.57% (30 samples each),
in 33 min 10 s on 8 cores with the 34 filter runs at 3 min 16 s to 4 min 56 s each.

**gm_cell's matching and the gradient bench.** The pairs that set G and the offset are now
drawn around one centroid in the rows they used: MFP/MFN with their cascodes (ABBA CD BAAB) and
MB2 between them, the fold sources MP1/MP2 around MPR, MTA/MTB around MT0, MS1P/MS1N around MB0
and MB1, the op-amps' input pairs in a ptap ring each, and the CM sinks MM1/MM2 and MR1/MR2 side
by side at the axis. The top resistor row is mirrored, R1 sits on the axis, and the CM sense
string's halves are interleaved between two dummies. A device right of the axis is the mirror
image of its partner, and each differential net's stubs and tracks are placed at mirrored
positions: every pair's extracted capacitance is within 4.1% of its partner's (dp/dn 3.5%,
cczp/cczn 4.1%; tools/pair_caps.py on the merged extraction). Ptap strips lie under the resistor
and MIM block and a ptap ring runs round the cell. The cell grew from 54,850 to 65,919 um^2
(``signoff run signoff/gm_cell.toml``, SIGNOFF PASS). The gradient bench (``make gradient``,
bench gm_gradient on the schematic, each device shifted by 1 mV per 100 um at its drawn centroid)
gives, for the x and the y gradient:

.. list-table::
   :header-rows: 1

   * - Drawing
     - offset, x (out1, out2), mV
     - G, x, %
     - offset, y, mV
     - G, y, %
   * - before (commit 8115b5c)
     - -0.039, -1.35
     - +0.421
     - 0.000
     - +0.193
   * - matched pairs, first cut
     - +1.378, +0.947
     - -0.592
     - 0.000
     - +0.007
   * - CM sinks at the axis, MB1 with MB0, MB2 with MFP/MFN
     - +0.354, +0.433
     - -0.001
     - 0.000
     - -0.030

The first cut left MB1 42 um from MB0 (-0.52% of G) and the CM sinks MM1P/MM1N 105 um apart
(+0.87 mV), where their mirrored positions add. Its y figure was a cancellation between MB1's
row below MB0 and MB2's row above MFP/MFN, of 0.22% each. A scan that tilted one device at a time
found these (scratch runs of gm_gradient). Every figure of the last drawing is under a tenth of the
random sigma (0.5 mV, 0.06%). The redrawn cell moved the filter's f3db up by about 0.9% at the
same code (25 at tt: 0.9968 to 1.0060 MHz; ``x-sim filter`` at the four corners), because the
drawn finger counts of the mirrors changed (MB0 now two fingers like MB1, MTA/MTB eight against
MT0's four), which the extraction simulates and the replica's schematic does not. The ladder's
counts went from 118, 250 and 102 to 119, 252 and 103 units (node_cap on the new extraction:
0.808 pF on n1, 0.768 pF on n2 and n3). cmfb_pm is 60.03 (tt), 62.74 (ss_cold), 56.25 (ss_hot)
and 52.30 degrees (ff_cold), 55.26 to 61.09 at the crossings, and vi_loop's pm 52.80 to 69.87
(``x-sim gm_dc`` and ``vi_loop`` at the four corners, crossings through tools/crossings.toml).
The CI of commit 582447b gave f3db 0.9976, 1.0054, 1.0202 and 0.9943 MHz at the four corners,
the 30 samples 0.9922 to 1.0246 MHz with a spread of 0.82%, an output offset sigma of 7.53 mV
(5.34 mV on the earlier drawing) and gm_offset 3.79 mV (5.07 mV), in 28 min 53 s on 8 cores.
Why the filter's offset sigma rose while a cell's fell was not looked into; the row's limit is
15 mV.
Four failures were met while drawing it. Fold sources drawn in 25 um fingers failed the
latch-up rule LU.3 (diffusion over 15 um from a tap) and are 12.5 um fingers now. 0.6 um
between units failed nsdm.1 and psdm.1 and is 0.8 um. The first substrate strips under the
resistor row failed on psdm near the resistor marks and on li and met1 notches where strips met.
The top strip moved up, and li and met1 now cover each strip whole. The risers of z and vf, the
CMA amplifier's follower gate and drain, ran side by side (14.6 fF) and took cmfb_pm at ff_cold to
49.81 degrees, so risers are kept 2 um apart. A stale GDS also misled one run: an older copy of
the drawing script wrote a newer build/gds/gm_cell.gds, so make skipped the redraw. Every
figure above comes from a redraw made with the GDS removed first.

Of the 204 decisions in the 34 filter runs of the CI of commit 0f5201b, 203 agree with the sign
of their input. Decision 5 at tt reads -0.067 mV and decides high, inside the 0.2 mV margin of
cmp_wrong, which therefore counts none.

5. Budgets of the plan
======================

The architecture's budgets that are still missed are listed with their figures.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Measured
     - Run
   * - excess phase of G at 1 MHz
     - at most 0.4 degree
     - 2.77 to 4.18 degrees on the extraction
     - vi_loop's phase_1m_deg at the four corners, CI of commit 4900fe8
   * - G*R_node with four pairs
     - at least 100
     - 86.1 at ss_hot (113.6 to 155.3 at the other corners), 78.7 at the crossing x_ff_hot_lowv
     - ``sim gm_dc`` at the four corners, commit cddea4e (schematic)
   * - CMFB loop margin
     - at least 60 degrees
     - 51.10 at ff_cold on the extraction
     - row cmfb_pm, CI of commit 4900fe8
   * - filter bench run time
     - 5 minutes at tt, 10 elsewhere
     - 7.8 to 12.7 minutes on the extraction, seven to ten simulations in parallel
     - ``x-sim filter`` at the four corners (section 4)
