# ---------------------------------------------------------------------------
# test_macro_bench.py  --  output CM error read by the macro bench
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from stand_in import run_deck as run_with  # noqa: E402

DECK = ROOT / "benches" / "macro.sp"
INCLUDE = ".include $ROOT/cells/baikal_drive.spice"

# Stand-ins, so that the test needs no PDK: the macro holds its outputs at
# given levels through 10 ohm, and the load capacitors are ideal.
STAND_IN = """.param vdd = 1.8
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1
C1 a b {{W * L * 2f}}
.ends
.subckt baikal_drive VDD VSS INP INN OUTP OUTN VCM CLAMP ABOVE BELOW PD GAIN
VP SP VSS {outp}
VN SN VSS {outn}
RP SP OUTP 10
RN SN OUTN 10
RA ABOVE VSS 1k
RB BELOW VSS 1k
.ends baikal_drive
"""


def run_deck(tmp_path, outp, outn, text=None):
    text = DECK.read_text() if text is None else text
    return run_with(text, INCLUDE, STAND_IN.format(outp=outp, outn=outn), tmp_path, "macro.sp")


@pytest.mark.parametrize("outp, outn, error", [
    (1.15, 0.66, 5.0),
    (0.66, 1.15, 5.0),
    (1.14, 0.65, 5.0),
    (0.95, 0.89, 20.0),
])
def test_known_error_either_sign(tmp_path, outp, outn, error):
    figures = run_deck(tmp_path, outp, outn)
    assert figures["vocm_err_mv"] == pytest.approx(error, abs=0.05)
    assert figures["vocm_v"] == pytest.approx((outp + outn) / 2, abs=1e-5)


def test_missing_output_prints_no_figure(tmp_path):
    text = DECK.read_text().replace("let vocm = (v(outp) + v(outn)) / 2",
                                    "let vocm = (v(outp) + v(nonet)) / 2")
    assert "vocm_err_mv" not in run_deck(tmp_path, 0.9, 0.9, text=text)


def test_missing_include_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path, 0.9, 0.9, text="macro without the macro\n.end\n")
