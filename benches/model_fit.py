# ---------------------------------------------------------------------------
# model_fit.py  --  model parameters from block simulations
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy
from scipy import optimize

from records import read_table
from stab import pole_frequency, read_probe

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import amplifier, common_mode  # noqa: E402


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_columns(path, count):
    """Numbers of an ngspice wrdata file, every row with count columns."""
    return numpy.array(read_table(path, count, range(count), 2))


def read_printed(path):
    """name = value lines of an ngspice print."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equal, value = line.partition("=")
            if not equal:
                raise ValueError(f"{path}:{number}: no value in '{line.strip()}'")
            values[name.strip()] = float(value)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def complex_column(data, index):
    """index-th complex vector of a wrdata file, which writes the scale, the
    real and the imaginary part of each vector."""
    return data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]


# ---------------------------------------------------------------------------
# DM loop
# ---------------------------------------------------------------------------

LOOP_FIT_TOP = 5e8       # Hz, past which the loop holds poles beyond the fit


def fit_loop(frequency, loop):
    """Fit L0, three poles and a zero to the loop gain where it exceeds
    -40 dB and up to LOOP_FIT_TOP, on log magnitude and phase alike."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop)
    keep = (numpy.abs(loop) > 0.01) & (frequency <= LOOP_FIT_TOP)
    f, measured = frequency[keep], loop[keep]
    dc = abs(measured[0])
    half = numpy.nonzero(numpy.abs(measured) < dc / math.sqrt(2))[0]
    if len(half) == 0:
        raise ValueError("the loop gain has no dominant pole in range")
    starts = [numpy.log10([dc, f[half[0]], second, 1e9, zero])
              for second in (2e8, 5e8) for zero in (1e8, 5e8)]

    def unpack(x):
        names = ("loop_dc", "pole1_hz", "pole2_hz", "pole3_hz", "zero_hz")
        return dict(zip(names, 10 ** x))

    def residual(x):
        model = amplifier.loop_gain(unpack(x), f)
        ratio = model / measured
        return numpy.concatenate([numpy.log(numpy.abs(ratio)), numpy.angle(ratio)])

    # Two non-dominant poles and the zero trade against each other, so
    # several starts are tried and the best converged fit is kept.
    bounds = ([0, 2, 7, 7, 7], [6, 9, 12, 12, 12])
    results = [optimize.least_squares(residual, start, x_scale=0.5, bounds=bounds, max_nfev=2000)
               for start in starts]
    converged = [result for result in results if result.success]
    if not converged:
        raise RuntimeError(f"loop fit failed: {results[0].message}")
    result = min(converged, key=lambda result: result.cost)
    fit = unpack(result.x)
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    return fit, worst


def feedback_factor(loop_dc, forward_dc):
    """beta from the output per differential volt injected at the gates,
    which is L0 / (1 + L0) / beta at low frequency."""
    return loop_dc / (1 + loop_dc) / abs(forward_dc)


# ---------------------------------------------------------------------------
# CM loop
# ---------------------------------------------------------------------------

def fit_cm_loop(frequency, loop, slow_hz):
    """Fast and slow DC gains, the poles and the zero, fitted up to 1 GHz
    with the slow pole held at its measured value."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop)
    keep = (numpy.abs(loop) > 0.01) & (frequency <= 1e9)
    f, measured = frequency[keep], loop[keep]
    dc = abs(measured[0])
    start = numpy.log10([dc / 2, dc / 2, 3e5, 2e8, 1e8])
    names = ("cm_fast_dc", "cm_slow_dc", "cm_rhp_pole_hz", "cm_pole_hz", "cm_zero_hz")

    def unpack(x):
        values = dict(zip(names, 10 ** x))
        values["slow_pole_hz"] = slow_hz
        return values

    def residual(x):
        ratio = common_mode.loop_gain(unpack(x), f) / measured
        return numpy.concatenate([numpy.log(numpy.abs(ratio)), numpy.angle(ratio)])

    result = optimize.least_squares(residual, start, x_scale=0.5)
    if not result.success:
        raise RuntimeError(f"CM loop fit failed: {result.message}")
    fit = unpack(result.x)
    return fit, float(numpy.max(numpy.abs(residual(result.x))))


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def stage1(voltage, current):
    """gm1 at balance and the tail current, from the differential current
    into the held first-stage outputs against the differential gate
    voltage."""
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    middle = int(numpy.argmin(numpy.abs(voltage)))
    if middle == 0 or middle == len(voltage) - 1:
        raise ValueError("the stage-1 sweep does not straddle zero")
    gm1 = abs((current[middle + 1] - current[middle - 1])
              / (voltage[middle + 1] - voltage[middle - 1]))
    tail = (current.max() - current.min()) / 2
    flat = numpy.abs(numpy.gradient(current, voltage)[[0, -1]])
    if max(flat) > 0.05 * gm1:
        raise ValueError("the stage-1 sweep ends before the tail is steered")
    return gm1, tail


def capacitance(admittance_imag, frequency):
    return abs(admittance_imag) / (2 * math.pi * frequency)


# ---------------------------------------------------------------------------
# Transfer and noise
# ---------------------------------------------------------------------------

def harmonics(x, y, amplitude):
    """a1, a2 and a3 of y = a0 + a1 x + a2 x^2 + a3 x^3 + ..., fitted to
    fifth order over the input span of the given output amplitude."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    slope = abs(numpy.polyfit(x, y, 1)[0])
    span = 1.2 * amplitude / slope
    keep = numpy.abs(x) <= span
    if keep.sum() < 8:
        raise ValueError("too few transfer points in the span")
    coefficients = numpy.polyfit(x[keep], y[keep], 5)[::-1]
    return [float(c) for c in coefficients[:4]]


