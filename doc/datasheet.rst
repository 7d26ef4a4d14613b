..  ------------------------------------------------------------------
..  datasheet.rst  gmc_filter datasheet
..  ------------------------------------------------------------------

=====================================================================
gmc_filter: self-calibrating 1 MHz third-order gm-C low-pass, SKY130
=====================================================================

1. Description
==============

gmc_filter is a third-order Butterworth low-pass filter with a -3 dB frequency of 1.00 MHz, for
the I or Q baseband of a 2.4 GHz direct-conversion receiver. It runs from 1.8 V (1.62 to 1.98 V)
over -40 to 85 C on SKY130.

Four identical translinear transconductors form a leapfrog ladder whose integrating capacitors
are in the ratio 1:2:1. Each transconductor sets G = Itune/(I_g·R1), so a 6-bit current DAC
tunes all four at once. At power-up a replica transconductor with four times the R1 is loaded by
a switched-capacitor resistor clocked at 10 MHz. A correlated double sampler and an auto-zeroed
StrongARM comparator decide whether G_rep·R_sc lies above 1, and a successive-approximation
search freezes the DAC code nearest 1.00 MHz. The replica's DAC output lies half an I_lsb below
the filter's at every code, so the plain search rounds to the nearest code.

.. figure:: plots/ac_response.png

   AC response at the frozen code against an ideal third-order Butterworth at 1.00 MHz (filter
   bench, tt, extracted, CI of commit 4900fe8).

2. Pins
=======

The IP has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V (1.62 to 1.98 V)
   * - inp, inn
     - input
     - baseband input, 0.9 V common mode, driven through 2 kohm a leg
   * - outp, outn
     - output
     - filtered output, common mode at vref, up to 2 pF a side
   * - clk
     - input
     - 10 MHz CMOS clock for the calibration
   * - vref
     - input
     - 0.9 V reference, may come through 1 kohm (10 pF decoupling is inside the IP)
   * - rst_n
     - input
     - low resets the search and holds done low; the calibration starts on its rise
   * - ovr_en
     - input
     - high selects ovr_code, holds the search and holds done low
   * - ovr_code[5:0]
     - input
     - code applied while ovr_en is high
   * - done
     - output
     - high once the code is frozen
   * - code[5:0]
     - output
     - the code the DAC is using (after the override mux)

3. Operation
============

3.1 Reset and power-up
----------------------

While rst_n is low the search is reset, done is low, the DAC holds the MSB trial code (32) and
the clock generator is stopped with the replica's output tied to vref, so clk may start at any
time before rst_n rises. After the supply ramps up, the bias, the DAC and the transconductors'
common-mode loops need time to start: the loops' integrators slew from empty, and the output
common modes settle within 10 mV of vref up to 18.0 us after the start of a 1 us ramp (section
4.2). rst_n must therefore stay low for at least 24 us from the start of the supply and vref
ramp, that is 23 us after they are valid.

3.2 Calibration
---------------

After rst_n rises the SAR waits 8 clock cycles, then tries each bit MSB first for 11 cycles: 5
with +v_cal (50 mV) at the replica, 5 with -v_cal and one decision cycle. The first cycle of each
polarity shorts the two sides of the switched-capacitor node, so each half settles from zero to
the same fraction of its final value. The islands of the double sampler store the + half's sample
at the change of polarity, and the comparator is strobed in the decision cycle, over 100 ns after
the - half's sample, on inputs that no longer move. The bit is cleared when G_rep·R_sc > 1. done
rises 74 clock cycles after the release of reset (7.4 us at 10 MHz), and the clock generator then
stops, so nothing switches near the filter once the code is frozen.

.. figure:: plots/calibration_code.png

   The DAC's code during a calibration (filter bench, tt, extracted, CI of commit 4900fe8).

3.3 Override
------------

With ovr_en high the DAC takes ovr_code through a transistor-level mux, the search is held and
done is low. When ovr_en falls, the calibration runs again from its start. The override serves
test and the .ac and .noise benches, whose operating point cannot run the SAR.

4. Characteristics
==================

4.1 Conditions and sources
--------------------------

The corners are those of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - resistors, MIM
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

