.. ----------------------------------------------------------------------------
.. records.rst  records beyond the locked corners
.. ----------------------------------------------------------------------------

=======================
bohea-shaper records
=======================

The locked corners of the specification pair slow transistors with the low
supply and slow passives, and fast transistors with the high supply, the cold
end and fast passives. These records run the shortest testbench of each block
at six corners that cross those ranges, and measure the input offset of the
comparator over mismatch samples. They run outside CI from
``records/crossings.toml``, which includes ``signoff/modulator.toml`` (the
locked rows, the project's own rows, the cells and the benches) and adds the
crossing corners, the offset testbench and its row. Every figure below comes
from the schematic netlists with estimated wire loads. A row missed at a
crossing is recorded and is not fixed, because the crossings lie beyond the
locked corners.

1 Crossing corners
==================

The six corners are listed below. dvdd follows avdd as in the locked corners,
with 1.08 V at 3.0 V, 1.2 V at 3.3 V and 1.32 V at 3.6 V. Where a corner
names no passive corner, the kit's typical resistors, capacitors and bipolars
are used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - avdd (V)
     - dvdd (V)
     - Temperature (C)
     - res, cap, hbt
     - Against the locked corners
   * - fast_low_hot
     - ff
     - 3.0
     - 1.08
     - 85
     - bcs
     - fast, at the supply and temperature of slow
   * - slow_high_cold
     - ss
     - 3.6
     - 1.32
     - -20
     - wcs
     - cold, at the supply of fast
   * - skew_sf
     - sf
     - 3.3
     - 1.2
     - 27
     - typical
     - skewed process at the typical point
   * - skew_fs
     - fs
     - 3.3
     - 1.2
     - 27
     - typical
     - skewed process at the typical point
   * - slow_fast_passives
     - ss
     - 3.0
     - 1.08
     - 85
     - bcs
     - slow, with the passives of fast
   * - fast_slow_passives
     - ff
     - 3.6
     - 1.32
     - -20
     - wcs
     - fast, with the passives of slow

2 Results at the crossings
==========================

2.1 Bias, trim array, comparator, clock generator and level shifter
--------------------------------------------------------------------

The table gives every row of bias_startup, integrator1_trim,
comparator_decide, clockgen_timing and levelshift_check at each crossing,
from the first run of ``make crossings`` (out folder
``build/runs/records_crossings``), on the schematic. bias_startup is a locked row, and
the others are the project's own rows in ``signoff/modulator.toml``. Two
lines printed by the benches are added for information.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Row
     - Limit
     - fast_low_hot
     - slow_high_cold
     - skew_sf
     - skew_fs
     - slow_fast_passives
     - fast_slow_passives
   * - bias_startup at ramp_us 1 (us)
     - at most 10
     - 1000, missed
     - 0.10
     - 0
     - 0
     - 1000, missed
     - 0.10
   * - bias_startup at ramp_us 100 (us)
     - at most 10
     - 1000, missed
     - 0
     - 0
     - 0
     - 1000, missed
     - 0
   * - bias outputs, lowest to highest (uA), information
     - within 20 % of 10 in the bench
     - 14.52 to 14.66
     - 8.51 to 8.66
     - 10.95 to 11.09
     - 10.57 to 10.72
     - 15.59 to 15.68
     - 8.02 to 8.21
   * - chop_low_input_gain
     - 0.99 to 1.01
     - 0.9998
     - 1.0025
     - 1.0010
     - 1.0019
     - 1.0005
     - 1.0017
   * - chop_high_input_gain
     - -1.01 to -0.99
     - -1.0000
     - -1.0026
     - -1.0011
     - -1.0020
     - -1.0007
     - -1.0019
   * - trim_step_code16 (%)
     - 0.15 to 0.23
     - 0.197
     - 0.194
     - 0.195
     - 0.195
     - 0.197
     - 0.194
   * - trim_step_bit0 (%)
     - 0.15 to 0.23
     - 0.191
     - 0.188
     - 0.190
     - 0.190
     - 0.192
     - 0.189
   * - trim_step_bit1 (%)
     - 0.15 to 0.23
     - 0.194
     - 0.191
     - 0.193
     - 0.193
     - 0.195
     - 0.192
   * - trim_step_bit2 (%)
     - 0.15 to 0.23
     - 0.196
     - 0.192
     - 0.194
     - 0.194
     - 0.196
     - 0.193
   * - trim_step_bit3 (%)
     - 0.15 to 0.23
     - 0.197
     - 0.193
     - 0.195
     - 0.195
     - 0.197
     - 0.194
   * - comparator_decision (ns)
     - at most 10
     - 0.99
     - 0.91
     - 0.89
     - 0.93
     - 1.31
     - 0.67
   * - comparator_decide decision errors, information
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clock_gap_min (ns)
     - at least 1
     - 2.01
     - 1.46
     - 1.67
     - 1.67
     - 2.28
     - 1.28
   * - clock_gap_max (ns)
     - at most 2.5
     - 2.11
     - 1.59
     - 1.81
     - 1.76
     - 2.39
     - 1.40
   * - clock_window_p1 (ns)
     - at least 35
     - 36.5
     - 37.8
     - 37.3
     - 37.4
     - 35.9
     - 38.2
   * - clock_window_p2 (ns)
     - at least 35
     - 36.5
     - 37.7
     - 37.2
     - 37.2
     - 35.9
     - 38.0
   * - levelshift_up
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The clock generator and the comparator contain no resistor or capacitor of
the kit, and their benches load them with ideal capacitors and switch gates,
so the passive corners do not move them. At the two passive crossings they
read as at the locked slow and fast corners (README, section 2), for example
a largest gap of 2.39 ns and a smallest of 1.28 ns.

2.2 OTA loops
-------------

The loop benches were run last, as committed with the integrator leaves
(``benches/ota1_loop.sp`` and ``benches/ota2_loop.sp`` of the commit that
split the integrators into leaves). The table gives their rows at each
crossing, from the second run of ``make crossings`` (out folder
``build/runs/records_crossings_ota``), on the schematic. The ota1_gain and
ota1_phase_margin rows are set on the extracted layout, which does not exist
yet, so these figures hold the schematic to them. The supply currents are
printed by the benches and added for information.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Row
     - Limit
     - fast_low_hot
     - slow_high_cold
     - skew_sf
     - skew_fs
     - slow_fast_passives
     - fast_slow_passives
   * - ota1_gain (dB)
     - at least 66
     - 74.2
     - 73.1
     - 74.4
     - 74.0
     - 73.9
     - 73.1
   * - ota1_phase_margin (deg)
     - at least 60
     - 69.7
     - 70.3
     - 70.1
     - 70.3
     - 70.2
     - 69.8
   * - ota1_cm_phase_margin (deg)
     - at least 45
     - 96.3
     - 92.3
     - 93.9
     - 93.8
     - 95.5
     - 93.4
   * - ota2_phase_margin (deg)
     - at least 60
     - 77.5
     - 77.4
     - 77.6
     - 77.6
     - 77.9
     - 76.9
   * - ota2_cm_phase_margin (deg)
     - at least 45
     - 76.5
     - 74.4
     - 75.3
     - 75.3
     - 76.0
     - 74.8
   * - ota1 supply current (uA), information
     -
     - 1210
     - 714
     - 915
     - 884
     - 1292
     - 678
   * - ota2 supply current (uA), information
     -
     - 336
     - 198
     - 254
     - 245
     - 358
     - 188

2.3 Rows missed at the crossings
--------------------------------

bias_startup reads 1000 at fast_low_hot and slow_fast_passives, at both
ramps. The core does start: every output is within 2 % of its final value
before avdd reaches 90 % of its ramp. The bench prints 1000 because the final
currents lie more than 20 % above the 10 uA design value, at 14.5 to 14.7 uA
and 15.6 to 15.7 uA. Both corners join bcs passives with 85 C, which no
locked corner does (fast has bcs at -20 C, slow has wcs at 85 C). At
fast_slow_passives the lowest output reads 8.02 uA, 19.8 % low, just inside
the bench's bound. The OTA currents follow the bias, and ota1 draws 1292 uA
at slow_fast_passives against 678 uA at fast_slow_passives (section 2.2). Every
other row holds at every crossing.

3 Comparator input offset
=========================

3.1 Testbench
-------------

``benches/comparator_offset.sp`` clocks ``circuits/comparator.spice`` from
clockgen with the loads of comparator_decide (600 ohm and 0.5 pF at each
input, 0.3 pF on each clock line, 100 fF on d and db). Each run makes two
decisions on a 0.5 V differential input of one sign and then one on the test
input, which replaces the large one in the middle of phase 2. The decision
is read as the next clock rises. A bisection over the test input with
alterparam, 16 halvings of +-128 mV (3.9 uV), finds the threshold after a
positive and after a negative decision within the same mismatch sample.
offset_mv is the mean of the two thresholds, taken as inp - inn at which the
decision changes, and hysteresis_mv is their difference, positive when the
comparator favours its last decision.

Without mismatch at typical the bench reads 0 mV, and with a 5 mV source in
series with inp it reads 5 mV. Both checks ran in ngspice on the deck of
typical sample 1, with the mismatch model sections replaced by the typical
ones.

The row comparator_offset bounds the mean plus and minus three sigma of 30
fixed-seed samples to +-60 mV. That is 5 % of the 1.2 V differential peak of
x2 at 0.7 Vref, the comparator input that ``model/ntf.py`` scales to.

3.2 Results
-----------

The table gives the statistics of offset_mv and the range of hysteresis_mv
over 30 samples, from the runs of ``make comparator-offset`` (out folders
``build/runs/records_offset`` at typical and
``build/runs/records_offset_cold`` at cold), on the schematic. Sigma is the
sample standard deviation that signoff prints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Samples, lowest to highest (mV)
     - Hysteresis, lowest to highest (mV)
     - Row, +-60 mV
   * - typical
     - -3.43
     - 14.16
     - -45.9
     - 39.1
     - -25.97 to 27.30
     - -0.008 to 0.020
     - met
   * - cold
     - -3.33
     - 13.16
     - -42.8
     - 36.1
     - -26.51 to 23.93
     - -0.027 to 0.164
     - met

The kit's threshold mismatch of the sg13_hv_nmos input pair (2 um by
0.45 um) alone gives a sigma of 10.4 mV, about half of the variance at
typical. The hysteresis is below 0.06 mV in every sample except cold sample
15, which reads 0.164 mV.

