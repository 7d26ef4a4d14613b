# gmc_filter

A self-calibrating third-order Butterworth gm-C low-pass filter, 1.00 MHz, on SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 85 C), for the baseband of a 2.4 GHz direct-conversion receiver. Four
identical translinear transconductors form a leapfrog ladder with integrating capacitors in the
ratio 1:2:1. At each power-up a replica transconductor loaded by a switched-capacitor resistor,
a correlated double sampler, a StrongARM comparator and a successive-approximation search in
SystemVerilog set the 6-bit current DAC that tunes every transconductor, so the -3 dB frequency
absorbs process, supply and temperature.

Every analog block is transistors on the kit and the SAR is RTL run through ngspice's d_cosim.
A Verilog-A model, fitted at each corner to runs of the blocks, follows the transistor filter
within 0.5% and carries the sweeps over all 64 codes and over the clock frequency. The SAR has a
self-checking bench against the model's master and goes through the stock OpenROAD flow on
sky130_fd_sc_hd. The datasheet is `doc/datasheet.rst`.
The whole circuit calibrates itself at the four corners of the specification and under mismatch.
The transconductor (gm_cell) is drawn by a klayout.db script and passes Magic DRC and netgen LVS.
Every instance of it in the filter's benches simulates its capacitance extraction, fingers
merged and couplings under 1 fF grounded (`make extracted`), in CI as in design runs.
What is not met or not built is listed, with its reason, in `signoff/pending`.

## Block diagram

```
 inp,inn ──► [ LADDER: cells D A B C, caps 1:2:1 ] ──► outp,outn (2 pF/side)
                         ▲ Itune x4
 clk ─► [ CLKGEN φ1 φ2 ]─┼──────────────────────────────┐   (stopped by done or rst_n low)
 vref ─► [ BIAS ] ─► [ ITUNE_DAC 6b, 5 outputs ] ◄─ [ OVR MUX ] ◄─ ovr_en, ovr_code
                         │ Itune x1 (half an LSB low)  ▲ sar_code
   [ MASTER: replica (R1 x4) ─► SC resistor ─► CDS ─► STRONGARM ]─cmp─► [ SAR (SystemVerilog) ]
                ▲ pol, smp, pre, dec ◄────────────────────────────────── rst_n ─► done, code
```

## Results

The datasheet, `doc/datasheet.rst`, gives these figures with their conditions and plots. The
figures below come from this run, on one thread an ngspice run:

| Run | What was run |
|---|---|
| CI run | `bash .ci/run` on a clean clone of commit 4900fe8 with HOME empty: SIGNOFF PASS for gm_cell, SIGNOFF OPEN for gmc_filter (row f3db_close at ss_hot, listed in `signoff/pending`), every planted fault caught, 31 min 59 s on 8 cores; figures from its `spec/values.csv` and run folders |

