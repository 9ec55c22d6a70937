# ---------------------------------------------------------------------------
# test_model.py  --  tests of the driver model
# ---------------------------------------------------------------------------

import json
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import amplifier, common_mode, parameters, spectrum  # noqa: E402
from model.__main__ import main  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_corner  # noqa: E402
import model_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def single_pole(crossover_hz):
    """Parameters for a loop that is one pole at crossover_hz in the step:
    huge DC gain, far poles and zero, no slew and no kick."""
    return {
        "loop_dc": 1e6, "pole1_hz": crossover_hz / 1e6, "pole2_hz": 1e14,
        "pole3_hz": 1e14, "zero_hz": 1e14, "feedback": 1 / 3, "gain": 1.0,
        "gm1_s": 1e-3, "tail_a": 1e3, "stage2_a": 1e3, "load_f": 1e-12,
        "sample_f": 1e-21, "temp_c": 27.0, "a1": -1.0, "a2": 0.0, "a3": 0.0,
        "noise_white_v2hz": 1e-16, "noise_corner_hz": 1e5, "slow_pole_hz": 4e6,
        "cm_fast_dc": 40.0, "cm_slow_dc": 70.0, "cm_rhp_pole_hz": 6e5,
        "cm_pole_hz": 4e8, "cm_zero_hz": 1e12, "cm_crossover_hz": 3e7,
        "output_cm_v": 0.9,
    }


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settle_time_of_an_exponential_is_6_91_tau():
    tau = 2e-9
    times = numpy.linspace(0, 40 * tau, 40001)
    output = 1 - numpy.exp(-times / tau)
    assert amplifier.settle_time(times, output) == pytest.approx(6.908 * tau, rel=1e-3)


def test_single_pole_step_settles_at_6_91_tau():
    p = single_pole(50e6)
    tau = 1 / (2 * math.pi * 50e6)
    assert amplifier.model_settle_time(p, stop=60 * tau) == pytest.approx(6.908 * tau, rel=0.01)


def test_slew_limited_step_takes_longer_by_the_ramp():
    p = single_pole(50e6)
    fast = amplifier.model_settle_time(p)
    p["tail_a"] = p["gm1_s"] * 0.02 * p["feedback"]     # 20 mV of output error in range
    slow = amplifier.model_settle_time(p)
    ramp = 1.0 / amplifier.slew_stage1(p)
    assert slow > fast + 0.8 * ramp


def test_settle_time_takes_the_last_exit_in_either_order():
    times = numpy.linspace(0, 100e-9, 10001)
    early = numpy.where((times > 20e-9) & (times < 21e-9), 0.9, 1.0)
    late = numpy.where((times > 60e-9) & (times < 61e-9), 0.9, 1.0)
    for first, second in ((early, late), (late, early)):
        output = numpy.minimum(first, second)
        output[0] = 0.0
        assert amplifier.settle_time(times, output) == pytest.approx(61e-9, abs=2e-11)


def test_settle_time_refuses_a_record_with_no_step():
    times = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        amplifier.settle_time(times, numpy.ones_like(times))


def test_crossover_of_a_single_pole_loop():
    p = single_pole(50e6)
    assert amplifier.crossover_hz(p) == pytest.approx(50e6, rel=0.01)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def two_tone(harmonic_dbc, noise_rms, samples=4096, cycles=331):
    index = numpy.arange(samples)
    phase = 2 * math.pi * cycles * index / samples
    record = 0.5 * numpy.sin(phase) + 0.5 * 10 ** (harmonic_dbc / 20) * numpy.sin(3 * phase)
    return record + numpy.random.default_rng(1).normal(0, noise_rms, samples)


def test_two_tone_spectrum_gives_its_thd():
    figures = spectrum.analyse(two_tone(-60, 1e-7))
    assert figures["thd_db"] == pytest.approx(-60, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.01)


def test_noise_sets_the_snr():
    noise = 0.5 / math.sqrt(2) * 10 ** (-70 / 20)
    figures = spectrum.analyse(two_tone(-120, noise))
    assert figures["snr_db"] == pytest.approx(70, abs=0.3)
    assert figures["sndr_db"] == pytest.approx(70, abs=0.3)


