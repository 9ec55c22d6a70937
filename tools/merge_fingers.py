#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  --  parallel MOS fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SCALE = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
         ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_number(text):
    """A SPICE number with its scale suffix (2.1k, 3meg, 5u)."""
    lower = text.lower()
    for suffix, scale in SCALE:
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * scale
    return float(lower)


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and geometry of one MOS line of
    a Magic extraction, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    if not fields[0].upper().startswith("X"):
        raise ValueError(f"MOS line without an instance name: {line.strip()}")
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"MOS line with a bare field {field!r}: {line.strip()}")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise ValueError(f"MOS line with a value that is no number: {line.strip()}")
    missing = [key for key in GEOMETRY if key not in params]
    if missing or len(params) != len(GEOMETRY):
        raise ValueError(f"MOS line without exactly {', '.join(GEOMETRY)}: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Lines with each group of parallel fingers (same model, gate, bulk,
    length and finger width, same pair of drain and source nets) written as
    one device of nf fingers, with its junction areas and perimeters summed
    on the net where each finger has them. Other lines are kept as they are,
    and the merged device stands where its first finger stood."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = device
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "fingers": 0, "area": {}, "perimeter": {}}
            order.append(("group", key))
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, params["ad"], params["pd"]),
                                     (source, params["as"], params["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        drain, source, fingers = group["drain"], group["source"], group["fingers"]
        if drain == source == gate == bulk:
            # A dummy with every terminal on one net carries no current and
            # no charge, so it costs the simulator time and nothing else.
            out.append(f"* shorted dummy {group['name']} on {bulk} left out, nf={fingers}\n")
            continue
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perim_d = perim_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perim_d, perim_s = group["perimeter"][drain], group["perimeter"][source]
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                   f"ad={area_d:.6g} pd={perim_d:.6g} as={area_s:.6g} ps={perim_s:.6g} "
                   f"w={width * fingers:.6g} l={length:.6g} nf={fingers}\n")
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source}: no subcircuit")
    merged = merge(lines)
    before = sum(1 for line in lines if parse_mos(line))
    devices = [parse_mos_merged(line) for line in merged]
    dropped = [parse_dropped(line) for line in merged]
    after = sum(devices) + sum(dropped)
    if before == 0 or before != after:
        raise ValueError(f"{source}: {before} fingers read, {after} written")
    with open(target, "w") as handle:
        handle.write("* parallel fingers merged by tools/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers.py: {before} fingers in {sum(1 for d in devices if d)} devices, "
          f"{sum(dropped)} fingers of shorted dummies left out")
    return 0


def parse_mos_merged(line):
    """Finger count of a merged MOS line, or 0 for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return 0
    return int(fields[-1].split("nf=")[1])


def parse_dropped(line):
    """Finger count of a shorted dummy left out, or 0 for any other line."""
    if not line.startswith("* shorted dummy "):
        return 0
    return int(line.split("nf=")[1])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        sys.exit(1)
