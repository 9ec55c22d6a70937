# ---------------------------------------------------------------------------
# test_cpu_time.py  --  CPU time of the sign-off runs
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cpu_time  # noqa: E402

STAT = ("4242 (ngspice (x) y) S 1 2 3 0 -1 4194304 100 0 0 0 "
        "250 50 0 0 20 0 1 0 98765 1000000 200")


def test_stat_ticks_and_start():
    assert cpu_time.parse_stat(STAT) == (300, 98765)


@pytest.mark.parametrize("text", ["", "4242 ngspice S 1 2", "4242 (ngspice) S 1 2 3",
                                  STAT.replace(" 250 ", " x ")])
def test_garbled_stat_fails(text):
    with pytest.raises(ValueError):
        cpu_time.parse_stat(text)


def test_group_key():
    root = "/p/build/signoff"
    assert cpu_time.group_key("/p/build/signoff/top/spec/cm/tt", root) == "top/spec/cm"
    assert cpu_time.group_key("/p/build/signoff/top/drc", root) == "top/drc"
    assert cpu_time.group_key("/p/build", root) is None
    assert cpu_time.group_key(root, root) is None


def test_totals_take_each_process_once(monkeypatch):
    monkeypatch.setattr(cpu_time, "TICKS", 100)
    samples = {(1, 10): ("top/spec/cm", 300), (1, 20): ("top/spec/cm", 600),
               (2, 10): ("top/spec/thd", 1200)}
    assert cpu_time.totals(samples) == {"top/spec/cm": 9.0, "top/spec/thd": 12.0}


@pytest.mark.parametrize("order", [1, -1])
def test_table_orders_largest_first(order):
    seconds = dict(list({"top/spec/cm": 60.0, "top/spec/thd": 240.0,
                         "top/drc": 120.0}.items())[::order])
    lines = cpu_time.table(seconds)
    assert lines[1].split() == ["top/spec", "5.00"]
    assert lines[2].split() == ["thd", "4.00"]
    assert lines[3].split() == ["cm", "1.00"]
    assert lines[4].split() == ["top/drc", "2.00"]
    assert lines[-1].split() == ["total", "7.00"]


def test_watch_without_processes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cpu_time, "poll", lambda root, samples: None)
    monkeypatch.setattr(cpu_time.time, "sleep", lambda _: cpu_time.os.kill(cpu_time.os.getpid(), cpu_time.signal.SIGTERM))
    assert cpu_time.watch(str(tmp_path), str(tmp_path / "cpu.txt")) == 1
