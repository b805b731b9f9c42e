# bohea-shaper

bohea-shaper is the audio modulator macro of a codec on IHP SG13G2. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator clocked at 12.288 MHz, with an oversampling ratio of 256 for a 24 kHz band. Its noise transfer function is a second-order Butterworth high-pass, NS(z) = (1 - z^-1)^2/D(z), whose corner is iterated until the comparator gain measured in the nonlinear loop equals the gain assumed by the linear design (Adams et al., Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D Converter, section 3.2). A 5-bit trim of the input-to-reference capacitor ratio removes the gain error in production.

The circuits are hand-written SPICE on the kit's sg13_hv MOS, rppd and cap_cmim devices, one block a file in `circuits/`, and each block has its own ngspice testbench in `benches/`.

## 1 Block diagram

The analog part `modulator` holds every transistor block. The trim logic `trim_ctrl` (`logic/trim_ctrl.sv`, synthesised to sg13g2_stdcell by `flow/trim_flow.sh`) runs the production trim search. The transistor runs set the trim code and chop from the testbench through the level shifters, and the model runs the search with `trim_ctrl` in its loop. The datasheet is `doc/datasheet.rst`.

Each integrator is a leaf (`integrator1_leaf`, `integrator2_leaf`) whose ports add the OTA's outputs apart from the nets of Cint, the CMFB sense capacitors and the next stage (otap, otan against outp, outn), the CMFB sense node apart from the sink gates (cmsense against cmgate), and the summing nodes (sump, sumn). The parents `integrator1` and `integrator2` join each pair into one net. The loop benches open the loops at these ports. Every leaf is drawn by its own script in `layout/` (`doc/layout.rst`): both integrator leaves, the comparator, the clock generator, the level shifter and the bias.

```
 inp, inn ──▶[ integrator1 ]── x1 ──▶[ integrator2 ]── x2 ──▶[ comparator + SR ]── d ──┬──▶[ levelshift ]──▶ bitstream
 (600 ohm)    ota1, Cin, Cref,          ota2, Cs2,              evaluates at φ1 rise   │       down    ──▶ bit_clk (φ2)
              Cint, trim array,         Cref2, Cint2                                    │
              chop steering                                                            │    up ◀── trim[4:0], chop
 vrefp, vrefn ──▶ reference DACs of both integrators ◀──────────── d ───────────────────┘
 vcm ──▶ top plates and CMFB
 clk ──▶[ clockgen ]── φ1 φ1d φ2 φ2d and complements ──▶ every switch
         [ bias ]── constant-gm reference with start-up ──▶ ota1, ota2
```

## 2 Results

Every row of the specification is listed below with its limit. Every bench of the clean-clone CI run named below simulated the extracted first integrator (`integrator1_leaf`, drawn by `layout/integrator1.py`, capacitance only, with the parallel fingers and capacitor units that Magic lists apart merged by `layout/merge_parallel.py`) and the schematics of the other blocks. The benches now simulate the merged extraction of every drawn leaf, and the estimated wire loads stay only on the top-level nets of `circuits/modulator.spice` (x2p, x2n, d, db and the phases), which no leaf's extraction holds. The straps that join the integrators' loop-break pairs belong to the level above and are left out of every extracted figure. signoff labels the figures of the modulator configuration "on the schematic", since that configuration has no layout of its own; the netlist of each is the one named in this paragraph.

Every figure in the tables below comes from the clean-clone CI run of `make test` on a3078ce (`.ci/run`), with every leaf drawn and simulated from its merged extraction, unless a row names another run. The modulator bench (`benches/modulator.py`) simulates the transistor deck `benches/modulator.sp` once for each corner and input, with reltol 2.5e-4 to 1.8 us and then 6e-4 with trtol 14 (design failure notes, sections 3.14 and 3.16). Where the run carries no mismatch sample, it then simulates the model on the same stimulus and counting window at its corner. The model rows come from the real-number model (`model/modulator_model.sv`, run with Verilator) with its parameters from the block benches of `model/parameters.py` at the same corner, on the extracted leaves (the model bench `model/model_bench.py`, and `model_trim` for the gain error); the logic rows come from `trim_logic` and `trim_flow`, which run once. The model's SNDR is summed from 20 Hz to 24 kHz on the bitstream decimated by 64 with sinc^3 (design failure notes, section 5.6). The datasheet, `doc/datasheet.rst`, gives every row at every corner.

