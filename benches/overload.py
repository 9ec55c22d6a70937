#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload.py  --  sampled recovery after an output overload
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import report
from thd import read_record

# sample positions in the record of overload.sp
RECORD_LENGTH = 19
LAST_OVERLOAD = 6
RELEASE = 7            # first sample after the release
LATE = 14              # eighth sample after the release
SETTLED = 18           # twelfth sample after the release

FULL_SCALE = 1.0       # differential, volts
SETTLED_RANGE = (0.4, 0.6)

# record and figure suffix of each range
RANGES = (("overload_high.txt", "_high"), ("overload.txt", ""))


def recovery(samples):
    """Errors of the samples after the release against the settled sample,
    in percent of full scale, with the overload and settled levels."""
    record = numpy.asarray(samples, dtype=float)
    if len(record) != RECORD_LENGTH or not numpy.all(numpy.isfinite(record)):
        raise ValueError(f"{len(record)} samples or a value that is not a number, "
                         f"{RECORD_LENGTH} finite samples expected")
    settled = record[SETTLED]
    overload = record[LAST_OVERLOAD]
    if not SETTLED_RANGE[0] <= abs(settled) <= SETTLED_RANGE[1]:
        raise ValueError(f"settled sample {settled:.4f} V, 0.5 V expected")
    if not (abs(overload) > abs(settled) and numpy.sign(overload) == numpy.sign(settled)):
        raise ValueError("no overload of the settled sign before the release")

    def error(index):
        return abs(record[index] - settled) / FULL_SCALE * 100

    return {
        "errors": [error(RELEASE + k) for k in range(3)],
        "late_gap": error(LATE),
        "overload": abs(overload),
        "settled": abs(settled),
    }



def figures(folder):
    results = []
    for name, suffix in RANGES:
        values = recovery(read_record(os.path.join(folder, name), RECORD_LENGTH))
        for number, value in enumerate(values["errors"], 1):
            results.append((f"sample{number}_err{suffix}_pct", f"{value:.5f}"))
        results += [
            (f"late_gap{suffix}_pct", f"{values['late_gap']:.5f}"),
            (f"overload{suffix}_v", f"{values['overload']:.5f}"),
            (f"settled{suffix}_v", f"{values['settled']:.5f}"),
        ]
    return results


if __name__ == "__main__":
    sys.exit(report("overload.py", figures))
