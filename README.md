# bohea-shaper

bohea-shaper is the audio modulator macro of a codec on IHP SG13G2. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator clocked at 12.288 MHz, with an oversampling ratio of 256 for a 24 kHz band. Its noise transfer function is a second-order Butterworth high-pass, NS(z) = (1 - z^-1)^2/D(z), whose corner is iterated until the comparator gain measured in the nonlinear loop equals the gain assumed by the linear design (Adams et al., Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D Converter, section 3.2). A 5-bit trim of the input-to-reference capacitor ratio removes the gain error in production.

The circuits are hand-written SPICE on the kit's sg13_hv MOS, rppd and cap_cmim devices, one block a file in `circuits/`, and each block has its own ngspice testbench in `benches/`.

## 1 Block diagram

The analog part `modulator` holds every transistor block. The trim logic `trim_ctrl` is not built yet, so the transistor runs set the trim code and chop from the testbench through the level shifters.

Each integrator is a leaf (`integrator1_leaf`, `integrator2_leaf`) whose ports add the OTA's outputs apart from the nets of Cint, the CMFB sense capacitors and the next stage (otap, otan against outp, outn), the CMFB sense node apart from the sink gates (cmsense against cmgate), and the summing nodes (sump, sumn). The parents `integrator1` and `integrator2` join each pair into one net. The loop benches open the loops at these ports, and the first integrator's leaf is the block that will be drawn.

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

Every row of the specification is listed below with its limit. The figures come from the schematic netlists with estimated wire loads, none yet from an extracted layout. The loop and trim figures come from `signoff sim signoff/modulator.toml BENCH` at each corner, and the modulator figures from the CI run of `make test` with the deck as committed (reltol 2.5e-4 to 1.8 us, then 5e-4). Every count equals that of a run at reltol 2.5e-4 throughout (`signoff sim signoff/modulator.toml modulator -j 6`, design failure notes, section 3.3). The model and logic rows have no bench yet and stand on the pending list.

| Row | Limit | Typical | Worst, at | Status | Run |
|---|---|---|---|---|---|
| ota1_gain, first OTA DC gain | at least 66 dB, extracted | 74.2 dB | 72.8 dB, cold | met on the schematic; extraction pending (layout) | ota1_loop on integrator1_leaf, schematic |
| ota1_phase_margin, lower of φ1 and φ2 | at least 60 deg, extracted | 70.2 deg | 67.8 deg, fast (φ1) | met on the schematic; extraction pending (layout) | ota1_loop on integrator1_leaf, schematic |
| ota1_cm_phase_margin | at least 45 deg | 93.8 deg | 93.0 deg, slow | met | ota1_loop on integrator1_leaf, schematic |
| integrator1_settling, 0.6 V step in 35 ns | at most 100 uV, slow, extracted | not run (slow only) | 64.4 uV, slow | met on the schematic; extraction pending (layout) | integrator1_step, schematic |
| ota2_phase_margin | at least 60 deg | 77.6 deg | 75.8 deg, fast (φ1) | met | ota2_loop on integrator2_leaf, schematic |
| ota2_cm_phase_margin | at least 45 deg | 75.3 deg | 74.5 deg, cold | met | ota2_loop on integrator2_leaf, schematic |
| bias_startup, ramp of 1 and 100 us | at most 10 us | 0 us | 0 us, every corner | met | bias_startup, schematic |
| modulator_typical, density error at 0, 0.5, 0.7 Vref | at most 0.01, typical | 0, 0, 0.0016 | 0.0016 at 0.7 Vref | met | modulator, schematic |
| modulator_density, density error at 0 and 0.5 Vref | at most 0.01 | 0, 0 | 0 at every corner | met, every run completes | modulator, schematic |
| density_mismatch, 5 samples at 0 Vref | at most 0.01, typical | 0 in 4 samples | 0.0039, sample 2 | met, every run completes | modulator, schematic |
| analog_power | at most 5 mW, typical | 4.27 mW | 4.27 mW, typical (4.88 mW at fast) | met | modulator, schematic |
| peak_sndr, after trim at 1 kHz | at least 88 dB, model | none | none | pending: the model is not built | model |
| peak_sndr_stretch | at least 94 dB, model, stretch | none | none | not measured, a stretch row that gates nothing; the model is not built | model |
| dynamic_range_stretch | at least 96 dB, model, stretch | none | none | not measured, a stretch row that gates nothing; the model is not built | model |
| stable_input | at least 0.7 Vref, model | none | none | pending: the model is not built | model |
| gain_error, after trim over ±3 % | at most 0.3 %, model with extracted capacitances | none | none | pending: the model trim search is not built | model_trim |
| model_agreement, density at 0 and 0.5 Vref | at most 0.01 | none | none | pending: the model is not built | model_agreement |
| trim_bench | 0 failures | none | none | pending: trim_ctrl is not built | trim_logic |
| trim_reset | 0 unknown outputs | none | none | pending: trim_ctrl is not built | trim_logic |
| trim_setup_slack, trim_hold_slack | at least 0 ns | none | none | pending: trim_ctrl is not built | trim_flow |
| trim_route | 0 violations | none | none | pending: trim_ctrl is not built | trim_flow |

