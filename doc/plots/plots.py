#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  --  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import amplifier, parameters, spectrum  # noqa: E402
from records import read_table  # noqa: E402
from stab import read_probe  # noqa: E402
from thd import thd_dbc  # noqa: E402
import thd_sweep  # noqa: E402

STEP = 260e-9
WAKE = 1.2e-6
SIZE = (6.4, 3.6)
DPI = 100


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"plots: {path}")


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def step_response(run, folder):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold"):
        data = numpy.array(read_table(os.path.join(run, "settle", corner, "wave.txt"), 4, [0, 1], 100))
        keep = (data[:, 0] > STEP - 5e-9) & (data[:, 0] < STEP + 60e-9)
        axis.plot((data[keep, 0] - STEP) * 1e9, data[keep, 1], label=f"{corner}, extracted blocks")
        values = parameters.load(os.path.join(ROOT, "model", "corners", f"{corner}.json"))
        times, output = amplifier.step_response(values, 1.0, 60e-9)
        axis.plot(times * 1e9, output, "--", label=f"{corner}, model")
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("VOUTP - VOUTN (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, "step_response.png")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(run, folder):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for kind, label in (("dm", "DM loop"), ("cm", "CM loop")):
        frequency, loop = read_probe(os.path.join(run, "stab", "tt", f"loop_{kind}_10.txt"))
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)), label=label)
        degrees = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
        degrees -= 360 * math.ceil(degrees[0] / 360)
        phase.semilogx(frequency, degrees, label=label)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)")
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    magnitude.set_title("tt, track, at rest, extracted blocks")
    save(figure, folder, "loop_gain.png")


# ---------------------------------------------------------------------------
# Model spectrum
# ---------------------------------------------------------------------------

def model_spectrum(folder):
    values = parameters.load(os.path.join(ROOT, "model", "corners", "tt.json"))
    noise = spectrum.driver_noise_v2(values) + spectrum.ktc_noise_v2(values)
    record = spectrum.output_samples(values, noise)
    figures = spectrum.analyse(record)
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    power[0] = 0.0
    level = 10 * numpy.log10(power / power.max() + 1e-30)
    frequency = numpy.arange(len(power)) * spectrum.SAMPLE_RATE / spectrum.SAMPLES
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.plot(frequency / 1e6, level, linewidth=0.6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"model at tt, 4096 samples: SNDR {figures['sndr_db']:.1f} dB, "
                   f"THD {figures['thd_db']:.1f} dB")
    axis.grid(True, alpha=0.3)
    save(figure, folder, "model_spectrum.png")


# ---------------------------------------------------------------------------
# CM recovery
# ---------------------------------------------------------------------------

def finish_cm_plot(figure, axis, folder, name, xlabel, ylabel, title):
    axis.axhspan(0.88, 0.92, color="green", alpha=0.1, label="0.9 V +- 20 mV")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, name)


def cm_recovery(run, folder, corners=("tt", "ss_cold", "ff_cold")):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for corner in corners:
        data = numpy.array(read_table(os.path.join(run, "selftest", corner, "cm_wave.txt"), 4, [0, 1, 3], 100))
        release = numpy.nonzero(numpy.diff((data[:, 2] > data[:, 2].max() / 2).astype(int)) < 0)[0]
        if len(release) == 0:
            raise ValueError(f"no clamp release at {corner}")
        start = data[release[0], 0]
        keep = (data[:, 0] > start - 100e-9) & (data[:, 0] < start + 400e-9)
        axis.plot((data[keep, 0] - start) * 1e9, data[keep, 1], label=corner)
    finish_cm_plot(figure, axis, folder, "cm_recovery.png", "time after the clamp release (ns)",
                   "output CM (V)", "self-test bench, extracted blocks")


# ---------------------------------------------------------------------------
# Wake from power-down
# ---------------------------------------------------------------------------

def wake(run, folder, corners=("tt", "ss_cold")):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for corner in corners:
        data = numpy.array(read_table(os.path.join(run, "wake", corner, "wake_wave.txt"), 4, [0, 1, 3], 100))
        keep = (data[:, 0] > WAKE - 100e-9) & (data[:, 0] < WAKE + 500e-9)
        times = (data[keep, 0] - WAKE) * 1e9
        line, = axis.plot(times, data[keep, 1], label=f"{corner}, output CM")
        axis.plot(times, data[keep, 2], "--", color=line.get_color(), linewidth=0.8, label=f"{corner}, VCTL")
    finish_cm_plot(figure, axis, folder, "wake.png", "time after PD falls (ns)",
                   "voltage (V)", "wake bench, 1 us of power-down, extracted blocks")


# ---------------------------------------------------------------------------
# Range change
# ---------------------------------------------------------------------------

RANGE_WINDOWS = ((0.0, 800e-9, "GAIN rises at 140 ns"), (5.7e-6, 6.5e-6, "GAIN falls at 5.82 us"))


