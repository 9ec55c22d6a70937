# ---------------------------------------------------------------------------
# common_mode.py  --  CM loop with its fast and slow paths
# ---------------------------------------------------------------------------

import math

import numpy
from scipy import signal

from . import amplifier


def loop_gain(p, frequency):
    """CM return ratio at VCTL: the fast path and the slow path behind its
    RC pole, through the amplifier's positive CM loop (a right-half-plane
    pole), an output pole and a zero. It is negative at low frequency."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    paths = p["cm_fast_dc"] + p["cm_slow_dc"] / (1 + s / (2 * math.pi * p["slow_pole_hz"]))
    return (-paths * (1 + s / (2 * math.pi * p["cm_zero_hz"]))
            / ((1 - s / (2 * math.pi * p["cm_rhp_pole_hz"]))
               * (1 + s / (2 * math.pi * p["cm_pole_hz"]))))


def crossover_hz(p):
    """Frequency at which the CM return ratio falls through one."""
    return amplifier.unity_crossing_hz(loop_gain, p)


def error_transfer(p):
    """E(s) = 1 / (1 + L(s)) as numerator and denominator in s."""
    ws = 2 * math.pi * p["slow_pole_hz"]
    wr = 2 * math.pi * p["cm_rhp_pole_hz"]
    wp = 2 * math.pi * p["cm_pole_hz"]
    wz = 2 * math.pi * p["cm_zero_hz"]
    slow = numpy.array([1 / ws, 1])
    poles = numpy.polymul([-1 / wr, 1], [1 / wp, 1])
    paths = numpy.polymul(numpy.polyadd(p["cm_fast_dc"] * slow, [p["cm_slow_dc"]]), [1 / wz, 1])
    denominator = numpy.polymul(slow, poles)
    return denominator, numpy.polysub(denominator, paths)


def doublet(p):
    """Slowest closed-loop pole (Hz) and the share of a CM step that is
    left in its tail: the pole-zero doublet of the slow path."""
    numerator, denominator = error_transfer(p)
    residues, poles, _ = signal.residue(numerator, numpy.polymul(denominator, [1, 0]))
    settled = numpy.abs(poles) > 0
    slowest = numpy.argmin(numpy.where(settled, numpy.abs(poles), numpy.inf))
    return float(abs(poles[slowest]) / (2 * math.pi)), float(abs(residues[slowest].real))


def doublet_response(t, fast_hz, slow_hz, share):
    """Unit CM error after a step: a fast part and the doublet's tail."""
    t = numpy.asarray(t, dtype=float)
    return ((1 - share) * numpy.exp(-2 * math.pi * fast_hz * t)
            + share * numpy.exp(-2 * math.pi * slow_hz * t))


def recovery_time(p, band, stop=2e-6, points=20001):
    """Time for a unit CM error to fall for good within band."""
    numerator, denominator = error_transfer(p)
    times = numpy.linspace(0, stop, points)
    _, error = signal.step((numerator, denominator), T=times)
    outside = numpy.nonzero(numpy.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ValueError("the CM error is still outside the band at the end")
    return float(times[outside[-1] + 1])
