#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  peak SNDR, dynamic range and stable input of the model
# ------------------------------------------------------------------------------
"""Command bench of the loop model at one corner.

The block benches of parameters.py set the model's parameters at this corner,
trim_ctrl finds the trim code on the model at +0.5 Vref, and the model is then
swept in level with a coherent tone and stepped in DC input, with and without
the comparator and ota1 offsets of the mismatch records, and overloaded.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

LEAD_CYCLES = 4096
RECORD_CYCLES = 65536
TONE_CYCLES = spectrum.RECORD_CYCLES
TRIM_PARTS_SEED = 7

STABLE_CYCLES = 65536
OFFSET_SIGMAS = simulate.ROOT / "model" / "offset_sigmas.txt"
OFFSET_SPREAD = 3.0
OFFSET_SIGMA_NAMES = ("comparator_offset_sigma_typical_mv", "comparator_offset_sigma_cold_mv",
                      "ota1_offset_sigma_typical_mv", "ota1_offset_sigma_cold_mv")

OVERLOAD_SETTLE = 4096
OVERLOAD_CYCLES = 1000
OVERLOAD_LEVEL = 1.0
RETURN_LEVEL = 0.5
RETURN_CYCLES = 8192


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value or not Path(value).is_dir():
        raise RuntimeError("SIGNOFF_DIR is not set to a folder")
    return Path(value)


def base_seed():
    """The sample's seed where signoff gives one, else 1."""
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value.strip() else 1


