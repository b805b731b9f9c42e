.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
bohea-shaper design review
=============================

1 Findings of the plan
======================

The plan was read against the specification before any circuit was drawn, and
each finding below was fixed in the plan before design started. The table gives
the failing case, its severity, the fix, the run or test that shows it and its
status after the first transistor cut. Figures marked schematic come from
``signoff sim signoff/modulator.toml BENCH --corner CORNER`` on the schematic
netlists, with estimated wire loads and no extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R1
     - The 0.6 V step at the slow corner with gm1 of 1.1 mS and a 200 uA tail
       settles to 200 to 500 uV, because the constant-gm bias loses about
       10 % of gm, the MIM load grows 10 % and the output first slews.
     - serious
     - gm1 of at least 1.4 mS at the slow corner, 300 uA tail, 200 uA
       cascode branches, and a window from the rise of φ2d to the fall of φ2.
     - integrator1_step at slow (row integrator1_settling), analog_power
     - see section 3
   * - R2
     - ota1 holding x1 in φ1 has β near 0.93 and about 1.3 pF of load, so its
       crossover is 2.7 times higher than in φ2 and a 65 degree design in φ2
       keeps about 40 degrees in φ1.
     - serious
     - The loop benches break each loop in both phase networks and print the
       lower margin, for the differential and the common-mode loop.
     - ota1_loop and ota2_loop at every corner
     - met on the schematic at every corner (section 3)
   * - R3
     - A 1 kHz tone falls on bin 5.33 of a 65536-point FFT, so window leakage
       sets a floor near 90 dB and the 88 dB row would be decided by the
       window.
     - serious
     - A coherent tone on bin 5 (937.5 Hz) under a periodic Hann window, DC
       bins 0 to 2 left out, tone bins 3 to 7.
     - tests/test_spectrum.py (clean tone above 130 dB, known white noise
       within 0.2 dB, a tone between bins reads low)
     - FFT built and tested; the model bench is not built yet
   * - R4
     - A start-up time measured from the start of a 100 us ramp reads near
       90 us, and from its end it can be negative.
     - moderate
     - start_time_us runs from avdd reaching 90 % until every bias current is
       within 2 % of final, 0 when already there, 1000 when a final value is
       more than 20 % off design.
     - bias_startup at ramp_us 1 and 100, every corner; the planted fault
       bias_startup_open
     - met on the schematic at every corner
   * - R5
     - The in-band quantization noise of the first-pass loop is about
       -102 dBFS, not -108 dBFS, because the in-band gain of the NTF is
       1/D(1).
     - moderate
     - The noise is taken from the nonlinear loop simulation in ntf.py after
       the gain iteration, and flicker noise gets its own 2 uV share.
     - ``python3 model/ntf.py`` prints the noise at -3 dBFS
     - printed, see section 2; the .noise runs and the model are not built yet
   * - R6
     - The smallest MIM models at 2.13 fF, so a plain unit step is 0.213 %,
       and a sign-only search leaves up to a whole step on one side.
     - moderate
     - A branch is the smallest unit in series with about 17 fF, its middle
       node reset to vcm in φ1, and the search threshold is offset by half a
       step.
     - integrator1_trim on the schematic; model_trim on extracted
       capacitances (not built yet)
     - trim array built; the threshold sign is corrected by S1 below
   * - R7
     - About 22 runs of 288 cycles at 10 to 30 minutes each would take 50 to
       150 minutes of CI on 8 cores.
     - serious
     - A run of 288 cycles should take under 8 minutes of one core, saving
       only the bits and one analog mean.
     - the CPU time of the modulator run at typical and the wall time of
       ``.ci/run``
     - see section 3

2 Findings of the second reading
================================

