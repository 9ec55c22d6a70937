# ---------------------------------------------------------------------------
# test_switch_benches.py  --  post-scripts of the sampling switch benches
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402
import switch_thd  # noqa: E402

RAMP = ROOT / "tests" / "cases" / "switch" / "ramp.sp"


def write_record(folder, values):
    lines = [f" {k:.10e}  {value:.10e}" for k, value in enumerate(values)]
    (folder / "samples_switch.txt").write_text("\n".join(lines) + "\n")


def tone(harmonic_dbc, harmonic=3, length=16, cycles=7):
    k = numpy.arange(length)
    amplitude = 0.49
    small = amplitude * 10 ** (harmonic_dbc / 20)
    return (amplitude * numpy.sin(2 * numpy.pi * cycles * k / length)
            + small * numpy.sin(2 * numpy.pi * harmonic * cycles * k / length))


# Switch THD

def test_thd_known_answer(tmp_path):
    write_record(tmp_path, tone(-80.0))
    figures = dict(switch_thd.figures(tmp_path))
    assert float(figures["thd_switch_dbc"]) == pytest.approx(-80.0, abs=0.05)
    assert float(figures["tone_switch_vpp"]) == pytest.approx(0.98, abs=1e-3)


def test_thd_doubled_harmonic_reads_6_db_more(tmp_path):
    write_record(tmp_path, tone(-80.0 + 20 * numpy.log10(2)))
    assert float(dict(switch_thd.figures(tmp_path))["thd_switch_dbc"]) == pytest.approx(-73.98, abs=0.05)


def test_thd_second_harmonic_counts(tmp_path):
    write_record(tmp_path, tone(-90.0, harmonic=2))
    assert float(dict(switch_thd.figures(tmp_path))["thd_switch_dbc"]) == pytest.approx(-90.0, abs=0.05)


def test_thd_short_record_fails(tmp_path):
    write_record(tmp_path, tone(-80.0)[:15])
    with pytest.raises(ValueError):
        switch_thd.figures(tmp_path)


def test_thd_missing_record_fails(tmp_path, capsys):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "switch_thd.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "samples_switch.txt" in result.stderr


# Supply ramp

@pytest.fixture(scope="module")
def ramp_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    assert shutil.which("ngspice"), "ngspice is needed to run the ramp deck"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the ramp deck"
    shutil.copy(RAMP, folder / "run.sp")
    (folder / "cells.spice").write_text("* no cells of the run\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True,
                            cwd=folder, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "event.txt").write_text(" 0.0000000000e+00  1.0000000000e-06\n")
    edges = [(1.02e-6 + 40e-9 * k, 0.9) for k in range(17)]
    (folder / "edges.txt").write_text("".join(f" {t:.10e}  {t:.10e}  {t:.10e}  {v:.10e}\n"
                                              for t, v in edges))
    return folder


def test_ramp_junction_from_1p2_v_and_whole_ramp(ramp_run):
    figures = dict(powerup.figures(ramp_run))
    assert float(figures["forward_bias_v"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["forward_bias_ramp_v"]) == pytest.approx(0.5, abs=0.01)
    assert "t_recover_ns" in figures
    assert "xload.xswp.xmch" in (ramp_run / "stress.txt").read_text()


def test_ramp_without_raw_fails(ramp_run, tmp_path):
    for name in ("run.sp", "cells.spice", "event.txt", "edges.txt"):
        shutil.copy(ramp_run / name, tmp_path / name)
    with pytest.raises(OSError):
        powerup.figures(tmp_path)
