.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the bohea-shaper modulator
.. ----------------------------------------------------------------------------

=============================
bohea-shaper datasheet
=============================

bohea-shaper is the audio modulator macro of a codec on IHP SG13G2. It is a
fully differential, second-order, single-bit switched-capacitor delta-sigma
modulator clocked at 12.288 MHz, with an oversampling ratio of 256 for a
24 kHz band. Its noise transfer function is a second-order Butterworth
high-pass whose corner was iterated until the comparator gain measured in the
nonlinear loop equals the gain assumed by the linear design (Adams et al.,
Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D
Converter, section 3.2). The macro contains the analog part ``modulator``,
built from sg13_hv transistors, rppd resistors and cap_cmim capacitors with
1 pF sampling capacitors per side, and the trim logic ``trim_ctrl`` in
sg13g2_stdcell logic. A 5-bit trim of the input-to-reference capacitor ratio
of the first integrator removes the gain error in production, and the
procedure that sets it is given in section 6. The output is a bitstream at
the 1.2 V logic levels whose density of ones is (1 + Vin/Vref)/2.

1 Ports
=======

1.1 Macro
---------

The macro ``bohea_shaper`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Level
     - Function
   * - inp, inn
     - in
     - analog
     - Differential input, driven through 600 ohm per side
   * - vrefp, vrefn
     - in
     - analog
     - Reference, 2.0 V and 1.0 V, so that Vref is 1.0 V differential
   * - vcm
     - in
     - analog
     - Common mode, 1.5 V, for the sampling top plates and the
       common-mode feedback
   * - clk
     - in
     - avdd
     - 12.288 MHz clock, 50 % duty, 1 ns edges
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - dvdd, dvss
     - supply
     - 1.08 to 1.32 V
     - Logic supply, 1.2 V nominal
   * - trim_word[4:0]
     - in
     - dvdd
     - Production trim code, applied whenever no search runs
   * - trim_start
     - in
     - dvdd
     - A rising edge starts the trim search
   * - rst_n
     - in
     - dvdd
     - Asynchronous reset of the trim logic, active low
   * - bitstream
     - out
     - dvdd
     - Modulator output, valid at the rising edge of bit_clk
   * - bit_clk
     - out
     - dvdd
     - φ2 shifted down to the logic supply, for the trim logic and a
       later decimator
   * - trim_done
     - out
     - dvdd
     - Asserted when the search has finished
   * - trim_code[4:0]
     - out
     - dvdd
     - Code found by the search

1.2 Analog part
---------------

The analog part ``modulator`` holds every transistor block and is the part
that the transistor-level testbenches simulate. Its ports are listed below.
Its trim and chop inputs come from ``trim_ctrl`` in the macro, and from the
testbench in the transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, avss, dvdd, dvss
     - supply
     - as the macro
     - Analog and logic supplies
   * - inp, inn, vrefp, vrefn, vcm
     - in
     - analog
     - As the macro
   * - clk
     - in
     - avdd
     - As the macro
   * - trim4 to trim0
     - in
     - dvdd
     - Trim code of the reference capacitors, shifted up to avdd inside
   * - chop
     - in
     - dvdd
     - Low for normal operation. High swaps the input sampling phases,
       which inverts the input and leaves the offsets in place.
   * - bitstream, bit_clk
     - out
     - dvdd
     - As the macro

2 Operating conditions
======================

The conditions below are those at which the specification holds. The
note column gives how the testbenches feed them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Note
   * - Analog supply avdd (V)
     - 3.0
     - 3.3
     - 3.6
     -
   * - Logic supply dvdd (V)
     - 1.08
     - 1.2
     - 1.32
     -
   * - Temperature (C)
     - -20
     - 27
     - 85
     -
   * - Clock frequency (MHz)
     -
     - 12.288
     -
     - 50 % duty, 1 ns edges, full avdd swing, fed through 50 ohm in the
       testbenches
   * - vrefp (V)
     -
     - 2.0
     -
     - from 10 ohm; 1 nF at the pin in the modulator testbench and
       clockgen_timing, none in integrator1_step and the other testbenches
   * - vrefn (V)
     -
     - 1.0
     -
     - from 10 ohm; 1 nF at the pin in the modulator testbench and
       clockgen_timing, none in integrator1_step and the other testbenches
   * - vcm and input common mode (V)
     -
     - 1.5
     -
     - from 10 ohm; 1 nF at the pin in the modulator testbench and
       clockgen_timing, none in integrator1_step and the other testbenches
   * - Input source impedance (ohm)
     -
     - 600
     -
     - per side
   * - Differential DC input for a stable loop
     - -0.7 Vref
     -
     - 0.7 Vref
     - the stable_input row
   * - bitstream and bit_clk load (fF)
     -
     - 20
     -
     - in the testbenches

Full scale (0 dBFS) is a sine of Vref peak differential. The references, the
common mode and the input must not rise ahead of avdd, because a reference
above an unpowered avdd forward-biases the wells of the reference switches.
The testbenches ramp them with avdd in 1 us, and start the clock 1 us after
the ramp (design failure notes, section 2.5).

The specification is judged at the four corners below. The passives follow
the process, so slow and cold use the kit's worst-case resistors,
capacitors and bipolars (wcs), and fast its best-case ones (bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - avdd (V)
     - dvdd (V)
     - Temperature (C)
     - Passives
   * - typical
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 3.0
     - 1.08
     - 85
     - wcs
   * - cold
     - ss
     - 3.0
     - 1.08
     - -20
     - wcs
   * - fast
     - ff
     - 3.6
     - 1.32
     - -20
     - bcs

Corners that cross these ranges are recorded outside the sign-off in the
records beyond the locked corners (section 2). At the two crossings that
join best-case passives with 85 C, the bias current settles 47 % and 57 %
above its 10 uA design value (``make crossings``, schematic), and the case
stands on the pending list.

3 Operation
===========

Both integrators sample on φ1 and integrate on φ2. The comparator decides at
the rising edge of φ1 and its SR latch holds the decision through the next
φ2, where it steers the reference of both integrators. bit_clk rises at the
start of φ2, about 35 ns after the decision has settled, and bitstream is
read at that edge. The density of ones over many cycles is
(1 + Vin/Vref)/2 with chop low, and (1 - Vin/Vref)/2 with chop high.

The first integrator moves x1 by at most 0.6 V differential in one cycle,
with an input of 0.7 Vref of either sign against the opposite feedback. Its
settling rows count 35 ns from the rise of p2d, when the bottom plates
close and the charge transfer starts, and take the worse of the +0.6 V step
at +0.7 Vref and the -0.6 V step at -0.7 Vref (integrator1_step). The
+0.6 V step is the worse at every corner: 84.5 uV at cold and 59.5 uV at
slow, against 77.1 and 51.0 uV for the -0.6 V step (the CI run of section
4, extracted). The settling row holds with the references from 10 ohm and
no capacitor at the pins. With 1 nF behind 10 ohm the pins recover with a
10 ns time constant and the row fails at slow, as a reference-scale error
that is the same every cycle and is removed by the trim. The table below
gives the worse step, with the last two rows run by hand with
integrator1_step on the same extracted netlists.

.. list-table::
   :header-rows: 1

   * - Change to integrator1_step
     - +0.6 V step, slow (uV)
     - +0.6 V step, cold (uV)
   * - none (the CI run)
     - 59.5
     - 84.5
   * - 1 nF at vrefp, vrefn and vcm behind the 10 ohm
     - 112.3
     - 138.4
   * - window counted from the rise of p2, 0.9 ns earlier
     -
     - 107.3

The first 32 bits after the clock starts belong to the start-up of the loop
and the bias, and the density rows of section 4 count the 256 bits that
follow. The trim logic holds code 16 and chop low while rst_n is low. rst_n
is released through a two-stage synchroniser, and trim_word reaches the trim
array on the third clock edge after the release.

bitstream has 38.3 ns of setup (slow) and 41.7 ns of hold (fast) to the
rising edge of bit_clk at the worst corners, printed as setup_ns and hold_ns
by the level shifter's testbench (levelshift_check in the clean-clone CI run
of 0ad58e0, every leaf extracted). The
project rows bitstream_setup and bitstream_hold ask for at least 10 ns each
at every corner. The kit's flip-flop sg13g2_dfrbp_1 needs at most 0.84 ns of
setup and 0.31 ns of hold at its slow corner (1.08 V, 125 C), so the codec's
clock tree can skew bit_clk against bitstream by about 9 ns either way.

The largest sine that leaves both integrators inside their swing is -2 dBFS,
0.79 Vref peak differential, at every corner. At -1 dBFS, the top of the
amplitude sweep, an integrator state sits at its clip level on 25 to 1076 of
the 65536 recorded cycles (1076 at slow, 129 at typical, 47 at cold and 25 at
fast), and the peak SNDR of section 4 is read there. The SNDR at -2 dBFS is
90.47 dB at slow, 91.18 dB at typical, 91.67 dB at fast and 92.30 dB at cold.
The figures are largest_sine_dbfs, sweep_top_clipped_cycles and
largest_sine_sndr_db, which ``signoff sim signoff/modulator.toml model
--corner CORNER`` prints beside the SNDR (model); no row holds them.

A DC input beyond the stable range overloads the loop. After 1000 cycles at
+1.0 or -1.0 Vref, an input back at +0.5 or -0.5 Vref counts every 256-bit
density within 0.01 of its ideal from the first cycle on, at every corner
(the project row overload_recovery, at most 64 cycles, model). During the
overload the density is 0.998 to 0.999 of ones, or 0.001, as the integrators
clip. No circuit detects the overload, so a codec that must know of it counts
runs of ones or zeros in its decimator.

4 Results
=========

The table gives every row of the specification with its limit and its figure
at each corner. It holds the rows of the specification and the project's own
rows in the configuration ``signoff/modulator.toml``, and the row of each
drawn leaf alone in its own configuration (``signoff/integrator1.toml``,
``signoff/integrator2.toml``, ``signoff/comparator.toml``,
``signoff/clockgen.toml``, ``signoff/levelshift.toml`` and
``signoff/bias.toml``). Where a row is set at
several inputs, the cell gives the figure nearest its limit with its input,
and the mismatch column gives the worst of the fixed-seed samples at the
typical corner. An empty cell is a corner at which the row is not set. A
stretch row is printed and gates nothing.

The source column says what each figure was simulated on, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Source
     - Simulated on
   * - model
     - The real-number SystemVerilog model, with its parameters taken from
       the block testbenches at the same corner
   * - extracted
     - The drawn leaves from their extracted layouts (capacitance only),
       with estimated wire loads on the top-level nets that no leaf holds,
       or one drawn leaf alone
   * - schematic
     - The schematics of the blocks, with estimated wire loads
   * - logic
     - The trim logic in simulation or after its flow

The run column names the configuration and the bench. The table is
generated by ``doc/datasheet_table.py`` from the ``spec/values.csv`` of each
run folder and from the configurations, and a row with no figure names its
entry of ``signoff/pending``.

The table below is generated from the run folders that ``make test`` left
after ``signoff run`` on every configuration in the clean-clone CI run of
a3078ce, with this command::

    python3 doc/datasheet_table.py \
        --config signoff/modulator.toml build/signoff/modulator \
        --config signoff/integrator1.toml build/signoff/integrator1 \
        --config signoff/integrator2.toml build/signoff/integrator2 \
        --config signoff/comparator.toml build/signoff/comparator \
        --config signoff/clockgen.toml build/signoff/clockgen \
        --config signoff/levelshift.toml build/signoff/levelshift \
        --config signoff/bias.toml build/signoff/bias

signoff labels some figures of the modulator configuration "schematic",
since the blocks inside the drawn leaves (ota1_core, ota2 and the switches)
are listed there with no layout of their own, although every bench
simulates the merged netlists of the drawn leaves; the source column gives
what was simulated.

.. include:: datasheet_results.rst

5 Curves
========

5.1 SNDR against input level
----------------------------

The model bench sweeps a coherent tone after the trim search has set the
code, at -80, -60 and -40 dBFS and then in 1 dB steps from -6 to -1 dBFS.
Each level runs the model for 4,194,304 clock cycles after a lead-in of 4096
cycles, and the bitstream is decimated by 64 with a sinc^3 filter to 65536
samples at 192 kHz, so a bin is 2.93 Hz wide. The tone sits on bin 341
(999.0 Hz). The filter's droop (0.67 dB at 24 kHz) is divided out of the
spectrum, which is taken under a periodic Hann window. The tone is taken as
bins 339 to 343, and noise and distortion are summed over every other bin
from bin 7 (20.5 Hz) to bin 8192 (24 kHz). The peak SNDR row is the highest
point of this curve, and the dynamic range is the full-scale level over the
level at which the line through the points from -80 to -40 dBFS crosses 0 dB.
The sweep ends at -1 dBFS, and the peak falls on that last level at every
corner.

.. figure:: sndr_vs_level.png

   SNDR against input level, model, at the typical corner (91.97 dB at
   -1 dBFS). Drawn by ``doc/datasheet_plots.py`` from the
   ``sndr_sweep.txt`` that the model bench wrote in its run folder
   (``signoff sim signoff/modulator.toml model --corner typical -j 1``).

5.2 Spectrum at peak SNDR
-------------------------

The spectrum below is that of the level with the highest SNDR, from the same
sweep.

.. figure:: peak_spectrum.png

   Power spectrum at peak SNDR of the decimated record, Hann window, sinc^3
   droop divided out, model, with the band edges at 20 Hz and 24 kHz marked,
   at the typical corner and -1 dBFS. Drawn by ``doc/datasheet_plots.py``
   from the ``peak_spectrum.txt`` of the same run.

Both plots are redrawn from the model bench's folder inside the run folder
(``--out build/runs/model_typical`` for the run above)::

    python3 doc/datasheet_plots.py build/runs/model_typical/spec/model/typical

5.3 Layout of the first integrator
----------------------------------

The first integrator is the drawn block of the macro. Its leaf
``integrator1_leaf`` is 400.9 um by 291.9 um as drawn, and holds ota1 with its
common-mode feedback, every switch of the integrator, the common-centroid
array of the input and reference capacitors, Cint and the trim array
(first integrator layout note, sections 1 and 2). The other leaves are
drawn as well (same note, section 4).

.. figure:: integrator1_layout.png
   :width: 100%

   The drawn first integrator leaf. The picture is made by
   ``layout/integrator1.py`` (``make layout-png``) from the same script that
   draws the layout.

6 Gain trim
===========

6.1 Procedure
-------------

The gain of the modulator is set by the ratio of the input capacitor Cin to
the reference capacitor Cref of the first integrator. The trim array adds
one branch of 1.9 fF (0.19 % of Cref) to Cref on each side for each code
step. Code 16 is nominal, and codes 0 and 31 move Cref by -3.04 % and
+2.85 %. A higher code adds Cref and so lowers the gain. A tester runs the
search below once for each part, with rst_n released and the clock running.

1. Apply half of the part's own reference, (vrefp - vrefn)/2, as a
   differential DC input about vcm through the 600 ohm source (inp at 1.75 V
   and inn at 1.25 V about the 1.5 V common mode for the nominal 1.0 V
   reference), and hold it until the search ends. The search sets the gain
   against Vin/Vref, so an input set in volts apart from the part's
   reference would fold the reference's own error into the code: a
   reference 1 % high with a fixed 0.5 V input moves the code by about five
   steps. The tester therefore derives the input from the same vrefp and
   vrefn that the part sees, with a divider or by measuring both first.
2. Raise trim_start and hold it high for at least two clock cycles. Only a
   rising edge starts the search, and trim_start held high through reset
   starts nothing, so it must be low for at least four clock cycles after
   rst_n is released.
3. Wait for trim_done. trim_done falls as the search starts, and trim_ctrl
   drives the trim code and chop itself until it rises again. trim_word is
   ignored meanwhile.
4. Read trim_code[4:0] once trim_done is high. Before that it holds the bits
   kept so far.
5. Write trim_code into trim_word. The trim array follows trim_word again
   from the clock edge at which trim_done rises, so the part runs at the
   earlier trim_word until the found code is written.

A rising edge of trim_start during a search starts the search again from
the first bit.

6.2 Search
----------

The search sets the bits one at a time from the MSB. For each bit, trim_ctrl
sets the bit and then, first with chop low and then with chop high, waits 64
cycles for the loop to settle and counts the ones over the next 16384 cycles.
The difference of the two counts is 8192 times the gain, and the offsets of
ota1 and the comparator cancel in it. The bit is kept while the difference
exceeds 8184. One code step moves the difference by about 16 counts, so the
threshold of 8192 - 8 centres the residual within half a step, and a part
with exact gain at code 16 returns code 16.

6.3 Time and residual
---------------------

The search takes 5 × 2 × (64 + 16384) = 164480 cycles, 13.4 ms at
12.288 MHz, and a few cycles more to synchronise trim_start.

The residual gain error after trim over an untrimmed range of ±3 % is the
gain_error row of section 4, at most 0.147 % at the fast corner over 13
parts from -3 % to +3 % (model_trim, model with the capacitances of the
extracted first integrator, ``signoff sim signoff/modulator.toml model_trim``
at each corner). The same bench reads the extracted Cref/Cin ratio at code
16 (ratio_code16) as 1.0007 at typical, 1.0001 at slow and cold and 1.0014
at fast. On transistors, integrator1_trim reads the code-16 gain, half the
difference of its chop-low and chop-high readings, as 1.0011 at typical
and at slow, 1.0007 at fast and 1.0015 at cold, and the input-referred
offset apart, -0.61 to -0.88 mV (extracted first integrator, the CI run of
section 4). The gain must be within 0.1 % of 1 (the project row
input_gain_code16), because any error there is taken from the ±3 % range;
it misses at typical, slow and cold. The capacitor ratio alone would give
0.9993 at typical, so about 0.18 % there comes from the circuit around the
array and is not traced, and the row is listed in
``signoff/pending``. The steps of each trim bit on the
extracted first integrator are the trim_step rows of section 4.

7 Noise estimate
================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run. The noise of this clocked circuit is therefore an estimate and
not a simulation of the switched circuit. It is taken from .noise runs of
ota1 on its φ2 network and of the sampling switches at each corner, and
enters the model as input-referred white and 1/f noise from a seeded
generator. The model's peak SNDR and dynamic range rest on this estimate.

7.1 Budget
----------

The table gives the in-band noise budget of the design for a -3 dBFS tone at
85 C.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (rms, in band)
     - Basis
   * - Quantization noise of the loop
     - -105.2 dBFS (3.9 uV)
     - ``python3 model/ntf.py``, model of the loop with ideal blocks, on the
       decimated record of section 5.1
   * - kT/C of Cin and Cref
     - 6.2 uV
     - 2kT/(Cin·OSR), calculated
   * - ota1 thermal noise
     - 4.2 uV
     - budget
   * - Flicker noise of the input pair and the sinks
     - 2 uV
     - budget
   * - Total input-referred
     - near 10 uV
     - budget

7.2 Estimate
------------

The estimate is made at every corner by ``model/parameters.py`` inside the
model bench. The sampling switches (the schematic tgate and nswitch with
Cin, and with Cref at 1.0 V and 2.0 V) are run in .noise in φ1, and each
integrates to within 2 % of kT/C. ota1 is run in .noise on its φ2 network
on the extracted first integrator, with the output noise taken across Cint.
Its spectrum is fitted as white plus 1/f at 1 kHz and 1 MHz, the white part
is integrated up to 10 GHz as noise sampled on the capacitors, and both are
referred to the input by (Cint/2Cin)^2. In band, the white power is scaled
by the share of the 6.144 MHz Nyquist band that 20 Hz to 24 kHz takes, and
the 1/f power K/f is integrated over the same band. The model draws the white
part once a cycle and the 1/f part from eleven first-order sources with
corners four times apart from 1 Hz, all from a seeded generator.

The table gives the estimate at each corner. Every row comes from the model
bench's parameter file of the run ``signoff sim signoff/modulator.toml
model --corner CORNER -j 1`` at the corner of the row (model, parameters
from the extracted first integrator and the schematic switches).

.. list-table::
   :header-rows: 1

   * - Corner
     - White, φ1 (uV a sample)
     - White, φ2 (uV a sample)
     - 1/f at 1 kHz (nV/sqrt(Hz))
     - White in band (uV rms)
     - 1/f in band (uV rms)
     - Total in band (uV rms)
   * - typical
     - 64.5
     - 131.1
     - 140
     - 9.13
     - 11.80
     - 14.92
   * - slow
     - 67.5
     - 130.3
     - 160
     - 9.17
     - 13.51
     - 16.33
   * - cold
     - 56.6
     - 109.9
     - 123
     - 7.73
     - 10.39
     - 12.94
   * - fast
     - 62.3
     - 131.9
     - 127
     - 9.13
     - 10.67
     - 14.03

The total exceeds the budget's 10 uV at every corner. The 1/f part alone is
10.4 to 13.5 uV against its 2 uV share, with the PMOS sources and NMOS sinks
of ota1 as large as its input pair, and it is the larger part of the noise.

7.3 Model figures
-----------------

The table gives the model's figures at each corner. Every row comes from the
model, from the model bench of the clean-clone CI run of bd37b8c at the
corner of the row (the same figures as ``signoff sim signoff/modulator.toml
model --corner CORNER``), with the parameters of the estimate above. Noise is summed from 20 Hz to 24 kHz on the decimated record of
section 5.1, over every bin of that band but the tone's five. The last
column is the SNR of a full-scale tone that the estimate and the
quantization noise of section 7.1 allow together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Peak SNDR (dB, at -1 dBFS)
     - Dynamic range (dB)
     - Largest stable input (Vref)
     - Allowed by the estimate (dB)
   * - typical
     - 16
     - 91.97
     - 93.58
     - 0.84
     - 93.2
   * - slow
     - 16
     - 91.21
     - 92.92
     - 0.82
     - 92.5
   * - cold
     - 16
     - 93.02
     - 94.89
     - 0.85
     - 94.4
   * - fast
     - 15
     - 92.40
     - 94.15
     - 0.85
     - 93.7

The table and the estimate above come from the run of bd37b8c, in which
only the first integrator was drawn. In the clean-clone CI run of 0ad58e0,
with every leaf drawn and simulated from its extraction, the model read a
peak SNDR of 91.94, 91.17, 93.03 and 92.44 dB and a dynamic range of 93.64,
92.89, 94.87 and 94.09 dB at typical, slow, cold and fast, within 0.06 dB of
the table, and the largest stable input was unchanged. The noise estimate
was not tabulated again from that run.

The dynamic range reads 0.4 to 0.5 dB above that SNR and the peak 0.3 dB
below the SNR allowed at -1 dBFS. Each level is one record with its own
seed, and the in-band power of one record of mostly 1/f noise scatters by
about 0.3 dB with the seed (architecture, section 6).

The peak SNDR row keeps 3.2 dB over its 88 dB limit at the slow corner.
With the comparator offset at +-42.5 mV and ota1's at +-5.46 mV (3 sigma of
their 30-sample records), the largest stable input is 0.82 Vref at slow and
0.86 to 0.87 Vref at the other corners (the project row
stable_input_offsets). The
stretch rows (94 dB of peak SNDR, 96 dB of dynamic range) are missed at every
corner. The first record, which summed noise only from 1.5 kHz up, read 1.7
to 2.4 dB higher at each corner (design failure notes, section 5.6).

The project's own rows ask more, for a part of the class of commodity audio
converters: at least 97 dB of dynamic range and 94.5 dB of peak SNDR at
every corner, within at most 4.5 mW at typical (architecture, section 10.1).
The figures above miss both noise rows at every corner, and the power row
reads 4.38 mW at typical with every leaf extracted (section 4, 4.29 mW in
the run of bd37b8c). Three sizing attempts on ota1 brought
its flicker noise at slow from 13.2 uV to 8.2 uV on the schematic, short of
its 3 uV share (design failure notes, section 2.8), so the noise rows stand
on the pending list until ota1 is chopped and redrawn.

8 Out-of-band gain
==================

The specification asks for an out-of-band gain of about 1.4 (3 dB), and for
the comparator gain measured in the loop to equal the gain assumed in the
linear design (Adams et al., sections 1 and 3.2). The two cannot both hold
for this loop. A sign quantizer makes the loop blind to the scale of its
filter, so only the corner frequency fc moves the measured gain K. The
out-of-band gain that the loop really realises is ``1/|1 + K·H(-1)|``, and
it lies near 2 at every fc.

The table gives the loop at four corner frequencies, from the comparator gain
measured over a DC sweep and the realised gain of ``model/ntf.py`` (model).

.. list-table::
   :header-rows: 1

   * - fc (fs)
     - Designed out-of-band gain
     - Measured comparator gain K
     - Realised out-of-band gain
   * - 0.078
     - 1.416
     - 1.771
     - 2.085
   * - 0.100
     - 1.565
     - 1.432
     - 2.071
   * - 0.120
     - 1.717
     - 1.174
     - 1.961
   * - 0.145
     - 1.933
     - 1.001
     - 1.935

A design held at 1.4 (fc = 0.078 fs) is therefore no gentler than the
iterated one. The iteration ends at fc = 0.1452 fs with K = 0.996 and a
designed out-of-band gain of 1.93, and ``python3 model/ntf.py`` prints the
realised gain at every step, 2.085 at the first and 1.927 at the last. The
design keeps fc = 0.145 fs, and the out-of-band gain stays on the pending
list as unmet at 1.93 (design failure notes, section 1.1). The stable_input
row of the model checks the loop at 0.7 Vref at every corner.

9 Open items
============

The file ``signoff/pending`` is the project's list of what is not met or not
built yet, one item a line with its reason. It holds every binding row that
has no figure yet or misses its limit, the out-of-band gain of section 8, the
run time of the sign-off against its aim, and the cases recorded beyond the
locked corners. No release is cut while a binding row stands there, except a
row shown out of reach by analysis and three recorded attempts, which stays
printed as unmet with its best figure.
