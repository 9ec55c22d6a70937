# ---------------------------------------------------------------------------
# test_stress.py  --  device stress and junction forward bias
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

import stress  # noqa: E402
from stress import Device, Worst  # noqa: E402

DECK = ROOT / "tests" / "cases" / "stress" / "pair.sp"
POST = """import sys
from stress import main
sys.exit(main("post.py", ["pair"], raw="pair.raw", substrate="sub"))
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Raw files of one ngspice run of the pair deck, binary and ascii."""
    folder = tmp_path_factory.mktemp("pair")
    assert shutil.which("ngspice"), "ngspice is needed to run the pair deck"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the pair deck"
    result = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True,
                            cwd=folder, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def deck_devices(instances=()):
    return stress.mos_devices(DECK.read_text(), ["pair"], instances)


def flat(**nets):
    """A raw record of three samples with each net's values."""
    raw = {"time": numpy.array([0.0, 1e-9, 2e-9])}
    raw.update({net: numpy.array(values, dtype=float) for net, values in nets.items()})
    return raw


# Known answers from ngspice

def test_hierarchy_and_nets():
    assert deck_devices() == [
        Device("xpair.xmn", "nfet", "a", "xpair.gn", "xpair.sn", "bn"),
        Device("xpair.xwell.xmp", "pfet", "a", "0", "vdd", "xpair.w"),
    ]


def test_title_line_is_not_read():
    text = "XTITLE a b pair\n" + DECK.read_text()
    assert stress.mos_devices(text, ["pair"]) == deck_devices()


def test_single_instance_is_added():
    names = [device.name for device in deck_devices([("OTHER", "XMTOP")])]
    assert names == ["xpair.xmn", "xpair.xwell.xmp", "xother.xmtop"]


@pytest.mark.parametrize("name", ["pair.raw", "pair_ascii.raw"])
def test_raw_file_is_read(run, name):
    raw = stress.read_raw(run / name)
    assert raw["time"][0] == 0.0 and raw["time"][-1] == pytest.approx(10e-9)
    assert raw["xpair.gn"].max() == pytest.approx(2.0)
    assert raw["xpair.w"] == pytest.approx(1.25)
    assert "i(vdd)" in raw


@pytest.mark.parametrize("name", ["pair.raw", "pair_ascii.raw"])
def test_each_device(run, name):
    rows = stress.device_table(stress.read_raw(run / name), deck_devices())
    # NMOS: Vgs 1.8 at the gate peak, Vgd 0.9; Vbs +0.3, Vbd -0.6
    # PMOS: Vgs 1.5, Vgd 1.1; Vsb +0.25, Vdb -0.15, n-well -1.25
    assert [(round(s.value, 6), s.part, round(b.value, 6), b.part) for s, b in rows] == [
        (1.8, "gs", 0.3, "bs"), (1.5, "gs", 0.25, "sb")]


def test_substrate_sets_the_well_junction(run):
    raw = stress.read_raw(run / "pair.raw")
    worst_stress, worst_bias = stress.measure(raw, deck_devices(), substrate="sub")
    assert worst_stress == Worst(pytest.approx(1.8), "xpair.xmn", "gs")
    assert worst_bias == Worst(pytest.approx(0.35), "xpair.xwell.xmp", "well")
    assert stress.measure(raw, deck_devices())[1] == Worst(pytest.approx(0.3), "xpair.xmn", "bs")


# Worst of two, in both orders

NMOS = Device("x.a", "nfet", "d", "g", "s", "0")
PMOS = Device("x.b", "pfet", "d2", "g2", "s2", "w")


@pytest.mark.parametrize("gate, worst", [(1.9, "x.a"), (0.5, "x.b")])
def test_worse_device_wins(gate, worst):
    raw = flat(d=[0.0] * 3, g=[gate] * 3, s=[0.0] * 3, d2=[1.0] * 3, g2=[0.0] * 3,
               s2=[1.2] * 3, w=[1.2] * 3)
    assert stress.measure(raw, [NMOS, PMOS])[0].device == worst
    assert stress.measure(raw, [PMOS, NMOS])[0].device == worst


