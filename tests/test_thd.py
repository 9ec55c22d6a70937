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
NYQUIST_SCRIPT = SCRIPT.parent / "thd_nyq.py"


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


def write_range_change(folder, rise=140e-9, fall=5.82e-6, up=100e-9, down=220e-9):
    """Edge instants whose common mode is 60 mV off for the given time after
    each change of GAIN."""
    times = (19.5 + 40 * numpy.arange(162)) * 1e-9
    levels = numpy.full(len(times), 0.9)
    levels[(times > rise) & (times < rise + up)] = 0.96
    levels[(times > fall) & (times < fall + down)] = 0.84
    (folder / "range_edges.txt").write_text(
        "".join(f"{t:.6e} {t:.6e} {t:.6e} {v:.6e}\n" for t, v in zip(times, levels)))
    (folder / "range_changes.txt").write_text(f"0 {rise:.6e}\n1 {fall:.6e}\n")


def write_folder(folder):
    write_record(folder / "samples.txt", tone(-70, -80))
    write_record(folder / "samples_high.txt", 2 * tone(-60, -400))
    write_range_change(folder)


def write_nyquist_folder(folder):
    write_record(folder / "samples_nyq.txt", tone(-75, -63, length=32, cycles=15))
    write_record(folder / "samples_nyq_high.txt", 2 * tone(-63, -75, length=32, cycles=15))


def run_nyquist(folder):
    return subprocess.run([sys.executable, str(NYQUIST_SCRIPT), str(folder)], capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    write_folder(tmp_path)
    result = run_on_case(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(printed) == ["thd_dbc", "tone_vpp", "thd_high_dbc", "tone_high_vpp",
                             "t_range_up_ns", "t_range_down_ns"]
    assert float(printed["thd_dbc"]) == pytest.approx(-69.59, abs=0.01)
    assert float(printed["thd_high_dbc"]) == pytest.approx(-60.0, abs=0.01)
    assert float(printed["tone_vpp"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["tone_high_vpp"]) == pytest.approx(2.0, abs=2e-3)


def test_nyquist_script_prints_figures(tmp_path):
    write_nyquist_folder(tmp_path)
    result = run_nyquist(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(printed) == ["thd_nyq_dbc", "hd3_nyq_dbc", "tone_nyq_vpp",
                             "thd_nyq_high_dbc", "hd3_nyq_high_dbc", "tone_nyq_high_vpp"]
    assert float(printed["thd_nyq_dbc"]) == pytest.approx(-62.73, abs=0.01)
    assert float(printed["hd3_nyq_dbc"]) == pytest.approx(-63.0, abs=0.01)
    assert float(printed["thd_nyq_high_dbc"]) == pytest.approx(-62.73, abs=0.01)
    assert float(printed["hd3_nyq_high_dbc"]) == pytest.approx(-75.0, abs=0.01)
    assert float(printed["tone_nyq_vpp"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["tone_nyq_high_vpp"]) == pytest.approx(2.0, abs=2e-3)


# Record near Nyquist

def nyquist_tone(hd2_dbc, hd3_dbc, phase=0.3):
    return tone(hd2_dbc, hd3_dbc, phase=phase, length=32, cycles=15)


def test_nyquist_harmonics_fold_onto_clear_bins():
    bins = [thd.folded_bin(h, 15, 32) for h in thd.HARMONICS]
    assert bins == [2, 13, 4, 11, 6, 9, 8, 7]


def test_nyquist_third_harmonic_alone():
    record = nyquist_tone(-72, -63)
    assert thd.harmonic_dbc(record, 3, 15) == pytest.approx(-63.0, abs=0.1)
    assert thd.harmonic_dbc(record, 2, 15) == pytest.approx(-72.0, abs=0.1)
    expected = 10 * numpy.log10(10 ** -7.2 + 10 ** -6.3)
    assert thd.thd_dbc(record, 15) == pytest.approx(expected, abs=0.1)


def test_nyquist_harmonics_are_not_swapped():
    record = nyquist_tone(-63, -72)
    assert thd.harmonic_dbc(record, 3, 15) == pytest.approx(-72.0, abs=0.1)


def test_nyquist_harmonic_nine_is_counted():
    # harmonic 9 folds from bin 135 to bin 7
    n = numpy.arange(32)
    angle = 2 * numpy.pi * 15 * n / 32
    record = numpy.sin(angle) + 1e-3 * numpy.sin(9 * angle)
    assert thd.thd_dbc(record, 15) == pytest.approx(-60.0, abs=0.01)


def test_harmonic_on_the_tone_is_refused():
    # 8 cycles in 32 samples: harmonic 4 folds onto DC
    n = numpy.arange(32)
    record = numpy.sin(2 * numpy.pi * 8 * n / 32)
    with pytest.raises(ValueError):
        thd.thd_dbc(record, 8)
    with pytest.raises(ValueError):
        thd.harmonic_dbc(record, 4, 8)


def test_nyquist_record_of_wrong_length_fails(tmp_path):
    write_nyquist_folder(tmp_path)
    write_record(tmp_path / "samples_nyq.txt", tone(-75, -63))
    result = run_nyquist(tmp_path)
    assert result.returncode != 0
    assert "thd_nyq_dbc" not in result.stdout


def test_nyquist_garbled_file_fails(tmp_path):
    write_nyquist_folder(tmp_path)
    shutil.copy(CASES / "thd_garbled.txt", tmp_path / "samples_nyq_high.txt")
    result = run_nyquist(tmp_path)
    assert result.returncode != 0
    assert "thd_nyq_high_dbc" not in result.stdout


def test_missing_nyquist_record_fails(tmp_path):
    write_nyquist_folder(tmp_path)
    (tmp_path / "samples_nyq.txt").unlink()
    result = run_nyquist(tmp_path)
    assert result.returncode != 0


# Range change

def test_tone_amplitude():
    n = numpy.arange(64)
    record = 0.3 + 0.25 * numpy.sin(2 * numpy.pi * 5 * n / 64 + 0.4)
    assert thd.tone_vpp(record) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("up, down", [(100e-9, 220e-9), (220e-9, 100e-9)])
def test_each_change_has_its_own_recovery(tmp_path, up, down):
    write_range_change(tmp_path, up=up, down=down)
    rise_time, fall_time = thd.range_changes(str(tmp_path))
    # first in-band edge after each change, on the 40 ns grid of the edges
    assert rise_time == pytest.approx(up, abs=40e-9)
    assert fall_time == pytest.approx(down, abs=40e-9)
    assert (rise_time < fall_time) == (up < down)


def test_missing_range_files_fail(tmp_path):
    write_record(tmp_path / "samples.txt", tone(-70, -80))
    write_record(tmp_path / "samples_high.txt", tone(-70, -80))
    result = run_on_case(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_changes_out_of_order_fail(tmp_path):
    write_range_change(tmp_path)
    (tmp_path / "range_changes.txt").write_text("0 5.82e-06\n1 1.4e-07\n")
    with pytest.raises(ValueError):
        thd.range_changes(str(tmp_path))


def test_missing_high_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "samples_high.txt").unlink()
    result = run_on_case(tmp_path)
    assert result.returncode != 0
