# ---------------------------------------------------------------------------
# stand_in.py  --  a bench deck run on stand-in circuits
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess


def run_deck(text, include, stand_in, folder, name):
    """Figures that a deck prints once its include line is replaced by
    stand-in subcircuits. A deck that lost its include fails."""
    assert include in text, f"{name} lost its line {include!r}"
    path = folder / name
    path.write_text(text.replace(include, stand_in))
    assert shutil.which("ngspice"), "ngspice is needed to run the bench"
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    return {key: float(value) for key, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