def fit_noise(frequency, density):
    """White density and flicker corner of S(f) = Sw (1 + fk / f), in
    V^2/Hz and Hz, over the band below 10 MHz."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    keep = (frequency >= 1e3) & (frequency <= 1e7)
    if keep.sum() < 5:
        raise ValueError("too few noise points below 10 MHz")
    f, s = frequency[keep], power[keep]
    matrix = numpy.column_stack([numpy.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError("the noise density does not fit white and flicker parts")
    return float(white), float(flicker / white)


# ---------------------------------------------------------------------------
# Whole set
# ---------------------------------------------------------------------------

FREQUENCY_AC = 10e6      # AC point of load.txt and sample.txt
SWEEP_START = 100e-9     # stage-1 sweep in stages.sp, 40 ns after its start


SWING = 0.25             # V, output rise of one side in the settle step


def rest_voltages(folder, suffix=""):
    values = read_printed(os.path.join(folder, f"op{suffix}.txt"))
    output = (values["v(outp)"] + values["v(outn)"]) / 2
    return {
        "vg_rest": (values["v(gp)"] + values["v(gn)"]) / 2,
        "va1_rest": (values["v(a1p)"] + values["v(a1n)"]) / 2,
        "vo_rest": output,
        "vo_top": output + SWING,
    }


HIGH = "_high"           # suffix of the high range's records


def loop_parameters(folder, suffix=""):
    """Rest output, both loops, feedback factor and ideal gain from the
    records of amplifier.sp of one gain range, "" for the low range and
    HIGH for the high range. Returns the values and the worst fit
    residuals."""
    def path(name):
        return os.path.join(folder, f"{name}{suffix}.txt")

    values = {"output_cm_v": rest_voltages(folder, suffix)["vo_rest"]}

    # DM loop, feedback factor and ideal gain
    loop, loop_residual = fit_loop(*read_probe(path("loop_dm")))
    values.update(loop)
    forward = complex_column(read_columns(path("forward"), 3), 0)
    values["feedback"] = feedback_factor(loop["loop_dc"], forward[0].real / 2)
    closed = complex_column(read_columns(path("closed"), 3), 0)
    values["gain"] = abs(closed[0]) * (1 + loop["loop_dc"]) / loop["loop_dc"]

    # CM loop and its slow path
    slow = read_columns(path("slow"), 3)
    slow_hz = pole_frequency(slow[:, 0], complex_column(slow, 0))
    cm_loop, cm_residual = fit_cm_loop(*read_probe(path("loop_cm")), slow_hz)
    values.update(cm_loop)
    values["cm_crossover_hz"] = common_mode.crossover_hz(values)
    return values, {"dm_loop": loop_residual, "cm_loop": cm_residual}


def parameters(folder, temp_c, amplitude=0.5):
    """Every model parameter of the low range from the results of
    amplifier.sp and stages.sp in folder. Returns the values and the worst
    fit residuals."""
    def path(name):
        return os.path.join(folder, name)

    values, residuals = loop_parameters(folder)
    values["temp_c"] = temp_c

    # stages and loads
    sweep = read_columns(path("stage1.txt"), 4)
    sweep = sweep[sweep[:, 0] >= SWEEP_START]
    values["gm1_s"], values["tail_a"] = stage1(sweep[:, 1], sweep[:, 3])
    values["stage2_a"] = abs(read_printed(path("stage2.txt"))["i_top"])
    values["load_f"] = capacitance(read_printed(path("load.txt"))["imag(y_load)"], FREQUENCY_AC)
    values["sample_f"] = capacitance(read_printed(path("sample.txt"))["imag(y_samp)"], FREQUENCY_AC)

    # static transfer
    transfer = read_columns(path("transfer.txt"), 2)
    _, values["a1"], values["a2"], values["a3"] = harmonics(transfer[:, 0], transfer[:, 1], amplitude)

    # noise
    noise = read_columns(path("noise.txt"), 4)
    values["noise_white_v2hz"], values["noise_corner_hz"] = fit_noise(noise[:, 0], noise[:, 1])
    return values, residuals
