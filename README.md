# bohea-shaper

bohea-shaper is the audio modulator macro of a codec on IHP SG13G2. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator clocked at 12.288 MHz, with an oversampling ratio of 256 for a 24 kHz band. Its noise transfer function is a second-order Butterworth high-pass, NS(z) = (1 - z^-1)^2/D(z), whose corner is iterated until the comparator gain measured in the nonlinear loop equals the gain assumed by the linear design (Adams et al., Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D Converter, section 3.2). A 5-bit trim of the input-to-reference capacitor ratio removes the gain error in production.

The circuits are hand-written SPICE on the kit's sg13_hv MOS, rppd and cap_cmim devices, one block a file in `circuits/`, and each block has its own ngspice testbench in `benches/`.

## 1 Block diagram

The analog part `modulator` holds every transistor block. The trim logic `trim_ctrl` (`logic/trim_ctrl.sv`, synthesised to sg13g2_stdcell by `flow/trim_flow.sh`) runs the production trim search. The transistor runs set the trim code and chop from the testbench through the level shifters, and the model runs the search with `trim_ctrl` in its loop. The datasheet is `doc/datasheet.rst`.

Each integrator is a leaf (`integrator1_leaf`, `integrator2_leaf`) whose ports add the OTA's outputs apart from the nets of Cint, the CMFB sense capacitors and the next stage (otap, otan against outp, outn), the CMFB sense node apart from the sink gates (cmsense against cmgate), and the summing nodes (sump, sumn). The parents `integrator1` and `integrator2` join each pair into one net. The loop benches open the loops at these ports. The first integrator's leaf is drawn (`layout/integrator1.py`, `doc/layout.rst`).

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

Every row of the specification is listed below with its limit. Every bench simulates the extracted first integrator (`integrator1_leaf`, drawn by `layout/integrator1.py`, capacitance only, with the parallel fingers and capacitor units that Magic lists apart merged by `layout/merge_parallel.py`) and the schematics of the other blocks with their estimated wire loads. The straps that join the leaf's loop-break pairs belong to the level above and are left out of every extracted figure. The loop and trim figures come from `signoff sim signoff/modulator.toml BENCH` at each corner, and the modulator figures from the CI runs of `make test` with the deck as committed (reltol 2.5e-4 to 1.8 us, then 5e-4). Every count equals that of a run at reltol 2.5e-4 throughout (`signoff sim signoff/modulator.toml modulator -j 6`, design failure notes, section 3.3). The model rows come from the real-number model (`model/modulator_model.sv`, run with Verilator) with its parameters from the block benches of `model/parameters.py` at the same corner, on the extracted first integrator, from `signoff sim signoff/modulator.toml model model_trim` at each corner; the logic rows from `trim_logic` and `trim_flow`, which run once. The datasheet, `doc/datasheet.rst`, gives every row at every corner.

| Row | Limit | Typical | Worst, at | Status | Run |
|---|---|---|---|---|---|
| ota1_gain, first OTA DC gain | at least 66 dB, extracted | 74.2 dB | 72.8 dB, cold | met on the extraction | ota1_loop on the extracted integrator1_leaf |
| ota1_phase_margin, lower of φ1 and φ2 | at least 60 deg, extracted | 68.0 deg | 65.6 deg, fast (φ1) | met on the extraction | ota1_loop on the extracted integrator1_leaf |
| ota1_cm_phase_margin | at least 45 deg | 91.2 deg | 90.7 deg, cold | met | ota1_loop on the extracted integrator1_leaf |
| integrator1_settling, 0.6 V step in 35 ns | at most 100 uV, slow, extracted | not run (slow only) | 75.5 uV, slow | met on the extraction (64.4 uV on the schematic) | integrator1_step on the extracted integrator1_leaf |
| ota2_phase_margin | at least 60 deg | 77.6 deg | 75.8 deg, fast (φ1) | met | ota2_loop on integrator2_leaf, schematic |
| ota2_cm_phase_margin | at least 45 deg | 75.3 deg | 74.5 deg, cold | met | ota2_loop on integrator2_leaf, schematic |
| bias_startup, ramp of 1 and 100 us | at most 10 us | 0 us | 0 us, every corner | met | bias_startup, schematic |
| modulator_typical, density error at 0, 0.5, 0.7 Vref | at most 0.01, typical | 0, 0, 0.0016 | 0.0016 at 0.7 Vref | met | modulator, extracted first integrator |
| modulator_density, density error at 0 and 0.5 Vref | at most 0.01 | 0, 0 | 0 at every corner | met, every run completes | modulator, extracted first integrator |
| density_mismatch, 5 samples at 0 Vref | at most 0.01, typical | 0 in 5 samples | 0 | met, every run completes | modulator, extracted first integrator |
| analog_power | at most 5 mW, typical | 4.29 mW | 4.29 mW, typical (4.91 mW at fast) | met | modulator, extracted first integrator |
| peak_sndr, after trim at 1 kHz | at least 88 dB, model | 93.76 dB | 93.59 dB, slow | met | model |
| peak_sndr_stretch | at least 94 dB, model, stretch | 93.76 dB | 93.59 dB, slow | missed at typical and slow, a stretch row that gates nothing | model |
| dynamic_range_stretch | at least 96 dB, model, stretch | 95.23 dB | 95.15 dB, slow | missed except at cold, a stretch row that gates nothing | model |
| stable_input | at least 0.7 Vref, model | 0.84 | 0.82, slow | met | model |
| gain_error, after trim over ±3 % | at most 0.3 %, model with extracted capacitances | 0.140 % | 0.154 %, fast | met | model_trim |
| model_agreement, density at 0 and 0.5 Vref | at most 0.01 | 0 | 0.0039, cold at 0.5 Vref | met | model_agreement, model and extracted first integrator |
| trim_bench | 0 failures | 0 | 0 | met | trim_logic |
| trim_reset | 0 unknown outputs | 0 | 0 | met | trim_logic |
| trim_setup_slack, trim_hold_slack | at least 0 ns | 27.136 ns, 0.124 ns | slow and fast with 5 % derate | met | trim_flow |
| trim_route | 0 violations | 0 | 0 | met | trim_flow |