def range_change(run, folder, corner="tt"):
    data = numpy.array(read_table(os.path.join(run, "thd", corner, "range_wave.txt"), 8, [0, 1, 3, 5, 7], 100))
    figure, axes = pyplot.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    for axis, (start, stop, title) in zip(axes, RANGE_WINDOWS):
        keep = (data[:, 0] >= start) & (data[:, 0] <= stop)
        times = data[keep, 0] * 1e9
        axis.plot(times, data[keep, 2], linewidth=0.8, label="OUTP")
        axis.plot(times, data[keep, 3], linewidth=0.8, label="OUTN")
        axis.plot(times, data[keep, 1], linewidth=1.2, label="output CM")
        axis.plot(times, data[keep, 4] / 4, ":", color="gray", label="GAIN / 4")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"thd bench, 0.977 MHz tone of 0.515 Vpp differential at the input, {corner}, extracted blocks", fontsize=9)
    save(figure, folder, "range_change.png")


# ---------------------------------------------------------------------------
# THD against frequency
# ---------------------------------------------------------------------------

SAMPLE_RATE = 12.5e6
THD_CORNERS = ("tt", "ss_hot")
THD_RANGES = (("", "low range", "-"), ("_high", "high range", "--"))


def thd_at_0977(run, corner, suffix):
    """THD of the thd bench's 64-sample record, 5 cycles at 0.977 MHz."""
    path = os.path.join(run, "thd", corner, f"samples{suffix}.txt")
    record = [row[0] for row in read_table(path, 2, [1])]
    if len(record) != 64:
        raise ValueError(f"{path}: {len(record)} samples, 64 expected")
    return thd_dbc(record, 5)


def thd_frequency(run, sweep, folder):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for corner in THD_CORNERS:
        color = None
        for suffix, label, style in THD_RANGES:
            frequency = [5 / 64 * SAMPLE_RATE]
            level = [thd_at_0977(run, corner, suffix)]
            for cycles in thd_sweep.CYCLES:
                path = os.path.join(sweep, "thd_sweep", corner, f"samples_f{cycles}{suffix}.txt")
                frequency.append(cycles / 32 * SAMPLE_RATE)
                level.append(thd_sweep.sweep_thd_dbc(thd_sweep.read_record(path, thd_sweep.RECORD_LENGTH), cycles))
            line, = axis.plot(numpy.array(frequency) / 1e6, level, style, marker="o", markersize=3,
                              color=color, label=f"{corner}, {label}")
            color = line.get_color()
    axis.axhline(-60, color="gray", linewidth=0.8, label="-60 dBc")
    axis.set_xlim(0.8, 6.0)
    axis.set_ylim(top=-50)
    axis.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(5))
    axis.set_xlabel("tone frequency (MHz)")
    axis.set_ylabel("THD, harmonics 2 to 9 (dBc)")
    axis.set_title("1 Vpp differential output, extracted blocks: thd bench at 0.977 MHz (64 samples),\n"
                   "thd_sweep bench above (32 samples)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    save(figure, folder, "thd_frequency.png")


# ---------------------------------------------------------------------------
# Sampling switch on-resistance
# ---------------------------------------------------------------------------

def switch_on_resistance(run, folder, corners=("tt", "ss_hot", "ss_cold", "ff_cold")):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for corner in corners:
        data = numpy.array(read_table(os.path.join(run, "switch_ron", corner, "ron.txt"), 4, [1, 3], 11))
        axis.plot(data[:, 0], data[:, 1], "o-", markersize=3, label=f"{corner}, extracted switch")
    axis.axhline(100, color="grey", linestyle=":", label="limit")
    axis.set_xlabel("IN (V)")
    axis.set_ylabel("on-resistance, IN to BOT (ohm)")
    axis.set_ylim(0, 130)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=3, loc="upper center")
    save(figure, folder, "switch_on_resistance.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "baikal_drive", "spec"))
    parser.add_argument("--sweep", default=os.path.join(ROOT, "build", "thd_sweep", "spec"),
                        help="run folders of make thd-sweep")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    plots = {
        "step_response": lambda o: step_response(o.run, o.out),
        "loop_gain": lambda o: loop_gain(o.run, o.out),
        "model_spectrum": lambda o: model_spectrum(o.out),
        "cm_recovery": lambda o: cm_recovery(o.run, o.out),
        "wake": lambda o: wake(o.run, o.out),
        "range_change": lambda o: range_change(o.run, o.out),
        "thd_frequency": lambda o: thd_frequency(o.run, o.sweep, o.out),
        "switch_on_resistance": lambda o: switch_on_resistance(o.run, o.out),
    }
    parser.add_argument("--only", nargs="+", choices=list(plots), default=list(plots),
                        help="draw these plots alone")
    options = parser.parse_args()
    for name in options.only:
        plots[name](options)


if __name__ == "__main__":
    main()
