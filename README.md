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
figures below come from these runs, all on one thread an ngspice run:

| Run | What was run |
|---|---|
| CI run | `bash .ci/run` on a clean clone of commit 369ef69 with HOME empty: SIGNOFF PASS for gm_cell and for gmc_filter, in 61 min 44 s on 8 cores; figures from its `spec/values.csv` and run folders |
| extraction runs | `signoff sim signoff/gmc_filter.toml BENCH` with the -D set of `signoff/gmc_filter.toml`, which puts gm_cell's extraction (fingers merged) into every instance, at commit fc58ea1, before the master's decision was redesigned |

The CI takes every filter figure on the schematics, with gm_cell's wiring from its own extraction as
estimated loads (see `extracted_cell_in_filter` in `signoff/pending`). The extraction runs give
the drawn cell's figures in the column "extracted".

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run | Extracted (extraction runs) | Status |
|---|---|---|---|---|---|---|---|---|
| f3db, MHz after calibration (code) | 0.96 to 1.04 | 1.0033 (28) | 0.9889 (45) | 1.0210 (52) | 0.9894 (8) | CI run | 1.0126 (29) at tt | met |
| done, cycles (done_fast) | <= 200 (<= 80) | 74 | 74 | 74 | 74 | CI run | 140 at tt | met |
| hd3, dBc | <= -35 (stretch -40) | -70.1 | -69.7 | -68.1 | -68.8 | CI run | -69.7 at tt | met, stretch met |
| noise at 100 kHz, nV/rtHz | <= 500 (stretch 250) | 225.2 | | | | CI run | 225.1 | met, stretch met |
| power, mW | <= 6 | 3.74 | | | | CI run | 3.75 | met |
| cmp_wrong (0.2 mV margin), decisions / strobes | 0 / 6 | 0 / 6 | 0 / 6 | 0 / 6 | 0 / 6 | CI run | 0 / 6 at tt (1 mV margin) | met |
| cmp_wrong_samples | 0 in every sample | 0 in all 30 samples | | | | CI run | not run | met |
| spread, sigma/mean of f3db | <= 2% | 1.13% over 30 samples (codes 26 to 29) | | | | CI run | not run | met |
| f3db_every_sample, MHz | 0.96 to 1.04 | 0.9787 to 1.0278 over 30 samples | | | | CI run | not run | met |
| offset, sigma of vos | <= 15 mV | 5.86 mV over 30 samples | | | | CI run | not run | met |
| replica_offset, LSB for 10 mV | within +-0.1 | -0.0002 | -0.0019 | -0.0060 | 0.0028 | CI run | | met |
| cmp_settle, uV at the strobe | <= 50 | 0.052 | 0.018 | 0.060 | 0.037 | CI run | | met |
| pm, degrees | >= 50 | 69.2 | 79.4 | 77.0 | 62.2 | CI run | 60.7 to 75.0 | met |
| cmfb_pm, degrees | >= 50 | 65.1 | 69.8 | 65.3 | 61.3 | CI run | 52.0 to 62.3 | met |
| bias_pm, degrees | >= 50 | 60.3 | 51.9 | 64.2 | 54.2 | CI run | | met |
| startup, us | <= 4 | 2.73 | 3.63 | 2.77 | 2.21 | CI run | | met |
| gm_sigma, sigma/mean of G a cell | <= 0.8% | 0.59% over 30 samples | | | | CI run | not run | met |
| gm_offset, sigma a cell | <= 8 mV | 5.01 mV over 30 samples | | | | CI run | not run | met |
| cmp_offset, sigma | <= 0.144 mV | 0.037 mV over 30 samples | | | | CI run | | met |
| rounding at codes 0, 28, 63, LSB | 0.45 to 0.55 | 0.5000 | 0.5007 | 0.5004 | 0.4995 | CI run | | met |
| sc_switch_err, % | within +-0.2 | -0.044 | -0.137 | -0.153 | 0.072 | CI run | | met |
| gm_cell DRC, LVS | 0 errors, match | 0 and 0 errors (KLayout, Magic), LVS match, 54,850 um^2 | | | | CI run | | met |
| model, err_pct (Verilog-A against transistors) | <= 3% | 0.35 | 0.29 | 0.22 | 0.48 | CI run | | met |
| sar, failures (34 searches) | 0 | 0 | | | | CI run | | met |
| flow_setup, flow_hold (ns), flow_drc | >= 0, >= 0, 0 | 75.94, 0.21, 0 | | | | CI run | | met |

The ranges in the column "extracted" span the four corners. The calibration freezes on the code
nearest 1.00 MHz at tt; at ss_cold 46 gives 0.9995 MHz, at ss_hot 50 gives 1.0021 and at ff_cold
9 gives 1.0075, which is the open item `frozen_code_vs_sweep`. The code read at the operating
point before .ac equals the frozen code at every corner and sample (CI run). The filter needs
rst_n held low for 24 us from the start of its supply ramp (datasheet, section 3.1).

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
| `benches/` | `filter.sp` (with `fixture.sp`), `vi_loop.sp`, the SAR bench (`sar.sp`, run by `sar.py`); `model/`: the model bench's decks; `design/`: single-block benches and the code sweep |
| `gmcmeas/` | reads ngspice raw files and measures -3 dB frequency, HD3 by FFT, offset, spread, noise; `python3 -m gmcmeas filter` is the filter bench's post step, `python3 -m gmcmeas model` the model bench |
| `tests/` | pytest cases, the SAR's reset test in Icarus (`sar_reset_tb.sv`); `cases/`: test inputs written here, with their generator; `faults/`: the planted faults (two in circuits, one in the layout, one in the logic) that the sign-off's fault check applies to a copy |
| `flow/` | the SAR's flow configuration (`config.mk`) and constraints (`sar.sdc`) |
| `signoff/` | `gmc_filter.toml` (kind models), `gm_cell.toml` (kind analog: the drawn cell), the locked `gmc_filter.limits.toml`, `pending` |
| `tools/` | `draw_gm_cell.py` (the layout), `plot_gm_cell_layout.py` (its picture), `plot_filter.py` and `plot_model.py` (the datasheet's curves), `merge_fingers.py` and `ground_couplings.py` (the extraction that the filter simulates), `gm_wires.py` (the replica's wire loads from that extraction), the DAC's netlist writer, `crossings.toml` (block benches at the crossings of the ranges, outside CI), the set-up script |
| `doc/` | `datasheet.rst`, `design_review.rst` (every review finding and how it is handled), `design_notes.rst` (failures met, with cause and fix), `plots/` |