Each figure names its source and run. "Extracted" means the drawn transconductor's extraction
(capacitance only, fingers merged, couplings under 1 fF grounded) in every instance of gm_cell,
with every other block as transistors from its schematic; it is the configuration's default and
what CI runs. "Schematic" means gm_cell's schematic with its drawn wiring as estimated loads.
"Model" means the Verilog-A model of section 5. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - What was run
   * - CI 4900fe8
     - ``bash .ci/run`` on a clean clone of commit 4900fe8 with HOME empty (31 min 59 s on 8
       cores, SIGNOFF PASS for gm_cell, SIGNOFF OPEN for gmc_filter with row f3db_close at
       ss_hot); figures from its ``spec/values.csv`` and run folders
   * - crossings 4900fe8
     - ``signoff sim tools/crossings.toml vi_loop`` at the twelve x_*_low corners (tt, ss and
       ff at 1.62 and 1.98 V, -40 and 85 C, low passives) on the tree of commit 4900fe8

4.2 Filter
----------

The filter's figures after calibration are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source, run
   * - -3 dB frequency, MHz (frozen code)
     - 0.96 to 1.04
     - 0.9994 (25)
     - 1.0061 (45)
     - 1.0258 (51)
     - 0.9939 (5)
     - extracted, CI 4900fe8
   * - the same, within 1% (row f3db_close)
     - 0.99 to 1.01
     - met
     - met
     - missed
     - met
     - extracted, CI 4900fe8
   * - frozen code less the fractional code of 1.00 MHz, LSB
     -
     - -0.05
     - +0.60
     - +2.53
     - -0.32
     - extracted, CI 4900fe8
   * - clock cycles from reset to done
     - 200 max
     - 74
     - 74
     - 74
     - 74
     - extracted, CI 4900fe8
   * - output common mode within 10 mV, us from the supply ramp's start
     -
     - 12.3
     - 18.0
     - 14.9
     - 10.2
     - extracted, CI 4900fe8
   * - margin from that to the first trial, us
     -
     - 12.5
     - 6.7
     - 9.8
     - 14.5
     - extracted, CI 4900fe8
   * - HD3, 200 mVpp differential at 200 kHz, dBc
     - -35 max
     - -68.7
     - -68.3
     - -66.7
     - -66.7
     - extracted, CI 4900fe8
   * - input-referred noise at 100 kHz, nV/rtHz
     - 500 max
     - 225.7
     -
     -
     -
     - extracted, CI 4900fe8
   * - power, mW
     - 6 max
     - 3.70
     -
     -
     -
     - extracted, CI 4900fe8
   * - pass-band gain at 10 kHz, dB
     -
     - -0.09
     -
     -
     -
     - extracted, CI 4900fe8

The noise is an estimate from .noise at the frozen code with the clock stopped; ngspice has no
periodic noise analysis, and the calibration clock is stopped once done rises.

.. figure:: plots/hd3_spectrum.png

   Output spectrum for 200 mVpp differential at 200 kHz (filter bench, tt, extracted, CI of
   commit 4900fe8).

.. figure:: plots/noise_density.png

   Input-referred noise density (filter bench, tt, extracted, CI of commit 4900fe8).

4.3 Mismatch
------------

The mismatch figures were taken over 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Parameter
     - Limit
     - Value
     - Source, run
   * - spread of the calibrated -3 dB frequency, sigma/mean
     - 2% max
     - 1.05% (codes 24 to 27)
     - extracted, CI 4900fe8
   * - calibrated -3 dB frequency, every sample
     - 0.96 to 1.04 MHz
     - 0.9787 to 1.0358 MHz
     - extracted, CI 4900fe8
   * - decisions against their input beyond 0.2 mV, every sample
     - 0
     - 0
     - extracted, CI 4900fe8
   * - differential output offset, sigma
     - 15 mV max
     - 5.54 mV
     - extracted, CI 4900fe8
   * - transconductor G, sigma/mean a cell
     - 0.8% max
     - 0.64%
     - extracted, CI 4900fe8
   * - transconductor input offset, sigma a cell
     - 8 mV max
     - 5.29 mV
     - extracted, CI 4900fe8
   * - comparator input offset, sigma
     - 0.144 mV max
     - 0.037 mV
     - extracted, CI 4900fe8

4.4 Loops and start-up
----------------------

