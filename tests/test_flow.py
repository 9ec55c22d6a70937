# ---------------------------------------------------------------------------
# test_flow.py  --  report parsing of the sequencer's flow script
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"


def case(name):
    return (CASES / name).read_text()


# Timing logs

def test_slow_corner_slacks():
    assert run.worst_slacks(case("flow_timing_slow.log")) == pytest.approx((4.2008, 0.6270), abs=1e-6)


def test_fast_corner_slacks():
    assert run.worst_slacks(case("flow_timing_fast.log")) == pytest.approx((4.6551, 0.1568), abs=1e-6)


def test_negative_slacks_keep_their_sign():
    assert run.worst_slacks(case("flow_timing_violated.log")) == pytest.approx((-1.25, -0.042), abs=1e-6)


@pytest.mark.parametrize("name", [
    "flow_timing_garbled.log",
    "flow_timing_cut.log",
    "flow_timing_unconstrained.log",
    "flow_timing_error.log",
])
def test_bad_timing_log_fails(name):
    with pytest.raises(run.FlowError):
        run.worst_slacks(case(name))


def test_empty_timing_log_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks("")


def test_repeated_slack_line_fails():
    text = case("flow_timing_slow.log") + "worst slack max 9.0000\n"
    with pytest.raises(run.FlowError):
        run.worst_slacks(text)


# Worst over corners

def test_worst_setup_slow_and_hold_fast():
    slacks = {
        "slow": run.worst_slacks(case("flow_timing_slow.log")),
        "fast": run.worst_slacks(case("flow_timing_fast.log")),
    }
    (setup, setup_corner), (hold, hold_corner) = run.worst_over_corners(slacks)
    assert (setup, setup_corner) == (pytest.approx(4.2008), "slow")
    assert (hold, hold_corner) == (pytest.approx(0.1568), "fast")


def test_worst_setup_fast_and_hold_slow():
    slacks = {"slow": (3.0, -0.2), "fast": (-0.5, 0.4)}
    (setup, setup_corner), (hold, hold_corner) = run.worst_over_corners(slacks)
    assert (setup, setup_corner) == (-0.5, "fast")
    assert (hold, hold_corner) == (-0.2, "slow")


def test_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst_over_corners({})


# Route metrics

def test_clean_route_ignores_earlier_iterations():
    assert run.route_violations(case("flow_route_clean.json")) == 0


def test_violations_left_after_routing():
    assert run.route_violations(case("flow_route_dirty.json")) == 2


@pytest.mark.parametrize("text", [
    case("flow_route_missing.json"),
    case("flow_route_garbled.json"),
    "",
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": "0"}',
    "[0]",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(run.FlowError):
        run.route_violations(text)


# Liberty of the flow

def test_liberty_read_back():
    values = run.make_variables(case("flow_make_variables.txt"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert values["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert values["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_unset_liberty_fails():
    with pytest.raises(run.FlowError):
        run.make_variables("SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES:\n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


# Whole script

def test_missing_tools_fail_without_figures(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "work")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "not on PATH" in result.stderr


def test_folder_inside_the_sources_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "flow")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