def corner_parameters(folder):
    """Run the block benches of this corner and return the parameter file."""
    path = folder / "parameters.txt"
    result = subprocess.run([sys.executable, str(simulate.ROOT / "model" / "parameters.py"), "--out", str(path)],
                            capture_output=True, text=True)
    (folder / "parameters.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not path.is_file():
        raise RuntimeError(f"parameters.py failed (see {folder / 'parameters.log'}):\n{result.stderr[-2000:]}")
    return path


def build_benches(folder):
    loop = simulate.build("model_tb", simulate.LOOP_BENCH, folder)
    trim = simulate.build("trim_loop_tb", simulate.TRIM_LOOP_BENCH, folder)
    return loop, trim


def trim_search(binary, parameters, folder, cin_scale=1.0, seed=TRIM_PARTS_SEED):
    found = simulate.run(binary, {"params": parameters, "seed": seed, "cin_scale": f"{cin_scale:.9f}"}, folder)
    if "trim_code" not in found:
        raise RuntimeError("trim_loop_tb printed no trim_code")
    code = int(found["trim_code"])
    if not 0 <= code <= 31:
        raise RuntimeError(f"trim code {code} out of range")
    return code


# ---------------------------------------------------------------- amplitude sweep
def tone_record(binary, parameters, folder, level_dbfs, code, seed):
    """The decimated record of a tone on the record's tone bin, its filter history from the lead-in,
    and the recorded cycles on which an integrator state sat at its clip level."""
    bits_path = folder / "tone_bits.txt"
    found = simulate.run(binary, {"params": parameters, "seed": seed, "mode": "tone",
                                  "level": f"{10 ** (level_dbfs / 20):.9f}", "cycles": TONE_CYCLES,
                                  "tone_bin": spectrum.TONE_BIN, "lead": LEAD_CYCLES,
                                  "history": spectrum.HISTORY_CYCLES, "trim": code, "bits": bits_path}, folder)
    if "clipped_cycles" not in found:
        raise RuntimeError(f"model_tb printed no clipped_cycles at {level_dbfs} dBFS")
    bits = simulate.read_bits(bits_path, spectrum.HISTORY_CYCLES + TONE_CYCLES)
    return spectrum.decimate(2 * bits - 1), int(found["clipped_cycles"])


def sweep(binary, parameters, folder, code, seed):
    levels = figures.amplitude_sweep()
    sndrs, records, clipped = [], [], []
    for index, level in enumerate(levels):
        record, clipped_cycles = tone_record(binary, parameters, folder, level, code, seed + index)
        sndrs.append(spectrum.sndr_db(record)[0])
        records.append(record)
        clipped.append(clipped_cycles)
    return levels, sndrs, records, clipped


# ---------------------------------------------------------------- DC steps
def stable_walk(binary, parameters, folder, code, sign, seed, offsets=None):
    steps, passes = [], []
    bits_path = folder / "dc_bits.txt"
    for index, step in enumerate(figures.stable_steps()):
        vin = sign * step
        found = simulate.run(binary, {"params": parameters, "seed": seed + index, "mode": "dc",
                                      "level": f"{vin:.6f}", "cycles": STABLE_CYCLES, "lead": 0,
                                      "trim": code, "bits": bits_path, **(offsets or {})}, folder)
        for name in ("ones", "clipped_cycles"):
            if name not in found:
                raise RuntimeError(f"model_tb printed no {name} at {vin}")
        steps.append(vin)
        passes.append(figures.stable_step_passes(int(found["ones"]), STABLE_CYCLES,
                                                 int(found["clipped_cycles"]), vin))
        if not passes[-1]:
            break
    return steps, passes


def read_offset_sigmas(path=OFFSET_SIGMAS):
    """The larger of the typical and the cold sigma of each offset record, in mV."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no offset sigma file {path} (python3 records/offset_sigmas.py)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not equals or name not in OFFSET_SIGMA_NAMES or name in values or not np.isfinite(value) or value <= 0:
            raise RuntimeError(f"{path}:{number}: not an offset sigma line: {line!r}")
        values[name] = value
    missing = [name for name in OFFSET_SIGMA_NAMES if name not in values]
    if missing:
        raise RuntimeError(f"{path}: no {', '.join(missing)}")
    return {"comparator": max(values["comparator_offset_sigma_typical_mv"], values["comparator_offset_sigma_cold_mv"]),
            "ota1": max(values["ota1_offset_sigma_typical_mv"], values["ota1_offset_sigma_cold_mv"])}


def offset_walks(binary, parameters, folder, code, seed, sigmas):
    """Both walks at each sign combination of the two offsets at OFFSET_SPREAD sigma."""
    walks = {}
    for comparator_sign, comparator_name in ((+1, "plus"), (-1, "minus")):
        for ota1_sign, ota1_name in ((+1, "plus"), (-1, "minus")):
            offsets = {"comparator_offset_shift_mv": f"{comparator_sign * OFFSET_SPREAD * sigmas['comparator']:.4f}",
                       "ota1_offset_mv": f"{ota1_sign * OFFSET_SPREAD * sigmas['ota1']:.4f}"}
            walks[f"comparator_{comparator_name}_ota1_{ota1_name}"] = (
                stable_walk(binary, parameters, folder, code, +1, 1000 * seed, offsets),
                stable_walk(binary, parameters, folder, code, -1, 2000 * seed, offsets))
    return walks


# ---------------------------------------------------------------- overload
def overload_record(binary, parameters, folder, code, sign, seed):
    """Recovery after OVERLOAD_CYCLES at OVERLOAD_LEVEL, back at RETURN_LEVEL, of one sign."""
    bits_path = folder / "overload_bits.txt"
    found = simulate.run(binary, {"params": parameters, "seed": seed, "mode": "overload",
                                  "level": f"{sign * RETURN_LEVEL:.6f}", "cycles": RETURN_CYCLES,
                                  "lead": OVERLOAD_SETTLE + OVERLOAD_CYCLES, "overload": OVERLOAD_CYCLES,
                                  "overload_level": f"{sign * OVERLOAD_LEVEL:.6f}", "trim": code,
                                  "bits": bits_path}, folder)
    if "overload_ones" not in found:
        raise RuntimeError("model_tb printed no overload_ones")
    bits = simulate.read_bits(bits_path, RETURN_CYCLES)
    recovery = figures.overload_recovery(bits, (1 + sign * RETURN_LEVEL) / 2)
    return recovery, found["overload_ones"] / OVERLOAD_CYCLES


def write_sweep(folder, levels, sndrs, record):
    """Sweep and peak spectrum, for the datasheet's plots."""
    lines = ["# level_dbfs sndr_db, written by model/model_bench.py"]
    lines += [f"{level:.1f} {sndr:.3f}" for level, sndr in zip(levels, sndrs)]
    (folder / "sndr_sweep.txt").write_text("\n".join(lines) + "\n")
    power = spectrum.power_spectrum(record)
    frequency = np.arange(power.size) * spectrum.BIN_HZ
    floor = np.finfo(float).tiny
    lines = ["# frequency_hz power_dbfs, Hann window, sinc^3 droop divided out, written by model/model_bench.py"]
    lines += [f"{f:.3f} {10 * np.log10(max(p, floor) / 0.5):.3f}" for f, p in zip(frequency, power)]
    (folder / "peak_spectrum.txt").write_text("\n".join(lines) + "\n")


def main():
    folder = run_folder()
    seed = base_seed()
    sigmas = read_offset_sigmas()
    parameters = corner_parameters(folder)
    values = simulate.read_parameters(parameters)
    loop, trim = build_benches(folder)

    code = trim_search(trim, parameters, folder)
    levels, sndrs, records, clipped = sweep(loop, parameters, folder, code, 100 * seed)
    peak, peak_level = figures.peak_sndr(levels, sndrs)
    # A loop that clips even at the sweep's smallest tone has no largest sine,
    # and its SNDR figures still print, so that a row on them judges it.
    sine_level = figures.largest_unclipped_level(levels, clipped) if not clipped[0] else None
    dynamic = figures.dynamic_range(levels, sndrs)
    write_sweep(folder, levels, sndrs, records[levels.index(peak_level)])

    positive = stable_walk(loop, parameters, folder, code, +1, 1000 * seed)
    negative = stable_walk(loop, parameters, folder, code, -1, 2000 * seed)
    stable = figures.max_stable_input(positive, negative)
    walks = offset_walks(loop, parameters, folder, code, seed, sigmas)
    stable_offsets, _ = figures.worst_offset_combination(walks)
    overloads = {name: overload_record(loop, parameters, folder, code, sign, 3000 * seed + index)
                 for index, (sign, name) in enumerate(((+1, "positive"), (-1, "negative")))}

    print(f"trim_code = {code}")
    print(f"noise_in_band_uv = {values['noise_in_band_uv']:.3f}")
    print(f"peak_level_dbfs = {peak_level:.1f}")
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"dynamic_range_db = {dynamic:.2f}")
    print(f"sweep_top_dbfs = {levels[-1]:.1f}")
    print(f"sweep_top_clipped_cycles = {clipped[-1]}")
    if sine_level is None:
        print(f"# every tone of the sweep clipped, down to {levels[0]:.1f} dBFS: no largest sine")
    else:
        print(f"largest_sine_dbfs = {sine_level:.1f}")
        print(f"largest_sine_vref = {10 ** (sine_level / 20):.3f}")
        print(f"largest_sine_sndr_db = {sndrs[levels.index(sine_level)]:.2f}")
    print(f"max_stable_positive = {figures.last_pass_before_failure(*positive):.2f}")
    print(f"max_stable_negative = {figures.last_pass_before_failure(*negative):.2f}")
    print(f"max_stable_input = {stable:.2f}")
    print(f"comparator_offset_sigma_mv = {sigmas['comparator']:.3f}")
    print(f"ota1_offset_sigma_mv = {sigmas['ota1']:.3f}")
    for name, pair in walks.items():
        print(f"max_stable_offsets_{name} = {figures.max_stable_input(*pair):.2f}")
    print(f"max_stable_input_offsets = {stable_offsets:.2f}")
    for name, (recovery, density) in overloads.items():
        print(f"overload_density_{name} = {density:.4f}")
        print(f"overload_recovery_{name} = {recovery}")
    print(f"overload_recovery_cycles = {max(recovery for recovery, _ in overloads.values())}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