def test_harmonic_above_nyquist_is_folded():
    samples, cycles = 4096, 1601
    index = numpy.arange(samples)
    phase = 2 * math.pi * cycles * index / samples
    record = numpy.sin(phase) + 1e-3 * numpy.sin(2 * phase)
    record += numpy.random.default_rng(2).normal(0, 1e-8, samples)
    assert spectrum.analyse(record, cycles)["thd_db"] == pytest.approx(-60, abs=0.01)


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        spectrum.analyse(numpy.ones(4096), cycles=1024)


def test_ktc_of_two_picofarads():
    p = single_pole(50e6)
    p["sample_f"] = 2e-12
    assert math.sqrt(spectrum.ktc_noise_v2(p)) == pytest.approx(64.4e-6, rel=0.01)


def test_white_noise_through_a_single_pole():
    p = single_pole(50e6)
    p["noise_corner_hz"] = 1e-6
    expected = p["noise_white_v2hz"] * math.pi / 2 * 50e6
    assert spectrum.driver_noise_v2(p) == pytest.approx(expected, rel=0.03)


# ---------------------------------------------------------------------------
# Doublet
# ---------------------------------------------------------------------------

def test_doublet_tail_is_the_slow_share():
    t = numpy.array([0.0, 200e-9])
    error = common_mode.doublet_response(t, 50e6, 2e6, 0.05)
    assert error[0] == pytest.approx(1.0)
    assert error[1] == pytest.approx(0.05 * math.exp(-2 * math.pi * 2e6 * 200e-9), rel=1e-6)


def test_slow_path_leaves_a_slow_tail():
    p = single_pole(50e6)
    fast = dict(p, cm_fast_dc=110.0, cm_slow_dc=1e-6)
    slow = dict(p, cm_fast_dc=20.0, cm_slow_dc=90.0)
    band = 0.02
    assert common_mode.recovery_time(slow, band) > common_mode.recovery_time(fast, band)
    assert common_mode.doublet(slow)[1] > common_mode.doublet(fast)[1]


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_loop_fit_recovers_known_values():
    known = single_pole(70e6)
    known.update(loop_dc=66.0, pole1_hz=1.06e6, pole2_hz=4e8, pole3_hz=1.5e9, zero_hz=2e8)
    frequency = numpy.logspace(3, 9, 121)
    fit, worst = model_fit.fit_loop(frequency, amplifier.loop_gain(known, frequency))
    assert worst < 1e-3
    assert fit["loop_dc"] == pytest.approx(66.0, rel=1e-3)
    assert fit["pole1_hz"] == pytest.approx(1.06e6, rel=1e-3)


def test_stage1_sweep_of_a_tanh_pair():
    voltage = numpy.linspace(-0.5, 0.5, 201)
    current = 6e-4 * numpy.tanh(voltage / 0.1)
    gm1, tail = model_fit.stage1(voltage, -current)
    assert gm1 == pytest.approx(6e-3, rel=0.01)
    assert tail == pytest.approx(6e-4, rel=0.01)


def test_stage1_sweep_that_ends_early_is_refused():
    voltage = numpy.linspace(-0.1, 0.1, 41)
    with pytest.raises(ValueError):
        model_fit.stage1(voltage, 6e-4 * numpy.tanh(voltage / 0.1))


def test_noise_fit_of_white_and_flicker():
    frequency = numpy.logspace(3, 9, 61)
    density = numpy.sqrt(3e-16 * (1 + 2e5 / frequency))
    white, corner = model_fit.fit_noise(frequency, density)
    assert white == pytest.approx(3e-16, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)


def test_harmonics_of_a_known_cubic():
    x = numpy.linspace(-0.6, 0.6, 31)
    y = -0.98 * x + 0.01 * x ** 2 + 0.003 * x ** 3
    _, a1, a2, a3 = model_fit.harmonics(x, y, 0.5)
    assert (a1, a2, a3) == pytest.approx((-0.98, 0.01, 0.003), rel=1e-6)


# ---------------------------------------------------------------------------
# Records of one gain range
# ---------------------------------------------------------------------------

FREQUENCY = numpy.logspace(3, 10, 141)


def write_vectors(path, *vectors):
    """A wrdata file: scale, real and imaginary part of each vector."""
    columns = []
    for vector in vectors:
        columns += [FREQUENCY, numpy.real(vector), numpy.imag(vector)]
    numpy.savetxt(path, numpy.column_stack(columns))