@pytest.mark.parametrize("drain, gate, part", [(0.4, 1.6, "gs"), (1.6, 0.4, "ds")])
def test_worse_pair_wins(drain, gate, part):
    raw = flat(d=[drain] * 3, g=[gate] * 3, s=[0.0] * 3)
    assert stress.measure(raw, [NMOS])[0] == Worst(pytest.approx(1.6), "x.a", part)


@pytest.mark.parametrize("source, drain, part", [(-0.2, 0.1, "bs"), (0.1, -0.2, "bd")])
def test_worse_junction_wins(source, drain, part):
    raw = flat(d=[drain] * 3, g=[0.0] * 3, s=[source] * 3)
    assert stress.measure(raw, [NMOS])[1] == Worst(pytest.approx(0.2), "x.a", part)


@pytest.mark.parametrize("well, worst", [(0.9, "x.b"), (1.5, "x.a")])
def test_worse_forward_bias_device_wins(well, worst):
    raw = flat(d=[0.0] * 3, g=[0.0] * 3, s=[-0.1] * 3, d2=[1.0] * 3, g2=[0.0] * 3,
               s2=[1.2] * 3, w=[well] * 3)
    assert stress.measure(raw, [NMOS, PMOS])[1].device == worst
    assert stress.measure(raw, [PMOS, NMOS])[1].device == worst


# Window

def test_peak_before_start_is_left_out():
    raw = flat(d=[0.0] * 3, g=[2.5, 1.0, 1.2], s=[0.0] * 3, vdd=[1.8] * 3)
    assert stress.measure(raw, [NMOS])[0].value == pytest.approx(2.5)
    assert stress.measure(raw, [NMOS], start=1e-9)[0].value == pytest.approx(1.2)


def test_peak_below_the_supply_threshold_is_left_out():
    raw = flat(d=[0.0] * 3, g=[1.0, 2.5, 1.5], s=[-0.4, 0.0, 0.0], vdd=[1.3, 1.1, 1.2])
    worst_stress, worst_bias = stress.measure(raw, [NMOS], supply="VDD", above=1.2)
    assert worst_stress.value == pytest.approx(1.5)
    assert worst_bias.value == pytest.approx(0.4)
    assert stress.measure(raw, [NMOS], supply="vdd", above=1.25)[0].value == pytest.approx(1.4)


def test_empty_window_fails():
    raw = flat(d=[0.0] * 3, g=[1.0] * 3, s=[0.0] * 3, vdd=[1.0] * 3)
    with pytest.raises(ValueError):
        stress.measure(raw, [NMOS], start=3e-9)
    with pytest.raises(ValueError):
        stress.measure(raw, [NMOS], supply="vdd", above=1.2)


# Bad input

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("name, size", [("pair.raw", -8), ("pair_ascii.raw", -40), ("pair.raw", 300)])
def test_truncated_raw_file_fails(run, tmp_path, name, size):
    (tmp_path / name).write_bytes((run / name).read_bytes()[:size])
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / name)


@pytest.mark.parametrize("name, tail", [("pair.raw", bytes(8)), ("pair_ascii.raw", b"\t1.0\n")])
def test_raw_file_with_trailing_data_fails(run, tmp_path, name, tail):
    (tmp_path / name).write_bytes((run / name).read_bytes() + tail)
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / name)


