"""Residue-path runs: conversions at chosen inputs, read where the next stage samples."""

import numpy as np

from . import measure
from .measure import _vector, _scalar

CONVERSION = 25e-9
CLOCK = CONVERSION / 4
SETTLE_LIMIT = 1e-3
# The input steps this long after a sampling instant, while the sampler holds.
STEP_AFTER_SAMPLE = 3e-9
# The next stage's capacitor is read this long after d falls.
READ_AFTER = 1e-9


# Edges and samples

def edges(time, signal, level, falling=True):
    """Times at which SIGNAL crosses LEVEL, by linear interpolation."""
    time = _vector("time", time, minimum=2)
    signal = _vector("signal", signal, minimum=2)
    measure._same_length(time=time, signal=signal)
    level = _scalar("level", level)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time: must rise over the record")

    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    time = _vector("time", time, minimum=2)
    signal = _vector("signal", signal, minimum=2)
    measure._same_length(time=time, signal=signal)
    at = _vector("at", at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError("sample: an instant lies outside the record")
    return np.interp(at, time, signal)


def conversions(time, se, d, residue, vdd):
    """Sampling instants and the residue each one gives the next stage.

    A conversion samples on se's fall and hands its residue over on the next
    fall of d; conversions whose d fall lies past the record are dropped.
    """
    half = _scalar("vdd", vdd, positive=True) / 2
    samples = edges(time, se, half)
    handovers = edges(time, d, half)
    pairs = []
    for instant in samples:
        later = handovers[handovers > instant]
        if later.size and later[0] + READ_AFTER <= time[-1]:
            if later[0] - instant > CONVERSION:
                raise ValueError(f"no d fall within a conversion of the sample at {instant:.3e} s")
            pairs.append((instant, later[0] + READ_AFTER))
    if not pairs:
        raise ValueError("conversions: no complete conversion in the record")
    instants = np.array([p[0] for p in pairs])
    return instants, sample(time, residue, [p[1] for p in pairs])


def settle_error(residues):
    """Largest change between the last two zero-input conversions."""
    residues = _vector("residues", residues, minimum=2)
    return float(abs(residues[-1] - residues[-2]))


# Input staircase

def staircase(first_sample, values, period=CONVERSION):
    """PWL points holding values[k] over the sample at first_sample + k * period."""
    values = _vector("values", values)
    first_sample = _scalar("first_sample", first_sample, positive=True)
    period = _scalar("period", period, positive=True)
    points = [(0.0, values[0])]
    for k in range(1, values.size):
        edge = first_sample + (k - 1) * period + STEP_AFTER_SAMPLE
        points += [(edge, values[k - 1]), (edge + 100e-12, values[k])]
    return points


def held_value(points, instant):
    """The staircase's value at a sampling instant; fails near a step."""
    instant = _scalar("instant", instant)
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    steps = times[1::2] if times.size > 1 else np.array([])
    if steps.size and np.min(np.abs(steps - instant)) < 2e-9:
        raise ValueError(f"the input steps within 2 ns of the sample at {instant:.3e} s")
    return float(np.interp(instant, times, values))


def held_inputs(points, instants, inputs):
    """The input each of the first len(INPUTS) conversions holds, or None if they are out of step."""
    inputs = _vector("inputs", inputs)
    instants = _vector("instants", instants, minimum=inputs.size)
    try:
        held = np.array([held_value(points, t) for t in instants[:inputs.size]])
    except ValueError:
        return None
    return held if np.allclose(held, inputs, rtol=0, atol=1e-9) else None


def pwl(points):
    if points is None or len(points) == 0:
        raise ValueError("pwl: no points")
    _vector("pwl times", [p[0] for p in points])
    _vector("pwl values", [p[1] for p in points])
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
