# ---------------------------------------------------------------------------
# test_settle.py  --  step settling time and sampled error
# ---------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

SCRIPT = ROOT / "benches" / "settle.py"
CASES = ROOT / "tests" / "cases"
TIMES = numpy.arange(0, 500e-9, 0.05e-9)


def exponential_step(tau, before=-0.5, after=0.5, tail=0.0, tail_tau=4e-6):
    """A step of one fast pole, with a share tail of it left on a slow one."""
    late = numpy.clip(TIMES - settle.STEP, 0, None)
    left = (1 - tail) * numpy.exp(-late / tau) + tail * numpy.exp(-late / tail_tau)
    wave = after - (after - before) * left
    return numpy.where(TIMES < settle.STEP, before, wave)


def write_wave(path, vd, sampled):
    path.write_text("".join(f"{t:.6e} {a:.9e} {t:.6e} {b:.9e}\n" for t, a, b in zip(TIMES, vd, sampled)))


def write_run(folder, low=3e-9, high=3e-9, final="settle_final.txt"):
    """Both ranges' records, each settling to the 0.5 V of the final case."""
    write_wave(folder / "wave.txt", exponential_step(low), exponential_step(low))
    write_wave(folder / "wave_high.txt", exponential_step(high), exponential_step(high))
    for name in ("final.txt", "final_high.txt"):
        shutil.copy(CASES / final, folder / name)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# Known answers

def test_settling_time_of_an_exponential():
    wave = exponential_step(3e-9)
    figures = settle.settle_figures(TIMES, wave, wave, 0.5)
    assert figures["t_settle_ns"] == pytest.approx(3 * math.log(1.0 / 1e-3), abs=0.05)
    assert figures["vstep_out_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["late_gap_pct"] < 1e-6


def test_slow_step_settles_in_hold_and_leaves_a_sample_error():
    tau = 8e-9
    wave = exponential_step(tau)
    figures = settle.settle_figures(TIMES, wave, wave, 0.5)
    assert figures["t_settle_ns"] == pytest.approx(8 * math.log(1.0 / 1e-3), abs=0.05)
    expected = 100 * math.exp(-(settle.TRACK_END + settle.READ_DELAY - settle.STEP) / tau)
    assert figures["sample_err_pct"] == pytest.approx(expected, rel=0.01)


def test_falling_step_gives_the_same_time():
    rising = settle.settle_figures(TIMES, exponential_step(3e-9), exponential_step(3e-9), 0.5)
    falling_wave = exponential_step(3e-9, before=0.5, after=-0.5)
    falling = settle.settle_figures(TIMES, falling_wave, falling_wave, -0.5)
    assert falling["t_settle_ns"] == pytest.approx(rising["t_settle_ns"], abs=0.01)
    assert falling["vstep_out_v"] == pytest.approx(-1.0, abs=1e-6)


def test_glitch_after_the_track_is_ignored_once_settled():
    wave = exponential_step(3e-9)
    glitch = (TIMES > 301e-9) & (TIMES < 303e-9)
    wave = numpy.where(glitch, wave + 0.01, wave)
    figures = settle.settle_figures(TIMES, wave, exponential_step(3e-9), 0.5)
    assert figures["t_settle_ns"] < 25


def test_unsettled_window_fails():
    wave = exponential_step(40e-9)
    with pytest.raises(ValueError):
        settle.settle_figures(TIMES, wave, wave, 0.5)


def test_band_follows_the_step_size():
    full = exponential_step(3e-9)
    half = exponential_step(3e-9, before=-0.25, after=0.25)
    assert settle.settle_figures(TIMES, half, half, 0.25)["t_settle_ns"] == pytest.approx(
        settle.settle_figures(TIMES, full, full, 0.5)["t_settle_ns"], abs=0.01)


# Slow tails, read against the operating point

@pytest.mark.parametrize("before, after", [(-0.5, 0.5), (0.5, -0.5)])
def test_slow_tail_fails(before, after):
    # 0.3 % of the step on 4 us is still 0.29 % off when the next track starts
    wave = exponential_step(3e-9, before, after, tail=3e-3)
    with pytest.raises(ValueError):
        settle.settle_figures(TIMES, wave, wave, after)


@pytest.mark.parametrize("before, after", [(-0.5, 0.5), (0.5, -0.5)])
def test_small_slow_tail_shows_in_the_sample(before, after):
    tail = 3e-4
    wave = exponential_step(3e-9, before, after, tail=tail)
    figures = settle.settle_figures(TIMES, wave, wave, after)
    at_sample = settle.TRACK_END + settle.READ_DELAY - settle.STEP
    at_late = settle.TRACK_END + 2 * settle.PERIOD - 0.5e-9 - settle.STEP
    assert figures["sample_err_pct"] == pytest.approx(100 * tail * math.exp(-at_sample / 4e-6), rel=0.01)
    assert figures["late_gap_pct"] == pytest.approx(100 * tail * math.exp(-at_late / 4e-6), rel=0.01)
    assert figures["t_settle_ns"] == pytest.approx(3 * math.log((1 - tail) / (1e-3 - tail)), abs=0.05)


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (0.5, 0.2), (0.99, -0.3)])
def test_sample_error_holds_for_a_scaled_copy(scale, offset):
    tail = 3e-4
    wave = exponential_step(3e-9, tail=tail)
    figures = settle.settle_figures(TIMES, wave, scale * wave + offset, 0.5)
    at_sample = settle.TRACK_END + settle.READ_DELAY - settle.STEP
    assert figures["sample_err_pct"] == pytest.approx(100 * tail * math.exp(-at_sample / 4e-6), rel=0.01)