@pytest.mark.parametrize("old, new", [
    ("No. Points:", "No. Pints:"),
    ("\t1\tv(a)\tvoltage", "\t1\tv(a)"),
    ("Flags: real", "Flags: complex"),
    ("Values:", "Valves:"),
    ("\t1\tv(a)\tvoltage", "\t7\tv(a)\tvoltage"),
    ("\n 1\t", "\n 7\t"),
])
def test_garbled_raw_file_fails(run, tmp_path, old, new):
    text = (run / "pair_ascii.raw").read_text()
    assert old in text
    (tmp_path / "bad.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "bad.raw")


@pytest.mark.parametrize("value", ["nan", "1.1e+0x"])
def test_bad_value_fails(run, tmp_path, value):
    lines = (run / "pair_ascii.raw").read_text().rstrip().splitlines()
    lines[-1] = "\t" + value
    (tmp_path / "bad.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "bad.raw")


def test_empty_raw_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("old, new", [
    ("XWELL    VDD  A    W    well", "XWELL    VDD  A    well"),
    ("XMP      A    0    VDD  W    sky130", "XMP      A    0    W    sky130"),
    (".ends pair", ".ends well"),
    ("XWELL    VDD  A    W    well", "XWELL    VDD  A    W    wel"),
    ("VGN      GN   0    pwl(", "VGN      GN   0    {pwl("),
    ("VW       W    0    1.25", "XSELF    VDD  A    W    well"),
])
def test_garbled_netlist_line_fails(old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(ValueError):
        stress.mos_devices(text.replace(old, new, 1), ["pair"])


def test_missing_net_fails(run):
    raw = stress.read_raw(run / "pair.raw")
    del raw["xpair.w"]
    with pytest.raises(ValueError, match="xpair.w"):
        stress.measure(raw, deck_devices())


def test_no_device_in_the_chosen_cells_fails():
    text = DECK.read_text().replace(".end\n", ".subckt other_cell A\nC1 A 0 1p\n.ends other_cell\n")
    text = text.replace("XOTHER ", "XCAP     a    other_cell\nXOTHER ")
    assert [device.name for device in stress.mos_devices(text, ["pair", "other_cell"])] == \
        ["xpair.xmn", "xpair.xwell.xmp"]
    with pytest.raises(ValueError):
        stress.mos_devices(text, ["other_cell"])


@pytest.mark.parametrize("cells, instances", [
    (["pair", "absent"], []),
    (["pair"], [("pair", "xmissing")]),
    (["pair"], [("well", "xmp"), ("absent", "x1")]),
])
def test_cell_or_instance_not_placed_fails(cells, instances):
    with pytest.raises(ValueError, match="not placed"):
        stress.mos_devices(DECK.read_text(), cells, instances)


# Post-script

def run_folder(run, folder, left_out=None):
    """A run folder as signoff lays it out, with the cell well in cells.spice."""
    text = DECK.read_text()
    well = text[text.index(".subckt well"):text.index(".ends well") + len(".ends well\n")]
    records = {"run.sp": text.replace(well, ".include cells.spice\n").encode(),
               "cells.spice": ("* The cells of bench pair\n" + well).encode(),
               "pair.raw": (run / "pair.raw").read_bytes()}
    for name, content in records.items():
        if name != left_out:
            (folder / name).write_bytes(content)
    (folder / "post.py").write_text(POST)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "benches"))
    return subprocess.run([sys.executable, str(folder / "post.py"), str(folder)],
                          capture_output=True, text=True, env=environment, timeout=60)


def test_post_script_prints_figures_and_table(run, tmp_path):
    result = run_folder(run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["device_stress_v = 1.8000", "forward_bias_v = 0.3500"]
    table = (tmp_path / "stress.txt").read_text().split("\n")
    assert table[2].split()[-2:] == ["xpair.xwell.xmp", "well"]
    assert table[5].split() == ["xpair.xmn", "nfet", "1.8000", "gs", "0.3000", "bs"]


@pytest.mark.parametrize("left_out", ["pair.raw", "cells.spice", "run.sp"])
def test_post_script_fails_without_its_records(run, tmp_path, left_out):
    result = run_folder(run, tmp_path, left_out)
    assert result.returncode != 0
    assert "device_stress_v" not in result.stdout
    assert left_out in result.stderr