| Row | Limit | Typical | Worst, at | Status | Run |
|---|---|---|---|---|---|
| ota1_gain, first OTA DC gain | at least 66 dB, extracted | 74.2 dB | 72.8 dB, cold | met on the extraction | ota1_loop |
| ota1_phase_margin, lower of φ1 and φ2 | at least 60 deg, extracted | 68.7 deg | 66.3 deg, fast | met on the extraction | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 91.1 deg | 90.7 deg, cold | met | ota1_loop |
| integrator1_settling, 0.6 V step in 35 ns from the rise of p2d, worse sign | at most 100 uV, slow, extracted | not set (slow only) | 59.5 uV, slow (+0.6 V step) | met on the extraction | integrator1_step |
| ota2_phase_margin | at least 60 deg | 77.8 deg | 76.2 deg, fast (φ1) | met on the extraction (design failure notes, section 4.20) | ota2_loop |
| ota2_cm_phase_margin | at least 45 deg | 78.5 deg | 77.9 deg, cold | met | ota2_loop |
| bias_startup, ramp of 1 and 100 us | at most 10 us | 0.18 us | 0.19 us, cold (1 us ramp) | met | bias_startup |
| modulator_typical, density error at 0, 0.5, 0.7 Vref | at most 0.01, typical | 0, 0, 0.0016 | 0.0016 at 0.7 Vref | met | modulator |
| modulator_density, density error at 0 and 0.5 Vref | at most 0.01 | 0, 0 | 0 at every corner | met, every run completes | modulator |
| density_mismatch, 5 samples at 0 Vref | at most 0.01, typical | 0 in 5 samples | 0 | met, every run completes | modulator |
| analog_power | at most 5 mW, typical | 4.38 mW | 4.38 mW, typical (4.97 mW at fast) | met | modulator |
| peak_sndr, after trim at 1 kHz | at least 88 dB, model | 91.93 dB | 91.13 dB, slow | met | model |
| peak_sndr_stretch | at least 94 dB, model, stretch | 91.93 dB | 91.13 dB, slow | missed at every corner, a stretch row that gates nothing | model |
| dynamic_range_stretch | at least 96 dB, model, stretch | 93.70 dB | 92.92 dB, slow | missed at every corner, a stretch row that gates nothing | model |
| stable_input | at least 0.7 Vref, model | 0.84 | 0.82, slow | met | model |
| gain_error, after trim over ±3 % | at most 0.3 %, model with extracted capacitances | 0.126 % | 0.147 %, fast | met | model_trim |
| model_agreement, density at 0 and 0.5 Vref | at most 0.01 | 0 | 0 at every corner and input | met | modulator, model on the deck's stimulus |
| trim_bench | 0 failures | 0 | 0 | met | trim_logic |
| trim_reset | 0 unknown outputs | 0 | 0 | met | trim_logic |
| trim_setup_slack, trim_hold_slack | at least 0 ns | 27.136 ns, 0.124 ns | slow and fast with 5 % derate | met | trim_flow |
| trim_route | 0 violations | 0 | 0 | met | trim_flow |