def test_final_away_from_the_record_fails():
    wave = exponential_step(3e-9)
    with pytest.raises(ValueError):
        settle.settle_figures(TIMES, wave, wave, 0.503)


def test_final_that_is_not_a_number_fails():
    wave = exponential_step(3e-9)
    with pytest.raises(ValueError):
        settle.settle_figures(TIMES, wave, wave, float("nan"))


def test_final_of_the_case_file():
    assert settle.read_final(CASES / "settle_final.txt") == pytest.approx(0.5, abs=1e-12)


# Script

def test_script_prints_figures(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t_settle_ns", "sample_err_pct", "vstep_out_v", "late_gap_pct",
                     "t_settle_high_ns", "sample_err_high_pct", "vstep_out_high_v", "late_gap_high_pct"]


def test_script_keeps_the_ranges_apart(tmp_path):
    write_run(tmp_path, low=3e-9, high=6e-9)
    result = run_script(tmp_path)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["t_settle_ns"]) == pytest.approx(3 * math.log(1e3), abs=0.05)
    assert float(values["t_settle_high_ns"]) == pytest.approx(6 * math.log(1e3), abs=0.05)


def test_script_fails_a_slow_tail(tmp_path):
    write_run(tmp_path)
    wave = exponential_step(3e-9, tail=3e-3)
    write_wave(tmp_path / "wave_high.txt", wave, wave)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_high_ns" not in result.stdout


# Bad input

def test_missing_high_range_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "wave_high.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_high_ns" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[500] = "garbage"
    (tmp_path / "wave.txt").write_text("\n".join(text))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


def test_missing_wave_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["final.txt", "final_high.txt"])
def test_missing_final_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


@pytest.mark.parametrize("case", ["settle_final_garbled.txt", "settle_final_nan.txt", "settle_final_empty.txt",
                                  "settle_final_short.txt", "settle_final_rows.txt"])
def test_bad_final_fails(tmp_path, case):
    write_run(tmp_path, final=case)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


def test_short_record_fails():
    times = TIMES[TIMES < 400e-9]
    wave = exponential_step(3e-9)[: len(times)]
    with pytest.raises(ValueError):
        settle.settle_figures(times, wave, wave, 0.5)
