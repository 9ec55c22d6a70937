# ---------------------------------------------------------------------------
# test_merge_fingers.py  --  parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

P = "sky130_fd_pr__pfet_01v8"
N = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, gate, source, bulk, model=P, w=8, l=0.5, ad=1, pd=2, as_=3, ps=4):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n")


def fields(line):
    words = line.split()
    return words[:6], dict(item.split("=") for item in words[6:])


def test_spice_numbers():
    assert merge_fingers.spice_number("2.10566k") == pytest.approx(2105.66)
    assert merge_fingers.spice_number("3MEG") == pytest.approx(3e6)
    assert merge_fingers.spice_number("5u") == pytest.approx(5e-6)
    assert merge_fingers.spice_number("0.5") == 0.5


def test_two_fingers_either_way_round():
    lines = [".subckt top A B\n",
             finger("X0", "OUT", "G", "VDD", "VDD", ad=1, pd=2, as_=3, ps=4),
             "C0 OUT VSS 1f\n",
             finger("X1", "VDD", "G", "OUT", "VDD", ad=10, pd=20, as_=30, ps=40),
             ".ends\n"]
    out = merge_fingers.merge(lines)
    assert len(out) == 4
    assert out[2] == "C0 OUT VSS 1f\n"
    head, params = fields(out[1])
    assert head == ["X0", "OUT", "G", "VDD", "VDD", P]
    # OUT holds X0's drain (1, 2) and X1's source (30, 40)
    assert float(params["ad"]) == 31 and float(params["pd"]) == 42
    assert float(params["as"]) == 13 and float(params["ps"]) == 24
    assert float(params["w"]) == 16 and float(params["l"]) == 0.5
    assert params["nf"] == "2"


@pytest.mark.parametrize("other", [
    finger("X1", "OUT", "H", "VDD", "VDD"),
    finger("X1", "OUT", "G", "VDD", "VDD", model=N),
    finger("X1", "OUT", "G", "VDD", "VDD", w=4),
    finger("X1", "OUT", "G", "VDD", "VDD", l=1),
    finger("X1", "OUT2", "G", "VDD", "VDD"),
    finger("X1", "OUT", "G", "VDD", "TAIL"),
])
def test_unlike_fingers_stay_apart(other):
    out = merge_fingers.merge([finger("X0", "OUT", "G", "VDD", "VDD"), other])
    assert len(out) == 2
    assert all(line.rstrip().endswith("nf=1") for line in out)


def test_dummy_beside_a_drain_splits_its_area():
    out = merge_fingers.merge([finger("X0", "D", "VSS", "D", "VSS", ad=2, as_=2),
                               finger("X1", "D", "VSS", "D", "VSS", ad=2, as_=2)])
    _, params = fields(out[0])
    assert float(params["ad"]) == 4 and float(params["as"]) == 4


def test_shorted_dummies_are_left_out(tmp_path):
    lines = [finger("X0", "VSS", "VSS", "VSS", "VSS"),
             finger("X1", "OUT", "G", "VSS", "VSS"),
             finger("X2", "VSS", "VSS", "VSS", "VSS")]
    out = merge_fingers.merge(lines)
    assert out[0] == "* shorted dummy X0 on VSS left out, nf=2\n"
    assert fields(out[1])[0] == ["X1", "OUT", "G", "VSS", "VSS", P]
    source = tmp_path / "block.spice"
    target = tmp_path / "merged.spice"
    source.write_text(".subckt block OUT G\n" + "".join(lines) + ".ends block\n")
    assert merge_fingers.main(str(source), str(target)) == 0
    text = target.read_text()
    assert "X0 VSS" not in text and "X2" not in text and "X1 OUT" in text


@pytest.mark.parametrize("line", [
    f"X0 OUT G VDD VDD {P} ad=1 pd=2 as=3 ps=4 w=8\n",
    f"X0 OUT G VDD VDD {P} ad=1 pd=2 as=3 ps=4 w=8 l=x\n",
    f"X0 OUT G VDD VDD {P} ad=1 pd=2 as=3 ps=4 w=8 l=0.5 mult\n",
    f"X0 OUT G VDD VDD {P} ad=1 pd=2 as=3 ps=4 w=8 l=0.5 m=2\n",
    f"M0 OUT G VDD VDD {P} ad=1 pd=2 as=3 ps=4 w=8 l=0.5\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_file_round_trip_and_failures(tmp_path):
    source = tmp_path / "core.spice"
    target = tmp_path / "merged.spice"
    source.write_text(".subckt core A\n" + finger("X0", "A", "G", "S", "S")
                      + finger("X1", "S", "G", "A", "S") + ".ends core\n")
    assert merge_fingers.main(str(source), str(target)) == 0
    assert "nf=2" in target.read_text()
    with pytest.raises(OSError):
        merge_fingers.main(str(tmp_path / "missing.spice"), str(target))
    source.write_text("* no subcircuit here\n")
    with pytest.raises(ValueError):
        merge_fingers.main(str(source), str(target))
    source.write_text(".subckt core A\n.ends core\n")
    with pytest.raises(ValueError):
        merge_fingers.main(str(source), str(target))


def test_resistor_units_stay_as_drawn():
    units = ["X5 SENSE SENSE_1 VSS sky130_fd_pr__res_high_po_1p41 l=11\n",
             "X6 SENSE_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=11\n",
             "X7 SENSE_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=11\n"]
    lines = [finger("X0", "OUT", "G", "VDD", "VDD")] + units
    out = merge_fingers.merge(lines)
    assert out[1:] == units
