#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gain.py  --  common-mode recovery after each range change
# ---------------------------------------------------------------------------

import os
import sys

from records import read_table, report
from thd import range_changes

TARGET = 0.9


def peak_deviations(folder, target=TARGET):
    """Largest distance of the common mode from its target after the rise of
    GAIN, up to its fall, and after its fall."""
    rise, fall = [row[0] for row in read_table(os.path.join(folder, "range_changes.txt"), 2, [1])]
    rows = read_table(os.path.join(folder, "range_edges.txt"), 4, [1, 3])
    up = [abs(v - target) for t, v in rows if rise < t < fall]
    down = [abs(v - target) for t, v in rows if t > fall]
    if not up or not down:
        raise ValueError("no instants after one of the range changes")
    return max(up), max(down)


def figures(folder):
    up, down = range_changes(folder)
    peak_up, peak_down = peak_deviations(folder)
    return [
        ("t_range_up_stopped_ns", f"{up * 1e9:.1f}"),
        ("t_range_down_stopped_ns", f"{down * 1e9:.1f}"),
        ("cm_peak_up_stopped_mv", f"{peak_up * 1e3:.2f}"),
        ("cm_peak_down_stopped_mv", f"{peak_down * 1e3:.2f}"),
    ]


if __name__ == "__main__":
    sys.exit(report("gain.py", figures))
