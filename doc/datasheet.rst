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
   bench, tt, schematic, CI of commit 4ada175).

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

3.1 Reset
---------

While rst_n is low the search is reset, done is low and the DAC holds the MSB trial code (32).
The bias must be running before the first trial. It starts within 3.63 us of a 1 us supply ramp
at every corner, and the first trial begins 3.2 us after rst_n rises.

3.2 Calibration
---------------

After rst_n rises the SAR waits 32 clock cycles, then tries each bit MSB first for 18 cycles: 9
with +v_cal (50 mV) at the replica and 9 with -v_cal. The comparator decides in the last cycle
of each bit, and the bit is cleared when G_rep·R_sc > 1. done rises 140 clock cycles after the
release of reset (14 us at 10 MHz), and the clock generator then stops, so nothing switches near
the filter once the code is frozen.

.. figure:: plots/calibration_code.png

   The DAC's code during a calibration (filter bench, tt, schematic, CI of commit 4ada175).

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
     - res_high_po, MIM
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

Each figure names its source and run. "Schematic" means every block as transistors, with the
drawn transconductor's extracted wiring as estimated loads. "Extracted" means the drawn
transconductor's extraction (capacitance only, fingers merged) in every instance. "Model" means
the Verilog-A model of section 5. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - What was run
   * - CI 4ada175
     - ``bash .ci/run`` on a clean clone of commit 4ada175 with HOME empty (79 min 59 s on 8
       cores); figures from its ``spec/values.csv`` and run folders
   * - EXT fc58ea1
     - ``signoff sim signoff/gmc_filter.toml BENCH`` with the -D set named in
       ``signoff/gmc_filter.toml`` that puts the extraction into every instance, commit fc58ea1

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
     - 1.0158 (29)
     - 0.9889 (45)
     - 1.0211 (52)
     - 1.0075 (9)
     - schematic, CI 4ada175
   * - -3 dB frequency, MHz (frozen code)
     - 0.96 to 1.04
     - 1.0126 (29)
     -
     -
     -
     - extracted, EXT fc58ea1
   * - clock cycles from reset to done
     - 200 max
     - 140
     - 140
     - 140
     - 140
     - schematic, CI 4ada175
   * - HD3, 200 mVpp differential at 200 kHz, dBc
     - -35 max
     - -70.1
     - -69.7
     - -68.1
     - -69.5
     - schematic, CI 4ada175
   * - HD3, dBc
     - -35 max
     - -69.7
     -
     -
     -
     - extracted, EXT fc58ea1
   * - input-referred noise at 100 kHz, nV/rtHz
     - 500 max
     - 224.9
     -
     -
     -
     - schematic, CI 4ada175
   * - power, mW
     - 6 max
     - 3.76
     -
     -
     -
     - schematic, CI 4ada175
   * - pass-band gain at 10 kHz, dB
     -
     - -0.09
     -
     -
     -
     - schematic, CI 4ada175

The noise is an estimate from .noise at the frozen code with the clock stopped; ngspice has no
periodic noise analysis, and the calibration clock is stopped once done rises.

.. figure:: plots/hd3_spectrum.png

   Output spectrum for 200 mVpp differential at 200 kHz (filter bench, tt, schematic, CI of
   commit 4ada175).

.. figure:: plots/noise_density.png

   Input-referred noise density (filter bench, tt, schematic, CI of commit 4ada175).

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
     - 1.28% (codes 27 to 31)
     - schematic, CI 4ada175
   * - differential output offset, sigma
     - 15 mV max
     - 6.82 mV
     - schematic, CI 4ada175
   * - transconductor G, sigma/mean a cell
     - 0.8% max
     - 0.59%
     - schematic, CI 4ada175
   * - transconductor input offset, sigma a cell
     - 8 mV max
     - 5.01 mV
     - schematic, CI 4ada175
   * - comparator input offset, sigma
     - 0.144 mV max
     - 0.062 mV
     - schematic, CI 4ada175

4.4 Loops and start-up
----------------------

The stability of every feedback loop and the start-up of the bias are listed below.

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
   * - V-to-I loops, least phase margin, degrees
     - 50 min
     - 69.2
     - 79.4
     - 77.0
     - 62.2
     - schematic, CI 4ada175
   * - V-to-I loops, least phase margin, degrees
     - 50 min
     - 60.7 to 75.0 over the four corners
     -
     -
     -
     - extracted, EXT fc58ea1
   * - common-mode loop, least phase margin, degrees
     - 50 min
     - 65.1
     - 69.8
     - 65.3
     - 61.3
     - schematic, CI 4ada175
   * - common-mode loop, least phase margin, degrees
     - 50 min
     - 52.0 to 62.3 over the four corners
     -
     -
     -
     - extracted, EXT fc58ea1
   * - reference loop phase margin, degrees
     - 50 min
     - 60.3
     - 51.9
     - 64.2
     - 54.2
     - schematic, CI 4ada175
   * - bias start-up to 1%, us
     - 4 max
     - 2.73
     - 3.63
     - 2.77
     - 2.21
     - schematic, CI 4ada175

5. Model
========

MODEL_SECTION

6. Calibration logic
====================

LOGIC_SECTION

7. Layout
=========

The transconductor (gm_cell, with its two V-to-I op-amps and its common-mode amplifier) is drawn
by ``tools/draw_gm_cell.py``. Its gain-cell pairs and R1 are in common centroid with dummies. It
measures 149.86 by 366.00 um (54,850 um²), has 0 DRC errors in KLayout and Magic and matches its
schematic in netgen (``signoff run signoff/gm_cell.toml``, SIGNOFF PASS in CI 4ada175).

.. figure:: plots/gm_cell_layout.png

   The drawn transconductor (``make plots``).

8. Open items
=============

The rows and parts not met yet are listed with their reasons and best figures in
``signoff/pending``, which CI prints.