def write_probe(path, loop):
    # voltage-probe response alone, whose Tian ratio is the loop
    zero = numpy.zeros_like(FREQUENCY)
    write_vectors(path, zero, loop / (1 + loop), zero, zero)


def write_range(folder, suffix, known, output_cm=0.9):
    """The records that amplifier.sp writes for one range, made from known
    parameters."""
    with open(os.path.join(folder, f"op{suffix}.txt"), "w") as handle:
        for node, value in (("outp", output_cm), ("outn", output_cm), ("gp", 0.4),
                            ("gn", 0.4), ("a1p", 0.8), ("a1n", 0.8)):
            handle.write(f"v({node}) = {value}\n")
    held = known["loop_dc"] / (1 + known["loop_dc"])
    flat = numpy.ones_like(FREQUENCY)
    write_probe(os.path.join(folder, f"loop_dm{suffix}.txt"), amplifier.loop_gain(known, FREQUENCY))
    write_vectors(os.path.join(folder, f"forward{suffix}.txt"), 2 * held / known["feedback"] * flat)
    write_vectors(os.path.join(folder, f"closed{suffix}.txt"), -known["gain"] * held * flat)
    write_vectors(os.path.join(folder, f"slow{suffix}.txt"),
                  0.98 / (1 + 1j * FREQUENCY / known["slow_pole_hz"]))
    write_probe(os.path.join(folder, f"loop_cm{suffix}.txt"), common_mode.loop_gain(known, FREQUENCY))


def low_and_high(folder):
    low = single_pole(70e6)
    low.update(loop_dc=66.0, pole1_hz=1.06e6, pole2_hz=4e8, pole3_hz=1.5e9, zero_hz=2e8)
    high = dict(low, loop_dc=45.0, pole1_hz=1.15e6, feedback=0.25, gain=2.0,
                cm_fast_dc=76.0, cm_slow_dc=110.0, cm_rhp_pole_hz=3.6e5)
    write_range(folder, "", low)
    write_range(folder, model_fit.HIGH, high, output_cm=0.897)
    return low, high


def test_each_range_reads_its_own_records(tmp_path):
    low, high = low_and_high(str(tmp_path))
    for suffix, known in (("", low), (model_fit.HIGH, high)):
        values, residuals = model_fit.loop_parameters(str(tmp_path), suffix)
        assert residuals["dm_loop"] < 1e-3
        for name in ("loop_dc", "pole1_hz", "feedback", "gain", "cm_fast_dc"):
            assert values[name] == pytest.approx(known[name], rel=1e-3)
        assert values["slow_pole_hz"] == pytest.approx(known["slow_pole_hz"], rel=0.01)
    assert values["output_cm_v"] == pytest.approx(0.897)


def test_high_range_crossover_falls_with_its_loop_gain(tmp_path):
    low, high = low_and_high(str(tmp_path))
    fitted = model_fit.loop_parameters(str(tmp_path), model_fit.HIGH)[0]
    ratio = amplifier.crossover_hz(dict(low, **fitted)) / amplifier.crossover_hz(low)
    assert ratio == pytest.approx(45.0 * 1.15 / (66.0 * 1.06), rel=0.03)


def test_missing_high_record_fails(tmp_path):
    low_and_high(str(tmp_path))
    os.remove(tmp_path / "forward_high.txt")
    model_fit.loop_parameters(str(tmp_path))
    with pytest.raises(OSError):
        model_fit.loop_parameters(str(tmp_path), model_fit.HIGH)


