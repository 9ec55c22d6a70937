# ---------------------------------------------------------------------------
# test_clamp_bench.py  --  output drop and leakage read by the clamp bench
# ---------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from stand_in import run_deck as run_with  # noqa: E402

DECK = ROOT / "benches" / "clamp.sp"
INCLUDE = ".include $ROOT/cells/out_clamp.spice"
VDD = 1.8

# Stand-ins, so that the test needs no PDK: each poly resistor is 1 kohm per
# um of length, the leg switch is 10 ohm with its gate high and open with it
# low, and the clamp is a resistor from each output to VDD, one from each
# first-stage output to VSS and one across the supply.
STAND_IN = """.param vdd = 1.8
.subckt sky130_fd_pr__res_high_po_1p41 a b sub l=1
R1 a b {{l * 1000}}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
B1 d s I = (v(g, b) > 0.9 ? 0.1 : 1e-12) * v(d, s)
.ends
.subckt out_clamp VDD VSS OUTP OUTN A1P A1N CLAMP
RP VDD OUTP {rp}
RN VDD OUTN {rn}
RA A1P VSS {ra}
RB A1N VSS {rb}
RL VDD VSS {rl}
.ends out_clamp
"""


def run_deck(tmp_path, rp, rn, ra=100.0, rb=100.0, rl=1.8e9, text=None):
    """Figures that the deck prints for the stand-in clamp."""
    text = DECK.read_text() if text is None else text
    return run_with(text, INCLUDE, STAND_IN.format(rp=rp, rn=rn, ra=ra, rb=rb, rl=rl), tmp_path, "clamp.sp")


def output_drop(r_clamp, high):
    """Drop of a clamped output into the stand-in feedback path, solved by hand."""
    rf, rsh, rin, rin2, rsrc = 3140.0, 3140.0, 2920.0, 2350.0, 50.0
    # nodes: output, summing node, input, leg
    g = numpy.zeros((4, 4))
    i = numpy.zeros(4)

    def conductance(a, b, r):
        for x, y in ((a, b), (b, a)):
            if x is not None:
                g[x, x] += 1 / r
                if y is not None:
                    g[x, y] -= 1 / r

    conductance(0, None, r_clamp)
    i[0] += VDD / r_clamp
    conductance(0, 1, rf)
    conductance(1, None, rsh)
    conductance(2, 1, rin)
    conductance(2, 3, rin2)
    conductance(3, 1, 10.0 if high else 1e12)
    conductance(2, None, rsrc)
    i[2] += 0.3 / rsrc
    return (VDD - numpy.linalg.solve(g, i)[0]) * 1000


def test_known_drop_either_side(tmp_path):
    expected = max(output_drop(60.0, True), output_drop(60.0, False))
    for rp, rn in ((60.0, 30.0), (30.0, 60.0)):
        figures = run_deck(tmp_path, rp, rn)
        assert figures["out_drop_mv"] == pytest.approx(expected, rel=0.01)
    assert output_drop(60.0, True) > output_drop(60.0, False)


def test_first_stage_rise_and_leakage(tmp_path):
    figures = run_deck(tmp_path, 30.0, 30.0, ra=100.0, rb=200.0, rl=1.8e9)
    # 0.3 mA into 200 ohm
    assert figures["a1_rise_mv"] == pytest.approx(60.0, rel=0.01)
    figures = run_deck(tmp_path, 30.0, 30.0, ra=200.0, rb=100.0)
    assert figures["a1_rise_mv"] == pytest.approx(60.0, rel=0.01)
    # off: both outputs and both first-stage outputs at VSS
    figures = run_deck(tmp_path, 1.8e9, 3.6e9, ra=1e12, rb=1e12, rl=1.8e9)
    assert figures["off_leak_na"] == pytest.approx(2.5, rel=0.01)


def test_missing_clamp_fails_its_row(tmp_path):
    # with no clamp the low-range outputs sink to the feedback path's level
    text = DECK.read_text().replace("Xlow    vdd 0 outp_l", "* Xlow    vdd 0 outp_l")
    assert run_deck(tmp_path, 30.0, 30.0, text=text)["out_drop_mv"] > 1000


def test_missing_include_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path, 30.0, 30.0, text="clamp without its clamp\n.end\n")
