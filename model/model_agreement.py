#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_agreement.py  density of ones, model against transistors
# ------------------------------------------------------------------------------
"""Command bench: the modulator deck on transistors and the model at one corner.

Both see the same stimulus: supply ramp, clock start and the counted bits that
the deck's parameters set, at DC inputs of 0 and 0.5 Vref, with the trim code
16 and chop low of the deck. The transistor runs use the drawn first
integrator's extraction through $SIGNOFF_NETLIST.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import density  # noqa: E402
import model_bench  # noqa: E402
import parameters as block_benches  # noqa: E402
import simulate  # noqa: E402

DECK = simulate.ROOT / "benches" / "modulator.sp"
INPUTS = (0.0, 0.5)
NOMINAL_CODE = 16


def start_transistor_run(folder, header, netlist, vin):
    """The modulator deck at one input, with its own copies of the netlist's cells left out."""
    run = folder / f"transistors_vin{vin:g}"
    run.mkdir(exist_ok=True)
    cells = block_benches.subcircuit_names(Path(netlist).read_text())
    (run / "run.sp").write_text(block_benches.compose(DECK, header, netlist, cells, {"vin": vin}))
    log = open(run / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return run, process, log


def transistor_density(run, dvdd, vin):
    log = (run / "run.log").read_text(errors="replace")
    if re.search(r"^\s*Error|timestep too small|simulation\(s\) aborted", log, re.I | re.M):
        raise RuntimeError(f"transistor run at {vin} stopped (see {run / 'run.log'})")
    window = density.read_window(run / "window.txt")
    time, bit_clk, bitstream = density.read_waveforms(run / "bits.txt")
    bits = density.sampled_bits(time, bit_clk, bitstream, dvdd, window["clock_start"])
    return density.density_error(bits, vin, window["first_bit"], window["bit_count"])[0], window


def model_density(binary, parameters, folder, vin, window, seed):
    cycles = window["first_bit"] + window["bit_count"]
    bits_path = folder / f"model_bits_vin{vin:g}.txt"
    simulate.run(binary, {"params": parameters, "seed": seed, "mode": "dc", "level": f"{vin:.6f}",
                          "cycles": cycles, "lead": 0, "trim": NOMINAL_CODE, "bits": bits_path}, folder)
    bits = simulate.read_bits(bits_path, cycles)
    counted = bits[window["first_bit"]:cycles]
    return sum(counted) / len(counted)


def main():
    folder = model_bench.run_folder()
    seed = model_bench.base_seed()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
    dvdd = density.environment_number("SIGNOFF_DVDD")

    # Both transistor runs go while the block benches and the model run
    runs = [start_transistor_run(folder, header, netlist, vin) for vin in INPUTS]
    parameters = model_bench.corner_parameters(folder)
    loop = simulate.build("model_tb", simulate.LOOP_BENCH, folder)

    differences = []
    for (run, process, log), vin in zip(runs, INPUTS):
        status = process.wait()
        log.close()
        if status != 0:
            raise RuntimeError(f"ngspice exited with {status} at vin {vin} (see {run / 'run.log'})")
        transistors, window = transistor_density(run, dvdd, vin)
        model = model_density(loop, parameters, folder, vin, window, 10 * seed + len(differences))
        differences.append(abs(model - transistors))
        label = f"{round(vin * 100):03d}"
        print(f"transistor_density_vin{label} = {transistors:.6f}")
        print(f"model_density_vin{label} = {model:.6f}")

    print(f"density_difference = {max(differences):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model_agreement.py: {error}", file=sys.stderr)
        sys.exit(1)
