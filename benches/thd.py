#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  --  THD of a coherent sampled record
# ---------------------------------------------------------------------------

import os
import sys

import numpy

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
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}")
    if len(values) != RECORD_LENGTH:
        raise ValueError(f"{path}: {len(values)} samples, {RECORD_LENGTH} expected")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "samples.txt")
    try:
        value = thd_dbc(read_record(path))
    except (OSError, ValueError) as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
