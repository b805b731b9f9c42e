# ------------------------------------------------------------------------------
# simulate.py  Verilator builds and runs of the loop model
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "modulator_model.sv"
TRIM_CTRL = ROOT / "logic" / "trim_ctrl.sv"
LOOP_BENCH = [MODEL, ROOT / "model" / "model_tb.sv"]
TRIM_LOOP_BENCH = [MODEL, TRIM_CTRL, ROOT / "model" / "trim_loop_tb.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BITS_PER_LINE = 64


def build(top, sources, folder):
    """Compile a testbench with Verilator into folder/top and return the binary."""
    folder = Path(folder)
    objects = folder / f"obj_{top}"
    for source in sources:
        if not Path(source).is_file():
            raise RuntimeError(f"no source {source}")
    # One compile job, as every simulation here keeps to one core. The model's
    # C++ is built at -O2 in place of Verilator's -Os, which runs a record in
    # about two thirds of the time and writes the same bits.
    command = ["verilator", "--binary", "--timing", "-j", "1", "-O3", "-Wno-ZERODLY", "-Wno-WIDTHEXPAND",
               "-MAKEFLAGS", "OPT_FAST=-O2", "--top-module", top, "-Mdir", str(objects), *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"build_{top}.log").write_text(result.stdout + result.stderr)
    binary = objects / f"V{top}"
    if result.returncode != 0 or not binary.is_file():
        raise RuntimeError(f"verilator could not build {top} (see {folder / f'build_{top}.log'})")
    return binary


def run(binary, plusargs, folder):
    """Run a built testbench and return the figures it printed as name = number."""
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise RuntimeError(f"{Path(binary).name} {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"{Path(binary).name}: not a number in {line!r}") from None
    return figures


def read_bits(path, count):
    """The bits that model_tb writes, 64 digits of 0 or 1 a line and the rest on the last, as an array."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no bit record {path}")
    data = np.fromfile(path, dtype=np.uint8)
    lines = -(-count // BITS_PER_LINE)
    position = np.arange(data.size)
    ends = ((position + 1) % (BITS_PER_LINE + 1) == 0) | (position == data.size - 1)
    if count < 1 or data.size != count + lines:
        raise RuntimeError(f"{path}: expected {count} bits on {lines} lines, found {data.size} bytes")
    digits = data[~ends]
    if np.any(data[ends] != ord("\n")) or np.any((digits != ord("0")) & (digits != ord("1"))):
        raise RuntimeError(f"{path}: not lines of {BITS_PER_LINE} digits of 0 or 1 with the rest on the last")
    return (digits - ord("0")).astype(np.int64)


def read_parameters(path):
    """The model's parameter file as a dictionary of numbers."""
    values = {}
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no parameter file {path}")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise RuntimeError(f"{path}:{number}: not a parameter line: {line!r}") from None
        if not equals:
            raise RuntimeError(f"{path}:{number}: no '=' in {line!r}")
    return values


def part_gain(parameters, code, cin_scale=1.0):
    """Input over reference capacitance of a part at a trim code."""
    cref = parameters["cref0_pf"] + sum(parameters[f"trim_group{bit}_ff"] * 1e-3
                                        for bit in range(5) if code >> bit & 1)
    return cin_scale * parameters["cin_pf"] / cref