The stability of every feedback loop and the start-up of the bias are listed below. The V-to-I
loops are taken by a voltage and a current injection at the gates of each op-amp's
inverting-input pair, both halves at once, in antiphase and in phase, in cell D inside the
ladder (its inputs through 2 kohm a leg, 2 pF on each output) and in the replica, at codes 0 and
63. Their common mode has the least margin at every corner. The bias start-up is taken with
vref from a low-impedance source.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source, run
   * - V-to-I loops, differential and common mode, least phase margin, degrees
     - 50 min
     - 70.5
     - 74.4
     - 77.6
     - 61.1
     - extracted, CI 4900fe8
   * - the same at the twelve crossings, degrees
     - 50 min
     - 60.96 to 64.13, the least at tt, 1.98 V, -40 C
     -
     -
     -
     - extracted, crossings 4900fe8
   * - common-mode loop, least phase margin, degrees
     - 50 min
     - 60.0
     - 62.7
     - 56.3
     - 51.1
     - extracted, CI 4900fe8
   * - reference loop phase margin, degrees
     - 50 min
     - 60.3
     - 51.9
     - 64.2
     - 54.2
     - extracted, CI 4900fe8
   * - bias start-up to 1%, vref from a low-impedance source, us
     - 4 max
     - 2.73
     - 3.63
     - 2.77
     - 2.21
     - extracted, CI 4900fe8

With vref through 1 kohm the bias current follows vref, which the IP's own start-up moves by
about 1% for a few microseconds while the common-mode loops start. It settles within the reset
time of section 3.1: I_ref is within 1% of its final value 7.6 (tt), 3.6 (ss_cold), 4.3
(ss_hot) and 7.7 us (ff_cold) after the start of the supply ramp (bias_start_us of the filter
bench, which feeds vref through 1 kohm, CI 4900fe8).

5. Model
========

The behavioural model (models/) is Verilog-A compiled by OpenVAF. Each cell reads its code
from six pins and gives

- Itune = (42.5 + code)·I_lsb, the replica's half an I_lsb lower;
- G = Itune/(I_g·R1)/(1 + Itune/I_k), where I_k describes the gain cell's compression;
- the excess phase as a real pole of time constant tau_x0 + tau_x1·I_ref/Itune;
- the output pairs' conductance and capacitance, the input capacitance and the sense string.

The model filter wires four such cells as the transistor ladder is wired, with the ladder's
capacitors from its unit counts (levels/ladder_caps.sp) and its phase-lead resistors as design
values. The master model compares G_rep with
1/R_sc = f_clk·C_sc. The ``model`` bench fits every parameter to runs of bias, itune_dac and
gm_cell at codes 0, 16, 32, 48 and 63 at the same corner, then compares the model filter's -3 dB
frequency with the transistor filter's at codes 0, 32 and 63.

The model's agreement with the transistors is listed below (``model`` bench at each corner,
extracted, CI 4900fe8).

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db model / transistors at code 0, MHz
     - at code 32
     - at code 63
     - err_pct (limit 3)
   * - tt
     - 0.6455 / 0.6463
     - 1.0964 / 1.0962
     - 1.5066 / 1.5135
     - 0.46
   * - ss_cold
     - 0.5206 / 0.5211
     - 0.8717 / 0.8707
     - 1.1828 / 1.1865
     - 0.31
   * - ss_hot
     - 0.4839 / 0.4844
     - 0.8274 / 0.8270
     - 1.1437 / 1.1479
     - 0.37
   * - ff_cold
     - 0.8954 / 0.8971
     - 1.5011 / 1.4986
     - 2.0387 / 2.0517
     - 0.63

The model carries the sweeps that are too long for the transistors (``make sweeps``, not in CI).
Every corner reaches 1.00 MHz inside the code range, and no step between neighbouring codes
exceeds 2.29%.

.. figure:: plots/f3db_vs_code.png

   -3 dB frequency against code at the four corners (model, ``make sweeps``, tree of commit
   7c11bab).

The table below gives the code nearest 1.00 MHz and the code that the master model calibrates to
at three clock frequencies. The SAR's six trials are applied to the master model's decision at
each code. The calibrated f3db follows the clock, between 0.977 and 1.002 times f_clk/10 from 9
to 11 MHz at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db at code 0 / 63, MHz
     - code nearest 1.00 MHz
     - calibrated code (f3db, MHz) at 9 MHz
     - at 10 MHz
     - at 11 MHz
   * - tt
     - 0.625 / 1.444
     - 28 (1.004)
     - 20 (0.898)
     - 27 (0.991)
     - 35 (1.094)
   * - ss_cold
     - 0.516 / 1.159
     - 46 (0.999)
     - 35 (0.890)
     - 44 (0.978)
     - 54 (1.075)
   * - ss_hot
     - 0.481 / 1.127
     - 50 (1.000)
     - 40 (0.900)
     - 50 (1.000)
     - 60 (1.097)
   * - ff_cold
     - 0.845 / 1.904
     - 9 (1.009)
     - 3 (0.900)
     - 8 (0.991)
     - 13 (1.080)

