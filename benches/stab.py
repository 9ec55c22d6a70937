#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stab.py  --  loop gain and phase margin from Tian probes
# ---------------------------------------------------------------------------

import glob
import math
import os
import sys

import numpy

from records import read_table, report

CASES = 4
TONE = 5.859375e6      # 15 cycles in 32 samples at 12.5 MS/s


def tian(a, b, c, d):
    """Return ratio of a loop broken by a series voltage probe and a shunt
    current probe. a, b: probe current and node voltage with the voltage
    probe driven; c, d: the same with the current probe driven."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (a * d - b * c) + b + c))


def phase_margin(frequency, loop):
    """Crossover frequency and phase margin, 180 degrees plus the phase at the
    first fall of |loop| through 1, with that phase taken in (-360, 0]."""
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain below 1 at the lowest frequency")
    below = numpy.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls below 1")
    k = below[0]
    low, high = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = low / (low - high)
    log_f = math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    step = numpy.angle(loop[k] / loop[k - 1])
    phase = math.degrees(numpy.angle(loop[k - 1]) + share * step)
    phase -= 360.0 * math.ceil(phase / 360.0)
    return math.exp(log_f), 180.0 + phase


def low_frequency_gain_db(loop):
    """|loop| at the lowest frequency of the sweep, in dB."""
    magnitude = abs(loop[0])
    if not numpy.isfinite(magnitude) or magnitude == 0.0:
        raise ValueError("no loop gain at the lowest frequency")
    return 20.0 * math.log10(magnitude)


def gain_at_db(frequency, loop, at):
    """|loop| at one frequency in dB, interpolated on log axes."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(loop)
    if not (numpy.all(numpy.isfinite(magnitude)) and numpy.all(magnitude > 0)):
        raise ValueError("loop gain is not a finite, non-zero number")
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ValueError("frequencies do not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep")
    log_magnitude = numpy.interp(math.log(at), numpy.log(frequency), numpy.log10(magnitude))
    return 20.0 * float(log_magnitude)


def pole_frequency(frequency, ratio):
    """-3 dB frequency of a low-pass transfer, relative to its value at the
    lowest frequency and interpolated on log axes."""
    magnitude = numpy.abs(ratio)
    if not numpy.isfinite(magnitude[0]) or magnitude[0] == 0.0:
        raise ValueError("no transfer at the lowest frequency")
    edge = magnitude[0] / math.sqrt(2.0)
    below = numpy.nonzero(magnitude < edge)[0]
    if len(below) == 0:
        raise ValueError("transfer never falls by 3 dB")
    k = below[0]
    low = math.log(magnitude[k - 1] / edge)
    high = math.log(magnitude[k] / edge)
    share = low / (low - high)
    log_f = math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    return math.exp(log_f)


def case_paths(folder, pattern, what):
    paths = sorted(glob.glob(os.path.join(folder, pattern)))
    if len(paths) != CASES:
        raise ValueError(f"{len(paths)} {what} files, {CASES} expected")
    return paths


def read_probe(path):
    data = numpy.array(read_table(path, 12, range(12), 10))
    frequency = data[:, 0]
    a, b, c, d = (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4))
    return frequency, tian(a, b, c, d)


def read_ratio(path):
    data = numpy.array(read_table(path, 3, range(3), 10))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def worst_case(folder, kind, prefix=""):
    """Worst margin, lowest crossover and lowest low-frequency gain (dB) of
    the cases of one loop."""
    loops = [read_probe(path) for path in case_paths(folder, f"{prefix}loop_{kind}_*.txt", f"{prefix}{kind} probe")]
    results = [phase_margin(frequency, loop) for frequency, loop in loops]
    margin = min(pm for _, pm in results)
    crossover = min(fc for fc, _ in results)
    gain = min(low_frequency_gain_db(loop) for _, loop in loops)
    return margin, crossover, gain


def lowest_gain_db(folder, kind, at, prefix=""):
    """Lowest loop gain (dB) at one frequency over the cases of one loop."""
    paths = case_paths(folder, f"{prefix}loop_{kind}_*.txt", f"{prefix}{kind} probe")
    return min(gain_at_db(*read_probe(path), at) for path in paths)


def slowest_pole(folder, prefix=""):
    paths = case_paths(folder, f"{prefix}slow_*.txt", f"{prefix}slow-path")
    return min(pole_frequency(*read_ratio(path)) for path in paths)


# file prefix of each range and the suffix of its figures
RANGES = (("", ""), ("high_", "_high"))


def figures(folder):
    results = []
    for prefix, suffix in RANGES:
        pm_dm, fc_dm, gain_dm = worst_case(folder, "dm", prefix)
        pm_cm, fc_cm, gain_cm = worst_case(folder, "cm", prefix)
        gain_tone = lowest_gain_db(folder, "dm", TONE, prefix)
        slow = slowest_pole(folder, prefix)
        results += [
            (f"pm_dm{suffix}_deg", f"{pm_dm:.2f}"),
            (f"pm_cm{suffix}_deg", f"{pm_cm:.2f}"),
            (f"fc_dm_min{suffix}_mhz", f"{fc_dm / 1e6:.2f}"),
            (f"fc_cm_min{suffix}_mhz", f"{fc_cm / 1e6:.2f}"),
            (f"dm_lf_gain{suffix}_db", f"{gain_dm:.2f}"),
            (f"cm_lf_gain{suffix}_db", f"{gain_cm:.2f}"),
            (f"dm_gain_5m86{suffix}_db", f"{gain_tone:.2f}"),
            (f"slow_pole{suffix}_mhz", f"{slow / 1e6:.3f}"),
        ]
    return results


if __name__ == "__main__":
    sys.exit(report("stab.py", figures))
