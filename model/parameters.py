# ---------------------------------------------------------------------------
# parameters.py  --  parameter files of the model
# ---------------------------------------------------------------------------

import json
import math
import os

# name, unit and whether the value must be positive
FIELDS = {
    "loop_dc":          ("",      True),
    "pole1_hz":         ("Hz",    True),
    "pole2_hz":         ("Hz",    True),
    "pole3_hz":         ("Hz",    True),
    "zero_hz":          ("Hz",    True),
    "feedback":         ("",      True),
    "gain":             ("",      True),
    "gm1_s":            ("S",     True),
    "tail_a":           ("A",     True),
    "stage2_a":         ("A",     True),
    "load_f":           ("F",     True),
    "sample_f":         ("F",     True),
    "temp_c":           ("C",     False),
    "a1":               ("",      False),
    "a2":               ("1/V",   False),
    "a3":               ("1/V^2", False),
    "noise_white_v2hz": ("V^2/Hz", True),
    "noise_corner_hz":  ("Hz",    True),
    "slow_pole_hz":     ("Hz",    True),
    "cm_fast_dc":       ("",      True),
    "cm_slow_dc":       ("",      True),
    "cm_rhp_pole_hz":   ("Hz",    True),
    "cm_pole_hz":       ("Hz",    True),
    "cm_zero_hz":       ("Hz",    True),
    "cm_crossover_hz":  ("Hz",    True),
    "output_cm_v":      ("V",     True),
}

# fields that the high range (GAIN high) takes from its own simulation,
# kept in a section "high" of the file
HIGH_FIELDS = (
    "loop_dc", "pole1_hz", "pole2_hz", "pole3_hz", "zero_hz", "feedback", "gain",
    "slow_pole_hz", "cm_fast_dc", "cm_slow_dc", "cm_rhp_pole_hz", "cm_pole_hz",
    "cm_zero_hz", "cm_crossover_hz", "output_cm_v",
)

FOLDER = os.path.join(os.path.dirname(__file__), "corners")


def check(values, names=tuple(FIELDS)):
    """The values as floats, or ValueError for a missing, extra or bad one."""
    missing = sorted(set(names) - set(values))
    extra = sorted(set(values) - set(names))
    if missing or extra:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    checked = {}
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"parameter {name} is not a number: {value!r}")
        if not math.isfinite(value) or (FIELDS[name][1] and value <= 0):
            raise ValueError(f"parameter {name} is out of range: {value!r}")
        checked[name] = float(value)
    return checked


def read(path):
    with open(path) as handle:
        try:
            content = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    if not isinstance(content, dict) or "values" not in content:
        raise ValueError(f"{path}: no values")
    return content


def load(path):
    return check(read(path)["values"])


def load_high(path):
    """The high range's values, the low range's with the high section laid
    over them, or None for a file without that section."""
    content = read(path)
    values = check(content["values"])
    if "high" not in content:
        return None
    if not isinstance(content["high"], dict):
        raise ValueError(f"{path}: the high section holds no values")
    return dict(values, **check(content["high"], HIGH_FIELDS))


def save(path, values, corner, source, high=None):
    content = {
        "corner": corner,
        "source": source,
        "units": {name: unit for name, (unit, _) in FIELDS.items()},
        "values": check(values),
    }
    if high is not None:
        content["high"] = check(high, HIGH_FIELDS)
    with open(path, "w") as handle:
        json.dump(content, handle, indent=2)
        handle.write("\n")


def corner_path(corner):
    return os.path.join(FOLDER, f"{corner}.json")
