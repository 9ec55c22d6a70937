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


def read_probe(path):
    data = numpy.array(read_table(path, 12, range(12), 10))
    frequency = data[:, 0]
    a, b, c, d = (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4))
    return frequency, tian(a, b, c, d)


def worst_case(folder, kind):
    paths = sorted(glob.glob(os.path.join(folder, f"loop_{kind}_*.txt")))
    if len(paths) != CASES:
        raise ValueError(f"{len(paths)} {kind} probe files, {CASES} expected")
    results = [phase_margin(*read_probe(path)) for path in paths]
    margin = min(pm for _, pm in results)
    crossover = min(fc for fc, _ in results)
    return margin, crossover


def figures(folder):
    pm_dm, fc_dm = worst_case(folder, "dm")
    pm_cm, fc_cm = worst_case(folder, "cm")
    return [
        ("pm_dm_deg", f"{pm_dm:.2f}"),
        ("pm_cm_deg", f"{pm_cm:.2f}"),
        ("fc_dm_min_mhz", f"{fc_dm / 1e6:.2f}"),
        ("fc_cm_min_mhz", f"{fc_cm / 1e6:.2f}"),
    ]


if __name__ == "__main__":
    sys.exit(report("stab.py", figures))