A second reading of the plan and the specification raised four more cases.
Each was run in the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - S1
     - A higher code adds Cref and lowers the count difference, so keeping a
       bit while the difference exceeds 8192 + 8 leaves an exact part at code
       15 (+0.19 %), and in general at +0.10 to +0.29 %.
     - serious
     - Keep a bit while the difference exceeds 8192 - 8. A part with exact
       gain at code 16 must return code 16.
     - tests/test_trim_search.py on the count model (code 16 returned with
       8192 - 8, code 15 with 8192 + 8)
     - held and fixed in the count model; trim_ctrl is not built yet and is
       pending with this rule
   * - S2
     - The rows that the specification sets on the extracted layout are judged
       on the schematic, and no configuration gates DRC or LVS. An extracted
       integrator1 also closes Cint around ota1, so ota1_loop could not open
       the loop.
     - serious
     - A configuration of kind analog for integrator1 that runs ota1_loop and
       integrator1_step on its extraction, with DRC and LVS, and layout pins
       at which the ota1 loop can be opened.
     - the integrator1 layout (not built yet)
     - not built yet, pending
   * - S3
     - No transistor run used chop high or a trim code other than 16, so a
       chop steering that samples inp in both phases or a trim bit that never
       reaches the array would pass every row.
     - serious
     - A short transistor bench drives trim and chop through levelshift and
       checks the charge per cycle of integrator1 for both chop states and for
       each trim bit.
     - integrator1_trim at every corner
     - see section 3
   * - S4
     - The settling error is taken against a settled value that the clocked
       run never reaches, so a slow OTA can read small or even zero.
     - moderate
     - The settled value comes from the same run, whose φ2 of the step
       cycle is stretched to 170 ns.
     - integrator1_step
     - fixed in the bench

3 Status of the first cut
=========================

The figures below come from the run of ``signoff run signoff/modulator.toml``
that ``make test`` makes, on the schematic netlists with estimated wire loads.
None comes from an extracted layout yet.

.. list-table::
   :header-rows: 1

   * - ID
     - Figure
     - Status
   * - R1
     - integrator1_step settles to 64.4 uV at the slow corner (3.8 uV
       at typical, from the attempt runs) after two recorded attempts on ota1; analog power is
       4.27 mW at typical
     - met on the schematic
   * - R2
     - the lower margin of the two phase networks is 67.6 deg for ota1 and
       75.8 deg for ota2
     - met on the schematic
   * - R3
     - a clean tone reads above 130 dB and a tone with known white noise within
       0.2 dB (tests/test_spectrum.py)
     - FFT met; model bench not built
   * - R4
     - start_time_us reads 0 at both ramps and every corner, and the planted
       fault bias_startup_open reads 1000
     - met on the schematic
   * - R5
     - ntf.py prints -104.6 dBFS after the iteration and -101.3 dBFS for the
       first-pass coefficients
     - printed; .noise and the model are pending
   * - R6
     - Cref/Cin at code 16 is 1.00003 from the kit's capacitor model, and the
       measured step is 0.190 to 0.195 % a code at typical
     - schematic met; extracted ratio pending (layout)
   * - R7
     - one 288-cycle run at typical took 419 to 509 s of one core over two CI runs, and make test 1128 s on 8 cores
     - at the limit; pending as modulator-runtime
   * - S1
     - the count model returns code 16 for an exact part with 8192 - 8, and code
       15 with 8192 + 8
     - fixed in the model; trim_ctrl pending
   * - S2
     - no layout yet
     - pending
   * - S3
     - chop high reads -1.0015 against 1.0014 with chop low, and each trim bit steps
       by 0.190 to 0.195 % a code at typical (integrator1_trim, every corner)
     - met on the schematic
   * - S4
     - the step cycle's φ2, stretched to 170 ns, gives the settled value
     - fixed in the bench

4 Findings on the first transistor cut
======================================

