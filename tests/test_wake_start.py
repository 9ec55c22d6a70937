# ---------------------------------------------------------------------------
# test_wake_start.py  --  lowest START level of the wake bench
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "wake.sp"


def bench_lines():
    text = DECK.read_text()
    sentinel = re.search(r"^let start_min = (\S+)$", text, re.M)
    measure = re.search(r"^meas tran start_min .*$", text, re.M)
    assert sentinel and measure, "wake.sp lost its START measure"
    return sentinel.group(0), measure.group(0), sentinel.group(1)


def start_min(tmp_path, points, node="start"):
    """Run the bench's own START measure on a PWL waveform of xbias.start."""
    sentinel_line, measure_line, sentinel = bench_lines()
    pwl = " ".join(f"{t} {v}" for t, v in points)
    deck = f"""wake START measure on a known waveform
.subckt stub out
Vlevel {node} 0 pwl({pwl})
Rlevel {node} out 1k
.ends stub
Xbias out stub
Rload out 0 1meg
.control
tran 1n 1.9u
{sentinel_line}
{measure_line}
if start_min = {sentinel}
  echo "wake: a measure failed"
else
  echo "start_min_v = $&start_min"
end
.endc
.end
"""
    path = tmp_path / "start.sp"
    path.write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed to run the measure"
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    found = re.search(r"^start_min_v = (\S+)$", result.stdout, re.M)
    if found is None:
        raise ValueError("no start_min_v printed:\n" + result.stdout[-2000:])
    return float(found.group(1))


def dip(at, level, width=20e-9):
    return [(at - width, 0.0), (at, level), (at + width, 0.0)]


QUIET = [(0.0, 0.0)]
END = [(1.9e-6, 0.0)]


# Known answers

def test_dip_after_pd_falls_keeps_its_sign(tmp_path):
    points = QUIET + dip(1.25e-6, -0.42) + END
    assert start_min(tmp_path, points) == pytest.approx(-0.42, abs=1e-3)


def test_dip_before_pd_falls_is_not_counted(tmp_path):
    points = QUIET + dip(0.5e-6, -0.9) + dip(1.4e-6, -0.2) + END
    assert start_min(tmp_path, points) == pytest.approx(-0.2, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-0.15, -0.35), (-0.35, -0.15)])
def test_deeper_of_two_dips_in_either_order(tmp_path, first, second):
    points = QUIET + dip(1.3e-6, first) + dip(1.6e-6, second) + END
    assert start_min(tmp_path, points) == pytest.approx(-0.35, abs=1e-3)


# Bad input

def test_missing_start_node_fails(tmp_path):
    points = QUIET + dip(1.3e-6, -0.2) + END
    with pytest.raises(ValueError):
        start_min(tmp_path, points, node="begin")


def test_bench_reports_the_failed_measure():
    _, _, sentinel = bench_lines()
    text = DECK.read_text()
    assert re.search(rf"^if .*\bstart_min = {re.escape(sentinel)}$", text, re.M)
    assert 'echo "start_min_v = $&start_min"' in text
