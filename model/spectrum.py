# ---------------------------------------------------------------------------
# spectrum.py  --  sampled record, noise and SNDR
# ---------------------------------------------------------------------------

import math

import numpy

from . import amplifier

BOLTZMANN = 1.380649e-23
SAMPLES = 4096
SAMPLE_RATE = 12.5e6
CYCLES = 331             # prime, so every sample sits at a new phase
AMPLITUDE = 0.5          # V, differential peak at the output (1 Vpp)
HARMONICS = 9
SEED = 20261222


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_density(p, frequency):
    """Input-referred DM noise density, Sw (1 + fk / f), in V^2/Hz."""
    return p["noise_white_v2hz"] * (1 + p["noise_corner_hz"] / numpy.asarray(frequency))


def driver_noise_v2(p, low=SAMPLE_RATE / SAMPLES, high=1e11):
    """Output noise sampled in track: the input-referred density through the
    closed loop, from one bin of the record up to far beyond the loop."""
    frequency = numpy.logspace(math.log10(low), math.log10(high), 4001)
    density = input_density(p, frequency) * numpy.abs(amplifier.closed_loop(p, frequency)) ** 2
    return float(numpy.trapezoid(density, frequency))


def ktc_noise_v2(p):
    """kT/C of both sampling capacitors, as a differential variance."""
    return 2 * BOLTZMANN * (p["temp_c"] + 273.15) / p["sample_f"]


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def output_samples(p, noise_v2, samples=SAMPLES, cycles=CYCLES,
                   amplitude=AMPLITUDE, seed=SEED):
    """Coherent record of the sampled differential output: the static
    transfer of the driver and Gaussian noise of the given variance."""
    a1, a2, a3 = p["a1"], p["a2"], p["a3"]
    index = numpy.arange(samples)
    tone = amplitude / abs(a1) * numpy.sin(2 * math.pi * cycles * index / samples)
    clean = a1 * tone + a2 * tone ** 2 + a3 * tone ** 3
    generator = numpy.random.default_rng(seed)
    return clean + generator.normal(0.0, math.sqrt(noise_v2), samples)


def analyse(record, cycles=CYCLES, harmonics=HARMONICS):
    """SNDR, SNR and THD in dB of a coherent record, with no window. DC is
    left out. Harmonics are folded into the first Nyquist zone."""
    record = numpy.asarray(record, dtype=float)
    samples = len(record)
    if samples < 16 or math.gcd(cycles, samples) != 1:
        raise ValueError("the record is not coherent")
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    power[0] = 0.0
    signal_power = power[cycles]
    harmonic_bins = set()
    for order in range(2, harmonics + 1):
        k = (order * cycles) % samples
        k = min(k, samples - k)
        if k not in (0, cycles):
            harmonic_bins.add(k)
    distortion = sum(power[k] for k in harmonic_bins)
    noise = power.sum() - signal_power - distortion
    if signal_power <= 0 or noise <= 0 or distortion < 0:
        raise ValueError("the record has no signal or no noise")
    return {
        "sndr_db": 10 * math.log10(signal_power / (noise + distortion)),
        "snr_db": 10 * math.log10(signal_power / noise),
        "thd_db": 10 * math.log10(distortion / signal_power) if distortion > 0 else -math.inf,
    }


def model_sndr(p):
    driver = driver_noise_v2(p)
    sampled = ktc_noise_v2(p)
    figures = analyse(output_samples(p, driver + sampled))
    figures["driver_noise_uv"] = math.sqrt(driver) * 1e6
    figures["ktc_noise_uv"] = math.sqrt(sampled) * 1e6
    return figures
