# ---------------------------------------------------------------------------
# test_thd_sweep.py  --  THD of coherent records across the Nyquist zone
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import thd_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "thd_sweep.py"


def tone(cycles, hd2_dbc, hd3_dbc, amplitude=0.5, phase=0.3):
    angle = 2 * numpy.pi * cycles * numpy.arange(32) / 32 + phase
    return amplitude * (numpy.sin(angle)
                        + 10 ** (hd2_dbc / 20) * numpy.sin(2 * angle + 1.0)
                        + 10 ** (hd3_dbc / 20) * numpy.sin(3 * angle + 2.0))


def write_record(path, values):
    path.write_text("".join(f"{v:.12e} {v:.12e}\n" for v in values))


# known harmonic level of each record in write_folder
def hd3_of(cycles, suffix):
    return -60.0 - cycles - (10.0 if suffix else 0.0)


def write_folder(folder):
    for suffix in thd_sweep.RANGES:
        for cycles in thd_sweep.CYCLES:
            write_record(folder / f"samples_f{cycles}{suffix}.txt",
                         tone(cycles, -200, hd3_of(cycles, suffix)))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("cycles", thd_sweep.CYCLES)
def test_two_harmonics_add_in_power(cycles):
    expected = 10 * numpy.log10(10 ** -7.0 + 10 ** -8.0)
    assert thd_sweep.sweep_thd_dbc(tone(cycles, -70, -80), cycles) == pytest.approx(expected, abs=0.01)


def test_harmonic_amplitude_doubled_moves_six_db():
    single = thd_sweep.sweep_thd_dbc(tone(15, -200, -70), 15)
    doubled = thd_sweep.sweep_thd_dbc(tone(15, -200, -70 + 20 * numpy.log10(2)), 15)
    assert single == pytest.approx(-70.0, abs=0.01)
    assert doubled - single == pytest.approx(6.02, abs=0.01)


def test_folded_ninth_harmonic_is_found():
    # harmonic 9 of 13 cycles folds from bin 117 to bin 11
    angle = 2 * numpy.pi * 13 * numpy.arange(32) / 32
    record = numpy.sin(angle) + 1e-3 * numpy.sin(9 * angle)
    assert thd_sweep.sweep_thd_dbc(record, 13) == pytest.approx(-60.0, abs=0.01)


def test_tone_amplitude():
    assert thd_sweep.tone_vpp(tone(11, -200, -200, amplitude=0.25), 11) == pytest.approx(0.5, abs=1e-9)


def test_script_prints_every_record(tmp_path):
    write_folder(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    expected = {}
    for suffix in thd_sweep.RANGES:
        for cycles in thd_sweep.CYCLES:
            expected[f"thd_f{cycles}{suffix}_dbc"] = hd3_of(cycles, suffix)
            expected[f"tone_f{cycles}{suffix}_vpp"] = 1.0
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.01), name


# Bad input

def test_missing_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "samples_f9_high.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "thd_f3_dbc" not in result.stdout


@pytest.mark.parametrize("case", ["thd_sweep_garbled.txt", "thd_sweep_short.txt"])
def test_bad_record_fails(tmp_path, case):
    write_folder(tmp_path)
    shutil.copy(CASES / case, tmp_path / "samples_f7.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "thd_f7_dbc" not in result.stdout


def test_record_of_other_length_fails():
    angle = 2 * numpy.pi * 5 * numpy.arange(64) / 64
    with pytest.raises(ValueError):
        thd_sweep.sweep_thd_dbc(numpy.sin(angle), 5)


@pytest.mark.parametrize("cycles", [3, 13])
def test_tone_of_other_cycle_count_fails(cycles):
    with pytest.raises(ValueError):
        thd_sweep.sweep_thd_dbc(tone(15, -200, -70), cycles)


def test_even_cycle_count_fails():
    with pytest.raises(ValueError):
        thd_sweep.sweep_thd_dbc(tone(3, -70, -80), 4)


def test_record_without_tone_fails():
    with pytest.raises(ValueError):
        thd_sweep.sweep_thd_dbc(numpy.zeros(32), 15)