Each drawn leaf has its own configuration in `signoff/`, which judges the leaf alone at every corner on the merged netlist that every bench simulates (`build/extracted/CELL_merged.spice`, named there as the leaf's `extracted` netlist), with DRC in the kit's KLayout deck, LVS against its schematic and one row. The table below gives them (first integrator: `signoff run signoff/integrator1.toml --only pex,lvs` and `signoff sim signoff/integrator1.toml ota1_loop --corner typical,fast`; the others: `signoff run signoff/NAME.toml -j 1` on the merged extraction, before the clean-clone CI run; extracted layout).

| Leaf | Script | Size | DRC, LVS | Row on the leaf alone | Worst, at | Planted fault |
|---|---|---|---|---|---|---|
| `integrator1_leaf` | `layout/integrator1.py` | 400.9 um by 291.9 um, 0.117 mm2 | 0 errors, match | ota1_phase_margin, at least 60 deg | 63.5 deg, fast (φ1) | one Crefa unit drawn as a Cinp unit, refused by LVS |
| `integrator2_leaf` | `layout/integrator2.py` | 270.5 um by 202.0 um, 0.0546 mm2 | 0 errors, match | ota2_phase_margin, at least 60 deg | 76.2 deg, fast | |
| `comparator` | `layout/comparator.py` | 21.2 um by 40.8 um, 0.00086 mm2 | 0 errors, match | comparator_decision, at most 10 ns | 2.17 ns, slow | one latch finger's gate on its own side, refused by LVS |
| `clockgen` | `layout/clockgen.py` | 58.3 um by 19.0 um, 0.00111 mm2 | 0 errors, match | clock_gap_min, at least 1 ns | 1.24 ns, fast | |
| `bias` | `layout/bias.py` | 116.5 um by 28.7 um, 0.00334 mm2 | 0 errors, match | bias_startup, at most 10 us | 0.19 us, cold | |
| `levelshift` | `layout/levelshift.py` | 104.6 um by 22.2 um, 0.00232 mm2 | 0 errors, match | levelshift_up, 0 failures | 0, every corner | |

The leaf alone is judged by `benches/ota1_loop_leaf.sp`, the loop bench with ideal 10 uA bias references and the second integrator's input as capacitors (0.27 pF in φ1, 0.02 pF in φ2), so that the leaf is judged alone. That load puts Cs2 straight on the outputs without its sampling gate, so the margin at the fast corner reads 63.5 deg on the leaf alone against 65.6 deg with the real integrator2 leaf in the modulator configuration, both on the merged netlist. Magic's unmerged netlist read 62.9 deg on the leaf alone and 65.1 deg with integrator2 at fast, and a settling error of 69.5 uV at the slow corner against 75.5 uV on the merged netlist, so the merged figures are the ones reported. Every figure of the extracted first integrator in this file comes from the merged netlist, in both configurations.

The model's noise is an estimate from .noise, since ngspice has no periodic noise analysis: 12.9 to 16.3 uV rms from 20 Hz to 24 kHz, input-referred, of which 11.8 uV at typical is 1/f noise of ota1, six times its budget. That costs the stretch rows, and it stands on the pending list (stretch-noise). The project's own noise rows ask 97 dB of dynamic range and 94.5 dB of peak SNDR at every corner, for a part of the class of commodity audio converters (architecture, section 10.1); three sizing attempts on ota1 brought its flicker noise at slow from 13.2 to 8.2 uV on the schematic against a 3 uV share (design failure notes, section 2.8), so a chopper around ota1 comes next, and the rows stand on the pending list. The planted faults are five: the bias start-up device opened (bias_startup), one Crefa unit drawn as a Cinp unit (LVS), one finger of each cross-coupled comparator NMOS with its gate on its own side (LVS), the ota2 cascode bias diode drawn 4 um wide in place of 0.5 um in the schematic alone (peak_sndr fell to 76.3 dB at slow, model, while the second integrator was simulated from its schematic; with the leaf drawn it is a listed miss, design failure notes, section 4.19), and the trim threshold on the wrong side of 8192 (trim_bench, 24 failures).

The project adds its own rows for the trim and chop paths, the block budgets and the model. The transistor rows run at every corner on the extraction, except the mismatch rows, which run 5 fixed-seed samples at typical.

| Row | Limit | Typical | Worst, at | Run |
|---|---|---|---|---|
| input_gain_code16, input against reference gain at code 16, offset removed | 0.999 to 1.001 | 1.0011 | 1.0015, cold; missed at typical, slow and cold, pending | integrator1_trim |
| input_offset, input-referred offset at code 16 | -7.8 to 7.8 mV | -0.73 mV | -0.88 mV, fast | integrator1_trim |
| input_offset_mismatch | -7.8 to 7.8 mV, 5 samples | -3.24 to 4.15 mV | 4.15 mV, sample 5 | integrator1_trim |
| chop_low_input_gain, gain with the offset, chop low | 0.9835 to 1.0166 | 0.9996 | 0.9989, fast | integrator1_trim |
| chop_high_input_gain | -1.0166 to -0.9835 | -1.0026 | -1.0028, cold | integrator1_trim |
| trim_range_mismatch, code-16 gain in 5 samples | 0.971 to 1.028 | 1.0008 to 1.0021 | 1.0021, sample 2 | integrator1_trim |
| trim_step_code16, trim_step_bit0 to bit3 | 0.15 to 0.23 % a code | 0.201 to 0.221 % | 0.199 to 0.225 % | integrator1_trim |
| integrator1_settling_corners, 0.6 V step in 35 ns from the rise of p2d, worse sign | at most 100 uV, every corner | 7.8 uV | 84.5 uV, cold (+0.6 V step) | integrator1_step |
| comparator_decision, 1 mV of either sign | at most 10 ns | 1.65 ns | 2.36 ns, slow | comparator_decide |
| clock_gap_min, clock_gap_max | 1 to 2.5 ns | 1.66 to 1.80 ns | 1.30 ns fast, 2.45 ns slow | clockgen_timing on the modulator's blocks |
| clock_window_p1, clock_window_p2 | at least 35 ns | 37.5 ns | 36.2 ns, slow | clockgen_timing on the modulator's blocks |
| levelshift_up | 0 | 0 | 0 | levelshift_check |
| bitstream_setup, bitstream_hold, to the rising edge of bit_clk | at least 10 ns each, every corner | 39.0 ns, 42.1 ns | 38.3 ns setup at slow, 41.7 ns hold at fast | levelshift_check |
| stable_input_offsets, comparator and ota1 offsets at ±3 sigma | at least 0.7 Vref, model | 0.87 | 0.82, slow | model |
| overload_recovery, 1000 cycles at 1.0 Vref, back at 0.5 Vref | at most 64 cycles, model | 0 | 0 at every corner | model |
| model_x1_rms, x1 rms over the counted bits, model against transistors | at most 3 %, 0.5 Vref | 0.75 % | 1.77 %, cold (1.52 to 1.61 % at fast and slow) | modulator |
| model_x2_rms | at most 10 %, 0.5 Vref | 0.06 % | 7.14 %, cold (2.24 to 3.24 % at slow and fast) | modulator |
| dynamic_range_project | at least 97 dB, every corner, model | 93.70 dB | 92.92 dB, slow; missed at every corner, pending | model |
| peak_sndr_project | at least 94.5 dB, every corner, model | 91.93 dB | 91.13 dB, slow; missed at every corner, pending | model |
| analog_power_project | at most 4.5 mW, typical | 4.38 mW | 4.38 mW, typical | modulator |

integrator1_step runs the +0.6 V step at +0.7 Vref and the mirrored -0.6 V step at -0.7 Vref, and both settling rows take the worse: 7.8, 59.5, 84.5 and 2.3 uV at typical, slow, cold and fast, each from the +0.6 V step, against 2.4, 51.0, 77.1 and 1.2 uV for the -0.6 V step. The chopper's switches are doubled and the two summing sides carry the same capacitance to quiet nets, without which the -0.6 V step read 123.3 uV at cold (design failure notes, section 4.21).

The gain at code 16 is half the difference of the chop-low and chop-high readings, and the offset is read from their sum, so each has its own row. Architecture section 5 allows 0.1 % between the code-16 gain and 1, since any error there is taken from the trim range. The model's command bench reads the extracted Cref/Cin ratio at code 16 as 1.0007 at typical, 1.0001 at slow and cold and 1.0014 at fast (model_trim), which alone would give a gain of 0.9993 at typical, so about 0.18 % at typical comes from the circuit around the array and is not traced; the row stands on the pending list. The trim range of the mismatch row is the reach of codes 0 and 31 around code 16, 1 + (c - 16) × 0.0019 from 0.9696 to 1.0285, held to 0.971 to 1.028.

The clock generator's bench drives the extractions of both integrators and the comparator with static inputs, and measures after 12 cycles, when the common-mode loops of both integrators have settled; the model's settling window is its window_p2_ns at each corner. The largest gap, 2.45 ns at slow, leaves 0.05 ns to its limit.

`.ci/run` prints the wall time of `make test` and the CPU time of it and every child it waited for. On a clean clone of a3078ce, with the redrawn first integrator and the modulator deck at reltol 6e-4 after the ramp, and nothing else running on 8 cores after its first minute, it took 2664 s of wall time (44.4 minutes) and 18746 s of CPU time (312.4 minutes), with the 14 transistor runs in 10.70 to 11.93 CPU minutes each (158.7 in all), SIGNOFF PASS for every leaf's configuration and SIGNOFF OPEN for the modulator's, every failing item pending. The 60-minute gate on 8 cores is met, and the target of 200 CPU minutes is missed by 112 minutes, about 156 minutes of wall time on 2 cores against CI's 120; it stands on the pending list (modulator-runtime). On a clean clone of 6a86fd8, which changes only documents, it took 2550 s of wall time (42.5 minutes) and 303.7 CPU minutes, with every figure the same and the 14 transistor runs in 10.02 to 12.04 CPU minutes (154.9 in all). On a clean clone of 21bd737, which moves the bias's substrate ties and leaves every extraction as it was, it took 2794 s of wall time (46.6 minutes) and 333.8 CPU minutes, with the datasheet's results table regenerated the same and the 14 transistor runs in 12.31 to 13.81 CPU minutes (182.9 in all), the same work as on 6a86fd8 at about a fifth more CPU time, so over the target by 134 minutes. The clean clone of c31f933, the same circuit with the deck at 7e-4, took 296.0 CPU minutes, with 13 transistor runs of 9.54 to 11.06 CPU minutes (10.24 on average against 11.33 at 6e-4) and the run at fast and 0.5 Vref stopped (design failure notes, section 3.16). The runs of earlier commits follow. On a clean clone of 0ad58e0, with every leaf drawn and simulated from its extraction and nothing else running on 8 cores, it took 2620 s of wall time (43.7 minutes) and 18561 s of CPU time (309.4 minutes), with the 14 transistor runs in 8.83 to 11.63 CPU minutes each (145.1 in all). On 0b09170, which changes only the crossover search of ota2_loop, it took 2278 s of wall time (38.0 minutes) and 264.8 CPU minutes, with SIGNOFF PASS for every leaf's configuration and SIGNOFF OPEN for the modulator's, every failing item pending. On a clean clone of bd37b8c with nothing else running on 8 cores, it took 2332 s of wall time (38.9 minutes) and 14877 s of CPU time (247.9 minutes). The gate of 60 minutes of wall time on 8 cores is met. The target of 200 CPU minutes, at which a machine with 2 cores would finish within CI's 120 minutes, is missed by 48 minutes, and the specification's aim of 30 minutes of wall time by 8.9 minutes; both stand on the pending list (modulator-runtime). Each corner and input is simulated on transistors once, in 14 runs. One run took 7.65 to 8.09 minutes of CPU with 8 runs side by side: 8.09 minutes at typical and 7.92 at cold at 0 Vref (`transistor_cpu_min` of the modulator bench), 109.8 minutes in all, against 12.6 at typical and 12.2 at cold for the deck at reltol 5e-4 after the ramp. Three attempts on the deck's solver options after the ramp are recorded in the design failure notes, section 3.14; the third, reltol 7e-4 with trtol 14, is the one kept. The same commands on a clean clone of 3fb2b7c, which changes only the documents and the main job's message, took 2611 s of wall time (43.5 minutes) and 283.2 CPU minutes, with the same counts in all 14 runs and 8.64 to 10.12 CPU minutes a run (9.71 at typical and 10.08 at cold at 0 Vref, 132.5 in all), so the CPU time of the same work varies by about 15 to 25 % from run to run on this machine. On a clean clone of c5135b8, which adds the project's noise and power rows and changes no circuit or bench, `.ci/run` took 3415 s of wall time (56.9 minutes) and 296.2 CPU minutes, with every one of the 14 transistor runs completed in 8.40 to 10.52 CPU minutes (10.34 at typical and 10.52 at cold at 0 Vref, 131.8 in all), while simulations outside CI shared the same 8 cores, so that run's times are not a clean figure. In the run on bd37b8c, the other 138 CPU minutes go to the block benches at every corner (the first integrator's trim bench took about 55 minutes in its 9 runs and its step bench about 14 in 4, the CPU time of each ngspice process read with ps during the run), the model's block benches beside each transistor run and in each model run, and the three planted faults.

