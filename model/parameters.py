#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# parameters.py  loop model parameters from block simulations at a corner
# ------------------------------------------------------------------------------
"""Model parameters from block simulations at the corner of a command bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import capacitors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"

# ---------------------------------------------------------------- loop constants
PERIOD_NS = 81.3802083
VREF_V = 1.0
OSR = 256
SAMPLE_RATE_HZ = 1e9 / PERIOD_NS
BAND_HZ = (20.0, SAMPLE_RATE_HZ / (2 * OSR))
TRIM_NOMINAL = 16
BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- measurement settings
GAIN_AT_HZ = 10.0
CROSSOVER_FROM_HZ = 1e3
SLEW_WINDOW_S = 2e-9
SLEW_RESAMPLE_S = 20e-12
SWING_GAIN_DROP = 0.10
FLICKER_FIT_HZ = 1e3
WHITE_FIT_HZ = 1e6
KTC_TOLERANCE = 0.10
STEP_TIMES_S = (5e-9, 45e-9, 85e-9)


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck composition
def subcircuit_names(text):
    return {card.split()[1].lower() for card in capacitors.cards(text)
            if card.lower().startswith(".subckt") and len(card.split()) > 1}


def compose(body_path, header_path, netlist_path, netlist_cells, parameters=None, circuits=CIRCUITS):
    """Title, header, netlist and a deck body, with the body's own copies of cells left out.

    An .include of a file in circuits/ is dropped when the netlist holds a
    cell that the file defines, so that no schematic shadows an extraction,
    and is otherwise kept with its absolute path (parents such as
    integrator1.spice).
    """
    body_path = Path(body_path)
    lines = body_path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{body_path} is empty")
    title, kept = lines[0], []
    pending = dict(parameters or {})
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            continue
        if keyword in (".lib", ".model"):
            raise MeasureError(f"{body_path.name}: models come from the header, not from {line!r}")
        if keyword == ".include":
            target = (body_path.parent / words[1].strip("\"'")).resolve()
            if Path(circuits).resolve() not in target.parents:
                raise MeasureError(f"{body_path.name}: include outside circuits/: {line!r}")
            if not target.is_file():
                raise MeasureError(f"{body_path.name}: no file {target}")
            if subcircuit_names(target.read_text()) & netlist_cells:
                continue
            line = f".include {target}"
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match and match.group(1) in pending:
            line = f".param {match.group(1)} = {pending.pop(match.group(1)):.6e}"
        kept.append(line)
    if pending:
        raise MeasureError(f"{body_path.name} has no .param {', '.join(pending)}")
    source = body_path.relative_to(ROOT) if ROOT in body_path.resolve().parents else body_path
    return "\n".join([title, f"* composed by model/parameters.py from {source}",
                      f".include {header_path}", f".include {netlist_path}", *kept, ".end", ""])


# ---------------------------------------------------------------- simulation
LOG_ERROR = re.compile(r"error|aborted|timestep too small|singular|fatal|cannot|can't|unable", re.I)
# ngspice's last resort for an operating point that gmin and source stepping
# miss: the supplies of a deck that ramps them from 0 leave nodes without a DC
# path at t = 0, and the op is then found by a transient of its own.
OP_RESCUED = "Note: Transient op finished successfully"
OP_STEPPING = re.compile(r"singular matrix|gmin stepping failed|source stepping failed", re.I)


def log_problems(text, op_rescue=False):
    """The lines of an ngspice log that void its run.

    With op_rescue, the warnings of gmin and source stepping ahead of a
    transient op that ended well do not count, as for a deck that ramps its
    supplies from 0. Any such warning after it still does.
    """
    lines = text.splitlines()
    rescued_at = next((number for number, line in enumerate(lines) if OP_RESCUED in line), None)
    problems = []
    for number, line in enumerate(lines):
        if not LOG_ERROR.search(line):
            continue
        if op_rescue and rescued_at is not None and number < rescued_at and OP_STEPPING.search(line):
            continue
        problems.append(line.strip())
    return problems


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s|$)")


class Bench:
    """The corner of one command bench run: its header, netlist and folder."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header_path = Path(environment["SIGNOFF_HEADER"])
            self.netlist_path = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set; run inside a signoff command bench") from None
        init = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if not init.is_file() or "set num_threads=1" not in init.read_text():
            raise MeasureError("no ngspice start-up file with set num_threads=1 (SPICE_USERINIT_DIR)")
        self.environment = {**environment, "OMP_NUM_THREADS": "1"}
        self.header = self.header_path.read_text()
        if re.search(r"(?im)^\.option.*\bklu\b", self.header):
            raise MeasureError("the header sets KLU, which breaks .noise")
        self.netlist = self.netlist_path.read_text()
        self.cells = subcircuit_names(self.netlist)
        self.temperature = header_temperature(self.header)
        self.runs = 0

    def simulate(self, name, body_path, parameters=None, op_rescue=False):
        """Run one composed deck with ngspice in batch and return its log (op_rescue: see log_problems)."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(compose(body_path, self.header_path, self.netlist_path, self.cells, parameters))
        # data files of an earlier run must not stand in for this one's
        for written in re.findall(r"(?im)^\s*wrdata\s+(\S+)", deck.read_text()):
            (self.folder / written).unlink(missing_ok=True)
        log.unlink(missing_ok=True)
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=self.environment)
        self.runs += 1
        text = log.read_text()
        problems = log_problems(text, op_rescue)
        if result.returncode != 0 or problems:
            shown = "; ".join(problems[:3]) or f"exit code {result.returncode}"
            raise MeasureError(f"ngspice failed on {deck.name}: {shown} (see {log})")
        return text

    def columns(self, name):
        return read_columns(self.folder / name)


def header_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", header)
    if len(found) != 1:
        raise MeasureError(f"the header sets .temp {len(found)} times, not once")
    return capacitors.spice_number(found[0])


def printed_values(log, names):
    """The last value printed as 'name = number' for each name, every one present and finite."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"measure {name} did not run")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"measure {name} printed {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"measure {name} is {values[name]}")
    return values


