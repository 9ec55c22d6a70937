#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  --  THD of a coherent sampled record
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import read_table, report
from recovery import recovery_time

RECORD_LENGTH = 64
TONE_CYCLES = 5

# Harmonics 2 to 9 fold onto bins that are clear of DC and the tone in a
# 64-sample record with 5 cycles; 11 and above fold back near the tone.
HARMONICS = range(2, 10)


def folded_bin(harmonic, cycles, length):
    index = (harmonic * cycles) % length
    return min(index, length - index)


def thd_dbc(samples, cycles=TONE_CYCLES):
    record = numpy.asarray(samples, dtype=float)
    length = len(record)
    if length < 4 * cycles or not numpy.all(numpy.isfinite(record)):
        raise ValueError("record too short or not finite")
    spectrum = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    tone = spectrum[cycles]
    if tone <= 0.0:
        raise ValueError("no tone in the record")
    bins = {folded_bin(h, cycles, length) for h in HARMONICS}
    if cycles in bins or 0 in bins:
        raise ValueError("a harmonic folds onto the tone or DC")
    distortion = sum(spectrum[b] for b in bins)
    return 10.0 * numpy.log10(distortion / tone)


def read_record(path):
    values = [row[0] for row in read_table(path, 2, [1])]
    if len(values) != RECORD_LENGTH:
        raise ValueError(f"{path}: {len(values)} samples, {RECORD_LENGTH} expected")
    return values


def tone_vpp(samples, cycles=TONE_CYCLES):
    """Peak-to-peak amplitude of the tone in a coherent record."""
    record = numpy.asarray(samples, dtype=float)
    return 4.0 * abs(numpy.fft.rfft(record)[cycles]) / len(record)


def range_changes(folder):
    """Recovery of the common mode after GAIN rises and after it falls. Each
    recovery is taken over the instants up to the next change."""
    changes = [row[0] for row in read_table(os.path.join(folder, "range_changes.txt"), 2, [1])]
    if len(changes) != 2 or not changes[0] < changes[1]:
        raise ValueError("range_changes.txt must hold the rise and then the fall of GAIN")
    rows = read_table(os.path.join(folder, "range_edges.txt"), 4, [1, 3])
    rise, fall = changes
    before_fall = [row for row in rows if row[0] < fall]
    up = recovery_time(rise, [r[0] for r in before_fall], [r[1] for r in before_fall])
    down = recovery_time(fall, [r[0] for r in rows], [r[1] for r in rows])
    return up, down


# record of each range and the suffix of its figures
RANGES = (("samples.txt", ""), ("samples_high.txt", "_high"))


def figures(folder):
    results = []
    for name, suffix in RANGES:
        record = read_record(os.path.join(folder, name))
        results += [
            (f"thd{suffix}_dbc", f"{thd_dbc(record):.2f}"),
            (f"tone{suffix}_vpp", f"{tone_vpp(record):.4f}"),
        ]
    up, down = range_changes(folder)
    results += [
        ("t_range_up_ns", f"{up * 1e9:.1f}"),
        ("t_range_down_ns", f"{down * 1e9:.1f}"),
    ]
    return results


if __name__ == "__main__":
    sys.exit(report("thd.py", figures))
