#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd_nyq.py  --  THD of the records near Nyquist
# ---------------------------------------------------------------------------

import sys

from records import report
from thd import nyquist_figures

if __name__ == "__main__":
    sys.exit(report("thd_nyq.py", nyquist_figures))
