#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup.py  --  recovery and switch junctions over the supply ramp
# ---------------------------------------------------------------------------

import sys

import recovery
import stress
from records import report

CELLS = ["sample_switch"]
TOP_SWITCHES = [("adc_load", "xmtopp"), ("adc_load", "xmtopn")]


def figures(folder):
    results = recovery.figures(folder)
    results += stress.figures(folder, CELLS, TOP_SWITCHES, table="stress.txt",
                              supply="vddl", above=1.2)
    results += stress.figures(folder, CELLS, TOP_SWITCHES, table="stress_ramp.txt",
                              names=("device_stress_ramp_v", "forward_bias_ramp_v"))
    return results


if __name__ == "__main__":
    sys.exit(report("powerup.py", figures))
