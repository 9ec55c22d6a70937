# ---------------------------------------------------------------------------
# test_op_replica.py  --  stage-2 replica of the op bench
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "op.sp"

# A square-law stand-in for the kit's device, so that the test needs no PDK.
STAND_IN = """.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b square W={W} L={L}
.ends
.model square nmos level=1 vto=0.45 kp=200u lambda=0.2
"""


def replica_lines():
    lines = DECK.read_text().splitlines()
    names = ("Egate5", "Edrain5", "Vid5", "XM5R")
    found = [line for line in lines if line.split() and line.split()[0] in names]
    assert [line.split()[0] for line in found] == list(names), "op.sp lost its stage-2 replica"
    return "\n".join(found)


def currents(tmp_path, gate, drain):
    """Current of the stage-2 device inside xdut and of the bench's replica,
    in mA, at the given gate and drain voltages."""
    deck = f"""op replica on a known device
{STAND_IN}
.subckt dut outp
Va1p a1p 0 {gate}
XM5P outp a1p 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8
.ends dut
Xdut outp dut
Vout vo 0 {drain}
Vamm vo outp 0
{replica_lines()}
.control
op
let device = i(vamm) * 1000
let copy = i(vid5) * 1000
echo "device_ma = $&device"
echo "replica_ma = $&copy"
.endc
.end
"""
    path = tmp_path / "replica.sp"
    path.write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed to run the replica"
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    values = dict(re.findall(r"^(device_ma|replica_ma) = (\S+)$", result.stdout, re.M))
    if len(values) != 2:
        raise ValueError("no currents printed:\n" + result.stdout[-2000:])
    return float(values["device_ma"]), float(values["replica_ma"])


@pytest.mark.parametrize("gate, drain", [(0.8, 1.15), (1.15, 0.8), (0.6, 0.65)])
def test_replica_carries_the_device_current(tmp_path, gate, drain):
    device, copy = currents(tmp_path, gate, drain)
    assert device > 0.01
    assert copy == pytest.approx(device, rel=1e-3)


def test_replica_follows_gate_and_drain_apart(tmp_path):
    # unequal gate and drain: a replica with the two swapped would read the
    # other case's current
    first, _ = currents(tmp_path, 0.8, 1.15)
    second, _ = currents(tmp_path, 1.15, 0.8)
    assert abs(first - second) > 0.1 * first


def test_missing_replica_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pathlib.Path, "read_text", lambda self: "op bench without replica\n")
    with pytest.raises(AssertionError):
        replica_lines()
