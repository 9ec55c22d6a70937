# ---------------------------------------------------------------------------
# __main__.py  --  model figures from a parameter file
# ---------------------------------------------------------------------------

import argparse
import sys

from . import parameters
from .report import figures, high_figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Figures of the driver model at one corner")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--corner", help="corner whose file in model/corners is read")
    source.add_argument("--parameters", help="parameter file of a run")
    options = parser.parse_args(argv)
    path = options.parameters or parameters.corner_path(options.corner)
    try:
        values = parameters.load(path)
        high = parameters.load_high(path)
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    printed = figures(values) + (high_figures(high) if high else [])
    for name, value, form in printed:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
