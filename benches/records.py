# ---------------------------------------------------------------------------
# records.py  --  reading bench records and printing figures
# ---------------------------------------------------------------------------

import os
import sys


def read_table(path, width, columns, minimum=1):
    """Rows of the chosen columns of a whitespace table written by wrdata.
    Every row must have exactly width fields and every chosen field must be a
    number, so a cut or garbled record fails."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, {width} expected")
            try:
                rows.append([float(fields[k]) for k in columns])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line")
    if len(rows) < minimum:
        raise ValueError(f"{path}: {len(rows)} rows, at least {minimum} expected")
    return rows


def run_folder():
    return sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")


def report(script, compute):
    """Print the figures that compute returns as name = value lines, or the
    error and a non-zero exit when a record is missing or unreadable."""
    try:
        figures = compute(run_folder())
    except (OSError, ValueError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0
