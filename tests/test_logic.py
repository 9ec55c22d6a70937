# ---------------------------------------------------------------------------
# test_logic.py  --  logic bench runner and its result lines
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

SCRIPT = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def copy_sources(folder):
    shutil.copytree(ROOT / "benches" / "logic", folder / "benches" / "logic")
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "selftest.sv", folder / "rtl")


# Known answers

def test_failures_are_read_from_the_result_line():
    assert logic.parse_result("result failures 3 of 26 cases\n", "failures", "cases") == 3


def test_bench_output_with_misses():
    assert logic.parse_result(case("logic_bench_misses.txt"), "failures", "cases") == 4


def test_passing_outputs():
    assert logic.parse_result(case("logic_bench_pass.txt"), "failures", "cases") == 0
    assert logic.parse_result(case("logic_reset_pass.txt"), "reset_unknown", "bits") == 0


def test_unknown_bits_are_read_from_the_result_line():
    assert logic.parse_result("result reset_unknown 18 of 620 bits", "reset_unknown", "bits") == 18


# Bad input

def test_swapped_count_and_total_fail():
    with pytest.raises(ValueError):
        logic.parse_result("result failures 26 of 3 cases", "failures", "cases")


def test_other_figure_fails():
    with pytest.raises(ValueError):
        logic.parse_result(case("logic_reset_pass.txt"), "failures", "cases")
    with pytest.raises(ValueError):
        logic.parse_result("result failures 0 of 620 bits", "failures", "cases")


def test_watchdog_output_fails():
    with pytest.raises(ValueError):
        logic.parse_result(case("logic_watchdog.txt"), "failures", "cases")


def test_garbled_result_line_fails():
    with pytest.raises(ValueError):
        logic.parse_result(case("logic_garbled.txt"), "failures", "cases")


def test_empty_output_fails():
    with pytest.raises(ValueError):
        logic.parse_result("", "failures", "cases")


def test_two_result_lines_fail():
    text = case("logic_bench_pass.txt") + case("logic_bench_misses.txt")
    with pytest.raises(ValueError):
        logic.parse_result(text, "failures", "cases")


def test_zero_cases_fail():
    with pytest.raises(ValueError):
        logic.parse_result("result failures 0 of 0 cases", "failures", "cases")


# Runs

def test_script_prints_both_figures(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknown = 0"]


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_compile_error_fails(tmp_path):
    copy_sources(tmp_path / "project")
    source = tmp_path / "project" / "rtl" / "selftest.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    (tmp_path / "run").mkdir()
    with pytest.raises(ValueError, match="iverilog"):
        logic.figures(tmp_path / "run", tmp_path / "project")


def test_fatal_stop_fails(tmp_path):
    copy_sources(tmp_path / "project")
    bench = tmp_path / "project" / "benches" / "logic" / "selftest_tb.sv"
    bench.write_text(bench.read_text().replace("CYCLE_LIMIT = 5000", "CYCLE_LIMIT = 50"))
    (tmp_path / "run").mkdir()
    with pytest.raises(ValueError, match="vvp exited"):
        logic.figures(tmp_path / "run", tmp_path / "project")


def test_hung_simulation_times_out(tmp_path, monkeypatch):
    copy_sources(tmp_path / "project")
    bench = tmp_path / "project" / "benches" / "logic" / "selftest_tb.sv"
    text = bench.read_text().replace("CYCLE_LIMIT = 5000", "CYCLE_LIMIT = 1000000000")
    bench.write_text(text.replace("        $finish;\n", "        forever cycles_wait(1);\n"))
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(logic, "TIMEOUT", 3)
    with pytest.raises(ValueError, match="timed out"):
        logic.figures(tmp_path / "run", tmp_path / "project")
