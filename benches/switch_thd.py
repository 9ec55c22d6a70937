#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# switch_thd.py  --  THD of the sampling switches' record
# ---------------------------------------------------------------------------

import os
import sys

from records import report
from thd import read_record, thd_dbc, tone_vpp

LENGTH = 16
CYCLES = 7


def figures(folder):
    record = read_record(os.path.join(folder, "samples_switch.txt"), LENGTH)
    return [
        ("thd_switch_dbc", f"{thd_dbc(record, CYCLES):.2f}"),
        ("tone_switch_vpp", f"{tone_vpp(record, CYCLES):.4f}"),
    ]


if __name__ == "__main__":
    sys.exit(report("switch_thd.py", figures))