The sweeps above are of the tree of commit 7c11bab, before the ladder and the master took their
capacitors as counts of one MIM unit, the phase-lead resistors became n+ diffusion and the V-to-I
op-amps took Cc = 15 x 15 um, and were not run again on this tree. The transistor master now
freezes on 25, 45, 51 and 5 at 10 MHz (CI 4900fe8), the code nearest 1.00 MHz at tt and ff_cold,
0.60 codes above the fractional code at ss_cold and 2.53 codes above it at ss_hot (row
f3db_close, listed in ``signoff/pending``).

.. figure:: plots/code_vs_fclk.png

   Calibrated code against the clock frequency (master model, ``make sweeps``, tree of commit
   7c11bab).

6. Calibration logic
====================

The search is synthesisable SystemVerilog (rtl/sar.sv). Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n, ovr_en
     - input
     - asynchronous reset while rst_n is low or ovr_en is high
   * - cmp
     - input
     - the comparator's decision, 1 when G_rep·R_sc > 1
   * - sar_code[5:0]
     - output
     - the code under trial, frozen once done is high
   * - pol
     - output
     - polarity of v_cal at the replica: high in the + half, while waiting and after done
   * - pre
     - output
     - the first cycle of each half, in which the SC node is preset
   * - smp
     - output
     - the last switched cycle of each half, and the decision cycle
   * - dec
     - output
     - the decision cycle after the - half, in which the comparator is strobed
   * - done
     - output
     - high once the code is frozen

The SAR's self-checking bench runs the RTL through d_cosim against the master model at 32
targets, 0.2 to 0.25 LSB from a code boundary on both sides of the boundaries at 1, 2, 4, every
multiple of 8, 60, 62 and 63, and below and above the range. It also pulses reset in the middle
of a search and after done, and raises ovr_en in the middle of a search and after done. Every
search ended on the code nearest its target with done exactly 74 cycles after the release, pol,
smp, pre and dec followed the RTL's timing in every cycle, and while the SAR was held done was
low and the code was the MSB trial (``sar``: 34 searches, 0 failures, ``signoff sim`` at commit
0cdd4e5). An Icarus test checks that no output is unknown after reset (pytest).

The SAR was taken through the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``) with the
constraints and results below (``sar_flow``, ``signoff sim`` at commit 4887b8d).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock
     - 100 ns, 5% derate early and late on cells and nets
   * - corners
     - ss, 100 C, 1.60 V and ff, -40 C, 1.95 V in one run
   * - die, core
     - 60 × 60 um, 48.8 × 49.0 um, 127 instances (15 flip-flops)
   * - setup slack, hold slack
     - 75.94 ns, 0.21 ns
   * - DRC errors
     - 0
   * - LVS
     - not run: the flow's ``make lvs`` fails as installed (KLayout's netlist reader takes
       the separator " / " in the platform CDL's spare-cell macro for a seventh pin of conb_1)

On transistors, the routed SAR draws 8.70 uW over a calibration and 6.07 uW after done (kit
cells from the flow's netlist, no extracted wiring, tt, 10 MHz; ``signoff sim`` of the
``sar_power`` bench at tt on the tree of commit 57b29e4). With the filter's power at tt
(section 4.2) the SAR adds less than 0.01 mW against the 6 mW limit. The filter bench
co-simulates the RTL, which draws nothing.

7. Layout
=========

The transconductor (gm_cell, with its two V-to-I op-amps and its common-mode amplifier) is drawn
by ``tools/draw_gm_cell.py``. Its gain-cell pairs, R1 and every pair that sets G or the offset
are in common centroid, and each differential net is wired at mirrored positions. Under a
threshold gradient of 1 mV per 100 um the offset moves by at most 0.43 mV and G by at most
0.03% (``make gradient`` on the tree of commit 4900fe8). It measures 178.39 by 369.52 um
(65,919 um²), has 0 DRC errors in KLayout and Magic and matches its schematic in netgen
(``signoff run signoff/gm_cell.toml``, SIGNOFF PASS in CI 4900fe8).

.. figure:: plots/gm_cell_layout.png

   The drawn transconductor (``make plots``).

8. Open items
=============

The rows and parts not met yet are listed with their reasons and best figures in
``signoff/pending``, which CI prints.
