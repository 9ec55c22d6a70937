#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd_sweep.py  --  THD of coherent records across the Nyquist zone
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import report
from thd import read_record, thd_dbc, tone_vpp

RECORD_LENGTH = 32
CYCLES = (3, 5, 7, 9, 11, 13, 15)

# record suffix and figure suffix of each range
RANGES = ("", "_high")


def sweep_thd_dbc(samples, cycles):
    record = numpy.asarray(samples, dtype=float)
    length = len(record)
    if length != RECORD_LENGTH:
        raise ValueError(f"{length} samples, {RECORD_LENGTH} expected")
    if numpy.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples is not coherent")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    if not power[cycles] > 0.5 * power.sum():
        raise ValueError(f"the record holds no tone of {cycles} cycles")
    return thd_dbc(record, cycles)


def figures(folder):
    results = []
    for suffix in RANGES:
        for cycles in CYCLES:
            record = read_record(os.path.join(folder, f"samples_f{cycles}{suffix}.txt"), RECORD_LENGTH)
            results += [
                (f"thd_f{cycles}{suffix}_dbc", f"{sweep_thd_dbc(record, cycles):.2f}"),
                (f"tone_f{cycles}{suffix}_vpp", f"{tone_vpp(record, cycles):.4f}"),
            ]
    return results


if __name__ == "__main__":
    sys.exit(report("thd_sweep.py", figures))
