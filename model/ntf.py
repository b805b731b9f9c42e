#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ntf.py  Butterworth noise shaping and loop coefficient synthesis
# ------------------------------------------------------------------------------
"""Second-order single-bit loop: NS(z) = (1 - z^-1)^2 / D(z), H = (1 - NS)/NS.

The corner frequency is iterated until the comparator gain measured in the
nonlinear loop equals the unity gain assumed by the linear design (Adams et al.,
Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D Converter,
section 3.2, steps 1 to 8).
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

# ---------------------------------------------------------------- design constants
START_FC = 0.078                 # C1 = 0.707, out-of-band gain 3 dB
ASSUMED_GAIN = 1.0
GAIN_TOLERANCE = 0.01
MAX_ITERATIONS = 12
SWEEP = np.linspace(-0.5, 0.5, 21)
SETTLE = 1024
RECORD = 16384

LARGEST_STEP_V = 0.6             # first integrator, per cycle, differential
LARGEST_STEP_VREF = 1.7          # 0.7 Vref input against the opposite feedback
X2_PEAK_V = 1.2                  # second integrator peak at 0.7 Vref, differential
CIN_PF = 1.0
CREF_PF = 1.0
CS2_PF = 0.25
TABLE = Path(__file__).resolve().parent / "coefficients.txt"


# ---------------------------------------------------------------- noise transfer function
def butterworth_highpass(fc):
    """Second-order Butterworth high-pass by the bilinear transform, fc in units of fs.

    Returns the first impulse value C1 and the monic denominator (1, d1, d2).
    """
    if not 0 < fc < 0.5:
        raise ValueError(f"corner frequency {fc} must lie between 0 and fs/2")
    wc = 2 * math.tan(math.pi * fc)
    a, b, c = 4.0, 2 * math.sqrt(2) * wc, wc * wc
    d0 = a + b + c
    denominator = np.array([1.0, (2 * c - 2 * a) / d0, (a - b + c) / d0])
    return a / d0, denominator


def noise_transfer(fc):
    """NS(z) scaled to a first impulse value of 1: numerator, denominator in z^-1."""
    _, denominator = butterworth_highpass(fc)
    return np.array([1.0, -2.0, 1.0]), denominator


def impulse_response(numerator, denominator, count):
    response = np.zeros(count)
    impulse = np.zeros(count)
    impulse[0] = 1.0
    for n in range(count):
        acc = sum(numerator[k] * impulse[n - k] for k in range(len(numerator)) if n - k >= 0)
        acc -= sum(denominator[k] * response[n - k] for k in range(1, len(denominator)) if n - k >= 0)
        response[n] = acc / denominator[0]
    return response


def gain_at(numerator, denominator, frequency):
    z = np.exp(-2j * np.pi * frequency * np.arange(len(numerator)))
    return abs(np.dot(numerator, z) / np.dot(denominator, z[:len(denominator)]))


def out_of_band_gain(fc):
    return gain_at(*noise_transfer(fc), 0.5)


def loop_filter(fc):
    """H(z) = (1 - NS)/NS, numerator and denominator in z^-1."""
    numerator, denominator = noise_transfer(fc)
    return denominator - numerator, numerator


def realised_out_of_band_gain(fc, gain):
    """1/|1 + K H(-1)|, the out-of-band gain of the loop whose comparator gain is K."""
    numerator, denominator = loop_filter(fc)
    z = np.exp(-1j * np.pi * np.arange(max(len(numerator), len(denominator))))
    filter_at_half = np.dot(numerator, z[:len(numerator)]) / np.dot(denominator, z[:len(denominator)])
    return 1 / abs(1 + gain * filter_at_half)


def integrator_gains(fc, gain=ASSUMED_GAIN):
    """Feedback gains of two delaying integrators in unit-scaled form.

    x1 += u - v, x2 += b x1 - a2 v, v = sign(x2) realises H with
    a2 = (2 + d1)/k and b = (1 + d1 + d2)/k.
    """
    _, (_, d1, d2) = noise_transfer(fc)
    return (2 + d1) / gain, (1 + d1 + d2) / gain


# ---------------------------------------------------------------- nonlinear loop
def run_loop(u, a2, b):
    """Unit-scaled loop: returns the bits v (+1 or -1) and the comparator input y."""
    u = np.asarray(u, dtype=float)
    bits = np.empty(u.size)
    comparator = np.empty(u.size)
    x1 = x2 = 0.0
    for n in range(u.size):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v
        comparator[n] = x2
        x2 += b * x1 - a2 * v
        x1 += u[n] - v
    return bits, comparator


def comparator_gain(a2, b, sweep=SWEEP):
    """Slope of the averaged comparator output against its averaged input over a DC sweep."""
    averaged_in, averaged_out = [], []
    for level in sweep:
        bits, comparator = run_loop(np.full(SETTLE + RECORD, level), a2, b)
        averaged_in.append(comparator[SETTLE:].mean())
        averaged_out.append(bits[SETTLE:].mean())
    return np.polyfit(averaged_in, averaged_out, 1)[0]


def iterate_corner(start=START_FC, report=print):
    """Secant search on fc until the measured comparator gain equals the assumed gain."""
    points = []
    fc = start
    for iteration in range(1, MAX_ITERATIONS + 1):
        a2, b = integrator_gains(fc)
        measured = comparator_gain(a2, b)
        c1, _ = butterworth_highpass(fc)
        report(f"iteration {iteration:2d}: fc = {fc:.5f} fs  C1 = {c1:.4f}  "
               f"out-of-band gain = {out_of_band_gain(fc):.3f}  a2 = {a2:.4f}  b = {b:.4f}  "
               f"measured gain = {measured:.4f}  assumed = {ASSUMED_GAIN:.4f}  "
               f"realised out-of-band gain = {realised_out_of_band_gain(fc, measured):.3f}")
        if abs(measured - ASSUMED_GAIN) <= GAIN_TOLERANCE:
            return fc, measured
        points.append((fc, measured))
        if len(points) == 1:
            # Gain too high: raise fc, which adds idling activity and lowers the gain
            fc = fc * (1.2 if measured > ASSUMED_GAIN else 0.8)
        else:
            (f0, g0), (f1, g1) = points[-2], points[-1]
            fc = f1 + (ASSUMED_GAIN - g1) * (f1 - f0) / (g1 - g0) if g1 != g0 else f1 * 1.05
            fc = min(max(fc, 0.01), 0.3)
    raise RuntimeError(f"comparator gain did not converge in {MAX_ITERATIONS} iterations")


# ---------------------------------------------------------------- scaling and capacitors
def largest_comparator_input(a2, b, level=0.7, count=SETTLE + RECORD):
    _, comparator = run_loop(np.full(count, level), a2, b)
    return np.max(np.abs(comparator))


def capacitors(fc):
    """Map the unit-scaled loop onto integrator1 and integrator2 capacitors.

    x1 = a1 x1m with a1 = 2 Cin/Cint1; x2 = g x2m, so c1 = g b/a1 and a2p = g a2,
    with c1 = Cs2/Cint2 and a2p = 2 Cref2/Cint2.
    """
    a2, b = integrator_gains(fc)
    a1 = LARGEST_STEP_V / LARGEST_STEP_VREF
    scale = X2_PEAK_V / largest_comparator_input(a2, b)
    c1 = scale * b / a1
    a2p = scale * a2
    cint2 = CS2_PF / c1
    return {
        "a1": a1, "a2": a2, "b": b, "x2_scale": scale, "c1": c1, "a2p": a2p,
        "cin_pf": CIN_PF, "cref_pf": CREF_PF, "cint1_pf": 2 * CIN_PF / a1,
        "cs2_pf": CS2_PF, "cref2_pf": a2p * cint2 / 2, "cint2_pf": cint2,
    }


def quantization_noise_dbfs(fc, amplitude=10 ** (-3 / 20)):
    """In-band noise of the nonlinear loop for a coherent -3 dBFS tone on the record's tone bin."""
    a2, b = integrator_gains(fc)
    tone = spectrum.coherent_tone(amplitude, history=SETTLE + spectrum.HISTORY_CYCLES)
    bits, _ = run_loop(tone, a2, b)
    sndr, noise = spectrum.bitstream_sndr_db(bits[SETTLE:])
    return noise, sndr


