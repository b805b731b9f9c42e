.. ----------------------------------------------------------------------------
.. design_failures.rst  failures met in design, with cause and fix
.. ----------------------------------------------------------------------------

==============================
bohea-shaper design failures
==============================

Each note gives what failed, its cause and the fix. They were met while the
first transistor cut was built and simulated on the schematic at the typical
corner, unless a corner is named.

1 Loop synthesis
================

1.1 Out-of-band gain after the gain iteration
---------------------------------------------

The first-pass NTF (fc = 0.078 fs, C1 = 0.706, out-of-band gain 1.42) gives a
comparator gain of 1.77 in the nonlinear loop, measured as the slope of the
averaged comparator output against its averaged input over a DC sweep from
-0.5 to +0.5 Vref. The iteration of Adams et al. (section 3.2, steps 7 and 8)
raises fc until the measured gain is 1, which it reaches at fc = 0.145 fs with
an out-of-band gain of 1.93 (C1 = 0.517). The specification asks for both an
out-of-band gain of about 1.4 and a measured gain equal to the assumed one.
With a single-bit quantizer the scale of the loop filter drops out of the
comparator's decision, so scaling the coefficients cannot change the measured
gain, and only fc can. The two requirements cannot hold together for this
loop. The design follows the iteration, and the in-band quantization noise at
-3 dBFS falls from -101.3 dBFS at the first pass to -104.6 dBFS on the
first, undecimated record (``python3 model/ntf.py``), and the decimated
record of section 5.6 reads -105.2 dBFS at the end. ntf.py also prints at
every step the out-of-band gain that the loop realises with its measured
gain K, 1/|1 + K·H(-1)|: 2.085 at the first pass and 1.927 at the end,
and between 1.92 and 2.09 at every step, so holding the design at 1.4 would
not make the loop gentler. The conflict stays open on the pending list as unmet.

2 Circuits
==========

2.1 OTA gain collapse
---------------------

The first OTA sizing gave the NMOS sinks and PMOS sources 0.25 V of Vds at
L = 1 um, where the hv NMOS has a gds/Id near 0.4 per volt, and the DC gain
fell far short of 72 dB. The sinks now run at L = 2 um with 0.4 V of Vds and
the NMOS cascodes at L = 1.2 um, for 74.8 dB at typical in ota1_loop on the
schematic. The later settling fix (2.6) left it at 74.2 dB.

2.2 Bias spread over the corners
--------------------------------

The constant-gm current falls about 22 % from typical to the cold corner. The
reference is centred at 10.9 uA at typical, so that the cold corner reads
8.4 uA (-15 %) and the fast corner 11.3 uA (+13 %) in bias_startup on the
schematic, inside the 20 % that the bench accepts. The margin at cold is thin,
and these figures hold for the locked corners only (2.7).

2.3 Comparator hysteresis from the SR latch
-------------------------------------------

An SR latch hung directly on the regenerative nodes loaded them according to
its stored state, and 1 mV decisions against the last decision came out wrong.
Equal inverters now isolate the latch nodes. In the drain-strobed latch a NAND
latch still coupled its state back through the buffers' Miller capacitance and
favoured a toggle by about 0.5 mV. The state-dependent devices were moved to
the foot of each NMOS stack, which leaves about 2 uV.

2.4 Clock phases
----------------

The delayed phases had 1.06 ns edges at the slow corner with 3 um and 7 um
drivers, so every driver is now 3 um and 9 um. The non-overlap gap first came
out at 0.58 ns and fell toward 1 ns at the fast corner once the real switch
loads replaced the estimates. Longer series PMOS in the NOR loop (2.5 um) set
it to 1.3 ns at fast and 2.4 ns at slow. The gap grows with the line load, so
it must be checked again whenever switches are added.

2.5 References ahead of the supply
----------------------------------

With vrefp at 2 V from time zero and avdd still at 0 V, the wells of the
reference switches were forward-biased and the operating point failed
(gmin and source stepping). The modulator testbench now ramps the references,
the common mode and the input with avdd, as a supply sequencer would.

2.6 First-integrator settling at the slow corner
------------------------------------------------

The first cut of integrator1 settled its 0.6 V step to 174 uV at the slow
corner and 256 uV at the cold corner (integrator1_step, schematic), against
100 uV. The error decayed with a 3.3 ns time constant. The charge reaches the
summing node through about 1.7 kohm on the input side (the 600 ohm source, the
chop and sampling transmission gates and the top-plate switches), and the
wrong-way kick at the start of φ2 drives the summing nodes about 0.78 V apart,
past the linear range of the input pair. Neither the CMFB nor a non-dominant
pole contributed. Two attempts were made on ota1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slow (uV)
     - Cold (uV)
     - Worst phase margin (deg)
     - ota1 current (uA)
   * - 1
     - tail 28 to 38 units, sources 19 to 25, sinks 33 to 44, cascodes 10 to 13
       fingers
     - 39.2
     - 53.0
     - 66.7
     - 986
   * - 2 (kept)
     - tail 34 units, sources 23, sinks 40, cascodes 12 fingers
     - 64.5
     - 83.2
     - 67.6
     - 900

Attempt 2 meets the row at slow and at cold for 0.29 mW less than attempt 1.
ota1 now takes 2.97 mW at typical, above its budget of 2.6 mW, and its input
pair gm is 1.81 mS at the slow corner.

2.7 Bias current at the hot crossings with bcs passives
------------------------------------------------------

At the crossings run outside the locked corners (``make crossings``,
schematic), bias_startup reads 1000 at ff with 3.0 V and 85 C and at ss with
3.0 V and 85 C, both with bcs resistors and capacitors, because the
constant-gm reference settles at 14.65 uA and 15.68 uA against its 10 uA design
value. The current of a constant-gm reference goes as the inverse square of
its rppd resistor, and the locked corners pair bcs passives only with -20 C.
Every other block's shortest bench meets its rows at all six crossings. The
bias is not mended yet and the case stands on the pending list.

2.8 Flicker noise of the first OTA
----------------------------------

