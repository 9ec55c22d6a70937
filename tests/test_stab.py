# ---------------------------------------------------------------------------
# test_stab.py  --  Tian loop gain and phase margin
# ---------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stab  # noqa: E402

SCRIPT = ROOT / "benches" / "stab.py"
FREQUENCY = numpy.logspace(1, 10, 361)


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    s = 2j * numpy.pi * frequency
    return gain / ((1 + s / (2 * numpy.pi * pole1)) * (1 + s / (2 * numpy.pi * pole2)))


def probes(loop, driver=500.0, load=2000.0):
    """Probe responses of a loop broken between a Thevenin driver and a load."""
    source = -loop * (driver + load) / load
    v_load = 1.0 / (source - driver / load - 1.0)
    a, b = v_load / load, 1.0 + v_load
    v_node = driver / (1.0 - source + driver / load)
    c, d = v_node / load, v_node
    return a, b, c, d


def write_probe(path, loop):
    columns = []
    for vector in probes(loop):
        columns += [FREQUENCY, vector.real, vector.imag]
    numpy.savetxt(path, numpy.column_stack(columns))


def low_pass(pole, gain=1.0, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def write_ratio(path, ratio):
    numpy.savetxt(path, numpy.column_stack([FREQUENCY, ratio.real, ratio.imag]))


def write_folder(folder, dm_gain=60.0, cm_gain=100.0, slow_pole=2.7e6, prefix=""):
    for k in range(4):
        case = f"{k // 2}{k % 2}"
        write_probe(folder / f"{prefix}loop_dm_{case}.txt", two_pole(dm_gain, 1e6, 3e8))
        write_probe(folder / f"{prefix}loop_cm_{case}.txt", -two_pole(cm_gain, 1e5, 3e8))
        write_ratio(folder / f"{prefix}slow_{case}.txt", low_pass(slow_pole, 0.98))


def write_both_ranges(folder):
    write_folder(folder)
    write_folder(folder, dm_gain=45.0, cm_gain=200.0, slow_pole=1.5e6, prefix="high_")


def analytic_margin(gain, pole1, pole2):
    # crossover of a two-pole loop, solved on a fine grid
    f = numpy.logspace(1, 10, 200001)
    magnitude = numpy.abs(two_pole(gain, pole1, pole2, f))
    fc = f[numpy.nonzero(magnitude < 1)[0][0]]
    return fc, 180 - math.degrees(math.atan(fc / pole1) + math.atan(fc / pole2))


# Known answers

def test_tian_recovers_the_loop():
    loop = two_pole(60.0, 1e6, 3e8)
    assert numpy.allclose(stab.tian(*probes(loop)), loop, rtol=1e-9)


def test_tian_sign_of_positive_feedback():
    loop = -two_pole(5.0, 1e6, 3e8)
    assert stab.tian(*probes(loop))[0].real < 0


def test_margin_of_two_pole_loop():
    fc_true, pm_true = analytic_margin(60.0, 1e6, 3e8)
    fc, pm = stab.phase_margin(FREQUENCY, two_pole(60.0, 1e6, 3e8))
    assert pm == pytest.approx(pm_true, abs=0.3)
    assert fc == pytest.approx(fc_true, rel=0.01)


def test_margin_falls_when_second_pole_comes_in():
    _, wide = stab.phase_margin(FREQUENCY, two_pole(60.0, 1e6, 3e8))
    _, close = stab.phase_margin(FREQUENCY, two_pole(60.0, 1e6, 6e7))
    assert close < wide - 15


def test_margin_of_loop_that_starts_at_minus_180():
    # an inverted loop reaches its crossover with the same phase, less 180
    fc, pm = stab.phase_margin(FREQUENCY, -two_pole(60.0, 1e6, 3e8))
    _, pm_plain = stab.phase_margin(FREQUENCY, two_pole(60.0, 1e6, 3e8))
    assert pm == pytest.approx(pm_plain - 180, abs=0.3)


def test_low_frequency_gain():
    assert stab.low_frequency_gain_db(two_pole(60.0, 1e6, 3e8)) == pytest.approx(35.563, abs=0.01)


def test_low_frequency_gain_ignores_the_sign():
    # a CM loop with a right-half-plane pole starts at -180 degrees
    assert stab.low_frequency_gain_db(-two_pole(100.0, 1e5, 3e8)) == pytest.approx(40.0, abs=0.01)


def test_low_frequency_gain_below_one_is_negative():
    assert stab.low_frequency_gain_db(two_pole(0.1, 1e6, 3e8)) == pytest.approx(-20.0, abs=0.01)


def single_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def test_gain_at_the_tone_of_a_single_pole():
    # 60 dB with its pole at 100 kHz falls by 10 log10(1 + 58.59375^2) at the tone
    loop = single_pole(1000.0, 1e5)
    assert stab.gain_at_db(FREQUENCY, loop, stab.TONE) == pytest.approx(24.642, abs=0.02)


def test_gain_at_the_tone_follows_the_pole():
    low = stab.gain_at_db(FREQUENCY, single_pole(1000.0, 5e4), stab.TONE)
    high = stab.gain_at_db(FREQUENCY, single_pole(1000.0, 1e5), stab.TONE)
    assert high - low == pytest.approx(20 * math.log10(2.0), abs=0.02)


def test_gain_at_the_tone_ignores_the_sign():
    loop = single_pole(1000.0, 1e5)
    assert stab.gain_at_db(FREQUENCY, -loop, stab.TONE) == pytest.approx(
        stab.gain_at_db(FREQUENCY, loop, stab.TONE), abs=1e-9)


def test_gain_of_a_garbled_loop_fails():
    loop = single_pole(1000.0, 1e5)
    loop[200] = numpy.nan
    with pytest.raises(ValueError):
        stab.gain_at_db(FREQUENCY, loop, stab.TONE)


def test_gain_outside_the_sweep_fails():
    short = FREQUENCY[FREQUENCY < 5e6]
    with pytest.raises(ValueError):
        stab.gain_at_db(short, single_pole(1000.0, 1e5, short), stab.TONE)


def test_gain_of_a_shuffled_sweep_fails():
    frequency = FREQUENCY.copy()
    frequency[[100, 300]] = frequency[[300, 100]]
    with pytest.raises(ValueError):
        stab.gain_at_db(frequency, single_pole(1000.0, 1e5, frequency), stab.TONE)


def test_pole_of_low_pass():
    assert stab.pole_frequency(FREQUENCY, low_pass(2.7e6, 0.98)) == pytest.approx(2.7e6, rel=0.01)


def test_pole_of_two_real_poles():
    # two equal poles fall by 3 dB at 0.644 of the pole frequency
    ratio = low_pass(2e6) ** 2
    assert stab.pole_frequency(FREQUENCY, ratio) == pytest.approx(0.6436 * 2e6, rel=0.01)


def test_flat_transfer_fails():
    with pytest.raises(ValueError):
        stab.pole_frequency(FREQUENCY, numpy.ones(len(FREQUENCY), dtype=complex))


# Worst of the cases

@pytest.mark.parametrize("order", [(3e8, 6e7), (6e7, 3e8)])
def test_worst_case_in_both_orders(tmp_path, order):
    seconds = [order[0], order[1], 3e8, 3e8]
    for k, pole2 in enumerate(seconds):
        write_probe(tmp_path / f"loop_dm_{k // 2}{k % 2}.txt", two_pole(60.0, 1e6, pole2))
        write_probe(tmp_path / f"loop_cm_{k // 2}{k % 2}.txt", two_pole(100.0, 1e5, 3e8))
    margin, _, _ = stab.worst_case(str(tmp_path), "dm")
    _, expected = analytic_margin(60.0, 1e6, 6e7)
    assert margin == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("order", [(60.0, 20.0), (20.0, 60.0)])
def test_lowest_loop_gain_in_both_orders(tmp_path, order):
    gains = [order[0], order[1], 60.0, 60.0]
    for k, gain in enumerate(gains):
        write_probe(tmp_path / f"loop_cm_{k // 2}{k % 2}.txt", -two_pole(gain, 1e5, 3e8))
    _, _, lowest = stab.worst_case(str(tmp_path), "cm")
    assert lowest == pytest.approx(20 * math.log10(20.0), abs=0.01)


@pytest.mark.parametrize("order", [(1e5, 5e4), (5e4, 1e5)])
def test_lowest_gain_at_the_tone_in_both_orders(tmp_path, order):
    poles = [order[0], order[1], 1e5, 1e5]
    for k, pole in enumerate(poles):
        write_probe(tmp_path / f"loop_dm_{k // 2}{k % 2}.txt", single_pole(1000.0, pole))
    lowest = stab.lowest_gain_db(str(tmp_path), "dm", stab.TONE)
    assert lowest == pytest.approx(24.642 - 20 * math.log10(2.0), abs=0.02)


@pytest.mark.parametrize("order", [(2.7e6, 1.2e6), (1.2e6, 2.7e6)])
def test_slowest_pole_in_both_orders(tmp_path, order):
    poles = [order[0], order[1], 2.7e6, 2.7e6]
    for k, pole in enumerate(poles):
        write_ratio(tmp_path / f"slow_{k // 2}{k % 2}.txt", low_pass(pole))
    assert stab.slowest_pole(str(tmp_path)) == pytest.approx(1.2e6, rel=0.01)


def test_script_prints_every_figure(tmp_path):
    write_both_ranges(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["dm_lf_gain_db"]) == pytest.approx(35.56, abs=0.02)
    assert float(printed["cm_lf_gain_db"]) == pytest.approx(40.0, abs=0.02)
    assert float(printed["slow_pole_mhz"]) == pytest.approx(2.7, rel=0.01)
    assert float(printed["dm_lf_gain_high_db"]) == pytest.approx(20 * math.log10(45.0), abs=0.02)
    assert float(printed["cm_lf_gain_high_db"]) == pytest.approx(20 * math.log10(200.0), abs=0.02)
    assert float(printed["slow_pole_high_mhz"]) == pytest.approx(1.5, rel=0.01)
    tone = {gain: 20 * math.log10(abs(two_pole(gain, 1e6, 3e8, numpy.array([stab.TONE]))[0]))
            for gain in (60.0, 45.0)}
    assert float(printed["dm_gain_5m86_db"]) == pytest.approx(tone[60.0], abs=0.02)
    assert float(printed["dm_gain_5m86_high_db"]) == pytest.approx(tone[45.0], abs=0.02)
    assert float(printed["pm_dm_high_deg"]) > float(printed["pm_dm_deg"])


def test_missing_high_range_fails(tmp_path):
    write_folder(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_dm_deg" not in result.stdout


# Bad input

def test_missing_case_fails(tmp_path):
    for k in range(3):
        write_probe(tmp_path / f"loop_dm_0{k}.txt", two_pole(60.0, 1e6, 3e8))
    with pytest.raises(ValueError):
        stab.worst_case(str(tmp_path), "dm")


def test_garbled_file_fails(tmp_path):
    for k in range(4):
        write_probe(tmp_path / f"loop_dm_{k // 2}{k % 2}.txt", two_pole(60.0, 1e6, 3e8))
        write_probe(tmp_path / f"loop_cm_{k // 2}{k % 2}.txt", two_pole(60.0, 1e6, 3e8))
    path = tmp_path / "loop_cm_11.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_cm_deg" not in result.stdout


def test_missing_slow_file_fails(tmp_path):
    write_both_ranges(tmp_path)
    (tmp_path / "slow_10.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "slow_pole_mhz" not in result.stdout


def test_loop_below_one_fails():
    with pytest.raises(ValueError):
        stab.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 3e8))


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
