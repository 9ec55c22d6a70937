# ---------------------------------------------------------------------------
# test_overload.py  --  sampled recovery after an output overload
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import overload  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "overload.py"


def record(after=(-0.52, -0.502, -0.5002), late=-0.50001, settled=-0.5, level=-1.4):
    """One sample at rest, six in the overload, then the release."""
    samples = [0.0] + [level] * 6 + list(after)
    samples += [settled] * (overload.RECORD_LENGTH - len(samples))
    samples[overload.LATE] = late
    return samples


def write_record(path, values):
    path.write_text("".join(f"{v:.9e} {v:.9e}\n" for v in values))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# Known answers

def test_errors_in_percent_of_full_scale():
    values = overload.recovery(record())
    assert values["errors"] == pytest.approx([2.0, 0.2, 0.02], abs=1e-6)
    assert values["late_gap"] == pytest.approx(0.001, abs=1e-6)
    assert values["overload"] == pytest.approx(1.4)
    assert values["settled"] == pytest.approx(0.5)


def test_positive_sign_reads_the_same():
    negative = overload.recovery(record())
    positive = overload.recovery([-v for v in record()])
    assert positive["errors"] == pytest.approx(negative["errors"])
    assert positive["overload"] == pytest.approx(negative["overload"])
    assert positive["settled"] == pytest.approx(negative["settled"])


def test_error_on_either_side_of_the_settled_sample():
    values = overload.recovery(record(after=(-0.49, -0.51, -0.5)))
    assert values["errors"] == pytest.approx([1.0, 1.0, 0.0], abs=1e-6)


def test_settled_sample_is_the_last():
    # a late record that still moves changes every error by its own gap
    samples = record(after=(-0.52, -0.502, -0.5002))
    samples[overload.SETTLED] = -0.501
    values = overload.recovery(samples)
    assert values["errors"] == pytest.approx([1.9, 0.1, 0.08], abs=1e-6)


def test_script_prints_both_ranges(tmp_path):
    write_record(tmp_path / "overload_high.txt", record(after=(-0.53, -0.503, -0.5003)))
    write_record(tmp_path / "overload.txt", record(after=(-0.51, -0.501, -0.5001), level=-1.3))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    expected = {
        "sample1_err_high_pct": 3.0, "sample2_err_high_pct": 0.3, "sample3_err_high_pct": 0.03,
        "late_gap_high_pct": 0.001, "overload_high_v": 1.4, "settled_high_v": 0.5,
        "sample1_err_pct": 1.0, "sample2_err_pct": 0.1, "sample3_err_pct": 0.01,
        "late_gap_pct": 0.001, "overload_v": 1.3, "settled_v": 0.5,
    }
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-5), name


# Bad input

def test_missing_record_fails(tmp_path):
    write_record(tmp_path / "overload_high.txt", record())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "sample1_err_pct" not in result.stdout


@pytest.mark.parametrize("case", ["overload_garbled.txt", "overload_short.txt"])
def test_bad_record_fails(tmp_path, case):
    write_record(tmp_path / "overload.txt", record())
    shutil.copy(CASES / case, tmp_path / "overload_high.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "sample1_err_high_pct" not in result.stdout


def test_no_overload_fails():
    with pytest.raises(ValueError):
        overload.recovery(record(level=-0.3))


def test_overload_of_the_other_sign_fails():
    with pytest.raises(ValueError):
        overload.recovery(record(level=1.4))


def test_settled_sample_far_from_half_a_volt_fails():
    with pytest.raises(ValueError):
        overload.recovery(record(after=(-0.2, -0.2, -0.2), late=-0.2, settled=-0.2))


def test_value_that_is_no_number_fails():
    samples = record()
    samples[8] = float("nan")
    with pytest.raises(ValueError):
        overload.recovery(samples)
