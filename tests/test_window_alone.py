# ---------------------------------------------------------------------------
# test_window_alone.py  --  lower threshold read by the window_alone bench
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from stand_in import run_deck as run_with  # noqa: E402

DECK = ROOT / "benches" / "window_alone.sp"
INCLUDE = ".include $ROOT/cells/window_comp.spice"

# Stand-ins for the kit's diode and for the comparator, so that the test
# needs no PDK: BELOW is high while the outputs' common mode lies below
# THRESHOLD, or above it when INVERTED is set.
STAND_IN = """.param vdd = 1.8
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b square W={{W}} L={{L}}
.ends
.model square nmos level=1 vto=0.45 kp=200u
.subckt window_comp VDD VSS OUTP OUTN VCM VBN ABOVE BELOW PD
Bbelow BELOW VSS V = v(VDD, VSS) * (0.5 + 0.5 * tanh({sign} * ({threshold} - (v(OUTP) + v(OUTN)) / 2) * 1e5))
Babove ABOVE VSS V = 0
.ends window_comp
"""


def run_deck(tmp_path, threshold, sign=1):
    """Figures that the deck prints for a stand-in comparator."""
    figures = run_with(DECK.read_text(), INCLUDE, STAND_IN.format(threshold=threshold, sign=sign),
                       tmp_path, "window_alone.sp")
    return {key: value for key, value in figures.items() if key in ("thr_lower_mv", "thr_lower_err_mv")}


@pytest.mark.parametrize("threshold, error", [(0.8862, 1.2), (0.8838, 1.2), (0.8805, 4.5)])
def test_threshold_and_error(tmp_path, threshold, error):
    figures = run_deck(tmp_path, threshold)
    assert figures["thr_lower_mv"] == pytest.approx(threshold * 1e3, abs=0.05)
    assert figures["thr_lower_err_mv"] == pytest.approx(error, abs=0.05)


def test_thresholds_apart_read_apart(tmp_path):
    high = run_deck(tmp_path, 0.8890)["thr_lower_mv"]
    low = run_deck(tmp_path, 0.8790)["thr_lower_mv"]
    assert high - low == pytest.approx(10.0, abs=0.1)


def test_inverted_output_prints_no_figure(tmp_path):
    # BELOW falls instead of rising on the falling ramp
    assert run_deck(tmp_path, 0.885, sign=-1) == {}


def test_threshold_outside_the_ramp_prints_no_figure(tmp_path):
    # the comparator never switches during the ramp
    assert run_deck(tmp_path, 0.860) == {}


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pathlib.Path, "read_text", lambda self: "window_alone without comparator\n")
    with pytest.raises(AssertionError):
        run_deck(tmp_path, 0.885)
