#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  --  step settling time and sampled error
# ---------------------------------------------------------------------------

import os
import sys

import numpy

from records import read_table, report

# bench timing, seconds
STEP = 260e-9          # input step at a track start
TRACK_END = 300e-9     # CLK falls, top plates open after it
NEXT_TRACK = 340e-9
PERIOD = 80e-9
READ_DELAY = 5e-9      # sample read after CLK falls
BAND = 1e-3            # share of the settled output step


def value_at(times, values, instant):
    if instant < times[0] or instant > times[-1]:
        raise ValueError(f"{instant:.3e} s lies outside the record")
    return float(numpy.interp(instant, times, values))


def last_exit(times, error, start, stop, band):
    """Last instant in [start, stop] at which the error falls into the band,
    interpolated between points, or start when it never leaves it."""
    window = (times >= start) & (times <= stop)
    t, e = times[window], error[window]
    outside = numpy.nonzero(e > band)[0]
    if len(outside) == 0:
        return start
    k = outside[-1]
    if k == len(t) - 1:
        raise ValueError(f"still outside the band at the end of the window, "
                         f"{e[k] / band * BAND * 100:.3f} % of the step off")
    share = (e[k] - band) / (e[k] - e[k + 1])
    return t[k] + share * (t[k + 1] - t[k])


def settle_figures(times, differential, sampled, final):
    """Settling time, sampled error and output step of one record, read
    against final, the differential output of the operating point at the
    stepped input."""
    times = numpy.asarray(times, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    sampled = numpy.asarray(sampled, dtype=float)
    if not (numpy.all(numpy.isfinite(differential)) and numpy.all(numpy.isfinite(sampled))
            and numpy.isfinite(final)):
        raise ValueError("record or final value is not a number")
    before = value_at(times, differential, STEP - 0.5e-9 - PERIOD / 2)
    late = value_at(times, differential, TRACK_END + 2 * PERIOD - 0.5e-9)
    error = numpy.abs(differential - final)
    band = BAND * abs(final - before)
    if not band > 0:
        raise ValueError("no output step")

    # The top plates open just after CLK falls and move the outputs in
    # every cycle, so the output is read only up to 0.5 ns before that
    # edge, unless it has not settled by then.
    if value_at(times, error, TRACK_END - 0.5e-9) < band:
        exit_time = last_exit(times, error, STEP, TRACK_END - 0.5e-9, band)
    else:
        exit_time = last_exit(times, error, STEP, NEXT_TRACK - 1e-9, band)

    # The top plates hold a scaled, offset copy of the outputs. The scale is
    # read from the samples before the step and two periods after it, and a
    # fully settled output would give the late sample moved by the scaled
    # gap between the final and the late output.
    sample_before = value_at(times, sampled, STEP - PERIOD / 2 + READ_DELAY)
    sample_step = value_at(times, sampled, TRACK_END + READ_DELAY)
    sample_late = value_at(times, sampled, TRACK_END + 2 * PERIOD + READ_DELAY)
    if abs(sample_late - sample_before) < 0.1 or abs(late - before) < 0.1:
        raise ValueError("no step in the samples")
    scale = (sample_late - sample_before) / (late - before)
    sample_final = sample_late + scale * (final - late)
    return {
        "t_settle_ns": (exit_time - STEP) * 1e9,
        "sample_err_pct": abs(sample_step - sample_final) / abs(sample_final - sample_before) * 100,
        "vstep_out_v": final - before,
        "late_gap_pct": abs(late - final) / abs(final - before) * 100,
    }


def read_wave(path):
    data = numpy.array(read_table(path, 4, [0, 1, 3], 100))
    return data[:, 0], data[:, 1], data[:, 2]


def read_final(path):
    """Differential output of the operating point, the second number of the
    one row that wrdata writes. More rows mean that the operating point
    failed and the transient's vector was written instead."""
    rows = read_table(path, 2, [1], 1)
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows, one operating point expected")
    return rows[0][0]


def range_figures(folder, wave, final):
    return settle_figures(*read_wave(os.path.join(folder, wave)),
                          read_final(os.path.join(folder, final)))


# records of each range and the suffix of its figures
RANGES = (("wave.txt", "final.txt", ""), ("wave_high.txt", "final_high.txt", "_high"))


def figures(folder):
    results = []
    for wave, final, suffix in RANGES:
        values = range_figures(folder, wave, final)
        results += [
            ("t_settle" + suffix + "_ns", f"{values['t_settle_ns']:.3f}"),
            ("sample_err" + suffix + "_pct", f"{values['sample_err_pct']:.6f}"),
            ("vstep_out" + suffix + "_v", f"{values['vstep_out_v']:.5f}"),
            ("late_gap" + suffix + "_pct", f"{values['late_gap_pct']:.6f}"),
        ]
    return results


if __name__ == "__main__":
    sys.exit(report("settle.py", figures))
