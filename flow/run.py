#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  --  sequencer through the OpenROAD flow, slack and violations
# ---------------------------------------------------------------------------

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"

PLATFORM = "sky130hd"
DESIGN = "selftest"
VARIANT = "base"
CORES = 2
TOOLS = ("make", "yosys", "openroad")

# safety nets only, seconds
FLOW_TIMEOUT = 3600
TIMING_TIMEOUT = 900

# slow with maximum RC, fast with minimum RC
RC_RULES = {
    "slow": "rules.openrcx.sky130A.max.calibre",
    "fast": "rules.openrcx.sky130A.min.calibre",
}

ROUTE_METRIC = "detailedroute__route__drc_errors"
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def worst_slacks(text):
    """Setup and hold slack in ns from a timing log of timing.tcl."""
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError("the timing log holds an error")
    problems = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"worst slack {kind} is not a number: {found[0]}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks):
    """Worst setup and hold over corners, with the corner of each."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup_corner][0], setup_corner), (slacks[hold_corner][1], hold_corner)


def route_violations(text):
    """Violations left by the detailed router, from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count


def make_variables(text, names):
    """Values printed by the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow does not set " + ", ".join(missing))
    return values


# ---------------------------------------------------------------------------
# Tool runs
# ---------------------------------------------------------------------------

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    return makefile


def run_logged(command, log, cwd, env, timeout):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(makefile, work, env):
    # Old results are removed first, because make skips the steps that they satisfy.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run_logged(make + ["finish"], work / "flow.log", work, env, FLOW_TIMEOUT)
    query = subprocess.run(make + ["-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                           cwd=work, env=env, capture_output=True, text=True, timeout=300)
    if query.returncode != 0:
        raise FlowError("the flow's Liberty files could not be read back")
    values = make_variables(query.stdout, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    return {"slow": values["SLOW_LIB_FILES"], "fast": values["FAST_LIB_FILES"]}


def time_corner(corner, liberty, work, env):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    rules = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane" / RC_RULES[corner]
    for path in [results / "6_final.odb", rules, *map(pathlib.Path, liberty.split())]:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    corner_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(SDC),
                      FLOW_LIB=liberty, FLOW_RC_RULES=str(rules),
                      FLOW_SPEF=str(work / f"final_{corner}.spef"))
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
               log, work, corner_env, TIMING_TIMEOUT)
    return worst_slacks(log.read_text(errors="replace"))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(arguments):
    if len(arguments) > 1:
        raise FlowError("usage: run.py [WORK_FOLDER]")
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    work = pathlib.Path(arguments[0] if arguments else default).resolve()
    inside = work == ROOT or ROOT in work.parents
    if inside and (ROOT / "build") not in [work, *work.parents]:
        raise FlowError(f"{work} lies inside the source tree")
    work.mkdir(parents=True, exist_ok=True)

    makefile = check_tools()
    env = dict(os.environ, TMPDIR="/tmp")
    libraries = run_flow(makefile, work, env)

    slacks = {corner: time_corner(corner, libraries[corner], work, env) for corner in ("slow", "fast")}
    metrics = work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    violations = route_violations(metrics.read_text())

    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(slacks)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
