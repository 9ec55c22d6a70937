#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# switch_stress.py  --  stress and junction bias of the sampling switches
# ---------------------------------------------------------------------------

import sys

from stress import main

# The first cycle at 0.9 V charges the bootstraps from the operating point.
if __name__ == "__main__":
    sys.exit(main("switch_stress.py", ["sample_switch"],
                  [("adc_load", "xmtopp"), ("adc_load", "xmtopn")], start=100e-9))