The first cut and the plan revised after it were read once more against the
specification and the locked limits, and the stops of the first cut were rerun
on the schematic with one ngspice thread. The table gives each finding with
the run that shows it and its status after the corners step. Findings R14 to
R17 belong partly to the model, the logic and the layout, which come later, and
the status says which part is done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R8
     - The modulator deck's reltol 2e-3 undid the configuration's gear at
       1e-4, and 4 of 13 corner and mismatch runs stopped with a timestep too
       small on a NaN from PSP103 for a Newton iterate far off the solution.
     - serious
     - KLU and reltol 2.5e-4 in the modulator deck alone, the cheapest set
       with which every run completes (design failure notes, section 3.3).
     - modulator at every corner and in 5 mismatch samples (rows
       modulator_density, density_mismatch)
     - met on the schematic: all 14 runs complete, density error at most
       0.0039
   * - R9
     - The loop benches rebuilt the integrator networks by hand (no trim
       array, no chop switches, single-device reference switches), so no
       change to integrator1 reached the margins.
     - serious
     - integrator1 and integrator2 are leaves with their OTA outputs, CMFB
       sense node and summing nodes as ports, joined by parents. The loop
       benches instantiate the leaves and open the loops at those ports.
     - ota1_loop and ota2_loop at every corner
     - see section 6; ota1_loop simulates the extracted integrator1 leaf
   * - R10
     - At the tolerance that completes, a run would take near 25 minutes and
       CI 75 to 90 minutes.
     - moderate
     - KLU, only the read nodes saved, and the cause of R8 found.
     - the CPU time of the modulator runs and the wall time of ``.ci/run``
     - see section 5
   * - R11
     - An out-of-band gain of 1.4 cannot be realised with a sign quantizer and
       a measured gain equal to the assumed one.
     - moderate
     - The iteration stands at fc = 0.145 fs (1.93), and ntf.py prints the
       realised gain 1/|1 + K·H(-1)| at every step.
     - ``python3 model/ntf.py``; stable_input on the model
     - printed (2.085 at the first pass, 1.927 at the end); unmet and pending
       as ntf-out-of-band-gain; the model is not built yet
   * - R12
     - The counting window was written five times, so a change of clock start
       in the deck alone would count the wrong bits.
     - moderate
     - Clock start, first bit and bit count are deck parameters, and the deck
       writes them to window.txt for benches/density.py.
     - tests/test_density.py on tests/cases/window_late_clock.txt (a clock
       start of 3 us)
     - fixed
   * - R13
     - A bench cannot reach an inner node of a leaf, so the summing nodes of
       the real leaf would have no DC path, and an extraction has no device
       parameters to probe.
     - serious
     - The summing nodes are ports of both leaves, and the loop benches probe
       no device parameter.
     - ota1_loop and ota2_loop, printing the operating point of each copy
     - see section 6; met on the extracted leaf, which ota1_loop reads only
       at its labelled ports
   * - R14
     - KLU in the configuration would spoil .noise, and 22 transistor runs miss
       the 30-minute aim of CI.
     - serious
     - KLU in the modulator deck alone; 15 minutes a run at typical, 20 at
       cold, 60 minutes for ``.ci/run``, and the miss of 30 minutes pending.
     - run and CI times recorded with each landing
     - KLU part done; the time of the model_agreement runs comes with the
       model
   * - R15
     - Corners and layout do not fit one step.
     - serious
     - Two steps: corners, mismatch, run time, crossings and the integrator2
       leaf first, then the drawn integrator1.
     - the CI time of each landing
     - first step done here; the drawing is next
   * - R16
     - A model fault planted inside the drawn leaf moves nothing once the
       extraction is simulated.
     - serious
     - The model fault sits in a block that stays schematic.
     - the fault entry naming a model row
     - the layout faults are patches to layout/integrator1.py and
       layout/comparator.py that LVS refuses; every block is now drawn, so
       the model fault in ota2's schematic no longer reaches the simulated
       extraction and is a listed miss (modulator:faults:ota2_cascode_bias_wide
       on the pending list), and the bias fault patches the schematic and the
       drawn bias alike (design failure notes, section 4.19)
   * - R17
     - A largest-passing-input figure hides a band of failures below 0.7.
     - serious
     - Step outward from 0 in both signs, stop at the first failure, a step
       failing when a state reaches its clip level.
     - the model bench and a test on a pattern with a hole
     - not built yet (waits for the model)

5 Status after the corners step
===============================

The figures below are on the schematic, from ``signoff sim
signoff/modulator.toml BENCH`` at each corner with one ngspice thread a run.
The CI run of ``make test`` repeats them.

