# bohea-shaper

bohea-shaper is the audio modulator macro of a codec on IHP SG13G2. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator clocked at 12.288 MHz, with an oversampling ratio of 256 for a 24 kHz band. Its noise transfer function is a second-order Butterworth high-pass, NS(z) = (1 - z^-1)^2/D(z), whose corner is iterated until the comparator gain measured in the nonlinear loop equals the gain assumed by the linear design (Adams et al., Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D Converter, section 3.2). A 5-bit trim of the input-to-reference capacitor ratio removes the gain error in production.

The circuits are hand-written SPICE on the kit's sg13_hv MOS, rppd and cap_cmim devices, one block a file in `circuits/`, and each block has its own ngspice testbench in `benches/`.

## 1 Block diagram

The analog part `modulator` holds every transistor block. The trim logic `trim_ctrl` is not built yet, so the transistor runs set the trim code and chop from the testbench through the level shifters.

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

RESULTS_TABLE

## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff run signoff/modulator.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints.

The main job simulates the transistor modulator at the typical corner at DC inputs of 0, 0.5 and 0.7 Vref and prints its density of ones:

    make modulator

The tests run the project's own tests, then `signoff run` on each configuration in `signoff/`, then print the pending list:

    make test

`.ci/run` installs what the tests use and calls `make test`. One bench at one corner runs with `make bench BENCH=ota1_loop CORNER=slow`.

## 4 Files

The table lists the parts of the repository.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file a block, and `modulator.spice`, the analog top with estimated wire loads |
| `benches/` | ngspice testbenches, each printing its figures as `name = number`, and `density.py`, which counts the bits of a modulator run |
| `model/ntf.py` | Butterworth synthesis, the in-loop gain iteration and the capacitor mapping; writes `model/coefficients.txt` |
| `model/spectrum.py` | SNDR of a coherent tone under a periodic Hann window |
| `model/trim_search.py` | count model of the trim search |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failure notes |
