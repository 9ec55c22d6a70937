#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  --  logic bench and reset test of the sequencer
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

from records import report

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIMEOUT = 300          # seconds, each compile or simulation

# figure, top module, sources under benches/logic, unit of the result line
BENCHES = [
    ("failures",      "selftest_tb", ["analog_top.sv", "selftest_tb.sv"], "cases"),
    ("reset_unknown", "reset_tb",    ["reset_tb.sv"],                     "bits"),
]

RESULT = re.compile(r"result (\w+) (\d+) of (\d+) (\w+)")


def parse_result(text, figure, unit):
    """The count on the one result line of a bench's output. The line must
    name the figure and its unit, and the count may not exceed the total."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("result")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines, exactly one expected")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise ValueError(f"unreadable result line: {lines[0]!r}")
    name, count, total, named_unit = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
    if (name, named_unit) != (figure, unit):
        raise ValueError(f"result line gives {name} in {named_unit}, {figure} in {unit} expected")
    if total == 0 or count > total:
        raise ValueError(f"result line gives {count} of {total}")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise OSError(f"{name} is not on PATH")
    return path


def run(argv, log, folder):
    try:
        done = subprocess.run([str(part) for part in argv], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{pathlib.Path(argv[0]).name} timed out after {TIMEOUT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"{pathlib.Path(argv[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def figures(folder, root=ROOT):
    folder = pathlib.Path(folder).resolve()
    iverilog, vvp = tool("iverilog"), tool("vvp")
    results = []
    for figure, top, sources, unit in BENCHES:
        image = folder / f"{top}.vvp"

        # Bench files go first, so the RTL inherits their timescale.
        files = [root / "benches" / "logic" / name for name in sources] + [root / "rtl" / "selftest.sv"]
        run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image, *files],
            folder / f"{top}_compile.log", folder)

        output = run([vvp, "-n", image], folder / f"{top}.log", folder)
        for line in output.splitlines():
            if line.startswith(("MISS", "UNKNOWN")):
                print(line)
        results.append((figure, str(parse_result(output, figure, unit))))
    return results


if __name__ == "__main__":
    sys.exit(report("logic.py", figures))
