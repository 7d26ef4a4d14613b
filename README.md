# gmc_filter

A self-calibrating third-order Butterworth gm-C low-pass filter, 1.00 MHz, on SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 85 C), for the baseband of a 2.4 GHz direct-conversion receiver. Four
identical translinear transconductors form a leapfrog ladder with integrating capacitors in the
ratio 1:2:1. At each power-up a replica transconductor loaded by a switched-capacitor resistor,
a correlated double sampler, a StrongARM comparator and a successive-approximation search in
SystemVerilog set the 6-bit current DAC that tunes every transconductor, so the -3 dB frequency
absorbs process, supply and temperature.

This is the first cut: every analog block is transistors on the kit, the SAR is RTL run through
ngspice's d_cosim, and the whole circuit calibrates itself at the typical corner. Nothing is drawn
yet. What is not met or not built is listed, with its reason, in `signoff/pending`.

## Block diagram

```
 inp,inn ──► [ LADDER: cells D A B C, caps 1:2:1 ] ──► outp,outn (2 pF/side)
                         ▲ Itune x4
 clk ─► [ CLKGEN φ1 φ2 ]─┼──────────────────────────────┐   (stopped by done)
 vref ─► [ BIAS ] ─► [ ITUNE_DAC 6b, 5 outputs ] ◄─ [ OVR MUX ] ◄─ ovr_en, ovr_code
                         │ Itune x1 (half an LSB low)  ▲ sar_code
   [ MASTER: replica (R1 x4) ─► SC resistor ─► CDS ─► STRONGARM ]─cmp─► [ SAR (SystemVerilog) ]
                ▲ pol, smp ◄──────────────────────────────────────────── rst_n ─► done, code
```

## Results

RESULTS_TABLE

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/gmc_filter.toml` judges every
  row of the specification. Its last line is the verdict, and only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with its XSPICE code models, Verilator (ngspice's `vlnggen` builds the SAR's d_cosim
  library from `rtl/`), the SKY130 kit under `$PDK_ROOT/sky130A`, make and a C++ compiler.
- Python 3 with numpy and scipy (the measurement package `gmcmeas`) and pytest.

## Commands

On a fresh machine of the project's kind, each of these does all the set-up it needs
(`tools/setup.sh`: Debian packages, a check for the EDA tools, the Python packages):

    make filter     # the main job: the filter bench at the typical corner, printing its figures
    make check      # the tests: pytest, then the whole signoff run, then signoff/pending

`bash .ci/run` runs `make check`. `make filter` runs reset, calibration, offset window and the
200 kHz sine in one transient, then .op, .ac and .noise at the frozen code, and prints f3db_mhz,
done_cycles, code, code_op, vos_mv, hd3_dbc, vn_nv, power_mw, gain_db and the node common modes.
A single design bench runs with `signoff sim signoff/gmc_filter.toml BENCH --corner tt`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf blocks, one a file: gm_cell (with vi_opamp, cmfb_amp), itune_dac (with the override mux; written by `tools/itune_dac_netlist.py`), bias, sc_res, cds, clkgen, strongarm |
| `levels/` | the levels above, included by the decks: ladder, master, gmc_core (the analog top) |
| `rtl/` | the SAR (`sar.sv`) and its d_cosim wrapper with one input and one output vector |
| `benches/` | `filter.sp` (with `fixture.sp`), `vi_loop.sp`; `design/`: single-block benches and the code sweep |
| `gmcmeas/` | reads ngspice raw files and measures -3 dB frequency, HD3 by FFT, offset, spread, noise; `python3 -m gmcmeas filter` is the filter bench's post step |
| `tests/` | pytest cases; `faults/`: the planted fault that the sign-off's fault check applies to a copy |
| `signoff/` | `gmc_filter.toml` (kind models), the locked `gmc_filter.limits.toml`, `pending` |
| `docs/` | `review.md` (the design-review findings and how each is handled), `design-notes.md` (failures met, with cause and fix) |