Once noise was summed over the whole band, ota1's flicker noise set the
floor. Each attempt below was judged on the schematic first integrator at the
slow corner by the .noise of ``model/decks/ota1_small.sp`` (phase 2 network,
output across Cint), with a scratch copy of that deck that adds .op prints
and the per-device noise at 1 kHz, and by ``noise_figures()`` of
``model/parameters.py`` for the in-band figures. The scratch deck and its
runs are not committed. The phase 2 white figure holds ota1 and the phase 2
switches. As drawn, ota1 reads 13.2 uV of flicker and 8.23 uV of phase 2
white noise in band. The pair gives 32 % of the flicker power at 1 kHz, the
sinks with the CMFB sinks 37 % and the PMOS sources 25 %, because the sinks
and sources run at 0.23 V of overdrive with gm of 3.2 mS and 1.5 mS beside
the pair's 1.8 mS (a noise factor near 3.6).

1. Sinks and PMOS sources near 0.4 V of overdrive at the same gate area,
   from diodes of their own (sinks 4 um long, sources 2 um), with 0.66 V
   across the sinks and, from a cascode bias diode still too weak, 1.0 V
   across the sources. The noise factor fell to 2.4 and the phase 2 white
   noise to 7.04 uV, but the flicker only to 10.6 uV. The sinks' and sources' drain flicker fell by 2
   to 2.8 times in power, not the 6 times that the lower gm alone would
   give, because the model's drain flicker grows with overdrive at a fixed
   length.