def test_garbled_high_record_fails(tmp_path):
    low_and_high(str(tmp_path))
    lines = (tmp_path / "loop_dm_high.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 2)[0]
    (tmp_path / "loop_dm_high.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_fit.loop_parameters(str(tmp_path), model_fit.HIGH)


def test_garbled_wrdata_file_is_refused(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 1 2 3\n1e4 1 2\n")
    with pytest.raises(ValueError):
        model_fit.read_columns(str(path), 4)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "tt.json")
    parameters.save(path, single_pole(50e6), "tt", "test")
    assert parameters.load(path)["gm1_s"] == 1e-3


@pytest.mark.parametrize("case", ["model_missing.json", "model_garbled.json",
                                  "model_text.json", "model_negative.json"])
def test_bad_parameter_file_fails(case, capsys):
    with pytest.raises(ValueError):
        parameters.load(os.path.join(CASES, case))
    assert main(["--parameters", os.path.join(CASES, case)]) == 1


def high_section(values):
    return {name: values[name] for name in parameters.HIGH_FIELDS}


def test_high_section_is_laid_over_the_low_range(tmp_path):
    path = str(tmp_path / "tt.json")
    low = single_pole(50e6)
    high = high_section(dict(low, feedback=0.25, gain=2.0))
    parameters.save(path, low, "tt", "test", high)
    assert parameters.load(path)["feedback"] == pytest.approx(1 / 3)
    merged = parameters.load_high(path)
    assert merged["feedback"] == 0.25
    assert merged["gm1_s"] == low["gm1_s"]


def test_file_without_high_section_prints_the_low_range_alone(tmp_path, capsys):
    path = str(tmp_path / "tt.json")
    parameters.save(path, single_pole(50e6), "tt", "test")
    assert parameters.load_high(path) is None
    assert main(["--parameters", path]) == 0
    printed = capsys.readouterr().out
    assert "settle_model_ns = " in printed
    assert "settle_high_model_ns" not in printed


def test_file_with_high_section_prints_both_ranges(tmp_path, capsys):
    path = str(tmp_path / "tt.json")
    low = single_pole(50e6)
    parameters.save(path, low, "tt", "test", high_section(dict(low, feedback=0.25)))
    assert main(["--parameters", path]) == 0
    printed = capsys.readouterr().out
    assert "feedback_high = 0.2500" in printed


@pytest.mark.parametrize("change", [{"feedback": "0.25"}, {"feedback": -0.25}, {"a1": -2.0}, None])
def test_bad_high_section_fails(tmp_path, change):
    path = str(tmp_path / "tt.json")
    low = single_pole(50e6)
    parameters.save(path, low, "tt", "test", high_section(low))
    content = json.load(open(path))
    if change is None:
        del content["high"]["feedback"]
    else:
        content["high"].update(change)
    json.dump(content, open(path, "w"))
    with pytest.raises(ValueError):
        parameters.load_high(path)
    assert main(["--parameters", path]) == 1


def test_missing_parameter_file_fails():
    assert main(["--parameters", os.path.join(CASES, "no_such_file.json")]) == 1


def test_committed_corner_files_run(capsys):
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert main(["--corner", corner]) == 0
    printed = capsys.readouterr().out
    assert printed.count("sndr_db = ") == 4


# ---------------------------------------------------------------------------
# Decks of the model bench
# ---------------------------------------------------------------------------

def deck_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_stage_deck_gets_every_rest_voltage(monkeypatch, tmp_path):
    deck_environment(monkeypatch, tmp_path)
    template = os.path.join(ROOT, "benches", "model", "stages.sp")
    values = {"vg_rest": 0.399, "va1_rest": 0.7958, "vo_rest": 0.8977, "vo_top": 1.1477}
    path = model_corner.write_deck(template, str(tmp_path), "stages.sp", values)
    text = open(path).read()
    assert "@" not in text
    assert "Va1p    a1p    0  0.7958" in text
    assert str(tmp_path / "cells.spice") in text


def test_stage_deck_refuses_a_missing_value(monkeypatch, tmp_path):
    deck_environment(monkeypatch, tmp_path)
    template = os.path.join(ROOT, "benches", "model", "stages.sp")
    with pytest.raises(ValueError):
        model_corner.write_deck(template, str(tmp_path), "stages.sp", {"vg_rest": 0.4})


def test_settle_deck_takes_the_run_netlist(monkeypatch, tmp_path):
    deck_environment(monkeypatch, tmp_path)
    text = open(model_corner.settle_deck(str(tmp_path))).read()
    assert "cells/driver_core.spice" not in text
    assert str(tmp_path / "header.spice") in text
    assert "$ROOT" not in text


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def test_difference_is_a_share_of_the_transistor_settling():
    assert model_corner.difference_pct(17.0, 15.0) == pytest.approx(13.333, rel=1e-4)
    assert model_corner.difference_pct(15.0, 17.0) == pytest.approx(11.765, rel=1e-4)


def test_difference_refuses_a_transistor_step_with_no_settling():
    with pytest.raises(ValueError):
        model_corner.difference_pct(17.0, 0.0)