The loop synthesis of `model/ntf.py` gives the coefficients below (`python3 model/ntf.py`, model). The gain iteration ends at an out-of-band gain of 1.93, not the 1.4 of the specification. With a sign quantizer only fc moves the measured comparator gain K, and the realised out-of-band gain 1/|1 + K·H(-1)|, which ntf.py prints at every iteration, is 2.085 for the design held at 1.4 (K = 1.77) and 1.927 at the end, and it stays between 1.92 and 2.09 at every step of the iteration. The two requirements cannot both hold for this loop (design failure notes, section 1.1), and the row stays on the pending list as unmet with its figure.

| Quantity | Value |
|---|---|
| corner frequency | 0.1452 fs |
| out-of-band gain | 1.93 |
| measured comparator gain | 0.996 (assumed 1) |
| a1, a2, b (unit-scaled loop) | 0.353, 1.215, 0.498 |
| Cin, Cref, Cint1 | 1 pF, 1 pF, 5.67 pF |
| Cs2, Cref2, Cint2 | 0.25 pF, 0.108 pF, 0.340 pF |
| in-band quantization noise, -3 dBFS tone | -104.6 dBFS |

The records that run outside CI are in `doc/records.rst` (`make crossings`, `make comparator-offset` and `make ota1-offset`, schematic). At the six crossings of the specification's ranges every row of the blocks' shortest benches holds, except bias_startup with bcs passives at 85 C, where the constant-gm bias settles 47 to 57 % above its 10 uA design value; that case stands on the pending list. The comparator's input offset over 30 fixed-seed samples has a mean of -3.4 mV and a sigma of 14.2 mV at typical, and -3.3 mV and 13.2 mV at cold; ota1's, from `make ota1-offset` on the leaf's schematic, a mean of 0.18 mV and a sigma of 1.82 mV at typical, and 0.19 mV and 1.61 mV at cold. The model's offset walks take 3 sigma of the larger of each pair.


## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45, KLayout with the kit's PCells, Magic and netgen, Verilator 5 and Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib only to redraw the datasheet's plots), and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff run signoff/modulator.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints.

The main job simulates the transistor modulator at the typical corner at DC inputs of 0, 0.5 and 0.7 Vref, then the model on the same stimulus, and prints the density of ones of both and the rms of their states. It says what it runs before it starts, and takes about 10 minutes on three cores (9 min 56 s of wall time and 29.3 minutes of CPU on a clean clone of bd37b8c, with the extraction), printing nothing until the three runs end:

    make modulator

The tests run the project's own tests, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make test

`.ci/run` installs what the tests use and calls `make test`. `make layout` draws every drawn leaf into `build/gds/`, and `make extract` writes their extractions and the merged netlists that the benches simulate; the targets above run them first. One bench at one corner runs with `make bench BENCH=ota1_loop CORNER=slow`, and the model at one corner with `make model CORNER=slow`.

The records outside CI run with `make crossings`, `make comparator-offset` and `make ota1-offset` (configuration `records/crossings.toml`, results in `doc/records.rst`), and `make offset-sigmas` writes the model's offset sigmas from them.

## 4 Files

The table lists the parts of the repository.

| Path | Contents |
|---|---|
| `layout/` | one script a drawn leaf (`integrator1.py`, `integrator2.py`, `comparator.py`, `clockgen.py`, `levelshift.py`, `bias.py`), the drawing primitives they share (`primitives.py`), and `merge_parallel.py`, which merges the parallel devices of each extraction |
| `circuits/` | one SPICE subcircuit file a block, the integrator leaves with their parents, and `modulator.spice`, the analog top with estimated wire loads |
| `benches/` | ngspice testbenches, each printing its figures as `name = number`; `modulator.py`, the command bench that simulates the modulator deck and then the model on its stimulus; and `density.py`, which counts the bits and reads the states of a modulator run |
| `model/ntf.py` | Butterworth synthesis, the in-loop gain iteration and the capacitor mapping; writes `model/coefficients.txt` |
| `model/spectrum.py` | SNDR of a coherent tone under a periodic Hann window |
| `model/trim_search.py` | count model of the trim search |
| `model/modulator_model.sv`, `model/*_tb.sv` | real-number model of the loop and its testbenches |
| `model/parameters.py`, `model/capacitors.py`, `model/decks/` | block benches that set the model's parameters at a corner, and the capacitances read from the extraction |
| `model/model_bench.py`, `model_trim.py` | command benches of the model (SNDR, dynamic range, stable input with and without offsets, overload) and of the trim |
| `model/offset_sigmas.txt` | the comparator and ota1 offset sigmas that the model's offset walks use, generated by `records/offset_sigmas.py` |
| `logic/` | `trim_ctrl.sv`, its testbench on the model, its reset test and `trim_logic.sh` |
| `flow/` | the OpenROAD flow configuration of trim_ctrl and `trim_flow.sh` |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `records/` | the configuration of the records outside CI, with the crossing corners, and `offset_sigmas.py`, which writes the model's offset sigmas |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots (`datasheet_plots.py`) and its generated results table (`datasheet_table.py`), the design review table, the design failure notes, the layout note with its picture (made by `make layout-png`) and the records outside CI |
