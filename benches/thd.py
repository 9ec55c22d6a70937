#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  --  THD of a coherent sampled record
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import read_table, report
from recovery import recovery_time

# samples and tone cycles of each record
RECORD_LENGTH = 64
TONE_CYCLES = 5
NYQUIST_LENGTH = 32
NYQUIST_CYCLES = 15

# Harmonics 2 to 9 fold onto bins clear of DC and the tone in both records
# (5 cycles in 64 samples, 15 in 32). Above 11 some land beside them.
HARMONICS = range(2, 10)


def folded_bin(harmonic, cycles, length):
    index = (harmonic * cycles) % length
    return min(index, length - index)


def power_spectrum(samples, cycles):
    record = numpy.asarray(samples, dtype=float)
    length = len(record)
    if not 0 < cycles < length / 2 or not numpy.all(numpy.isfinite(record)):
        raise ValueError("record too short for its tone or not finite")
    spectrum = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    if spectrum[cycles] <= 0.0:
        raise ValueError("no tone in the record")
    return spectrum


def harmonic_bins(cycles, length):
    bins = {folded_bin(h, cycles, length) for h in HARMONICS}
    if cycles in bins or 0 in bins:
        raise ValueError("a harmonic folds onto the tone or DC")
    return bins


def thd_dbc(samples, cycles=TONE_CYCLES):
    spectrum = power_spectrum(samples, cycles)
    bins = harmonic_bins(cycles, len(samples))
    distortion = sum(spectrum[b] for b in bins)
    return 10.0 * numpy.log10(distortion / spectrum[cycles])


def harmonic_dbc(samples, harmonic, cycles=TONE_CYCLES):
    """One harmonic over the tone, read in the bin it folds onto."""
    spectrum = power_spectrum(samples, cycles)
    index = folded_bin(harmonic, cycles, len(samples))
    if index in (0, cycles):
        raise ValueError(f"harmonic {harmonic} folds onto the tone or DC")
    return 10.0 * numpy.log10(spectrum[index] / spectrum[cycles])


def read_record(path, length=RECORD_LENGTH):
    values = [row[0] for row in read_table(path, 2, [1])]
    if len(values) != length:
        raise ValueError(f"{path}: {len(values)} samples, {length} expected")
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


# record of each range at 0.977 MHz and the suffix of its figures
RANGES = (("samples.txt", ""), ("samples_high.txt", "_high"))

# record of each range at 5.86 MHz (thd_nyq bench) and the suffix of its figures
NYQUIST_RANGES = (("samples_nyq.txt", "_nyq"), ("samples_nyq_high.txt", "_nyq_high"))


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


def nyquist_figures(folder):
    results = []
    for name, suffix in NYQUIST_RANGES:
        record = read_record(os.path.join(folder, name), NYQUIST_LENGTH)
        results += [
            (f"thd{suffix}_dbc", f"{thd_dbc(record, NYQUIST_CYCLES):.2f}"),
            (f"hd3{suffix}_dbc", f"{harmonic_dbc(record, 3, NYQUIST_CYCLES):.2f}"),
            (f"tone{suffix}_vpp", f"{tone_vpp(record, NYQUIST_CYCLES):.4f}"),
        ]
    return results


if __name__ == "__main__":
    sys.exit(report("thd.py", figures))
