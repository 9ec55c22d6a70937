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


# Worst of the cases

@pytest.mark.parametrize("order", [(3e8, 6e7), (6e7, 3e8)])
def test_worst_case_in_both_orders(tmp_path, order):
    seconds = [order[0], order[1], 3e8, 3e8]
    for k, pole2 in enumerate(seconds):
        write_probe(tmp_path / f"loop_dm_{k // 2}{k % 2}.txt", two_pole(60.0, 1e6, pole2))
        write_probe(tmp_path / f"loop_cm_{k // 2}{k % 2}.txt", two_pole(100.0, 1e5, 3e8))
    margin, _ = stab.worst_case(str(tmp_path), "dm")
    _, expected = analytic_margin(60.0, 1e6, 6e7)
    assert margin == pytest.approx(expected, abs=0.3)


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


def test_loop_below_one_fails():
    with pytest.raises(ValueError):
        stab.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 3e8))


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
