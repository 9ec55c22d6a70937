#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd_sweep.py  --  THD of coherent records across the Nyquist zone
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import read_table, report
from thd import thd_dbc

RECORD_LENGTH = 32
CYCLES = (3, 5, 7, 9, 11, 13, 15)

# record suffix and figure suffix of each range
RANGES = ("", "_high")


def one_cycle(samples, cycles):
    """The record reordered by the tone's phase into a single cycle.

    thd_dbc asks for four samples a cycle or more. Taking sample n * m
    (mod length), with m the inverse of cycles, moves every bin b to b * m,
    so the tone lands in bin 1 and each harmonic h in bin h with its power
    unchanged."""
    record = numpy.asarray(samples, dtype=float)
    length = len(record)
    if length != RECORD_LENGTH:
        raise ValueError(f"{length} samples, {RECORD_LENGTH} expected")
    if numpy.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples is not coherent")
    step = pow(int(cycles), -1, length)
    return record[(numpy.arange(length) * step) % length]


def sweep_thd_dbc(samples, cycles):
    record = one_cycle(samples, cycles)
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    if not power[1] > 0.5 * power.sum():
        raise ValueError(f"the record holds no tone of {cycles} cycles")
    return thd_dbc(record, 1)


def tone_vpp(samples, cycles):
    record = numpy.asarray(samples, dtype=float)
    return 4.0 * abs(numpy.fft.rfft(record)[cycles]) / len(record)


def read_record(path):
    values = [row[0] for row in read_table(path, 2, [1])]
    if len(values) != RECORD_LENGTH:
        raise ValueError(f"{path}: {len(values)} samples, {RECORD_LENGTH} expected")
    return values


def figures(folder):
    results = []
    for suffix in RANGES:
        for cycles in CYCLES:
            record = read_record(os.path.join(folder, f"samples_f{cycles}{suffix}.txt"))
            results += [
                (f"thd_f{cycles}{suffix}_dbc", f"{sweep_thd_dbc(record, cycles):.2f}"),
                (f"tone_f{cycles}{suffix}_vpp", f"{tone_vpp(record, cycles):.4f}"),
            ]
    return results


if __name__ == "__main__":
    sys.exit(report("thd_sweep.py", figures))