4 First OTA input offset
========================

``benches/ota1_offset.sp`` holds the schematic of the first integrator's leaf
(``circuits/integrator1_leaf.spice``) with the bias in phase 2, trim code 16
and chop low, and ties each output to the summing node it integrates onto, so
that ota1 holds its own input at its offset. A DC operating point gives
offset_mv, ota1's inp - inn at balance. The clocked CMFB has no DC path with
static phases, so a servo holds its node where the sampling capacitors would
leave it, as in ota1_loop. The bench has no row; the model's offset walks
take 3 sigma of the larger of the two records (``records/offset_sigmas.py``,
which writes ``model/offset_sigmas.txt`` with the comparator's sigmas of
section 3.2 beside them).

The table gives the statistics of offset_mv over 30 fixed-seed samples from
the runs of ``make ota1-offset`` (out folders
``build/runs/records_ota1_offset`` at typical and
``build/runs/records_ota1_offset_cold`` at cold), schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Samples, lowest to highest (mV)
   * - typical
     - 0.185
     - 1.821
     - -3.16 to 3.67
   * - cold
     - 0.190
     - 1.609
     - -2.76 to 3.44

Three sigma is 5.46 mV at typical. The first integrator's own offset on the
extraction, read by integrator1_trim from its two chop states, is -0.76 mV at
typical without mismatch and -1.43 to +1.16 mV in its 5 samples.

5 Runs
======

The records are repeated with three make targets, which are not part of
``make test``. Each uses two cores and fixed seeds, and each run empties its
out folder first.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Out folders
   * - ``make crossings``
     - the five block benches at the six crossings, then ota1_loop and
       ota2_loop at the six crossings, without mismatch rows
     - ``build/runs/records_crossings``, ``build/runs/records_crossings_ota``
   * - ``make comparator-offset``
     - comparator_offset with 30 samples at typical, then at cold
     - ``build/runs/records_offset``, ``build/runs/records_offset_cold``
   * - ``make ota1-offset``
     - ota1_offset with 30 samples at typical, then at cold
     - ``build/runs/records_ota1_offset``, ``build/runs/records_ota1_offset_cold``

Each out folder holds ``spec/table.md`` and ``spec/values.csv`` with every
figure above, and the deck and log of each run.
