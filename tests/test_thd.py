# ---------------------------------------------------------------------------
# test_thd.py  --  THD of a coherent sampled record
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import thd  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "thd.py"


def tone(hd2_dbc, hd3_dbc, phase=0.3, length=64, cycles=5):
    n = numpy.arange(length)
    angle = 2 * numpy.pi * cycles * n / length + phase
    return (0.5 * numpy.sin(angle)
            + 0.5 * 10 ** (hd2_dbc / 20) * numpy.sin(2 * angle + 1.0)
            + 0.5 * 10 ** (hd3_dbc / 20) * numpy.sin(3 * angle + 2.0))


def write_record(path, values):
    path.write_text("".join(f"{k} {v:.12e}\n" for k, v in enumerate(values)))


# Known answers

def test_two_harmonics_add_in_power():
    expected = 10 * numpy.log10(10 ** -7.0 + 10 ** -8.0)
    assert thd.thd_dbc(tone(-70, -80)) == pytest.approx(expected, abs=0.01)


def test_harmonic_amplitude_doubled_moves_six_db():
    single = thd.thd_dbc(tone(-70, -400))
    doubled = thd.thd_dbc(tone(-70 + 20 * numpy.log10(2), -400))
    assert single == pytest.approx(-70.0, abs=0.01)
    assert doubled - single == pytest.approx(6.02, abs=0.01)


def test_result_is_below_zero_for_small_distortion():
    assert thd.thd_dbc(tone(-40, -50)) < -39.0


def test_offset_and_phase_do_not_matter():
    base = thd.thd_dbc(tone(-65, -75, phase=0.0))
    moved = thd.thd_dbc(tone(-65, -75, phase=1.7) + 0.4)
    assert moved == pytest.approx(base, abs=0.01)


def test_folded_harmonics_are_found():
    # harmonic 7 folds from bin 35 to bin 29
    n = numpy.arange(64)
    angle = 2 * numpy.pi * 5 * n / 64
    record = numpy.sin(angle) + 1e-3 * numpy.sin(7 * angle)
    assert thd.thd_dbc(record) == pytest.approx(-60.0, abs=0.01)


# Bad input

def run_on_case(folder, case=None):
    if case is not None:
        shutil.copy(CASES / case, folder / "samples.txt")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_on_case(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_garbled_file_fails(tmp_path):
    result = run_on_case(tmp_path, "thd_garbled.txt")
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_short_record_fails(tmp_path):
    result = run_on_case(tmp_path, "thd_short.txt")
    assert result.returncode != 0


def test_record_without_tone_fails():
    with pytest.raises(ValueError):
        thd.thd_dbc(numpy.zeros(64))


def test_script_prints_figure(tmp_path):
    write_record(tmp_path / "samples.txt", tone(-70, -80))
    result = run_on_case(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_dbc"
    assert float(value) == pytest.approx(-69.59, abs=0.01)
