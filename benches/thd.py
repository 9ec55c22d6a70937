#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  --  THD of a coherent sampled record
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import read_table, report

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


def figures(folder):
    record = read_record(os.path.join(folder, "samples.txt"))
    return [("thd_dbc", f"{thd_dbc(record):.2f}")]


if __name__ == "__main__":
    sys.exit(report("thd.py", figures))
