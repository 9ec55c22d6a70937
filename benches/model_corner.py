#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_corner.py  --  model parameters, settling and SNDR at one corner
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model_fit  # noqa: E402
from model import parameters  # noqa: E402
from model.report import figures as model_figures, high_figures  # noqa: E402
from settle import range_figures  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
NGSPICE_SECONDS = 1800


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def write_deck(template, folder, name, values):
    """A copy of template in folder with the run's header, netlist, root
    and values filled in."""
    with open(template) as handle:
        text = handle.read()
    text = (text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", ROOT))
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", f"{value:.9g}")
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def settle_deck(folder):
    """The settle bench with the run's header and netlist in place of the
    core's schematic."""
    with open(os.path.join(ROOT, "benches", "settle.sp")) as handle:
        lines = handle.read().splitlines()
    core = ".include $ROOT/cells/driver_core.spice"
    if core not in lines:
        raise ValueError("settle.sp no longer includes the core's schematic")
    at = lines.index(core)
    lines[at:at + 1] = [f".include {os.environ['SIGNOFF_HEADER']}",
                        f".include {os.environ['SIGNOFF_NETLIST']}"]
    path = os.path.join(folder, "settle.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines).replace("$ROOT", ROOT) + "\n")
    return path


def simulate(deck, folder, outputs):
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    if status.returncode != 0:
        raise RuntimeError(f"ngspice stopped with {status.returncode} on {deck}")
    with open(os.path.join(folder, f"{name}.log")) as log:
        for line in log:
            if line.startswith("Error"):
                raise RuntimeError(f"{deck}: {line.strip()}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise RuntimeError(f"{deck} wrote no {output}")


def settle_time_ns(folder, wave, final):
    return range_figures(folder, wave, final)["t_settle_ns"]


def difference_pct(model, transistor):
    """Model settling against the transistors', as a share of theirs."""
    if not transistor > 0:
        raise ValueError(f"transistor settling of {transistor} ns")
    return abs(model - transistor) / transistor * 100


def report_range(figures, transistor, residuals, suffix):
    """Prints one range's settling against the transistors' step, its model
    figures and its fit residuals."""
    model = dict((name, value) for name, value, _ in figures)[f"settle{suffix}_model_ns"]
    print(f"settle{suffix}_transistor_ns = {transistor:.3f}")
    print(f"settle{suffix}_err_pct = {difference_pct(model, transistor):.2f}")
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    print(f"fit_dm{suffix}_residual = {residuals['dm_loop']:.3f}")
    print(f"fit_cm{suffix}_residual = {residuals['cm_loop']:.3f}")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # block simulations
    deck = write_deck(os.path.join(DECKS, "amplifier.sp"), folder, "amplifier.sp", {})
    simulate(deck, folder, ["op.txt", "noise.txt", "loop_dm.txt", "forward.txt",
                            "slow.txt", "loop_cm.txt", "closed.txt", "transfer.txt",
                            "op_high.txt", "loop_dm_high.txt", "forward_high.txt",
                            "slow_high.txt", "loop_cm_high.txt", "closed_high.txt"])
    rest = model_fit.rest_voltages(folder)
    deck = write_deck(os.path.join(DECKS, "stages.sp"), folder, "stages.sp", rest)
    simulate(deck, folder, ["stage1.txt", "stage2.txt", "load.txt", "sample.txt"])
    values, residuals = model_fit.parameters(folder, temp_c)
    high, high_residuals = model_fit.loop_parameters(folder, model_fit.HIGH)
    parameters.save(os.path.join(folder, "parameters.json"), values, corner,
                    "written by benches/model_corner.py from amplifier.sp and stages.sp "
                    f"at {corner}", high)

    # transistor steps of both ranges
    deck = settle_deck(folder)
    simulate(deck, folder, ["wave.txt", "final.txt", "wave_high.txt", "final_high.txt"])
    transistor = settle_time_ns(folder, "wave.txt", "final.txt")
    transistor_high = settle_time_ns(folder, "wave_high.txt", "final_high.txt")

    # model, then the high range, printed only
    report_range(model_figures(values), transistor, residuals, "")
    report_range(high_figures(dict(values, **high)), transistor_high, high_residuals, "_high")

if __name__ == "__main__":
    main()