The drawn first integrator has its own configuration, `signoff/integrator1.toml`, which judges the leaf alone at every corner on the merged netlist that every bench simulates (`build/extracted/integrator1_leaf_merged.spice`, named there as the leaf's `extracted` netlist). signoff checks that netlist against the schematic (131 devices and 39 ports match) and against the wiring capacitance of Magic's own extraction (2451 fF). The table below gives its figures (`signoff run signoff/integrator1.toml --only pex,lvs` and `signoff sim signoff/integrator1.toml ota1_loop --corner typical,fast`, extracted layout).

| Item | Figure |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS against `circuits/integrator1_leaf.spice` | match |
| area | 362.5 um by 291.9 um, 0.106 mm2 |
| ota1_phase_margin on the leaf alone, merged netlist | 64.9 deg at typical, 63.5 deg at fast (φ1), at least 60 |
| planted layout fault (one Crefa unit drawn as a Cinp unit) | refused by LVS |

The leaf alone is judged by `benches/ota1_loop_leaf.sp`, the loop bench with ideal 10 uA bias references and the second integrator's input as capacitors (0.27 pF in φ1, 0.02 pF in φ2), because bias and integrator2 are not drawn. That load puts Cs2 straight on the outputs without its sampling gate, so the margin at the fast corner reads 63.5 deg on the leaf alone against 65.6 deg with the real integrator2 leaf in the modulator configuration, both on the merged netlist. Magic's unmerged netlist read 62.9 deg on the leaf alone and 65.1 deg with integrator2 at fast, and a settling error of 69.5 uV at the slow corner against 75.5 uV on the merged netlist, so the merged figures are the ones reported. Every figure of the extracted first integrator in this file comes from the merged netlist, in both configurations.

The extracted code-16 input gain at typical is 0.9997 with chop low and 1.0027 with chop high (integrator1_trim on the unmerged netlist, the last of three recorded steps in the design failure notes, section 4.5). Architecture section 5 allows 0.1 % between the extracted Cref/Cin ratio at code 16 and 1. model_trim reads that ratio from the extraction as 1.0005 at typical, 0.9999 at slow and cold and 1.0012 at fast, so the fast corner misses by 0.02 %, and the item stays on the pending list with the untraced 0.3 % between the chop states.

The model's noise is an estimate from .noise, since ngspice has no periodic noise analysis: 11.6 to 14.5 uV rms in band, input-referred, of which about 9.8 uV at typical is 1/f noise of ota1, five times its budget. That costs the stretch rows, and it stands on the pending list (stretch-noise). The planted faults are four: the bias start-up device opened (bias_startup), one Crefa unit drawn as a Cinp unit (LVS), the ota2 cascode bias diode drawn 4 um wide in place of 0.5 um (peak_sndr falls to 77.7 dB at slow, model), and the trim threshold on the wrong side of 8192 (trim_bench, 24 failures).

The project adds its own rows for the trim and chop paths and for the block budgets. They run at every corner on the extraction, except trim_range_mismatch, which runs 5 fixed-seed mismatch samples at typical.

| Row | Limit | Typical | Worst, at | Run |
|---|---|---|---|---|
| chop_low_input_gain, input against reference gain, code 16 | 0.99 to 1.01 | 0.9997 | 0.9991, fast | integrator1_trim, extracted |
| chop_high_input_gain | -1.01 to -0.99 | -1.0027 | -1.0031, cold | integrator1_trim, extracted |
| trim_range_mismatch, code-16 input gain in 5 samples | 0.971 to 1.029 | 0.9981 to 1.0046 | 0.9981, sample 3 | integrator1_trim, extracted |
| trim_step_code16, trim_step_bit0 to bit3 | 0.15 to 0.23 % a code | 0.200 to 0.221 % | 0.199 to 0.225 % | integrator1_trim, extracted |
| comparator_decision, 1 mV of either sign | at most 10 ns | 0.91 ns | 1.31 ns, slow | comparator_decide |
| clock_gap_min, clock_gap_max | 1 to 2.5 ns | 1.67 to 1.78 ns | 1.28 ns fast, 2.39 ns slow | clockgen_timing |
| clock_window_p1, clock_window_p2 | at least 35 ns | 37.2 ns | 35.9 ns, slow | clockgen_timing |
| levelshift_up | 0 | 0 | 0 | levelshift_check |

The trim range of the mismatch row is the reach of codes 0 and 31 around code 16, 1/(1 + 16 × 0.0019) = 0.9705 to 1/(1 - 15 × 0.0019) = 1.0293, so a part inside it can be trimmed.

The run times below are the CPU time of one ngspice thread. The budgets are 15 minutes a run at typical and 20 at cold, and 60 minutes for `.ci/run` on 8 cores, against the specification's aim of 30 minutes. With the extracted first integrator, one run at 0 Vref took 12.6 minutes at typical and 12.2 minutes at cold on the merged netlist, and 34.1 and 34.2 minutes on Magic's unmerged netlist, whose 462 transistor fingers made the PSP evaluations about three times as many (`signoff sim signoff/modulator.toml modulator --at vin=0 -j 1`, six runs at once on 8 cores). The table below holds the earlier schematic times, measured with the ngspice decks that signoff wrote, five runs at once.

| Run, 288 cycles | reltol 2.5e-4 throughout | 2.5e-4 to 1.8 us, then 5e-4 (committed) |
|---|---|---|
| typical, 0 Vref | 12.8 min | 10.3 min |
| typical, 0.5 and 0.7 Vref, and 5 mismatch samples | not run apart | 9.8 to 10.3 min |
| cold, 0 and 0.5 Vref | not run apart | 9.7 and 9.9 min |
| slow and fast, 0 and 0.5 Vref | not run apart | 9.4 to 10.3 min |

`.ci/run` on a clean clone of ec60cdb, with the extracted first integrator in every bench and the model, trim and agreement benches added, took 44.0 minutes of wall time on 8 cores with nothing else running, of which `make test` took 2636 s and the modulator configuration's rows 2398 s. The 8 transistor runs of model_agreement go two at a time beside the 14 modulator runs, about 16.5 minutes of wall time each at typical with every core taken. That meets the 60-minute budget and misses the specification's aim of 30 minutes, which the schematic run on 7e5a7f8 met at 26.8 minutes; the earlier clean-clone run on ee69c81, before the model, took 36.7 minutes.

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

The records that run outside CI are in `doc/records.rst` (`make crossings` and `make comparator-offset`, schematic). At the six crossings of the specification's ranges every row of the blocks' shortest benches holds, except bias_startup with bcs passives at 85 C, where the constant-gm bias settles 47 to 57 % above its 10 uA design value; that case stands on the pending list. The comparator's input offset over 30 fixed-seed samples has a mean of -3.4 mV and a sigma of 14.2 mV at typical, and -3.3 mV and 13.2 mV at cold.


## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45, KLayout with the kit's PCells, Magic and netgen, Verilator 5 and Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib only to redraw the datasheet's plots), and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff run signoff/modulator.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints.

The main job simulates the transistor modulator at the typical corner at DC inputs of 0, 0.5 and 0.7 Vref and prints its density of ones:

    make modulator

The tests run the project's own tests, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make test

`.ci/run` installs what the tests use and calls `make test`. `make layout` draws the first integrator into `build/gds/`, and `make extract` writes its extraction and the merged netlist that the benches simulate; the targets above run them first. One bench at one corner runs with `make bench BENCH=ota1_loop CORNER=slow`, and the model at one corner with `make model CORNER=slow`.

The records outside CI run with `make crossings`, `make comparator-offset` and `make ota1-offset` (configuration `records/crossings.toml`, results in `doc/records.rst`), and `make offset-sigmas` writes the model's offset sigmas from them.

## 4 Files

The table lists the parts of the repository.

| Path | Contents |
|---|---|
| `layout/` | `integrator1.py`, which draws the first integrator's leaf, and `merge_parallel.py`, which merges the parallel devices of its extraction |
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