def write_table(fc, gain, values, path=TABLE):
    _, (_, d1, d2) = noise_transfer(fc)
    rows = [
        ("fc_fs", fc), ("d1", d1), ("d2", d2), ("out_of_band_gain", out_of_band_gain(fc)),
        ("measured_gain", gain), *values.items(),
    ]
    lines = ["# generated by model/ntf.py; edit the script, never this file"]
    lines += [f"{name:<18} = {value:.6g}" for name, value in rows]
    path.write_text("\n".join(lines) + "\n")


def read_table(path=TABLE):
    values = {}
    text = Path(path).read_text()
    if not text.startswith("# generated by model/ntf.py"):
        raise ValueError(f"{path} does not start with its generator line")
    for number, line in enumerate(text.splitlines()[1:], start=2):
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"{path}:{number}: no '=' in {line!r}")
        values[name.strip()] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help="rewrite the coefficient table")
    options = parser.parse_args(argv)

    fc, gain = iterate_corner()
    values = capacitors(fc)
    noise, sndr = quantization_noise_dbfs(fc)
    for name, value in values.items():
        print(f"{name:<18} = {value:.6g}")
    print(f"in-band quantization noise at -3 dBFS = {noise:.1f} dBFS (SQNR {sndr:.1f} dB)")
    if options.write:
        write_table(fc, gain, values)
        print(f"wrote {TABLE}")


if __name__ == "__main__":
    main()
