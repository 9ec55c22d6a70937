# ---------------------------------------------------------------------------
# stress.py  --  device stress and junction forward bias
# ---------------------------------------------------------------------------

import collections
import pathlib
import re

import numpy

from records import report

Device = collections.namedtuple("Device", "name kind drain gate source bulk")
Worst = collections.namedtuple("Worst", "value device part")

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
GROUND = ("0", "gnd")
TOKEN = re.compile(r"(?:[^\s{}']|\{[^{}]*\}|'[^']*')+")


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice raw file of real data, binary or ascii, by
    lower-case name with the v() wrapper removed."""
    data = pathlib.Path(path).read_bytes()
    marker = re.search(rb"^(Binary|Values):[ \t]*\n", data, re.M)
    if not marker:
        raise ValueError(f"{path}: no data section")
    head, _, listing = data[:marker.start()].decode("ascii", "replace").partition("\nVariables:")
    header = {key.strip().lower(): value.strip()
              for key, _, value in (line.partition(":") for line in head.splitlines())}
    try:
        width, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks its number of variables or points")
    if header.get("flags", "").split()[:1] != ["real"] or points < 1:
        raise ValueError(f"{path}: not real data, or no points")

    names = []
    for k, line in enumerate(listing.strip().splitlines()):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(k):
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        name = fields[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(names) != width or len(set(names)) != width:
        raise ValueError(f"{path}: {len(names)} distinct variables, {width} expected")

    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        if len(body) != 8 * width * points:
            raise ValueError(f"{path}: {len(body)} bytes of data, {8 * width * points} expected")
        table = numpy.frombuffer(body, dtype="<f8").reshape(points, width)
    else:
        fields = body.split()
        if len(fields) != (width + 1) * points:
            raise ValueError(f"{path}: {len(fields)} values, {(width + 1) * points} expected")
        try:
            table = numpy.array(fields, dtype=float).reshape(points, width + 1)
        except ValueError:
            raise ValueError(f"{path}: unreadable value")
        if not numpy.array_equal(table[:, 0], numpy.arange(points)):
            raise ValueError(f"{path}: points out of order")
        table = table[:, 1:]
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: data is not a number")
    return {name: table[:, k].copy() for k, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_netlist(text):
    """Subcircuits as ports and instances, the global nets and the top-level
    instances of a deck. Each instance is (line, name, nodes, subcircuit)."""
    cards = []
    for number, line in enumerate(text.lower().splitlines()[1:], 2):
        line = re.sub(r"(\s\$(\s.*)?|;.*)$", "", line).strip()
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        elif line.startswith("+"):
            raise ValueError(f"netlist line {number}: continuation of nothing")
        elif line and not line.startswith("*"):
            cards.append([number, line])

    cells, globals_, top = {}, set(GROUND), []
    current, control = None, False
    for number, line in cards:
        word = line.split()[0]
        if word in (".control", ".endc") or control:
            control = word != ".endc"
            continue
        if line.count("{") != line.count("}") or line.count("'") % 2:
            raise ValueError(f"netlist line {number}: unbalanced braces or quotes")
        tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
        positional = [t for t in tokens if "=" not in t and t != "params:"]
        if word == ".subckt":
            if current is not None or len(positional) < 2:
                raise ValueError(f"netlist line {number}: nested or unnamed .subckt")
            current = positional[1]
            cells[current] = (positional[2:], [])
        elif word == ".ends":
            if current is None or positional[1:2] not in ([], [current]):
                raise ValueError(f"netlist line {number}: .ends without its .subckt")
            current = None
        elif word == ".global":
            globals_.update(positional[1:])
        elif word == ".end":
            break
        elif word.startswith("x"):
            if len(positional) < 2:
                raise ValueError(f"netlist line {number}: instance without a subcircuit")
            body = top if current is None else cells[current][1]
            body.append((number, positional[0], positional[1:-1], positional[-1]))
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells, globals_, top


def mos_devices(netlist_text, cells, instances=()):
    """Every MOS of the chosen cells at any depth, and of the chosen single
    instances, with hierarchical names and nets as ngspice writes them."""
    definitions, globals_, top = read_netlist(netlist_text)
    chosen = {cell.lower() for cell in cells}
    singles = {(cell.lower(), name.lower()) for cell, name in instances}
    found, devices = set(), []

    def walk(cell, body, nets, prefix, inside, stack):
        for number, name, nodes, model in body:
            local = ["0" if n in GROUND else n if n in globals_ else nets.get(n, prefix + n)
                     for n in nodes]
            single = (cell, name) in singles
            found.update({(cell, name)} & singles)
            kind = MOS.match(model)
            if kind and len(local) != 4:
                raise ValueError(f"netlist line {number}: {name} has {len(local)} pins, 4 expected")
            elif kind and (inside or single):
                devices.append(Device(prefix + name, kind.group(1) + "fet", *local))
            elif kind or model.startswith("sky130_fd_pr__"):
                continue
            elif model not in definitions or model in stack or len(definitions[model][0]) != len(local):
                raise ValueError(f"netlist line {number}: no subcircuit {model} of {len(local)} pins, "
                                 "or a recursive one")
            else:
                if model in chosen:
                    found.add(model)
                ports, inner = definitions[model]
                walk(model, inner, dict(zip(ports, local)), prefix + name + ".",
                     inside or single or model in chosen, stack + (model,))

    walk("", top, {}, "", False, ())
    missing = sorted(chosen - found) + sorted(" ".join(pair) for pair in singles - found)
    if missing:
        raise ValueError(f"not placed in the netlist: {', '.join(missing)}")
    if not devices:
        raise ValueError("no MOS in the chosen cells")
    return devices


# ---------------------------------------------------------------------------
# Stress and forward bias
# ---------------------------------------------------------------------------

def device_table(raw, devices, start=0.0, supply=None, above=None, substrate="0"):
    """Worst pair stress and worst junction forward bias of each device over
    the samples from start on, with the supply at or above its threshold."""
    mask = voltage(raw, "time") >= start
    if supply is not None:
        mask &= voltage(raw, supply.lower()) >= above
    if not numpy.any(mask):
        raise ValueError("no sample inside the window")

    rows = []
    for device in devices:
        d, g, s, b = (voltage(raw, net)[mask] for net in device[2:])
        pairs = {"gs": g - s, "gd": g - d, "ds": d - s}
        if device.kind == "nfet":
            junctions = {"bd": b - d, "bs": b - s}
        else:
            # The n-well junction is listed with every PMOS that sits in that well.
            junctions = {"db": d - b, "sb": s - b, "well": voltage(raw, substrate.lower())[mask] - b}
        rows.append((largest(Worst(float(numpy.max(numpy.abs(v))), device.name, part)
                             for part, v in pairs.items()),
                     largest(Worst(float(numpy.max(v)), device.name, part)
                             for part, v in junctions.items())))
    return rows


def voltage(raw, net):
    if net in GROUND:
        return numpy.zeros(len(voltage(raw, "time")))
    if net not in raw:
        raise ValueError(f"net {net} is not in the raw file")
    return raw[net]


def largest(worsts):
    return max(worsts, key=lambda worst: worst.value)


def measure(raw, devices, start=0.0, supply=None, above=None, substrate="0"):
    """Worst pair stress and worst forward bias over all the devices."""
    rows = device_table(raw, devices, start, supply, above, substrate)
    return largest(row[0] for row in rows), largest(row[1] for row in rows)


# ---------------------------------------------------------------------------
# Post-script
# ---------------------------------------------------------------------------

def figures(folder, cells, instances=(), raw="stress.raw",
            names=("device_stress_v", "forward_bias_v"), table="stress.txt", **window):
    """The worst stress and forward bias of a run as figures, with each
    device's figures written into a table in the run folder."""
    deck, library = (pathlib.Path(folder, name).read_text() for name in ("run.sp", "cells.spice"))
    text = re.sub(r"(?im)^\.include\s+\"?cells\.spice\"?[ \t]*$", lambda match: library, deck)
    devices = mos_devices(text, cells, instances)
    rows = device_table(read_raw(pathlib.Path(folder, raw)), devices, **window)
    stress, bias = largest(row[0] for row in rows), largest(row[1] for row in rows)

    width = max(len(device.name) for device in devices)
    supply = window.get("supply")
    lines = [f"samples from {window.get('start', 0.0):g} s"
             + (f" with v({supply}) at or above {window['above']:g} V" if supply else ""),
             f"worst stress        {stress.value:7.4f} V  {stress.device} {stress.part}",
             f"worst forward bias  {bias.value:7.4f} V  {bias.device} {bias.part}", "",
             f"{'device':<{width}}  type  stress_v  pair  forward_v  junction"]
    lines += [f"{device.name:<{width}}  {device.kind}  {pair.value:8.4f}  {pair.part:<4}  "
              f"{junction.value:9.4f}  {junction.part}"
              for device, (pair, junction) in zip(devices, rows)]
    pathlib.Path(folder, table).write_text("\n".join(lines) + "\n")
    return [(names[0], f"{stress.value:.4f}"), (names[1], f"{bias.value:.4f}")]


def main(script, cells, instances=(), **options):
    """Print the worst stress and forward bias of a run."""
    return report(script, lambda folder: figures(folder, cells, instances, **options))