Every row that simulates gm_cell takes its extraction in every instance (fingers merged,
couplings under 1 fF grounded); the other blocks, which are not drawn, are their schematics.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f3db, MHz after calibration (code) | 0.96 to 1.04 | 0.9994 (25) | 1.0061 (45) | 1.0258 (51) | 0.9939 (5) | met |
| f3db_close, MHz; code_miss_lsb | 0.99 to 1.01 | 0.9994; -0.05 | 1.0061; +0.60 | 1.0258; +2.53 | 0.9939; -0.32 | missed at ss_hot |
| done, cycles (done_fast) | <= 200 (<= 80) | 74 | 74 | 74 | 74 | met |
| hd3, dBc | <= -35 (stretch -40) | -68.7 | -68.3 | -66.7 | -66.7 | met, stretch met |
| noise at 100 kHz, nV/rtHz | <= 500 (stretch 250) | 225.7 | | | | met, stretch met |
| power, mW | <= 6 | 3.70 | | | | met |
| cmp_wrong (0.2 mV margin), decisions / strobes | 0 / 6 | 0 / 6 | 0 / 6 | 0 / 6 | 0 / 6 | met |
| cmp_wrong_samples | 0 in every sample | 0 in all 30 samples | | | | met |
| spread, sigma/mean of f3db | <= 2% | 1.05% over 30 samples (codes 24 to 27) | | | | met |
| f3db_every_sample, MHz | 0.96 to 1.04 | 0.9787 to 1.0358 over 30 samples | | | | met |
| offset, sigma of vos | <= 15 mV | 5.54 mV over 30 samples | | | | met |
| replica_offset, LSB for 10 mV | within +-0.1 | 0.025 | 0.005 | 0.004 | 0.035 | met |
| cmp_settle, uV at the strobe | <= 50 | 0.052 | 0.018 | 0.059 | 0.038 | met |
| pm, degrees (V-to-I loops of cell D in the ladder and of the replica, differential and common mode) | >= 50 | 70.5 | 74.4 | 77.6 | 61.1 | met |
| cmfb_pm, degrees (at the corner's own bias currents) | >= 50 | 60.0 | 62.7 | 56.3 | 51.1 | met |
| bias_pm, degrees | >= 50 | 60.3 | 51.9 | 64.2 | 54.2 | met |
| startup, us (vref from a low-impedance source) | <= 4 | 2.73 | 3.63 | 2.77 | 2.21 | met |
| gm_sigma, sigma/mean of G a cell | <= 0.8% | 0.64% over 30 samples | | | | met |
| gm_offset, sigma a cell | <= 8 mV | 5.29 mV over 30 samples | | | | met |
| cmp_offset, sigma | <= 0.144 mV | 0.037 mV over 30 samples | | | | met |
| rounding at codes 0, 28, 63, LSB | 0.45 to 0.55 | 0.5000 | 0.5007 | 0.5004 | 0.4995 | met |
| sc_switch_err, % | within +-0.2 | -0.067 | 0.060 | 0.054 | -0.189 | met |
| gm_cell DRC, LVS | 0 errors, match | 0 and 0 errors (KLayout, Magic), LVS match, 65,919 um^2; gradient shifts under a tenth of the random sigma (`make gradient`) | | | | met |
| model, err_pct (Verilog-A against transistors) | <= 3% | 0.46 | 0.31 | 0.37 | 0.63 | met |
| sar, failures (34 searches) | 0 | 0 | | | | met |
| flow_setup, flow_hold (ns), flow_drc | >= 0, >= 0, 0 | 75.94, 0.21, 0 | | | | met |

The calibration freezes on the code nearest 1.00 MHz at tt and ff_cold, 0.60 codes above the
fractional code of 1.00 MHz at ss_cold (within f3db_close) and 2.53 codes above it at ss_hot,
because the replica's out1 conductance and the cell's excess phase both grow with temperature
(`gmc_filter:spec:f3db_close` and `replica_out1_resistance` in `signoff/pending`). The code read
at the operating point before .ac equals the frozen code at every corner and sample (CI run).
The V-to-I loops also keep 60.96 to 64.13 degrees at the twelve crossings of 1.62 and 1.98 V with
-40 and 85 C for tt, ss and ff transistors with low passives (`signoff sim tools/crossings.toml
vi_loop` on the tree of commit 4900fe8). The filter needs rst_n held low for 24 us from the
start of its supply ramp (datasheet, section 3.1).

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/gmc_filter.toml` judges every
  row of the specification. Its last line is the verdict, and only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with its XSPICE code models, Verilator (ngspice's `vlnggen` builds the SAR's d_cosim
  library from `rtl/`), the SKY130 kit under `$PDK_ROOT/sky130A`, make and a C++ compiler.
- KLayout's Python module (`$PYTHON_EXE`), which draws gm_cell, and KLayout, Magic and Netgen, which
  signoff's drawn checks run (`signoff run signoff/gm_cell.toml`).
- Yosys, OpenROAD and the OpenROAD flow scripts at `$FLOW_HOME` (platform sky130hd), which take the
  SAR from RTL to a routed layout (`make flow`, bench `sar_flow`).
- OpenVAF, which compiles the Verilog-A model (`models/`) for ngspice, and Icarus Verilog
  (iverilog, vvp), which runs the SAR's reset test in pytest.
- Python 3 with numpy and scipy (the measurement package `gmcmeas`), pytest and matplotlib (the
  datasheet's plots).

## Commands

On a fresh machine of the project's kind, each of these does all the set-up it needs
(`tools/setup.sh`: Debian packages, a check for the EDA tools, the Python packages):

    make filter     # the main job: the filter bench at the typical corner, printing its figures
    make check      # the tests: pytest, then both signoff runs, then signoff/pending
    make gds        # gm_cell's layout, build/gds/gm_cell.gds, from tools/draw_gm_cell.py
    make extracted  # its extraction (signoff extract), fingers merged, couplings under 1 fF grounded
    make wires      # cells/gm_wires.sp, the replica's wire loads, from that extraction (committed)
    make gradient   # gm_cell's offset and G shifts under threshold gradients, on its drawn centroids
    make sweeps     # the model's f3db at all 64 codes and its calibration against f_clk (not in CI)
    make flow       # the SAR through the stock OpenROAD flow (flow/config.mk, sky130hd) into build/flow
    make sar-spice  # the routed SAR as kit-cell SPICE, for the design bench sar_power
    make plots      # the datasheet's plots in doc/plots (after make signoff and make sweeps)

`bash .ci/run` runs `make check` and prints its own run time. `make filter` runs the supply ramp,
24 us of reset, the calibration, the offset window and the 200 kHz sine in one transient, then
.op, .ac and .noise at the frozen code, and prints f3db_mhz, done_cycles, code, code_op, vos_mv,
hd3_dbc, vn_nv, power_mw, gain_db, the node common modes, the comparator's input and decision at
every trial (cmp_in_mv_k, cmp_out_k) and the start-up margins (bias_start_us, cm_start_us,
start_margin_us).
A single design bench runs with `signoff sim signoff/gmc_filter.toml BENCH --corner tt`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf blocks, one a file: gm_cell and the replica gm_rep (both gm_body with R1; gm_body holds vi_opamp, cmfb_amp and the wiring gm_wires), itune_dac (with the override mux; written by `tools/itune_dac_netlist.py`), bias, sc_res, cds, clkgen, strongarm |
| `levels/` | the levels above, included by the decks: ladder, master, gmc_core (the analog top) |
| `rtl/` | the SAR (`sar.sv`) and its d_cosim wrapper with one input and one output vector |
| `models/` | the Verilog-A model: the cell (`gmc_cell.va`), the master (`gmc_master.va`, `master_model.sp`) and the model filter (`filter_model.sp`) |
| `benches/` | `filter.sp` (with `fixture.sp`), `vi_loop.sp` (run by `python3 -m gmcmeas vi_loop`), the SAR bench (`sar.sp`, run by `sar.py`); `model/`: the model bench's decks; `design/`: single-block benches, the code sweep and gm_cell's gradient bench (`gm_gradient.sp`, run by `gm_gradient.py`) |
| `gmcmeas/` | reads ngspice raw files and measures -3 dB frequency, HD3 by FFT, offset, spread, noise; `python3 -m gmcmeas filter` is the filter bench's post step, `python3 -m gmcmeas model` the model bench, `python3 -m gmcmeas vi_loop` the V-to-I loop bench (`loop.py`: the loop broken at the op-amps' inverting inputs of the extracted or schematic cell, T from a voltage and a current injection) |
| `tests/` | pytest cases, the SAR's reset test in Icarus (`sar_reset_tb.sv`); `cases/`: test inputs written here, with their generator; `faults/`: the planted faults (two in circuits, one in the layout, one in the logic) that the sign-off's fault check applies to a copy; `post_faults/`: planted bugs in the filter's post step, which `test_filter_post.py` applies to a copy of `gmcmeas` and must catch on the known run that `cases/make_filter_run.py` writes |
| `flow/` | the SAR's flow configuration (`config.mk`) and constraints (`sar.sdc`) |
| `signoff/` | `gmc_filter.toml` (kind models), `gm_cell.toml` (kind analog: the drawn cell), the locked `gmc_filter.limits.toml`, `pending` |
| `tools/` | `draw_gm_cell.py` (the layout), `plot_gm_cell_layout.py` (its picture), `plot_filter.py` and `plot_model.py` (the datasheet's curves), `merge_fingers.py` and `ground_couplings.py` (the extraction that the filter simulates), `gm_wires.py` (the replica's wire loads from that extraction), `pair_caps.py` (each differential pair's extracted capacitance), the DAC's netlist writer, `crossings.toml` (block benches at the crossings of the ranges, outside CI), the set-up script |
| `doc/` | `datasheet.rst`, `design_review.rst` (every review finding and how it is handled), `design_notes.rst` (failures met, with cause and fix), `plots/` |
