# ---------------------------------------------------------------------------
# test_settle.py  --  step settling time and sampled error
# ---------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

SCRIPT = ROOT / "benches" / "settle.py"
TIMES = numpy.arange(0, 500e-9, 0.05e-9)


def exponential_step(tau, before=-0.5, after=0.5):
    late = numpy.clip(TIMES - settle.STEP, 0, None)
    wave = after - (after - before) * numpy.exp(-late / tau)
    return numpy.where(TIMES < settle.STEP, before, wave)


def write_wave(path, vd, sampled):
    path.write_text("".join(f"{t:.6e} {a:.9e} {t:.6e} {b:.9e}\n" for t, a, b in zip(TIMES, vd, sampled)))


# Known answers

def test_settling_time_of_an_exponential():
    wave = exponential_step(3e-9)
    figures = settle.settle_figures(TIMES, wave, wave)
    assert figures["t_settle_ns"] == pytest.approx(3 * math.log(1.0 / 1e-3), abs=0.05)
    assert figures["vstep_out_v"] == pytest.approx(1.0, abs=1e-6)


def test_slow_step_settles_in_hold_and_leaves_a_sample_error():
    tau = 8e-9
    wave = exponential_step(tau)
    figures = settle.settle_figures(TIMES, wave, wave)
    assert figures["t_settle_ns"] == pytest.approx(8 * math.log(1.0 / 1e-3), abs=0.05)
    expected = 100 * math.exp(-(settle.TRACK_END + settle.READ_DELAY - settle.STEP) / tau)
    assert figures["sample_err_pct"] == pytest.approx(expected, rel=0.01)


def test_falling_step_gives_the_same_time():
    rising = settle.settle_figures(TIMES, exponential_step(3e-9), exponential_step(3e-9))
    falling_wave = exponential_step(3e-9, before=0.5, after=-0.5)
    falling = settle.settle_figures(TIMES, falling_wave, falling_wave)
    assert falling["t_settle_ns"] == pytest.approx(rising["t_settle_ns"], abs=0.01)
    assert falling["vstep_out_v"] == pytest.approx(-1.0, abs=1e-6)


def test_glitch_after_the_track_is_ignored_once_settled():
    wave = exponential_step(3e-9)
    glitch = (TIMES > 301e-9) & (TIMES < 303e-9)
    wave = numpy.where(glitch, wave + 0.01, wave)
    figures = settle.settle_figures(TIMES, wave, exponential_step(3e-9))
    assert figures["t_settle_ns"] < 25


def test_unsettled_window_fails():
    wave = exponential_step(40e-9)
    with pytest.raises(ValueError):
        settle.settle_figures(TIMES, wave, wave)


# Bad input

def test_script_prints_figures(tmp_path):
    wave = exponential_step(3e-9)
    write_wave(tmp_path / "wave.txt", wave, wave)
    write_wave(tmp_path / "wave_high.txt", wave, wave)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t_settle_ns", "sample_err_pct", "vstep_out_v",
                     "t_settle_high_ns", "sample_err_high_pct", "vstep_out_high_v"]


def test_script_keeps_the_ranges_apart(tmp_path):
    write_wave(tmp_path / "wave.txt", exponential_step(3e-9), exponential_step(3e-9))
    write_wave(tmp_path / "wave_high.txt", exponential_step(6e-9), exponential_step(6e-9))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["t_settle_ns"]) == pytest.approx(3 * math.log(1e3), abs=0.05)
    assert float(values["t_settle_high_ns"]) == pytest.approx(6 * math.log(1e3), abs=0.05)


def test_missing_high_range_fails(tmp_path):
    wave = exponential_step(3e-9)
    write_wave(tmp_path / "wave.txt", wave, wave)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_settle_high_ns" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    wave = exponential_step(3e-9)
    write_wave(tmp_path / "wave.txt", wave, wave)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[500] = "garbage"
    (tmp_path / "wave.txt").write_text("\n".join(text))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


def test_missing_wave_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_short_record_fails():
    times = TIMES[TIMES < 400e-9]
    wave = exponential_step(3e-9)[: len(times)]
    with pytest.raises(ValueError):
        settle.settle_figures(times, wave, wave)


def test_band_follows_the_step_size():
    full = exponential_step(3e-9)
    half = exponential_step(3e-9, before=-0.25, after=0.25)
    assert settle.settle_figures(TIMES, half, half)["t_settle_ns"] == pytest.approx(
        settle.settle_figures(TIMES, full, full)["t_settle_ns"], abs=0.01)
