#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modulator.py  transistor modulator and its model on one stimulus
# ------------------------------------------------------------------------------
"""Command bench: the modulator deck on transistors, then the model at the same corner.

The transistor deck is simulated once. Where the run carries no mismatch
sample, the model's block benches run at the same corner and the model is
simulated on the deck's stimulus and counting window. A model failure leaves
the model's figures unprinted and the transistor figures standing.
"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import density  # noqa: E402
import model_bench  # noqa: E402
import parameters as block_benches  # noqa: E402
import simulate  # noqa: E402

DECK = simulate.ROOT / "benches" / "modulator.sp"
NOMINAL_CODE = 16
TRANSISTOR_FIGURES = ("analog_power_mw", "x1_mean_mv")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ---------------------------------------------------------------- transistors
def transistor_run(bench, vin, dvdd):
    # The deck ramps its supplies from 0, so at the cold corner its op at t = 0
    # is found by ngspice's transient op after gmin and source stepping fail.
    log = bench.simulate("modulator", DECK, {"vin": vin}, op_rescue=True)
    figures = block_benches.printed_values(log, TRANSISTOR_FIGURES)
    counted, window = density.run_figures(bench.folder, vin, dvdd)
    figures.update(counted)
    return figures, window


# ---------------------------------------------------------------- model
def model_run(folder, vin, window, seed):
    """Density of ones and state rms of the model over the deck's counted bits."""
    parameters = model_bench.corner_parameters(folder)
    loop = simulate.build("model_tb", simulate.LOOP_BENCH, folder)
    first, count = window["first_bit"], window["bit_count"]
    bits_path = folder / "model_bits.txt"
    found = simulate.run(loop, {"params": parameters, "seed": seed, "mode": "dc", "level": f"{vin:.6f}",
                                "cycles": first + count, "lead": 0, "trim": NOMINAL_CODE,
                                "count_from": first, "bits": bits_path}, folder)
    for name in ("x1_rms_v", "x2_rms_v"):
        if name not in found:
            raise RuntimeError(f"model_tb printed no {name}")
    bits = simulate.read_bits(bits_path, first + count)
    counted = bits[first:]
    return {"density_of_ones": sum(counted) / len(counted), "x1_rms_v": found["x1_rms_v"],
            "x2_rms_v": found["x2_rms_v"]}


def agreement(transistors, model):
    """Model against transistors: density difference, and state rms differences in % of the transistors'."""
    figures = {"model_density_difference": abs(model["density_of_ones"] - transistors["density_of_ones"])}
    for state in ("x1", "x2"):
        measured = transistors[f"{state}_rms_v"]
        if measured <= 0:
            raise RuntimeError(f"transistor {state} rms is {measured}")
        figures[f"{state}_rms_difference_pct"] = 100 * abs(model[f"{state}_rms_v"] - measured) / measured
    return figures


def main():
    bench = block_benches.Bench(os.environ)
    vin = density.environment_number("SIGNOFF_VIN")
    dvdd = density.environment_number("SIGNOFF_DVDD")
    sample = os.environ.get("SIGNOFF_SEED", "").strip()

    transistors, window = transistor_run(bench, vin, dvdd)
    print(f"analog_power_mw = {transistors['analog_power_mw']:.6f}")
    print(f"x1_mean_mv = {transistors['x1_mean_mv']:.6f}")
    print(f"ones_counted = {transistors['ones_counted']}")
    print(f"density_of_ones = {transistors['density_of_ones']:.6f}")
    print(f"density_error = {transistors['density_error']:.6f}")
    print(f"x1_rms_v = {transistors['x1_rms_v']:.6f}")
    print(f"x2_rms_v = {transistors['x2_rms_v']:.6f}")
    print(f"transistor_cpu_min = {cpu_minutes():.2f}")
    sys.stdout.flush()

    # The model has no mismatch, so it runs only beside a run without a sample
    if sample:
        return
    try:
        model = model_run(bench.folder, vin, window, model_bench.base_seed())
        compared = agreement(transistors, model)
    except (RuntimeError, ValueError, OSError) as problem:
        (bench.folder / "model_failure.txt").write_text(f"{problem}\n")
        print(f"# the model did not run, see {bench.folder / 'model_failure.txt'}")
        return
    print(f"model_density_of_ones = {model['density_of_ones']:.6f}")
    print(f"model_x1_rms_v = {model['x1_rms_v']:.6f}")
    print(f"model_x2_rms_v = {model['x2_rms_v']:.6f}")
    for name, value in compared.items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, block_benches.MeasureError) as problem:
        print(f"modulator.py: {problem}", file=sys.stderr)
        sys.exit(1)
