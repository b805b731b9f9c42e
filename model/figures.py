# ------------------------------------------------------------------------------
# figures.py  peak SNDR, dynamic range and stable input of the model
# ------------------------------------------------------------------------------
import numpy as np

SMALL_SIGNAL_DBFS = (-80.0, -40.0)
STABLE_STEP = 0.01
STABLE_LIMIT = 0.9
DENSITY_TOLERANCE = 0.01
OVERLOAD_WINDOW = 256


def amplitude_sweep():
    """Input levels in dBFS: -80, -60 and -40 for the dynamic range, then 1 dB steps from -6 to -1."""
    return [float(level) for level in range(-80, -39, 20)] + [float(level) for level in range(-6, 0)]


def peak_sndr(levels, sndrs):
    """Highest SNDR of the sweep and the level it was read at."""
    levels, sndrs = _paired(levels, sndrs)
    best = int(np.argmax(sndrs))
    return float(sndrs[best]), float(levels[best])


def dynamic_range(levels, sndrs, small_signal=SMALL_SIGNAL_DBFS):
    """Full scale over the level where the line through the small-signal points crosses 0 dB."""
    levels, sndrs = _paired(levels, sndrs)
    chosen = (levels >= small_signal[0]) & (levels <= small_signal[1])
    if np.count_nonzero(chosen) < 2:
        raise ValueError(f"fewer than two sweep points between {small_signal[0]} and {small_signal[1]} dBFS")
    slope, intercept = np.polyfit(levels[chosen], sndrs[chosen], 1)
    if slope <= 0:
        raise ValueError(f"the small-signal SNDR does not rise with level (slope {slope:.3f})")
    return float(intercept / slope)


def stable_step_passes(ones, cycles, clipped_cycles, vin, tolerance=DENSITY_TOLERANCE):
    """A DC step passes when no state reached its clip level and the density tracks the input."""
    if cycles <= 0 or not 0 <= ones <= cycles or clipped_cycles < 0:
        raise ValueError(f"impossible step record: {ones} ones, {clipped_cycles} clipped, {cycles} cycles")
    return clipped_cycles == 0 and abs(ones / cycles - (1 + vin) / 2) <= tolerance


def last_pass_before_failure(steps, passes):
    """Last passing step before the first failure, stepping outward from 0.

    A step that fails ends the walk, so passes above a band of failures are
    never counted. With no failure the largest step stands, and with a
    failure at the first step the figure is 0.
    """
    if len(steps) != len(passes) or not len(steps):
        raise ValueError("steps and results differ in length or are empty")
    magnitudes = [abs(step) for step in steps]
    if any(later <= earlier for earlier, later in zip(magnitudes, magnitudes[1:])):
        raise ValueError("steps must move outward from 0")
    last = 0.0
    for magnitude, passed in zip(magnitudes, passes):
        if not passed:
            break
        last = magnitude
    return last


def max_stable_input(positive, negative):
    """The worse sign: each argument is (steps, passes) of one sign, outward from 0."""
    return min(last_pass_before_failure(*positive), last_pass_before_failure(*negative))


def stable_steps(step=STABLE_STEP, limit=STABLE_LIMIT):
    count = int(round(limit / step))
    return [round(step * k, 6) for k in range(1, count + 1)]


def largest_unclipped_level(levels, clipped):
    """Highest sweep level below the first level whose record clipped, levels rising.

    As with the DC walk, a clean level above a clipped one is never counted.
    """
    if len(levels) != len(clipped) or not len(levels):
        raise ValueError("levels and clipped counts differ in length or are empty")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("sweep levels must rise")
    if any(count < 0 for count in clipped):
        raise ValueError("a clipped count is negative")
    if clipped[0]:
        raise ValueError(f"the smallest tone, {levels[0]} dBFS, clipped")
    last = levels[0]
    for level, count in zip(levels, clipped):
        if count:
            break
        last = level
    return float(last)


def worst_offset_combination(walks):
    """Lowest max_stable_input over offset combinations, and the combination it came from.

    walks maps a combination name to its (positive, negative) walks. Ties go
    to the first name in order.
    """
    if not walks:
        raise ValueError("no offset combination was walked")
    results = {name: max_stable_input(*pair) for name, pair in walks.items()}
    worst = min(results, key=results.get)
    return results[worst], worst


def overload_recovery(bits, density, window=OVERLOAD_WINDOW, tolerance=DENSITY_TOLERANCE):
    """Cycles from the input's return until the density tracks again.

    bits starts on the first cycle back at the return input, and density is
    that input's ideal density of ones. The figure is the first cycle k from
    which every window-bit window that starts at k or later in the record
    tracks density within tolerance.
    A record whose last window misses gives the number of windows, so a loop
    that never recovers can never read as recovered.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.dtype.kind not in "iub" or not np.isin(bits, (0, 1)).all():
        raise ValueError("the bit record holds something other than 0 and 1")
    if not 0.0 <= density <= 1.0:
        raise ValueError(f"density {density} is outside 0 to 1")
    if window <= 0 or bits.size < window:
        raise ValueError(f"{bits.size} bits hold no window of {window}")

    counts = np.convolve(bits.astype(int), np.ones(window, dtype=int), mode="valid")
    # a count exactly at the tolerance tracks
    misses = np.flatnonzero(np.abs(counts - density * window) > tolerance * window + 1e-9)
    return int(misses[-1]) + 1 if misses.size else 0


def _paired(levels, sndrs):
    levels = np.asarray(levels, dtype=float)
    sndrs = np.asarray(sndrs, dtype=float)
    if levels.shape != sndrs.shape or levels.ndim != 1 or levels.size == 0:
        raise ValueError("levels and SNDRs differ in shape or are empty")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndrs))):
        raise ValueError("a level or an SNDR is not finite")
    return levels, sndrs
