#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_time.py  --  CPU time of the sign-off runs, by check and bench
# ---------------------------------------------------------------------------

import os
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
PERIOD = 0.5


def parse_stat(text):
    """User plus system ticks and start tick of one /proc/PID/stat line. The
    command name may hold spaces and parentheses, so the fields are counted
    from the last closing parenthesis."""
    end = text.rfind(")")
    if end < 0:
        raise ValueError("stat line without a command name")
    fields = text[end + 1:].split()
    if len(fields) < 20:
        raise ValueError(f"stat line with {len(fields)} fields after the name")
    try:
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError:
        raise ValueError("stat line with a field that is no number")
    return user + system, start


def group_key(cwd, root, depth=3):
    """The first depth parts of a working folder below root (configuration,
    check, bench), or None for a folder outside root."""
    relative = os.path.relpath(cwd, root)
    if relative == "." or relative.startswith(".."):
        return None
    return "/".join(relative.split(os.sep)[:depth])


def totals(samples):
    """Seconds of CPU for each key, from the last sample of every process.
    samples maps (pid, start) to (key, ticks)."""
    result = {}
    for key, ticks in samples.values():
        result[key] = result.get(key, 0.0) + ticks / TICKS
    return result


def poll(root, samples):
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{name}/cwd")
            with open(f"/proc/{name}/stat") as handle:
                ticks, start = parse_stat(handle.read())
        except (OSError, ValueError):
            continue
        key = group_key(cwd, root)
        if key is not None:
            samples[(int(name), start)] = (key, ticks)


def table(seconds):
    """Lines of a table of CPU-minutes by key and by its first two parts,
    largest first, with the sum."""
    checks = {}
    for key, value in seconds.items():
        check = "/".join(key.split("/")[:2])
        checks[check] = checks.get(check, 0.0) + value
    lines = [f"{'check or bench (sampled every ' + str(PERIOD) + ' s)':<44} {'CPU-min':>8}"]
    for check, value in sorted(checks.items(), key=lambda item: -item[1]):
        lines.append(f"{check:<44} {value / 60:8.2f}")
        for key, part in sorted(seconds.items(), key=lambda item: -item[1]):
            if key.startswith(check + "/"):
                lines.append(f"  {key[len(check) + 1:]:<42} {part / 60:8.2f}")
    lines.append(f"{'total':<44} {sum(seconds.values()) / 60:8.2f}")
    return lines


def watch(root, out):
    samples = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    while not stop:
        poll(root, samples)
        time.sleep(PERIOD)
    if not samples:
        print(f"cpu_time.py: no process ran below {root}", file=sys.stderr)
        return 1
    lines = table(totals(samples))
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: cpu_time.py ROOT OUT", file=sys.stderr)
        sys.exit(2)
    sys.exit(watch(os.path.abspath(sys.argv[1]), sys.argv[2]))