.. list-table::
   :header-rows: 1

   * - ID
     - Figure
     - Status
   * - R8
     - all 14 modulator runs complete (9 corner runs, 5 mismatch samples);
       density error 0 at 0 and 0.5 Vref at every corner, 0.0016 at 0.7 Vref,
       at most 0.0039 under mismatch
     - met on the schematic
   * - R9, R13
     - ota1_loop on integrator1_leaf loaded by integrator2_leaf: gain 72.8 dB
       (cold), margin 67.8 deg (fast, φ1), common-mode margin 93.0 deg (slow);
       ota2_loop on integrator2_leaf loaded by the comparator: margin 75.8 deg
       (fast, φ1), common-mode margin 74.5 deg (cold); outputs at 1.51 to
       1.52 V in every copy. Inner nodes that static phases leave floating get
       their DC path from a 10 Gohm shunt on every node, because no port
       reaches them (design failure notes, section 3.9).
     - met on the schematic; the extraction comes with the drawing
   * - R10, R14
     - 9.4 to 10.3 CPU minutes a 288-cycle run at every corner and sample,
       12.8 at typical with reltol 2.5e-4 throughout; ``.ci/run`` 26.8 minutes
       on a free machine, 36.8 with two record runs beside it
     - per-run budgets met; the 30-minute aim met on a free machine
   * - R12
     - density.py reads the window that the deck writes, tested with a clock
       start of 3 us
     - fixed

6 Status after the drawing
==========================

The figures below are on the extracted first integrator, from ``signoff sim
signoff/modulator.toml BENCH`` at each corner with one ngspice thread a run,
and the modulator figures from the CI run of ``make test``, all on the
netlist with merged parallel devices that every bench of the modulator
configuration simulates. The loop-break straps of the level above
are not in the extraction.