2. The same overdrive (0.43 V at the sinks, 0.45 V at the sources) on
   channels twice as long (sinks and CMFB sinks 8 um, sources 4 um). The
   flicker fell to 8.86 uV and the phase 2 white noise read 7.27 uV, with
   70 % of the flicker power now in the input pair. The sizes kept from it
   draw the CMFB sinks 4 um long at the same width-to-length ratio, so that
   cmfb carries about 1.2 pF of gate, and read 9.17 uV of flicker and
   7.19 uV of phase 2 white noise. With those sizes ota1_loop read 65.0 deg
   at fast and integrator1_step 66.2 uV at slow and 95.9 uV at cold on the
   schematic (``signoff sim`` of each bench on a copy of the configuration
   with the first integrator's schematic), so settling and the locked margin
   hold.
3. The second attempt with the pair at 480u/1u in place of 320u/0.6u, 2.5
   times the gate area and 1.3 pF of gate on each summing node. The flicker
   fell only to 8.20 uV, and the phase 2 white noise rose to 8.77 uV through
   the lower feedback factor.

Gate area alone cannot bring the pair to its 3 uV share within what the
summing node can carry, so the flicker share is missed after three attempts.
The sizes of the second attempt are the base for the next means, a chopper
around ota1 (architecture, section 10.1), and are not in ``circuits/`` while
the drawn leaf is not redrawn for them. The rows stand on the pending list.

3 Testbenches
=============

3.1 Modulator run time
----------------------

The first modulator run, with a 0.5 ns maximum step and gear at reltol 1e-4,
needed more than 25 CPU minutes for 288 cycles. About 250 accepted steps fall
in each cycle, most of them within 6 ns of a clock edge, and each Newton
iteration of the 300 PSP transistors costs about 1.3 ms. The deck now leaves
the maximum step at 5 ns and runs gear at reltol 2e-3 with abstol 1e-10,
which took about 7.6 minutes at typical. That tolerance made runs stop at
the corners (3.2 and 3.3), and the tolerance at which they complete costs more
time. The recorded time is in the README.

3.2 Timestep too small in modulator runs
----------------------------------------

Some modulator runs stop with "Timestep too small ... trouble with node vrefp".
The step collapses to 6e-21 s and the iteration does not recover at any step,
at a time that is fixed for a given netlist, corner and option set, often 1 to
3 ns after a clock edge and sometimes during the supply ramp. vrefp is only
the first free node of the netlist: with vrefp driven directly the same stop
names the input node. The three attempts below were run with the modulator
deck at the corner named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - integration and tolerance settings: gear or trapezoidal, reltol 1e-3 to
       2e-3, trtol 3 to 15, abstol 1e-12 to 1e-7, more iterations (itl4 100),
       the KLU solver, rshunt 1e11
     - no setting ran every case; trtol above its default and trapezoidal
       integration failed most often; gear at reltol 2e-3 with abstol 1e-10
       ran the three typical inputs and the cold corner, and stopped at
       11.6 us (slow, 0.5 Vref) and 2.2 us (fast, 0.5 Vref)
   * - 2
     - 10 ohm and 1 nF at each reference and common-mode pin
     - no change in the rate of stops
   * - 3
     - the floating middle node of the two NOR gates that gate the reference
       top plates, found 0.3 V above avdd at the fast-corner stop, is held by
       49 fF to avdd
     - the slow-corner run at 0.5 Vref completes; the fast-corner run at
       0.5 Vref now stops at 16.1 us instead of 2.2 us

Two further checks were run and not kept. 49 fF at the output of the
hv inverter in levelshift_down, which swung 0.3 V below dvss and 0.2 V above
dvdd at the fast-corner stop, moved the stops earlier (0.29 us and 2.2 us), so
it was taken out again. Replacing the rppd resistor of the bias by an ideal
resistor, for diagnosis only, removed the stops during the supply ramp but not
those after clock edges.

In the CI run of this cut the stops fall at cold 0 Vref (15.4 us), fast 0 Vref
(18.8 us), fast 0.5 Vref (16.1 us) and mismatch sample 2 (2.9 us), and they
repeat exactly from run to run. Their cause and the fix are in 3.3.

3.3 Stops traced to a NaN in the MOS model
------------------------------------------

The stops of 3.2 were traced with invalid-operation traps on the ngspice
process (the fpe-trap aid kept beside the project, not part of it), armed a
few CPU seconds before each stop and run under gdb to name the instance that
was being evaluated. Right after the last accepted time point, PSP103's
evaluation returns a NaN for a Newton iterate far from the solution, and every
retry makes it again until the step has fallen to 6e-21 s. The first NaN came
from the comparator's cross-coupled PMOS xlpp in mismatch sample 2 and from
ota1's PMOS source XMup at the fast corner at 0.5 Vref, where the model took
the log of -12.0. Every accepted point lies within -0.37 V and 3.74 V, so the
circuit itself stays in its rails' neighbourhood, and 3.2's attempts on pins
and nodes could not help. The deck's own reltol 2e-3 also undid the
configuration's reltol 1e-4.

The runs below were made on the first cut's modulator deck, one ngspice thread
each, to find a tolerance at which every run completes.

.. list-table::
   :header-rows: 1

   * - Options
     - Result
   * - reltol 2e-3, abstol 1e-10 (first cut)
     - sample 2 stops at 2.8989 us after 23 s of CPU, fast at 0.5 Vref at
       16.08 us, as in CI
   * - reltol 1e-4, default solver
     - the four stopped runs go past their stops (sample 2 to 4 us at 3.5
       times the CPU, cold at 0 Vref to 17 us in 1210 s, fast at 0 and
       0.5 Vref to 20 and 17.5 us)
   * - reltol 1e-4, KLU
     - 1.6 to 1.7 times less CPU than the default solver to 4 us; whole runs
       1065 s at typical and 1091 s at cold
   * - reltol 1e-3, KLU
     - stops at 0.35 us in the supply ramp
   * - reltol 5e-4, KLU
     - three of four whole runs complete in 618 to 639 s, cold at 0 Vref stops
       at 0.43 us in the supply ramp on a NaN in ota1's tail PMOS XMt
   * - reltol 2.5e-4, KLU
     - all 13 corner and mismatch runs complete in 751 to 937 s, density error
       at most 0.0039

Fix: the modulator deck sets KLU and its own reltol and nothing else, so it
keeps the configuration's gear. KLU stays out of the configuration, because it
breaks .noise. On the integrator leaves, all 14 modulator runs (9 corner runs
and 5 mismatch samples) completed at reltol 2.5e-4 throughout
(``signoff sim signoff/modulator.toml modulator -j 6``, schematic), with a
density error of at most 0.0039 (sample 2) and 0.0016 (typical, 0.7 Vref).
Since only the supply ramp had failed at 5e-4, the deck now holds 2.5e-4 up to
1.8 us, after the ramp and before the clock starts, and runs at 5e-4 from
there (an ngspice ``stop``, ``option`` and ``resume`` in the control section).
All 14 runs of that deck completed with the same counts as at 2.5e-4
throughout, in 9.4 to 10.3 minutes of CPU each, where a run at 2.5e-4
throughout took 12.8 minutes at typical beside it on the same load (ngspice
run directly on the decks that signoff wrote, one thread each, five at once).

3.4 Measures on expressions
---------------------------

A measure on ``par('v(x1p)-v(x1n)')`` failed once ``.save`` limited the saved
vectors, because the expression vector is not saved. The modulator deck
measures both averages and takes their difference.

3.5 Loop-gain operating point
-----------------------------

With the clocks held static, the summing nodes and the switched-capacitor
CMFB nodes have no DC path, and the operating point of the loop benches
failed. The benches add 1 GH paths that are open above 10 Hz and hold the
operating point that the clocked CMFB reaches (within 0.1 mV of a 60-cycle
clocked transient at typical).

3.6 Phase wrap
--------------

A continuous-phase measure read margins near -272 and 443 degrees at some
corners. The loop benches now take the principal phase, and a margin above
180 degrees is reported as negative.

3.7 ngspice syntax
------------------

A device parameter named ``ln`` clashed with ngspice's ``ln()`` function and
stopped the netlist, and a ``*`` in the middle of a line is not a comment.
Parameters were renamed and inline comments use ``$``.

3.8 Cells of the integrator leaves
----------------------------------

The first run after the integrators were split into leaves and parents stopped
with "the schematic of integrator1_leaf has no .subckt ota1_core, which
integrator1_leaf uses". The leaves instantiate the amplifier and the CMFB
network apart, so that the loops can be opened between them, and only the
wrapper ota1 was listed as a cell. ota1_core, ota1_cmfb, ota2_core and
ota2_cmfb are now listed in signoff/modulator.toml, and integrator1_trim read
the same figures as before the split (input gain 1.00143 at typical).

3.9 Operating point of the loop benches on the leaves
-----------------------------------------------------

With ota1_loop and ota2_loop on the real leaves, the operating point failed at
every corner after about 3 minutes of gmin and source stepping. Static phases
leave inner nodes without a DC path (the NOR stack nodes in phase 1, the trim
middle nodes and the sampling bottom plates in phase 2), and the 1 GH paths
of 3.5 reach only the ports. A first fix held the switch gates of those nodes
at leak levels from a replica transistor, which needed a corner-independent
leak and a changed p2d in one copy to avoid a false crossover near 2 Hz. The
benches now set rshunt to 10 Gohm, as the integrator benches do, and keep the
real static phases. Both fixes read the same figures within 0.03 dB and
0.03 deg at every corner (``signoff sim signoff/modulator.toml ota1_loop``
and ``ota2_loop``, schematic).

3.10 Comparator offset bench at cold
------------------------------------

The offset bench (benches/comparator_offset.sp, run outside CI) first found
no operating point in 3 of 30 cold mismatch samples: its own ``op`` ended in
a NaN on clockgen after Newton, gmin and source stepping, and the search
vectors were never set, so the run printed no offset. The transient runs of
the same samples solved through their own operating point. The bench now has
no separate ``op`` and sets rshunt to 1 Tohm, and every cold sample measured,
with offsets equal to before within one 3.9 uV bisection step. The search
keeps its vectors in the constant plot, because ``let`` vectors of the
current plot are lost at each run. Any later cold mismatch bench that holds
clockgen may meet the same operating point.


3.11 States read at the phase-2 edge
------------------------------------

The first reading of the integrator states for the model comparison took x1
and x2 at each rising edge of bit_clk. That edge comes with the start of
phase 2, when both integrators begin their step, so each reading fell on a
transient and its rms followed the edge's timing rather than the loop. The
states are now read a quarter period before each rising edge, late in phase 1,
where each holds the result of the last phase 2 (benches/density.py). The test
puts a moving value on the states during phase 2, so a reading at the edge
fails it.

3.12 Cost of the model's comparator offset search
-------------------------------------------------

The model's comparator offset search (model/decks/comparator_offset.sp)
bisected +-128 mV in 11 halvings with a 0.2 ns step cap and took 72.5 s of
CPU at typical in every model, trim and modulator run. The deck has no
mismatch, so its thresholds lie within a millivolt of zero. It now bisects
+-16 mV in 8 halvings with a 1 ns cap, the same 0.125 mV resolution, and takes
40.3 s at typical with the same thresholds (+-0.0625 mV). A threshold that
reaches the edge of the range still stops the model's parameters
(model/parameters.py). The mismatch records keep their own bench
(benches/comparator_offset.sp) with the +-128 mV range, because their offsets
reach tens of millivolts.

3.13 make extract on a clean clone
----------------------------------

Once the drawn leaf named the merged netlist as its ``extracted`` netlist in
signoff/integrator1.toml, ``signoff extract`` refused to run on a clean clone,
because the netlist it names is made from the extraction that was to be
written. The netlist's path is now a variable of that configuration, and
``make extract`` sets it empty while Magic writes the extraction.

3.14 Cost of a modulator run
----------------------------

Once every corner and input ran on transistors once, the whole of CI still
needed about 9 CPU minutes a modulator run, against 12.6 at typical for the
deck at reltol 2.5e-4 to 1.8 us and 5e-4 after it. Each change below leaves
the circuit, the stimulus and the counting window as they were, and was
judged against a reference run of the same deck at reltol 2.5e-4 throughout
at all 14 points (typical at 0, 0.5 and 0.7 Vref, slow, fast and cold at 0
and 0.5 Vref, and 5 mismatch samples at typical and 0 Vref), whose counts of
ones are 128 at 0 Vref, 192 at 0.5 Vref and 218 at 0.7 Vref. Each point was
one ``signoff sim signoff/modulator.toml modulator --corner C --at vin=V``
(``--samples 5`` for the samples) on the extracted first integrator. The
CPU times are those of each ngspice process, read with ps at its end, with
6 to 14 runs side by side on 8 cores, so they compare only within the same
load.

1. trtol 14 in place of 7 after 1.8 us, reltol as committed. Each of the 11
   runs that ended counted as the reference: typical at 0, 0.5 and 0.7 Vref,
   slow at 0 and 0.5 Vref, fast at 0 Vref and the 5 samples. Beside the
   reference at typical and 0 Vref it took 7.1 minutes against 11.5, and
   with 12 runs side by side 9.9 to 10.5 minutes. Its runs at fast 0.5 Vref
   and at cold were stopped once the third attempt had covered them.
2. reltol 1e-3 with trtol 14 after 1.8 us. The runs that ended took 4.0 to
   5.3 minutes and counted as the reference, but the run at typical and
   0.7 Vref stopped with 'Timestep too small' at 15.84 us, so the change
   fails the rule that every run completes.
3. reltol 7e-4 with trtol 14 after 1.8 us. All 14 runs completed and each
   counted as the reference. With 3 runs beside 9 of the first attempt they
   took 7.6 to 7.8 minutes against about 10 for the first attempt, and with
   14 runs side by side 9.1 to 9.7 minutes. Kept in ``benches/modulator.sp``.

The run folders of the reference at typical, slow and cold and at fast 0
Vref, and of the first two attempts at their first points, were lost with the machine
of an earlier session, and their counts and times are those noted then; the
reference at fast 0.5 Vref and in the 5 samples, the first attempt at its
other points and the whole third attempt were run again here. The cost of
the whole of CI with the kept option is in the README, and stands on the
pending list while it misses its target.

3.15 The modulator command bench at the cold corner
---------------------------------------------------

In the first CI run of the modulator command bench, both runs at the cold
corner simulated to the end and counted 128 and 192 ones, as the reference
does, but the bench took them for failures and printed no figure. Their logs
hold 'singular matrix' warnings from the operating point at t = 0, where the
supplies of the deck are still at 0 and leave a node of the extracted leaf,
xdut.xint1.xleaf.ma2, without a DC path: gmin and source stepping both fail
there, and ngspice then finds the op with a transient of its own ('Transient
op finished successfully'). The block benches of the model count any
'singular' line as a failure, and the command bench used the same check. The
modulator deck now passes ``op_rescue`` (model/parameters.py, log_problems),
under which the stepping warnings ahead of a transient op that ended well do
not count, while any such warning after it, or any other error, still voids
the run (tests/test_ngspice_log.py). The block benches keep the strict check.

3.16 A stop at the fast corner after the redrawn first integrator
-----------------------------------------------------------------

Once the first integrator's chopper was doubled and its summing sides
balanced (section 4.21), the clean-clone CI run of c31f933 stopped the
modulator run at the fast corner and 0.5 Vref with 'Timestep too small' at
20.39 us, while the other 13 runs completed. The stop repeated in the same
deck run by hand (494 s of CPU to the stop), as such stops do for a given
netlist, corner and option set (section 3.3). With reltol 6e-4 after 1.8 us
the run completed and counted 192 ones, the ideal count at 0.5 Vref, in
665 s of CPU with three other runs beside it. The deck now uses 6e-4, and
in the clean-clone CI run of a3078ce all 14 runs completed in 10.70 to
11.93 CPU minutes, 11.33 on average against 10.24 for the 13 runs at 7e-4
of the same circuit, so the tolerance costs about a tenth more CPU a run.
A looser setting that completes at every point was not searched.

4 Layout
========

These were met while the first integrator was drawn (layout/integrator1.py)
and judged with ``signoff run signoff/integrator1.toml --only drc,lvs`` and
on its extraction.

4.1 Smallest MIM under the area rule
------------------------------------

The 1.14 um square trim unit is 1.2996 um2, under the 1.3 um2 of MIM.f. The
unit is now 1.14 um by 1.145 um in the schematic and the layout, 2.14 fF
with its edge term, and a branch adds 1.907 fF instead of 1.900 fF.

4.2 Via landings and via arrays
-------------------------------

A single cut stacked through several metals left landings of 0.29 um square
on the metals between, under the minimum area of 0.144 um2 (M2.d to M4.d).
Arrays of more than 3 by 3 cuts broke the wider array space of V1.b1 and
V2.b1 under the supply stubs. The via primitive now pads every landing
between two cuts to 0.4 um square and widens the space of arrays beyond 3 by
3 cuts, and the parts limit their supply vias to three rows.

4.3 Wells, implants and thick oxide in the switch row
-----------------------------------------------------

The two PMOS of a NOR gate left a pSD gap of 0.24 um (pSD.b, 0.31 um), the
n-well of the last transmission gate came within 0.2 um of the NOR gate's
NMOS (NW.d1), and the gap added for it left a ThickGateOx space under 0.86 um
(TGO.e). The pSD gap is filled, the NOR gates sit 0.8 um further away, and
ThickGateOx covers every cell's full width so that neighbours merge.

4.4 Opens and shorts in the first OTA drawing
---------------------------------------------

LVS found four slips in the OTA part before it matched: a track extension
that used 0 for no extension pulled Metal2 tracks back to x = 0 and shorted
ibn, sumn and p1b (and ibp, otan, otap and vcm); a strap extension replaced
the strap's start instead of widening it and left a dummy floating; the vcn
track stopped 0.34 um short of a cascode's gate bar; and one check read a
stale GDS because the drawing run was piped into ``head``, which ended it
before the write. DRC saw none of them.

4.5 Summing-side coupling in the first extraction
-------------------------------------------------

The first extraction read 104.3 uV of settling error at the slow corner
against 100 uV (integrator1_step, extracted; 64.4 uV on the schematic), and
the code-16 input gain read 0.968 with trim steps of 0.21 to 0.26 % a code
(integrator1_trim at typical, extracted). The channel had put the two sides'
summing-side tracks next to each other 0.6 um apart, the array's trunks of
the two sides shared the column gaps 0.3 um apart (tinp to tinn 43.6 fF, tra
to trb 45.4 fF), the reference top plates ran beside the decision-steered
gates in the switch part (tra to ptdb 11.7 fF), and in the trim array the
TopMetal1 strip of the top plates lay over the Metal5 link of the middle
nodes (tra to ma4 11.9 fF, in parallel with the 34 fF of the group's small
units). Charge from ptd and ptdb and from the bottom plates then reached the
summing node like extra reference capacitance.

The fixes were made in three steps, each followed by a new extraction. The
channel keeps 3 um between the summing-side tracks and the array's trunks
moved apart: 93.8 uV. The switch part was redrawn with the clocks below an
avss shield and short summing-side tracks (tra to ptd and ptdb 0.7 fF): 71.1
uV. The trim rows were mirrored so that the top-plate strip clears the middle
nodes, an avss shield runs between the tra and trb straps, and each column
gap carries nets of one side only (tra to ma4 6.0 fF, tra to bra 6.7 fF
against tinp to binp 6.1 fF). The figures of the last step are in the
results of the README.

4.6 A false crossover of the loop gain near 2 Hz
------------------------------------------------

On the extraction, ota1_loop read a φ2 crossover of 2 Hz and a margin of
-135.7 deg at the fast corner (and 2 Hz at cold), while typical and slow read
89 MHz. The 1 GH DC paths of the bench resonate with Cint near 2 Hz, where
the loop gain dips through 0 dB. The crossover measures now search from 1
kHz, far below every loop's crossover and above the DC paths' corner, and
the fast corner reads 65.4 deg in φ1 and 84.5 deg in φ2.

4.7 Reference gain of the extracted array
-----------------------------------------

After the coupling fixes the extracted code-16 input gain still read 0.9955
with chop low and 0.9986 with chop high at typical (integrator1_trim), 0.45
% under the schematic's 1.0014, because the remaining wiring from the
reference bottom plates and the trim array adds about 0.42 % to the
reference charge. The Cref unit is now 12.655 um by 12.61 um (241.39 fF, 1.05
fF smaller) in the schematic and the layout, and the extraction reads 0.9997
and 1.0027. The two chop states differ by 0.3 %, against 0.01 % on the
schematic; the cause has not been traced yet.

4.8 Run time of the extracted leaf
----------------------------------

Magic lists every finger and every capacitor unit as a device, 462
transistors and 148 MIM units against 93 and 32 in the schematic, and one
modulator run at 0 Vref took 34.1 minutes of CPU at typical and 34.2 at cold
(``signoff sim signoff/modulator.toml modulator --at vin=0 -j 1``, extracted),
against a budget of 15 and 20. layout/merge_parallel.py merges the fingers
that share all their nets into one device of summed width, ng and junction
areas, gives units of one size on the same nets one device with m, and drops
the dummies whose terminals are all on one net. The first merge left out the
devices' pre_layout=0, so the model added its own estimate of junctions to
the extracted ones, and the common-mode margin at the fast corner read 101.0
deg against 92.7 deg unmerged. With pre_layout kept, the merged netlist
reads 65.6 against 65.1 deg of phase margin and 92.6 against 92.7 deg of
common-mode margin at the fast corner, 75.5 against 69.5 uV of settling error
at the slow corner, and the same code-16 gain within 0.00002, and a run takes
12.6 minutes at typical and 12.2 at cold.

4.9 The leaf alone in its own configuration
-------------------------------------------

signoff/integrator1.toml first ran the modulator's ota1_loop deck, which
loads the leaf with integrator2_leaf and feeds it from the bias cell. The
configuration of kind analog refused the row because those blocks are not
drawn. The leaf's own deck, benches/ota1_loop_leaf.sp, feeds the leaf from
ideal 10 uA references and loads it with the second integrator's input
capacitance, and the row reads 62.9 deg at the fast corner (``signoff run
signoff/integrator1.toml``, extracted).

4.10 Capacitor units of the second integrator
---------------------------------------------

Cs2, Cref2 and Cint2 were first to be split into equal units for a common
centroid. The kit's netgen set-up compares both the area and the perimeter
of merged cap_cmim units within 1 %, and equal units can never match both
for a capacitor that the schematic gives as one device. Each capacitor stays
one MIM. The six capacitors sit in two rows of three, each pair
point-symmetric about the array centre, inside a ring of 14 dummies, and the
wiring into the column gaps is point-symmetric too.

4.11 Pair and sinks of the second OTA
-------------------------------------

ota2's sinks have 7 fixed and 3 CMFB fingers a side and its pair 5
two-finger units a side. With shared drains, odd counts cannot put both
sides on one centroid. The pair is placed ABBAABBAAB and the sinks in a
10-unit row chosen by search, mirrored with the halves swapped, which leaves
a centroid offset of 0.1 unit on the pair and 0.2 finger pitch on the sinks.

4.12 Well taps under thick oxide
--------------------------------

The first drawings of integrator2_leaf and the bias failed NW.e1: inside
ThickGateOx an n-well must enclose its tap by 0.62 um, and the wells were
drawn 0.5 and 0.6 um beyond the taps. Both wells now reach 0.7 um beyond
them. The bias also failed M1.d on the middle node of its stacked pull-up,
whose Metal1 was only the 0.3 um contact column, and that column now runs
0.4 um further.

4.13 Bias current on the drawn mirror fingers
---------------------------------------------

The bias is drawn with every NMOS mirror device in 1 um fingers and every
PMOS one in 3 um fingers, four a device, so that the copies share the
centroid of their diode, and with Mn2 in sixteen fingers of the same unit.
On the first drawing the extracted bias gave 11.46 uA at typical against
10.91 uA on the schematic, whose devices were one 4 um finger (Mn1) and four
(Mn2), and 11.79 uA at the fast corner (``signoff sim signoff/bias.toml
bias_startup``, extracted, against the schematic in the modulator's
configuration). The narrower fingers change the gm of Mn1 for a given
current. The schematic now gives every mirror device the fingers that are
drawn, and XRr goes from 69.5 to 70.8 um, which centres the current at
11.1 uA at typical, 8.53 uA at cold, 11.37 uA at slow and 11.44 uA at fast
(ib1n, extracted), the same spread as before. The crossings of section 2.7
were not run again on the new sizes.

4.14 The bias alone in its own configuration
--------------------------------------------

signoff/bias.toml first ran the modulator's bias_startup deck, whose loads
are ota1 and ota2. Kind analog refused the row, because those blocks are not
drawn. benches/bias_startup_leaf.sp loads each output with its OTA's diode
and one device that holds the gate area of every other device on that line,
its drain held at 1.5 V, and reads a start time of 0.1756 us at typical
against 0.1753 us with both OTAs.

4.15 Coupling into the comparator's latch nodes
-----------------------------------------------

The first drawing of the comparator missed +1 mV at the slow corner and
needed 2 mV to decide (``signoff sim signoff/comparator.toml
comparator_decide``, extracted). d coupled 1.5 fF into outn against 0.2 fF
from db into outp, because the latch-node lanes ran side by side with the
output lanes. The latch-node lanes were parted with an avss shield lane
between them, every crossing was put between avss shields, and the d and db
crossing was moved above the PMOS.

It still missed at slow. Averaging every coupling capacitor of the
extraction between the two sides made it pass, and averaging single pairs
showed that differences of 0.04 fF on the fall nodes (fall_p to inn against
fall_n to inp, and fall_p to p1) turned the decision. They came from the
fall tracks of the upper pair row crossing beside the pair, from the p1
track running to one side only, and from lanes of unequal length. Each drain
now has a lane on its own side, the lanes cross in the shielded band, the p1
track runs to both sides, and the lanes are of equal length. The fall nodes'
totals agree within 0.001 fF, and 0.1 mV decides correctly at slow.

4.16 Two grounds on one substrate in the level shifter
------------------------------------------------------

The first extraction of the level shifter joined avss and dvss, because both
domains tap the one substrate and the schematic keeps the grounds apart. The
dvdd domain is now covered by the kit's digital-substrate markers, DigiBnd
(16/0), which Magic reads, and DigiSub (60/0), which the kit's own LVS deck
reads, so Magic gives that domain a substrate node of its own on dvss. The
separation holds only for the extraction. There is no buried isolation under
the domain, so the two grounds still meet through the substrate's
resistance, and the kit's own LVS deck was not run on the marker.

4.17 First rule check of the level shifter
------------------------------------------

The first drawing failed NW.e1 (the avdd well enclosed its taps by 0.6 um
under thick oxide, section 4.12), pSD.b (a 0.23 um gap in the p implant
between the two long latch PMOS, now filled) and V1.a with off-grid errors
(the vias onto the pins of the kit's buffer sat on a 2.5 nm grid, now on the
5 nm grid).

4.18 First rule check of the clock generator
--------------------------------------------

The first drawing of the clock generator gave 110 off-grid Metal2, Via2 and
Metal3 shapes, because each output pin sat at the mean of the NMOS and PMOS
drain centres, on a 2.5 nm grid. The pins now sit on the NMOS drain centre.
Two M1.d errors came from a single Via1 on the 0.3 um drain of the slow
inverter's NMOS, whose Metal1 is now padded to 0.29 um by 0.4 um.

4.19 Planted faults in blocks that are now drawn
------------------------------------------------

The bias start-up fault and the ota2 fault of the modulator's configuration
patched only the schematics. Once the bias and the second integrator are
simulated from their extractions, signoff refuses a patched schematic
beside an extraction that no longer matches it, and the bench gives no
value. The bias fault now patches the schematic and the script alike, and
its build is make extract, so the benches simulate the extraction of the
faulty bias (bias_startup reads 1000 us at typical on the patched copy).

The ota2 fault, XMnc 4 um wide in place of 0.5 um, can't be drawn in its
place: drawn 4 um wide, or as eight 0.5 um fingers, it shorts or opens
the CMFB switches and rails beside it (LVS on the patched copy). A 0.45 um
length in place of 1.4 um fits and takes ota2's DC gain from 74.3 to
52.6 dB at the slow corner (ota2_loop, extracted), but the model then reads
91.14 dB of peak SNDR at slow, so the model bench does not catch it (model
at slow on the patched copy). The schematic-only fault stays as it was and
is listed as a miss until a slip is drawn that the model bench must catch.

4.20 A false crossover of ota2's loop gain near 7 Hz
----------------------------------------------------

In the clean-clone CI run of 0ad58e0, with every leaf extracted, the
modulator's ota2_loop read a phase 1 crossover near 7 Hz at the slow, cold
and fast corners, and margins of 25.4, 28.3 and -36.3 deg there, against
77.8 deg at typical, while the leaf's own bench read 76.2 deg or more at
every corner. The loop gain at 10 Hz was still 72.8 to 74.3 dB, so the
measure had found a dip below 0 dB far under the real crossover, as ota1_loop
had in section 4.6. The crossover measures of ota2_loop now search from
1 kHz up, and the row reads 76.2 to 79.5 deg over the four corners
(``signoff sim signoff/modulator.toml ota2_loop``, extracted). The cause of
the dip was not traced further.

4.21 The -0.6 V step at the cold corner
--------------------------------------

integrator1_step first ran only the +0.6 V step at +0.7 Vref. Run mirrored
(-0.7 Vref, d and db swapped, x1 started at +0.23 V), the -0.6 V step read
123.3 uV at the cold corner against 100 uV and 96.0 uV at slow, against
95.5 and 67.6 uV for the +0.6 V step (extracted). The schematic read 76.2 uV
for either sign at cold, so the difference came from the layout. Copies of
the extracted netlist at cold, run with the bench and not committed, showed
two causes.

1. The summing side of p carried about 17 fF more to quiet nets than that
   of n, mostly to avss: sump's channel track ran further and sat higher,
   so its stubs from below were longer, and tinp's trunks take the array's
   gaps beside the dummy ring. The summing nodes' common mode still moves
   by about 1 mV in the last 10 ns of phase 2, and through that difference
   it reaches x1 as an error of one sign, which helps one step and hurts
   the other. With avss to sump and tinp scaled to n's values the -0.6 V
   step read 103 uV and the +0.6 V step 113 uV.
2. The input charge of phase 2 comes through the 600 ohm source, the
   chopper's and the sampling transmission gates and the summing switches
   in series. The -0.6 V step read 64.5 uV with a 1 ohm source, 94.9 uV
   with the chopper's switches twice as wide, 99.8 uV with the sampling
   gates twice as wide and 114.9 uV with the summing switches 1.5 times as
   wide. With every wiring capacitance of the leaf removed both steps read
   69.8 uV.

The chopper's gates are static, so each of its positions is now two tgates
in parallel, which costs no clock load and injects no charge. The paired
summing-side tracks share one span, and Metal1 strips under the sumn and
tinn tracks give each side the same capacitance to quiet nets within 0.1 fF
(layout note, section 1). Both changes raised the code-16 input gain,
by 0.0002 each at typical (integrator1_trim on copies with each alone), to
1.0015 at typical and 1.0019 at cold, which would have worsened the listed
miss of input_gain_code16. The Cref unit is therefore 5 nm wider (12.66 um),
0.04 % more reference charge, and the gain reads 1.0011 at typical and
1.0015 at cold against 1.0012 and 1.0017 before. The worse step now reads
84.5 uV at cold and 59.5 uV at slow, the +0.6 V step in both, against 77.1
and 51.0 uV for the -0.6 V step (``signoff sim`` of integrator1_step and
integrator1_trim at every corner, extracted). The leaf is 400.9 um by
291.9 um.

4.22 An NMOS end beyond its substrate tie
-----------------------------------------

The bias placed its substrate ties on the avss rail at a 20 um pitch from
the left end, the last at x = 65.5 um, and the kick device's active ends at
x = 86.18 um, so its last 0.18 um lay more than 20 um from any tie, against
the kit's rule LU.b. The kit's DRC deck (run_drc.py, table latchup) passed
it, because that deck passes an active shape when any part of it lies
within the distance. The five ties are now spread evenly from the left end
to the kick device (layout note, section 4). The extraction is unchanged.

5 Model and trim logic
======================

5.1 Model run time in Icarus
----------------------------

The first runs of the loop model took 7.6 s of CPU in Icarus Verilog for one
tone record of 69632 cycles, so the amplitude sweep and the DC steps of one
corner would have taken about 25 minutes. The model benches compile the
same sources with Verilator, which writes the same bits from the same seed
and takes 0.07 s a record and about 10 s to build. Icarus stays the
simulator of the reset test.

5.2 A trim start held through reset
-----------------------------------

trim_ctrl resets its trim_start synchroniser high, so that a pin held high
through reset starts no search. The first testbench of the model's trim
search raised trim_start in the same cycle as rst_n and would have waited
for a trim_done that never came. The testbench now releases reset eight
cycles ahead and raises trim_start for four cycles.

5.3 Trim groups of unequal wiring
---------------------------------

The first model took one average trim branch for every code. The extraction
gives each group of branches its own wiring to its middle node, and group 4
reads 2.150 fF a branch against an average of 2.132 fF at typical
(model/capacitors.py on the extracted leaf), so the code-16 ratio read
1.00023 from the average and 1.00050 from the groups. The parameter file
now carries the five group capacitances, and the model switches each group
with its own bit.

5.4 A model fault that moves a model row
----------------------------------------

The model's figures hold against most slips of the blocks that stay
schematic, so the first candidates moved nothing or stopped the block
benches (``signoff sim signoff/modulator.toml model --corner typical`` on a
patched copy, extracted first integrator).

.. list-table::
   :header-rows: 1

   * - Slip
     - Parameters
     - Model at typical
   * - bias XMo1n 1 um wide in place of 4 um
     - ota1 loses its tail, the large-signal deck of ota1 stops at its
       operating point
     - no figure, a crash
   * - ota2 XMpq 4 um, 10 um long, or 0.14 um wide
     - ota2 swing 2.21 to 2.22 V against 2.23 V
     - 94.6 to 94.8 dB, stable to 0.84
   * - ota2 XMnc 14 um or 40 um long
     - ota2 gain 40 dB
     - 93.2 to 93.3 dB, stable to 0.87
   * - bias XRr 278 um or 695 um long
     - ota1 and ota2 unity-gain frequency 31 to 33 MHz
     - 94.2 to 94.4 dB, stable to 0.87
   * - ota2 XMnc 2 um or 3 um wide in place of 0.5 um
     - ota2 gain 39 to 48 dB, swing down to 1.49 V at slow
     - 92.6 to 94.9 dB, stable to 0.78 or more at every corner
   * - ota2 XMnc 5 um wide
     - ota2 gain 22 to 28 dB at typical, cold and fast; at slow the loop
       gain of ota2 stays under 0 dB and its block bench stops
     - 59.7 to 89.4 dB, but no figure at slow, so CI counted a crash
   * - ota2 XMnc 4 um wide
     - ota2 gain 32.9 to 33.9 dB, swing 0.56 V at slow
     - 77.7 dB and stable to 0 at slow, 91.7 to 92.1 dB elsewhere

The last is the planted fault tests/faults/ota2_cascode_bias_wide.patch,
named against the peak_sndr row, checked at all four corners
(``signoff sim signoff/modulator.toml model`` on a patched copy). The 5 um
slip was planted first and the CI run on it refused the fault because the
slow corner gave no figure. The same sweep on hand-edited parameter files
showed why the model holds so well: a quarter of the slew rate with half the
unity-gain frequency of both OTAs costs about 1 dB, while ota2 at 20 dB of
gain reads 82.9 dB and half of ota2's swing makes the loop clip from
0.58 Vref.

5.5 The trim testbench's own stop
---------------------------------

trim_ctrl_tb and the reset test ended with $fatal when they counted a
failure, so that a simulation with misses also exited non-zero. signoff
reads such an end as a bench that could not run, and the CI run refused the
planted threshold fault of trim_ctrl although the bench printed 24 failures.
Both testbenches now print their figure and finish, and the rows judge the
figure.

5.6 Noise below 1.5 kHz left out of the SNDR
--------------------------------------------

The first measurement took the SNDR from 65536 undecimated bitstream samples
with 187.5 Hz bins and a tone on bin 5 (937.5 Hz). It dropped bins 0 to 2 as
DC and bins 3 to 7 as the tone, so noise was summed only from about 1.5 kHz
to 24 kHz. That loses 7 of the 128 band bins of white noise and about 60 %
of the 1/f noise from 20 Hz to 24 kHz, which is the larger part of this
design's noise.
The test of the measurement took its expected value on the same bins, so it
could not see the loss, and the .noise estimate integrated its 1/f part from
187.5 Hz. The record is now the bitstream decimated by 64 with a sinc^3
filter to 65536 samples at 192 kHz (2.93 Hz bins), with the filter's droop
divided out and its history taken from the lead-in. The tone sits on bin 341
(999.0 Hz), and the band runs from bin 7 (20.5 Hz) to bin 8192 (24 kHz). The
estimate is integrated over 20 Hz to 24 kHz. The tests take their expected
values from the signal's own frequencies and amplitudes. On the deterministic
1/f signal of the tests, the old band reads 4.1 dB low. On the decimated
record the model's peak SNDR fell from 93.59 to 95.29 dB to 91.20 to
93.05 dB, and its dynamic range from 95.15 to 96.58 dB to 92.90 to 94.89 dB
(``signoff sim signoff/modulator.toml model --corner CORNER -j 1`` at every
corner, model).

The 1/f test first used one record of sines with random phases. Under a
Hann window the sines of neighbouring bins beat, and one such record read
between -0.40 and +0.53 dB of its true power over 40 phase sets (standard
deviation 0.22 dB), so a 0.2 dB test passed only for some phase sets. The
test now averages the noise power of four copies of the record, each shifted
by a quarter record. The squared Hann windows of the four shifts sum to a
constant, so the mean reads -0.015 dB for every phase set, the loss at the
20 Hz edge.

5.7 Model run time on the decimated record
------------------------------------------

The decimated record made each tone level 4,194,304 cycles long, 60 times
the 69632 cycles of the first record, and the model bench took 80 to 115 s
of CPU at the four corners, 35 s of it in the nine tone records. Each record
took about 3.5 s in the model, about 0.3 s of it in one $fwrite a bit, and
0.1 s to read and 0.3 s to decimate in Python. The testbench now writes 64
bits a line, the decimator sums three rows of 64 inputs in polyphase form in
place of two full-length convolutions, and the model is compiled at -O2 in
place of Verilator's -Os. The bits, the parameter files, the spectra and
every printed figure are unchanged at every corner. On one parameter file,
the model's part of the run (builds, trim search, sweep and DC walks) fell
from 59 to 64 s to 41 to 42 s of CPU, and the sweep from 35 s to 20 s. The
whole run now takes 77 to 89 s at the four corners, where the ngspice decks
of the block benches take 29 to 42 s and vary by several seconds from run to
run on a loaded machine.

5.8 The largest sine on a loop that always clips
------------------------------------------------

The model bench's largest unclipped sine refused a sweep whose smallest tone,
-80 dBFS, already clipped, and with it the whole run. In the first CI run
with it, the planted fault that draws ota2's cascode bias diode 4 um wide
made the model clip at every level at the slow corner, so the bench printed
no peak SNDR there and the fault was not caught on peak_sndr. A loop that
clips at its smallest tone now prints that it has no largest sine, and its
SNDR figures stand for the rows to judge (model/model_bench.py).
