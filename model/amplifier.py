# ---------------------------------------------------------------------------
# amplifier.py  --  loop, slew and settling equations of the driver
# ---------------------------------------------------------------------------

import math

import numpy
from scipy import integrate

BAND = 1e-3            # 0.1 % settling band


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def loop_gain(p, frequency):
    """DM loop gain L = beta A, two Miller poles, an output pole and the
    nulling zero."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return (p["loop_dc"] * (1 + s / (2 * math.pi * p["zero_hz"]))
            / ((1 + s / (2 * math.pi * p["pole1_hz"]))
               * (1 + s / (2 * math.pi * p["pole2_hz"]))
               * (1 + s / (2 * math.pi * p["pole3_hz"]))))


def closed_loop(p, frequency):
    loop = loop_gain(p, frequency)
    return -p["gain"] * loop / (1 + loop)


def gbw_hz(p):
    """Unity-gain frequency of the amplifier, GBW = L0 fp1 / beta."""
    return p["loop_dc"] * p["pole1_hz"] / p["feedback"]


def unity_crossing_hz(loop, p):
    """Frequency at which |loop(p, f)| first falls through one."""
    frequency = numpy.logspace(3, 11, 4001)
    magnitude = numpy.abs(loop(p, frequency))
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain has no crossover")
    k = below[0]
    share = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def crossover_hz(p):
    """Loop crossover, near beta GBW, the closed-loop bandwidth."""
    return unity_crossing_hz(loop_gain, p)


def static_gain_error(p):
    """Share by which the closed-loop gain falls short of its ideal value."""
    return 1 / (1 + p["loop_dc"])


def miller_cap_f(p):
    """Cc from gm1 / (2 pi GBW)."""
    return p["gm1_s"] / (2 * math.pi * gbw_hz(p))


def slew_stage1(p):
    """Differential slew rate of the Miller stage, Itail / Cc, in V/s."""
    return p["tail_a"] / miller_cap_f(p)


def slew_stage2(p):
    """Differential slew rate of the output stage, 2 I2 / CL, in V/s."""
    return 2 * p["stage2_a"] / p["load_f"]


# ---------------------------------------------------------------------------
# Large-signal step
# ---------------------------------------------------------------------------

def kick(p):
    """Share of the output voltage lost when the sampling capacitors, reset
    to 0 V, meet the output at the start of track."""
    return p["sample_f"] / p["load_f"]


def step_response(p, amplitude, stop, points=20001):
    """Differential output after an output step of the given amplitude at
    the start of track (t = 0), from rest at -amplitude / 2.

    The sampling capacitors, reset to 0 V, take their charge from the
    outputs at t = 0, so both the CM and the DM output fall by the share
    Cs / CL. The CM loop restores the CM at its crossover, no faster than
    the output stage's slew rate I2 / CL. The rising output can slew only
    with what I2 leaves over after the CM's share.

    The summing nodes follow beta (vout + G vin) through the second pole,
    which the pair's gate capacitance sets with the feedback resistors.
    Stage 1 gives Itail tanh(gm1 e / Itail) into the Miller capacitors, and
    the output follows through the zero and the output pole."""
    beta = p["feedback"]
    w1 = 2 * math.pi * p["pole1_hz"]
    w2 = 2 * math.pi * p["pole2_hz"]
    w3 = 2 * math.pi * p["pole3_hz"]
    wz = 2 * math.pi * p["zero_hz"]
    wcm = 2 * math.pi * p["cm_crossover_hz"]
    gm1 = p["gm1_s"]
    tail = p["tail_a"]
    cc = miller_cap_f(p)
    side_slew = p["stage2_a"] / p["load_f"]

    # input that holds the final output at +amplitude / 2
    final = amplitude / 2 * (1 + p["loop_dc"]) / p["loop_dc"]
    drive = final / p["gain"]

    def derivative(t, state):
        error, miller, out, cm = state
        derror = w2 * (beta * (out - p["gain"] * drive) - error)
        dmiller = -tail / cc * math.tanh(gm1 * error / tail) - w1 * miller
        target = miller + dmiller / wz
        dcm = min(-wcm * cm, side_slew)
        room = 2 * max(side_slew - dcm, 0.0)
        dout = min(max(w3 * (target - out), -room), room)
        return [derror, dmiller, dout, dcm]

    # rest before the step, with the input at -drive, then the kick
    start = -amplitude / 2
    error = beta * (start + p["gain"] * drive)
    share = kick(p)
    state = [error, start, start * (1 - share), -p["output_cm_v"] * share]
    times = numpy.linspace(0, stop, points)
    result = integrate.solve_ivp(derivative, (0, stop), state,
                                 t_eval=times, method="LSODA",
                                 rtol=1e-9, atol=1e-12, max_step=stop / 2000)
    if not result.success:
        raise RuntimeError(f"step integration failed: {result.message}")
    return result.t, result.y[2]


def settle_time(times, output, band=BAND):
    """Time after which the output stays within band of its final step."""
    times = numpy.asarray(times, dtype=float)
    output = numpy.asarray(output, dtype=float)
    step = output[-1] - output[0]
    if step == 0:
        raise ValueError("the record holds no step")
    error = numpy.abs(output - output[-1]) / abs(step)
    outside = numpy.nonzero(error > band)[0]
    if len(outside) == 0:
        return float(times[0])
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(times[k] + share * (times[k + 1] - times[k]))


def model_settle_time(p, amplitude=1.0, stop=200e-9):
    times, output = step_response(p, amplitude, stop)
    return settle_time(numpy.concatenate([[-1e-9], times]),
                       numpy.concatenate([[-amplitude / 2], output]))