.. list-table::
   :header-rows: 1

   * - ID
     - Figure
     - Status
   * - R9, R13
     - ota1_loop on the extracted integrator1_leaf loaded by integrator2_leaf:
       gain 72.8 dB (cold), margin 65.6 deg (fast, φ1), common-mode margin
       90.7 deg (cold), outputs at 1.51 to 1.52 V in every copy. The leaf
       alone in signoff/integrator1.toml (ideal bias references, the second
       integrator's input as capacitors, signoff's unmerged extraction) reads
       62.9 deg at fast. The benches read the leaf at its labelled ports
       only.
     - met on the extraction
   * - R16
     - the layout fault draws one Crefa unit as a Cinp unit, and LVS refuses
       the layout (five units on Cinp, three on Crefa)
     - layout fault caught; the model fault waits for the model
   * - R8
     - all 14 modulator runs complete on the extraction (9 corner runs, 5
       mismatch samples); density error 0 at 0 and 0.5 Vref at every corner
       and in every sample, 0.0016 at 0.7 Vref
     - met on the extraction
   * - R10, R14
     - 12.6 CPU minutes a run at typical and 12.2 at cold on the merged
       netlist (34.1 and 34.2 on Magic's unmerged one); ``.ci/run`` 36.7
       minutes on a free machine
     - per-run budgets and the 60-minute budget met; the 30-minute aim missed
       and pending as modulator-runtime


7 Status after the model and the trim logic
===========================================

The model figures below come from ``signoff sim signoff/modulator.toml
model model_trim`` at each corner, with the parameters of every run measured
by its own block benches on the extracted first integrator, and the logic
figures from ``trim_logic`` and ``trim_flow``.

.. list-table::
   :header-rows: 1

   * - ID
     - Figure
     - Status
   * - R3
     - the model's SNDR comes from model/spectrum.py on the bitstream
       decimated by 64 with sinc^3 to 65536 samples, a tone on bin 341
       (999.0 Hz) under a Hann window and noise from 20 Hz to 24 kHz; peak
       SNDR 91.21 dB at the slow corner, 91.97 dB at typical (the model
       bench in the clean-clone CI run of bd37b8c)
     - met, model; both stretch rows miss at every corner
   * - R5
     - .noise of the sampling switches integrates to within 2 % of kT/C;
       the in-band estimate from 20 Hz to 24 kHz is 12.9 to 16.3 uV with
       11.8 uV of 1/f noise at typical, six times its share (same runs)
     - the 88 dB row holds with 3.2 dB; the noise budget is missed and
       pending as stretch-noise
   * - R6, S1
     - trim_ctrl keeps a bit while the chopped difference exceeds 8184; the
       exact part returns code 16 (trim_logic), and the gain error after
       trim is at most 0.154 % over 13 parts from -3 % to +3 % on the
       extracted capacitances (model_trim, fast); the planted threshold of
       8192 + 8 makes 24 failures
     - met; the code-16 ratio misses 0.1 % at fast (1.0012) and is pending
   * - R14
     - the model's .noise runs keep the configuration's options without KLU,
       and model/parameters.py stops if the header sets KLU
     - held
   * - R16
     - the model fault is a slip in ota2 (XMnc 4 um wide in place of 0.5 um),
       which the block benches carry to 32.9 dB of ota2 gain, a swing of
       0.56 V and a peak SNDR of 77.7 dB at the slow corner (design failure
       notes, section 5.4)
     - caught by the peak_sndr row
   * - R17
     - max_stable_input steps outward in both signs and stops at the first
       failure, tested on a pattern that fails from 0.63 to 0.66 and passes
       above (tests/test_figures.py); 0.82 at the slow corner
     - met, model
   * - R7, R10, R14
     - ``.ci/run`` 44.0 minutes on 8 cores on a clean clone (``make test``
       2636 s), with 14 modulator runs and the 8 transistor runs of
       model_agreement, about 16.5 minutes of wall time each at typical
     - the 60-minute budget met; the 30-minute aim missed and pending as
       modulator-runtime


8 Findings on the design as built
=================================

The design as built was read as a whole after the model, the trim logic and
the drawn first integrator were in, and the revised plan was read again after
it. The table gives each finding with the test or run that shows it and its
status after the honest-noise step. The modulator figures come from the CI run
of ``make test`` on a clean clone, the model figures from ``signoff sim
signoff/modulator.toml model --corner CORNER -j 1``, and the block figures
from ``signoff sim signoff/modulator.toml BENCH`` at each corner, all on the
merged netlist of the extracted first integrator. R26, R28 and R29 belong to
the quieter first OTA, which is the next step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R18
     - The SNDR was summed on 65536 undecimated samples with 187.5 Hz bins
       and left the band below about 1.5 kHz out of the noise, where most
       of this design's 1/f noise lies.
     - serious
     - The bitstream is decimated by 64 with sinc^3 (droop divided out), the
       tone sits on bin 341 (999.0 Hz) and the noise is summed from 20.5 Hz
       to 24 kHz; the .noise estimate is integrated over the same band
       (design failure notes, section 5.6).
     - tests/test_spectrum.py (white noise, deterministic 1/f signal, each
       within 0.2 dB); peak_sndr and dynamic_range at every corner
     - met: peak SNDR 91.21 dB at slow, 91.97 dB at typical (model); the
       stretch rows miss at every corner and stand pending as stretch-noise
   * - R19
     - First-integrator settling was held at the slow corner alone, while
       the bias is lowest at cold.
     - serious
     - The project row integrator1_settling_corners holds integrator1_step
       at 100 uV at every corner.
     - integrator1_step at every corner, extracted
     - met: 1.5 uV at typical, 75.9 uV at slow, 3.8 uV at fast and 95.0 uV at cold (``signoff sim signoff/modulator.toml integrator1_step --corner typical,slow,fast,cold``, extracted)
   * - R20
     - The clock generator's bench loaded its lines with hand-placed
       switches that missed gates of today's leaves.
     - serious
     - clockgen_timing drives the real leaves (the extracted first
       integrator, integrator2_leaf and the comparator) with static inputs;
       the model's settling window is read from it.
     - clockgen_timing at every corner; tests/test_clockgen_loads.py
     - met on the real loads after 12 settling cycles: gaps 1.33 ns (fast) to 2.49 ns (slow), windows at least 35.92 ns (slow) (``signoff sim signoff/modulator.toml clockgen_timing`` at every corner)
   * - R21
     - The trim bench's input gain held the OTA offset over the input.
     - moderate
     - integrator1_trim prints the code-16 gain as half the difference of
       its chop-low and chop-high readings, and the input-referred offset
       apart; each has its own rows.
     - integrator1_trim at every corner and in 5 samples
     - built; the code-16 gain reads 1.0012 at typical, 1.0013 at slow, 1.0007 at fast and 1.0017 at cold, and 0.9998 to 1.0029 in 5 samples, so input_gain_code16 (0.1 %, architecture section 5) misses at three corners and stands pending; the offset reads -0.71 to -0.81 mV at the corners and -1.43 to +1.16 mV in the samples, inside +-7.8 mV (``signoff sim signoff/modulator.toml integrator1_trim`` at every corner, extracted)
   * - R22
     - The model never met a real comparator or OTA offset.
     - moderate
     - max_stable_input is searched again with both offsets at plus and
       minus 3 sigma of their 30-sample records.
     - the project row stable_input_offsets, model, every corner
     - met: 0.82 Vref at slow, 0.84 to 0.87 at the other corners, with the comparator at +-42.5 mV and ota1 at +-5.46 mV (model); ota1's sigma is 1.82 mV at typical and 1.61 mV at cold over 30 samples (``make ota1-offset``, schematic)
   * - R23
     - The density rows passed any working second-order loop, right model
       or wrong.
     - moderate
     - The modulator bench compares the rms of x1 and x2 over the counted
       bits, model against transistors, read late in phase 1 (design
       failure notes, section 3.11).
     - the project rows model_x1_rms (3 %) and model_x2_rms (10 %) at
       0.5 Vref, every corner
     - met: x1 within 0.06 to 0.56 % and x2 within 0.30 to 2.51 % of the transistors at 0.5 Vref, the density difference 0 at every corner and input (modulator bench, clean-clone CI run of bd37b8c); at 0 Vref the idle pattern's rms differs by 19 to 27 %, and no row is set there
   * - R24
     - The trim input and the largest sine were not stated, and no overload
       behaviour was given.
     - moderate
     - The datasheet gives the trim input as a share of the part's own
       reference, the largest sine and the recovery after overload.
     - the project row overload_recovery, model, every corner; the
       datasheet
     - met: 0 cycles at every corner (model); the largest unclipped sine is -2 dBFS (datasheet, section 3) and the trim input is half the part's own reference (datasheet, section 6.1)
   * - R25, R27
     - CI simulated each corner and input on transistors twice and took 350
       CPU minutes, past what a machine with 2 cores finishes in 120
       minutes.
     - serious
     - The modulator bench simulates the deck once and the model after it
       on the same stimulus; the run's solver options after the ramp were
       cut where the counts stay those of a run at reltol 2.5e-4 throughout
       (design failure notes, section 3.14); .ci/run prints its CPU time.
     - the CPU and wall time that .ci/run prints
     - partly met: each corner and input runs on transistors once, in 7.65 to 8.09 CPU minutes a run (8.09 at typical, 7.92 at cold); make test took 38.9 minutes of wall time on 8 cores, inside the 60-minute gate, and 247.9 CPU minutes against the target of 200, which stays pending as modulator-runtime (clean-clone CI run of bd37b8c; the run of 3fb2b7c took 43.5 minutes and 283.2 CPU minutes for the same work)
   * - R26
     - The noise budget could not close with ota1's measured thermal
       noise.
     - serious
     - A quieter first OTA, with its budget rebuilt from the measured terms.
     - the datasheet's noise table at every corner, and the model rows
     - the quieter first OTA, next step
   * - R28
     - A chopper at the pair's gates would cost the locked phase margin.
     - serious
     - A chopper only if flicker stays above its share, under the limits of
       architecture section 10.
     - ota1_loop at every corner with the chopper static in each state
     - the quieter first OTA, next step
   * - R29
     - A ratio test on single samples cannot prove a chopper, and a
       one-cycle trim reading doubles a chopped offset.
     - serious
     - A proof on the rms over 5 samples, and trim readings over even
       cycle counts, if a chopper is built.
     - the project row on the rms ratio
     - the quieter first OTA, next step
   * - R30
     - Random 1/f noise scatters by 0.3 dB over seeds, so a 0.2 dB test of
       it passes only on a chosen seed.
     - serious
     - The 1/f test uses a sine on every band bin with amplitude in
       proportion to f^-1/2 and fixed phases, averaged over four shifted
       copies (design failure notes, section 5.6).
     - tests/test_spectrum.py
     - met, within 0.2 dB; the old band reads 4.1 dB low on it
   * - R31
     - The settling bench ran only the +0.6 V step. The -0.6 V step read
       123.3 uV at cold.
     - serious
     - Both signs judged, chopper switches doubled, summing sides balanced
       (design failure notes, 4.21).
     - integrator1_step
     - met: 84.5 uV at cold, extracted
