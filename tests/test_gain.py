# ---------------------------------------------------------------------------
# test_gain.py  --  range change with the clock stopped
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gain  # noqa: E402

SCRIPT = ROOT / "benches" / "gain.py"
RISE = 50e-9
FALL = 700e-9


def write_change(folder, up_mv=9.0, down_mv=-16.0, up_ns=30.0, down_ns=80.0):
    """A dense common-mode record that leaves 0.9 V by the given amounts
    after each change and returns after the given times."""
    times = numpy.arange(0, 1.35e-6, 0.5e-9)
    levels = numpy.full(len(times), 0.9)
    levels[(times > RISE) & (times < RISE + up_ns * 1e-9)] += up_mv * 1e-3
    levels[(times > FALL) & (times < FALL + down_ns * 1e-9)] += down_mv * 1e-3
    (folder / "range_edges.txt").write_text(
        "".join(f"{t:.6e} {t:.6e} {t:.6e} {v:.6e}\n" for t, v in zip(times, levels)))
    (folder / "range_changes.txt").write_text(f"0 {RISE:.6e}\n1 {FALL:.6e}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_peaks_keep_their_change(tmp_path):
    write_change(tmp_path, up_mv=9.0, down_mv=-16.0)
    up, down = gain.peak_deviations(str(tmp_path))
    assert up == pytest.approx(9e-3, abs=1e-6)
    assert down == pytest.approx(16e-3, abs=1e-6)


def test_peaks_in_the_other_order(tmp_path):
    write_change(tmp_path, up_mv=-30.0, down_mv=5.0)
    up, down = gain.peak_deviations(str(tmp_path))
    assert up == pytest.approx(30e-3, abs=1e-6)
    assert down == pytest.approx(5e-3, abs=1e-6)


def test_recovery_after_a_large_step(tmp_path):
    write_change(tmp_path, up_mv=60.0, down_mv=-60.0, up_ns=120.0, down_ns=40.0)
    result = run(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["t_range_up_stopped_ns"]) == pytest.approx(120.0, abs=1.0)
    assert float(printed["t_range_down_stopped_ns"]) == pytest.approx(40.0, abs=1.0)
    assert float(printed["cm_peak_up_stopped_mv"]) == pytest.approx(60.0, abs=0.01)


def test_missing_changes_fail(tmp_path):
    write_change(tmp_path)
    (tmp_path / "range_changes.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "t_range_up_stopped_ns" not in result.stdout


def test_garbled_record_fails(tmp_path):
    write_change(tmp_path)
    lines = (tmp_path / "range_edges.txt").read_text().splitlines()
    lines[100] = "1e-7 garbage"
    (tmp_path / "range_edges.txt").write_text("\n".join(lines))
    result = run(tmp_path)
    assert result.returncode != 0