def read_columns(path):
    """A wrdata file with its vector names on the first line, as named float columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds {max(len(lines) - 1, 0)} rows")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path.name}: rows and names differ in length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path.name}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: a value is nan or infinite")
    return {name: table[:, index] for index, name in enumerate(names)}


def check_noise_shares(path):
    """Every device's noise share in a wrdata file of all vectors is finite and not negative."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise share file {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path.name} holds no shares")
    count = 0
    for row in rows:
        for index, word in enumerate(row):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path.name}: share {word!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                name = names[index] if len(names) == len(row) else f"column {index + 1}"
                raise MeasureError(f"{path.name}: negative or nan noise ({value}) from {name}")
        count += len(row)
    return count


# ---------------------------------------------------------------- figures from waveforms
def crossover(frequency, response, start=CROSSOVER_FROM_HZ):
    """First frequency above start where |response| falls through 1, interpolated in log f and dB."""
    magnitude = 20 * np.log10(np.abs(response))
    for index in range(len(frequency) - 1):
        if frequency[index] < start:
            continue
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            return 10 ** (low + share * (high - low))
    raise MeasureError("the loop gain never falls through 0 dB")


def gain_db_at(frequency, gain, at=GAIN_AT_HZ):
    index = int(np.argmin(np.abs(np.log10(frequency / at))))
    if abs(frequency[index] / at - 1) > 0.01:
        raise MeasureError(f"no point at {at} Hz")
    if gain[index].real <= 0:
        raise MeasureError(f"the OTA gain at {at} Hz is not positive: {gain[index]}")
    return 20 * np.log10(abs(gain[index]))


def swing(drive, output, drop=SWING_GAIN_DROP):
    """Output level where the incremental gain has fallen by drop, the lower magnitude of both signs.

    The swing deck puts resistors around the OTA for a DC gain of 10 per side,
    so a fall of 10 % leaves the OTA an incremental gain near 40 dB. The model
    clips its integrator states there.
    """
    drive, output = np.asarray(drive), np.asarray(output)
    if len(drive) < 5 or np.any(np.diff(drive) <= 0) or not drive[0] < 0 < drive[-1]:
        raise MeasureError("the swing sweep must rise through zero drive")
    incremental = np.gradient(output, drive)
    level = (1 - drop) * abs(np.interp(0.0, drive, incremental))
    middle = int(np.searchsorted(drive, 0.0))
    found = []
    for indices in (range(middle, len(drive)), range(middle - 1, -1, -1)):
        previous = None
        for index in indices:
            if abs(incremental[index]) < level:
                if previous is None:
                    raise MeasureError("the incremental gain has fallen at zero drive")
                share = (abs(incremental[previous]) - level) / (abs(incremental[previous]) - abs(incremental[index]))
                at = drive[previous] + share * (drive[index] - drive[previous])
                found.append(abs(np.interp(at, drive, output)))
                break
            previous = index
        else:
            raise MeasureError("the swing sweep ends before the gain falls")
    return min(found)


def slew_rate(time, output, start, stop, window=SLEW_WINDOW_S, spacing=SLEW_RESAMPLE_S):
    """Steepest mean rate over window, in the step's direction, after the wrong-way kick."""
    grid = np.arange(start, stop, spacing)
    if len(grid) < 4 * window / spacing or time[0] > start or time[-1] < stop - spacing:
        raise MeasureError("the slewing record does not cover its step")
    values = np.interp(grid, time, output)
    direction = np.sign(values[-1] - values[0])
    if direction == 0:
        raise MeasureError("the output does not step")
    lowest = int(np.argmin(direction * values))
    grid, values = grid[lowest:], values[lowest:]
    count = int(round(window / spacing))
    if len(grid) <= count:
        raise MeasureError("the step ends at its own kick")
    rates = direction * (values[count:] - values[:-count]) / (grid[count:] - grid[:-count])
    return float(rates.max())


def both_steps_slew(time, output, times=STEP_TIMES_S):
    """The lower slew rate of the step up and the step back."""
    return min(slew_rate(time, output, times[0], times[1]), slew_rate(time, output, times[1], times[2]))


def integrate_density(frequency, density, tail=True):
    """Integral of a power density over frequency, exact between points for power laws.

    The band below the first point counts at the first point's density, and
    past the last point the last segment's slope is carried on when it falls
    faster than 1/f.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("noise frequencies must rise from above 0")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative, zero or nan")
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(density[1:] / density[:-1]) / np.log(ratio)
    total = density[0] * frequency[0]
    for low, value, step, power in zip(frequency[:-1], density[:-1], ratio, slope):
        if abs(power + 1) < 1e-9:
            total += value * low * math.log(step)
        else:
            total += value * low * (step ** (power + 1) - 1) / (power + 1)
    if tail:
        if slope[-1] >= -1:
            raise MeasureError("the noise density does not fall at the end of the sweep")
        total += density[-1] * frequency[-1] / -(slope[-1] + 1)
    return float(total)


def split_flicker(frequency, density, flicker_at=FLICKER_FIT_HZ, white_at=WHITE_FIT_HZ):
    """White density W and 1/f coefficient K of S = W + K/f, from the points at two frequencies."""
    low = float(np.interp(np.log10(flicker_at), np.log10(frequency), density))
    high = float(np.interp(np.log10(white_at), np.log10(frequency), density))
    flicker = (low - high) / (1 / flicker_at - 1 / white_at)
    white = high - flicker / white_at
    if white <= 0 or flicker < 0:
        raise MeasureError(f"noise at {flicker_at:g} and {white_at:g} Hz fits no white and 1/f pair")
    return white, flicker


def white_variance(frequency, density, white, flicker, start=FLICKER_FIT_HZ):
    """Integral of the white part of a density that shares one loop shape with its 1/f part.

    The integral ends at the last point. Above a few GHz the density levels
    off at the thermal noise of the MIM series resistance, which the
    terminals of Cint show but its charge does not carry (about 1 % of the
    white power up to 10 GHz).
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    keep = frequency >= start
    if keep.sum() < 2:
        raise MeasureError(f"no noise points above {start:g} Hz")
    frequency, density = frequency[keep], density[keep]
    return integrate_density(frequency, density * frequency / (frequency + flicker / white), tail=False)


# ---------------------------------------------------------------- blocks
def ota(bench, name, feedback):
    """Gain, crossover, unity-gain frequency, slew rate and swing of ota1 or ota2 in phase 2."""
    bench.simulate(f"{name}_small", DECKS / f"{name}_small.sp")
    ac = bench.columns(f"{name}_ac.txt")
    gain = ac["gain_re"] + 1j * ac["gain_im"]
    loop = ac["loop_re"] + 1j * ac["loop_im"]
    crossing = crossover(ac["frequency"], loop)

    bench.simulate(f"{name}_large", DECKS / f"{name}_large.sp")
    sweep = bench.columns(f"{name}_swing.txt")
    step = bench.columns(f"{name}_slew.txt")
    return {
        f"{name}_gain_db": gain_db_at(ac["frequency"], gain),
        f"{name}_unity_mhz": crossing / feedback * 1e-6,
        f"{name}_slew_v_per_us": both_steps_slew(step["time"], step["output"]) * 1e-6,
        f"{name}_swing_v": swing(sweep["v-sweep"], sweep["output"]),
        f"{name}_crossover_mhz": crossing * 1e-6,
    }


def settle_window(bench):
    """window_p2_ns of the clockgen timing testbench, with every measure of that deck run."""
    body = BENCHES / "clockgen_timing.sp"
    log = bench.simulate("clockgen_timing", body)
    names = [match.lower() for match in re.findall(r"(?im)^\.meas(?:ure)?\s+\w+\s+(\w+)", body.read_text())]
    window = printed_values(log, names)["window_p2_ns"]
    if window <= 0:
        raise MeasureError(f"window_p2_ns is {window}")
    return window


def comparator_offset(bench):
    log = bench.simulate("comparator_offset", DECKS / "comparator_offset.sp")
    values = printed_values(log, ["threshold_after_high_mv", "threshold_after_low_mv", "range_mv", "halvings"])
    return offset_from_thresholds(values["threshold_after_high_mv"], values["threshold_after_low_mv"],
                                  values["range_mv"], values["halvings"])


def offset_from_thresholds(after_high, after_low, range_mv, halvings):
    """Mean of both thresholds of a bisection, which must have ended inside its range."""
    if halvings < 1 or halvings != int(halvings):
        raise MeasureError(f"the bisection ran {halvings} halvings")
    resolution = 2 * range_mv / 2 ** halvings
    for threshold in (after_high, after_low):
        if abs(threshold) > range_mv - resolution:
            raise MeasureError(f"comparator threshold {threshold} mV at the edge of +-{range_mv} mV")
    return (after_high + after_low) / 2


def sampling_noise(bench, cin, cref):
    """Noise voltage that phase 1 leaves on Cin and Cref, each checked against kT/C."""
    bench.simulate("switch_noise", DECKS / "switch_noise.sp", {"cin": cin, "cref": cref})
    kt = BOLTZMANN * (bench.temperature + 273.15)
    variance, ratios = {}, []
    for source, capacitance in (("input", cin), ("low", cref), ("high", cref)):
        check_noise_shares(bench.folder / f"switch_{source}_shares.txt")
        spectrum = bench.columns(f"switch_{source}.txt")
        variance[source] = integrate_density(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2)
        ratios.append(variance[source] * capacitance / kt)
    worst = worst_ktc_ratio(ratios)
    if abs(worst - 1) > KTC_TOLERANCE:
        raise MeasureError(f"switch noise integrates to {worst:.3f} kT/C")
    return variance["input"], (variance["low"] + variance["high"]) / 2, worst


def worst_ktc_ratio(ratios):
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def noise_figures(cin, cref, cint, input_variance, reference_variance, frequency, density):
    """Input-referred noise from the phase 1 variances and the phase 2 density across Cint.

    Phase 1 leaves on Cin and Cref (code 16) the noise voltage that .noise
    integrates across each, through its transmission gate and its vcm switch.
    Phase 2 leaves on Cint the charge that its voltage (outp - sump - outn +
    sumn) carries when the switches open, and the .noise of the phase 2
    network gives its density S(f) = (W + K/f) h(f), W and K fitted at 1 kHz
    and 1 MHz, h the shape that the loop gives every source. A differential
    input step Vin moves x1 by 2 Cin Vin / Cint.
      noise_white_uv    rms per sample, differential, of phase 1,
                        (v_in^2 Cin^2 + v_ref^2 Cref^2) / (2 Cin^2), and of
                        the white part of S times (Cint / 2 Cin)^2
      noise_flicker_nv  sqrt(K / 1 kHz) Cint / (2 Cin)
      noise_in_band_uv  the white power times the share of 0 to fs/2 that
                        the band from 20 Hz to 24 kHz takes, and the 1/f
                        power K ln(24 kHz / 20 Hz) over the same band
    """
    phase1 = (input_variance * cin ** 2 + reference_variance * cref ** 2) / (2 * cin ** 2)
    white, flicker = split_flicker(frequency, density)
    to_input = (cint / (2 * cin)) ** 2
    phase2 = white_variance(frequency, density, white, flicker) * to_input
    flicker_input = flicker * to_input

    low, high = BAND_HZ
    in_band = (phase1 + phase2) * (high - low) / (SAMPLE_RATE_HZ / 2) + flicker_input * math.log(high / low)
    return {
        "noise_white_uv": math.sqrt(phase1 + phase2) * 1e6,
        "noise_flicker_nv": math.sqrt(flicker_input / 1e3) * 1e9,
        "noise_in_band_uv": math.sqrt(in_band) * 1e6,
        "noise_phase1_uv": math.sqrt(phase1) * 1e6,
        "noise_phase2_uv": math.sqrt(phase2) * 1e6,
    }


def noise_estimate(bench, first):
    cin, cint = first["cin"], first["cint"]
    cref = first["cref0"] + TRIM_NOMINAL * first["trim_branch"]
    input_variance, reference_variance, ktc_ratio = sampling_noise(bench, cin, cref)

    check_noise_shares(bench.folder / "ota1_noise_shares.txt")
    spectrum = bench.columns("ota1_noise.txt")
    figures = noise_figures(cin, cref, cint, input_variance, reference_variance,
                            spectrum["frequency"], spectrum["onoise_spectrum"] ** 2)
    figures["sampling_ktc_ratio"] = ktc_ratio
    return figures


# ---------------------------------------------------------------- parameter file
# Each OTA is measured in its own integrator, held in phase 2 with d high,
# trim code 16 and chop low, biased by the bias block and loaded by its next
# stage.
#   otaN_gain_db          OTA output over OTA input at 10 Hz, the loop opened
#                         by a probe that is a short at DC
#   otaN_unity_mhz        phase 2 loop crossover (Tian's method) over the
#                         feedback factor that the model forms, Cint over every
#                         capacitor on the summing node, so that the model's
#                         time constant is that of the measured loop (the OTA's
#                         input capacitance is not among those capacitors)
#   otaN_slew_v_per_us    steepest 2 ns mean rate in the step's direction after
#                         its wrong-way kick, the lower of a 1 ns step of the
#                         references (and of ota1's input) and the step back
#   otaN_swing_v          clip level, defined at swing()
#   settle_window_ns      window_p2_ns of the clockgen timing testbench
#   comparator_offset_mv  v(inp) - v(inn) at which the decision turns high,
#                         the mean of the thresholds after a large positive and
#                         a large negative decision, 8 halvings of +-16 mV each
#   capacitances          read from the netlist by capacitors.py
#   noise_*               an estimate, made as noise_figures() describes
FILE_ORDER = ["period_ns", "settle_window_ns", "vref_v",
              "ota1_gain_db", "ota1_unity_mhz", "ota1_slew_v_per_us", "ota1_swing_v",
              "ota2_gain_db", "ota2_unity_mhz", "ota2_slew_v_per_us", "ota2_swing_v",
              "comparator_offset_mv",
              "cin_pf", "cref0_pf", "trim_branch_ff",
              "trim_group0_ff", "trim_group1_ff", "trim_group2_ff", "trim_group3_ff", "trim_group4_ff",
              "cint1_pf", "csum1_pf",
              "cs2_pf", "cref2_pf", "cint2_pf", "csum2_pf",
              "noise_white_uv", "noise_flicker_nv", "noise_in_band_uv"]


def measure(bench):
    try:
        first = capacitors.first_integrator(bench.netlist, bench.header)
        second = capacitors.second_integrator(bench.netlist, bench.header)
    except capacitors.NetlistError as error:
        raise MeasureError(str(error)) from None

    values = {"period_ns": PERIOD_NS, "vref_v": VREF_V}
    values.update({
        "cin_pf": first["cin"] * 1e12, "cref0_pf": first["cref0"] * 1e12,
        "trim_branch_ff": first["trim_branch"] * 1e15, "cint1_pf": first["cint"] * 1e12,
        "csum1_pf": first["csum"] * 1e12,
        **{f"trim_group{bit}_ff": first[f"trim_group{bit}"] * 1e15 for bit in range(5)},
        "cs2_pf": second["cs2"] * 1e12, "cref2_pf": second["cref2"] * 1e12,
        "cint2_pf": second["cint2"] * 1e12, "csum2_pf": second["csum2"] * 1e12,
    })

    # feedback factors as the model forms them
    feedback1 = first["cint"] / (first["cint"] + first["cin"] + first["cref0"]
                                 + TRIM_NOMINAL * first["trim_branch"] + first["csum"])
    feedback2 = second["cint2"] / (second["cint2"] + second["cs2"] + second["cref2"] + second["csum2"])

    values.update(ota(bench, "ota1", feedback1))
    values.update(ota(bench, "ota2", feedback2))
    values.update(noise_estimate(bench, first))
    values["settle_window_ns"] = settle_window(bench)
    values["comparator_offset_mv"] = comparator_offset(bench)
    values["ratio_code16"] = first["ratio_code16"]
    return values


def write_parameters(path, values, corner):
    lines = [f"# generated by model/parameters.py at corner {corner}; never edit"]
    lines += [f"{name} = {values[name]:.9g}" for name in FILE_ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model parameters at the corner of a command bench")
    parser.add_argument("--out", required=True, type=Path, help="parameter file to write")
    options = parser.parse_args(argv)
    try:
        bench = Bench(os.environ)
        values = measure(bench)
    except (MeasureError, OSError) as error:
        sys.exit(f"parameters.py: {error}")

    write_parameters(options.out, values, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    extra = [name for name in values if name not in FILE_ORDER]
    for name in FILE_ORDER + extra:
        print(f"{name} = {values[name]:.9g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {bench.runs} ngspice runs, {usage.ru_utime + usage.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    main()