The project adds its own rows for the trim and chop paths and for the block budgets. They run at every corner on the schematic, except trim_range_mismatch, which runs 5 fixed-seed mismatch samples at typical.

| Row | Limit | Typical | Worst, at | Run |
|---|---|---|---|---|
| chop_low_input_gain, input against reference gain, code 16 | 0.99 to 1.01 | 1.0014 | 1.0016, cold | integrator1_trim |
| chop_high_input_gain | -1.01 to -0.99 | -1.0015 | -1.0018, fast | integrator1_trim |
| trim_range_mismatch, code-16 input gain in 5 samples | 0.971 to 1.029 | 0.9966 to 1.0012 | 0.9966, sample 5 | integrator1_trim |
| trim_step_code16, trim_step_bit0 to bit3 | 0.15 to 0.23 % a code | 0.190 to 0.195 % | 0.189 to 0.197 % | integrator1_trim |
| comparator_decision, 1 mV of either sign | at most 10 ns | 0.91 ns | 1.31 ns, slow | comparator_decide |
| clock_gap_min, clock_gap_max | 1 to 2.5 ns | 1.67 to 1.78 ns | 1.28 ns fast, 2.39 ns slow | clockgen_timing |
| clock_window_p1, clock_window_p2 | at least 35 ns | 37.2 ns | 35.9 ns, slow | clockgen_timing |
| levelshift_up | 0 | 0 | 0 | levelshift_check |

The trim range of the mismatch row is the reach of codes 0 and 31 around code 16, 1/(1 + 16 × 0.0019) = 0.9705 to 1/(1 - 15 × 0.0019) = 1.0293, so a part inside it can be trimmed.

The run times below are the CPU time of one ngspice thread, measured with the ngspice decks that signoff wrote, five runs at once on 8 cores. The budgets are 15 minutes a run at typical and 20 at cold, and 60 minutes for `.ci/run` on 8 cores, against the specification's aim of 30 minutes.

| Run, 288 cycles | reltol 2.5e-4 throughout | 2.5e-4 to 1.8 us, then 5e-4 (committed) |
|---|---|---|
| typical, 0 Vref | 12.8 min | 10.3 min |
| typical, 0.5 and 0.7 Vref, and 5 mismatch samples | not run apart | 9.8 to 10.3 min |
| cold, 0 and 0.5 Vref | not run apart | 9.7 and 9.9 min |
| slow and fast, 0 and 0.5 Vref | not run apart | 9.4 to 10.3 min |

`.ci/run` on a clean clone of 7e5a7f8 took 26.8 minutes of wall time on 8 cores with nothing else running, of which `make test` took 1607 s, and its 14 modulator runs took 9.8 to 10.7 minutes of wall time each. That meets the 60-minute budget and the specification's aim of 30 minutes. An earlier run on 56c030a, with two record runs of the comparator offset sharing the machine, took 36.8 minutes (make test 2202 s, 13.2 to 15.5 minutes a modulator run), so the margin to 30 minutes depends on the machine being free.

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

The project needs the sign-off command `signoff`, ngspice 45, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff run signoff/modulator.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints.

The main job simulates the transistor modulator at the typical corner at DC inputs of 0, 0.5 and 0.7 Vref and prints its density of ones:

    make modulator

The tests run the project's own tests, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make test

`.ci/run` installs what the tests use and calls `make test`. One bench at one corner runs with `make bench BENCH=ota1_loop CORNER=slow`.

The records outside CI run with `make crossings` and `make comparator-offset` (configuration `records/crossings.toml`, results in `doc/records.rst`).

## 4 Files

The table lists the parts of the repository.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file a block, the integrator leaves with their parents, and `modulator.spice`, the analog top with estimated wire loads |
| `benches/` | ngspice testbenches, each printing its figures as `name = number`, and `density.py`, which counts the bits of a modulator run |
| `model/ntf.py` | Butterworth synthesis, the in-loop gain iteration and the capacitor mapping; writes `model/coefficients.txt` |
| `model/spectrum.py` | SNDR of a coherent tone under a periodic Hann window |
| `model/trim_search.py` | count model of the trim search |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `records/` | the configuration of the records outside CI, with the crossing corners |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failure notes and the records outside CI |
