# ---------------------------------------------------------------------------
# test_recovery.py  --  common-mode recovery time
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import recovery  # noqa: E402

SCRIPT = ROOT / "benches" / "recovery.py"
STEP = 40e-9


def instants(count=30, start=19.5e-9):
    return [start + STEP * k for k in range(count)]


def levels_entering_at(times, entry, high=1.2):
    return [high if t < entry else 0.905 for t in times]


# Known answers

def test_entry_time_is_measured_from_the_event():
    times = instants()
    event = 100e-9
    levels = levels_entering_at(times, 300e-9)
    # first settled instant at or after 300 ns is 339.5 ns
    assert recovery.recovery_time(event, times, levels) == pytest.approx(239.5e-9)


def test_a_later_excursion_restarts_the_count():
    times = instants()
    levels = levels_entering_at(times, 200e-9)
    levels[12] = 0.85     # 499.5 ns, below the band
    assert recovery.recovery_time(100e-9, times, levels) == pytest.approx(439.5e-9)


def test_band_is_20_mv_on_either_side():
    times = instants()
    just_in = [0.919] * len(times)
    just_out = [0.881 - 0.002] * len(times)
    assert recovery.recovery_time(0.0, times, just_in) == pytest.approx(19.5e-9)
    assert recovery.recovery_time(0.0, times, just_out) == pytest.approx(times[-1])


def test_instants_before_the_event_do_not_count():
    times = instants()
    levels = [0.5 if t < 150e-9 else 0.9 for t in times]
    assert recovery.recovery_time(150e-9, times, levels) == pytest.approx(19.5e-9 + 4 * STEP - 150e-9)


# Bad input

def test_short_record_fails():
    times = instants(10)
    with pytest.raises(ValueError):
        recovery.recovery_time(100e-9, times, [0.9] * 10)


def write_case(folder, edge_lines, event_line="1.0e-07 1.0e-07\n"):
    (folder / "edges.txt").write_text(edge_lines)
    (folder / "event.txt").write_text(event_line)


def test_script_prints_figure(tmp_path):
    lines = "".join(f"{t:e} {t:e} {t:e} {v:e}\n" for t, v in zip(instants(), levels_entering_at(instants(), 300e-9)))
    write_case(tmp_path, lines)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "t_recover_ns = 239.5"


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path, "1e-9 1e-9 1e-9 0.9\n2e-9 2e-9 oops 0.9\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_recover_ns" not in result.stdout


def test_missing_event_fails(tmp_path):
    lines = "".join(f"{t:e} {t:e} {t:e} 0.9\n" for t in instants())
    (tmp_path / "edges.txt").write_text(lines)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
