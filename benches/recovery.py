#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# recovery.py  --  common-mode recovery time after an event
# ---------------------------------------------------------------------------

import os
import sys

from records import read_table, report

TARGET = 0.9
BAND = 0.02
RECORD_AFTER = 600e-9


def recovery_time(event, times, levels, target=TARGET, band=BAND):
    """Time from the event to the first instant from which every later
    instant lies within the band. The instants are those at which the
    common mode is settled (just before each clock edge)."""
    after = [(t, v) for t, v in zip(times, levels) if t > event]
    if len(after) < 2:
        raise ValueError("fewer than two instants after the event")
    if after[-1][0] - event < RECORD_AFTER:
        raise ValueError("record ends too soon after the event")
    first_good = None
    for t, v in after:
        if abs(v - target) > band:
            first_good = None
        elif first_good is None:
            first_good = t
    if first_good is None:
        # never back in the band: the whole record is the lower bound
        return after[-1][0] - event
    return first_good - event


def figures(folder):
    event = read_table(os.path.join(folder, "event.txt"), 2, [1])
    if len(event) != 1:
        raise ValueError("event.txt must hold one instant")
    rows = read_table(os.path.join(folder, "edges.txt"), 4, [1, 3])
    value = recovery_time(event[0][0], [r[0] for r in rows], [r[1] for r in rows])
    return [("t_recover_ns", f"{value * 1e9:.1f}")]


if __name__ == "__main__":
    sys.exit(report("recovery.py", figures))
