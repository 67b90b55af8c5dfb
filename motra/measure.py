"""Measurements of the MOTRA benches: codes, residue, gain, spectra, power."""

import math
from numbers import Integral

import numpy as np

FULL_SCALE = 1.0
STEP = 0.125
GAIN = 4.0
THRESHOLDS = STEP * np.array([-2.5, -1.5, -0.5, 0.5, 1.5, 2.5])
CODE_MIN, CODE_MAX = -3, 3


# Input checks

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name}: missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name}: expected numbers, got text")
    try:
        array = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D record, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} samples, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite samples")
    return array


def _scalar(name, value, positive=False):
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise ValueError(f"{name}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name}: expected an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name}: must be at least {minimum}, got {value}")
    return int(value)


def _integers(name, values, low, high):
    array = _vector(name, values)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name}: non-integer values")
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name}: values outside {low}..{high}")
    return array.astype(np.int64)


def _codes(name, values):
    return _integers(name, values, CODE_MIN, CODE_MAX)


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"unequal record lengths: {lengths}")


# Sub-ADC code and residue

def ideal_code(vid):
    vid = _vector("vid", vid)
    return np.sum(vid[:, None] > THRESHOLDS, axis=1) - 3


def code_errors(codes, vid):
    codes = _codes("codes", codes)
    vid = _vector("vid", vid)
    _same_length(codes=codes, vid=vid)
    return int(np.max(np.abs(codes - ideal_code(vid))))


def residue_errors(residue, codes, vid, gain=GAIN, step=STEP):
    residue = _vector("residue", residue)
    codes = _codes("codes", codes)
    vid = _vector("vid", vid)
    gain = _scalar("gain", gain, positive=True)
    step = _scalar("step", step, positive=True)
    _same_length(residue=residue, codes=codes, vid=vid)

    error_pct = np.abs(residue - gain * (vid - codes * step)) / FULL_SCALE * 100
    by_code = {int(d): float(error_pct[codes == d].max()) for d in np.unique(codes)}
    return {"worst_pct_fs": float(error_pct.max()), "by_code": by_code}


# Residue gain

def fit_gain(vid, residue, codes=None, window=STEP):
    vid = _vector("vid", vid)
    residue = _vector("residue", residue)
    window = _scalar("window", window, positive=True)
    _same_length(vid=vid, residue=residue)

    chosen = np.abs(vid) <= window
    if codes is not None:
        codes = _codes("codes", codes)
        _same_length(vid=vid, codes=codes)
        chosen &= codes == 0
    x, y = vid[chosen], residue[chosen]
    if x.size < 3 or np.ptp(x) == 0:
        raise ValueError(f"fit_gain: {x.size} points in the window, need 3 with a spread")

    dx = x - x.mean()
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))


def chord_gain(vid, res0, res1, step=STEP):
    vid = _vector("vid", vid)
    res0 = _vector("res0", res0)
    res1 = _vector("res1", res1)
    step = _scalar("step", step, positive=True)
    _same_length(vid=vid, res0=res0, res1=res1)

    # Outside 0..step one of the two forced codes drives the residue past
    # its range, so such a chord measures clipping rather than gain.
    if np.any(vid < 0) or np.any(vid > step):
        raise ValueError(f"chord_gain: inputs must lie within 0..{step} V")
    return float(np.mean((res0 - res1) / step))


# Tester quantizer

def tester_quantize(v, bits=10, full_scale=FULL_SCALE):
    v = _vector("v", v)
    bits = _count("bits", bits)
    full_scale = _scalar("full_scale", full_scale, positive=True)

    lsb = full_scale / 2**bits
    words = np.floor((v + full_scale / 2) / lsb)
    return np.clip(words, 0, 2**bits - 1).astype(np.int64)


def tester_volts(words, bits=10, full_scale=FULL_SCALE):
    bits = _count("bits", bits)
    words = _integers("words", words, 0, 2**bits - 1)
    full_scale = _scalar("full_scale", full_scale, positive=True)

    lsb = full_scale / 2**bits
    return -full_scale / 2 + (words + 0.5) * lsb


# Coherent spectrum

def _bin_power(samples, cycles):
    samples = _vector("samples", samples, minimum=16)
    cycles = _count("cycles", cycles)
    n = samples.size
    if cycles >= n / 2 or math.gcd(cycles, n) != 1:
        raise ValueError(f"{cycles} cycles in {n} samples is not a coherent record")

    power = 2 * np.abs(np.fft.rfft(samples) / n) ** 2
    if n % 2 == 0:
        power[-1] /= 2
    if power[cycles] == 0 or np.argmax(power[1:]) + 1 != cycles:
        raise ValueError(f"the largest tone is not in bin {cycles}")
    return power, n


def _folded(index, n):
    index %= n
    return min(index, n - index)


def thd_db(samples, cycles):
    power, n = _bin_power(samples, cycles)

    # Harmonics folding onto one bin share its power, so each bin counts once.
    bins = {_folded(k * cycles, n) for k in range(2, 10)}
    harmonics = sum(power[b] for b in bins)
    if harmonics == 0:
        raise ValueError("no harmonic power: THD is unbounded")
    return float(10 * np.log10(power[cycles] / harmonics))


def fundamental_amplitude(samples, cycles):
    power, _ = _bin_power(samples, cycles)
    return float(np.sqrt(2 * power[cycles]))


# Sampler delay and ideal input

def group_delay(freq, phase_rad, f0):
    freq = _vector("freq", freq, minimum=3)
    phase = _vector("phase_rad", phase_rad, minimum=3)
    f0 = _scalar("f0", f0)
    _same_length(freq=freq, phase_rad=phase)

    if np.all(np.diff(freq) < 0):
        freq, phase = freq[::-1], phase[::-1]
    if not np.all(np.diff(freq) > 0):
        raise ValueError("freq: sweep is not monotonic")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 = {f0} Hz lies outside the sweep {freq[0]}..{freq[-1]} Hz")

    delay = -np.gradient(np.unwrap(phase), 2 * np.pi * freq)
    return float(np.interp(f0, freq, delay))


def ideal_samples(t_edges, source, delay):
    if not callable(source):
        raise ValueError("source: expected a function of time")
    t_edges = _vector("t_edges", t_edges)
    delay = _scalar("delay", delay)
    return _vector("source values", [source(t - delay) for t in t_edges])


# Gain trim

SWEEP_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
# The swept gains wander by about 0.5 % from code to code, so the curve takes a
# direction, or turns, only once it has moved this far from its last extreme.
TURN = 0.01


def trim_branch(sweep, turn=TURN):
    """Code of the extreme that ends the swept curve's first stretch, from its lowest code."""
    if not isinstance(sweep, dict) or len(sweep) < 2:
        raise ValueError("sweep: expected gains at two codes or more")
    turn = _scalar("turn", turn, positive=True)
    order = sorted(sweep)
    for code in order:
        _scalar(f"sweep gain at code {code}", sweep[code], positive=True)
    direction, extreme = 0, order[0]
    for code in order[1:]:
        change = sweep[code] / sweep[extreme] - 1
        if not direction:
            if abs(change) > turn:
                direction, extreme = np.sign(change), code
        elif direction * change > 0:
            extreme = code
        elif -direction * change > turn:
            return extreme
    return extreme if direction else order[-1]


def trim_search(sweep_of, gain_of, bits=5, target=GAIN, sweep_codes=SWEEP_CODES, passes=6):
    """Trim code closest to TARGET, its gain, the sweep's gains and the settled gains.

    SWEEP_OF(codes) measures a list of codes in one run and returns their gains in order;
    only the first comes straight after the settle, so the sweep only predicts where to look.
    GAIN_OF(code) measures one code in a run of its own. The code returned is closer to
    TARGET than both its neighbours, every one of them measured on its own.
    """
    if not callable(sweep_of) or not callable(gain_of):
        raise ValueError("sweep_of, gain_of: expected functions of the trim code")
    bits = _count("bits", bits)
    target = _scalar("target", target, positive=True)
    passes = _count("passes", passes)
    top = 2**bits - 1
    sweep_codes = _integers("sweep_codes", sweep_codes, 0, top)
    if sweep_codes.size < 2 or np.unique(sweep_codes).size != sweep_codes.size:
        raise ValueError(f"sweep_codes: need two distinct codes, got {list(sweep_codes)}")
    sweep_codes = [int(c) for c in sweep_codes]

    values = sweep_of(list(sweep_codes))
    if values is None or isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"sweep: expected a list of gains, got {values!r}")
    if len(values) != len(sweep_codes):
        raise ValueError(f"sweep: {len(values)} gains for {len(sweep_codes)} codes")
    sweep = {c: _scalar(f"sweep gain at code {c}", v) for c, v in zip(sweep_codes, values)}

    # Past the first turn of the curve a set bit lowers the gain through the n follower's
    # headroom rather than trimming it, so the search keeps to the stretch before the turn.
    end = trim_branch(sweep)
    order = [c for c in sorted(sweep) if c <= end]
    curve = np.interp(np.arange(order[0], end + 1), order, [sweep[c] for c in order])
    center = order[0] + int(np.argmin(np.abs(curve - target)))

    settled = {sweep_codes[0]: sweep[sweep_codes[0]]}
    for _ in range(passes):
        near = [c for c in (center - 1, center, center + 1) if 0 <= c <= top]
        for code in near:
            if code not in settled:
                settled[code] = _scalar(f"gain at code {code}", gain_of(code))
        best = min(near, key=lambda c: (abs(settled[c] - target), c != center))
        if best == center:
            return center, settled[center], sweep, settled
        center = best
    raise ValueError(f"trim search: no code settled as closest to {target} within {passes} passes")


def trim_figures(gains, target=GAIN):
    gains = _vector("gains", gains, minimum=2)
    target = _scalar("target", target, positive=True)
    if np.any(gains <= 0):
        raise ValueError("gains: must be positive")

    steps_pct = np.abs(gains[1:] / gains[:-1] - 1) * 100
    below_pct = (target - gains[0]) / target * 100
    above_pct = (gains[-1] - target) / target * 100
    best = int(np.argmin(np.abs(gains - target)))
    return {
        "step_max_pct": float(steps_pct.max()),
        "range_margin_pct": float(min(below_pct, above_pct)),
        "best_code": best,
        "gain_trimmed": float(gains[best]),
    }


# Power

def power_mw(time, voltage, current):
    """Average power a source delivers, in mW.

    ngspice reports a source's current flowing into its positive terminal,
    which is negative while it delivers; negate it before the call.
    """
    time = _vector("time", time, minimum=2)
    voltage = _vector("voltage", voltage)
    current = _vector("current", current)
    _same_length(time=time, voltage=voltage, current=current)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time: must rise over the record")

    power = voltage * current
    energy = np.sum(np.diff(time) * (power[1:] + power[:-1]) / 2)
    return float(energy / (time[-1] - time[0]) * 1e3)


def total_power_mw(sources):
    if sources is None or isinstance(sources, (str, bytes)):
        raise ValueError("sources: expected a list of (time, voltage, current)")
    sources = list(sources)
    if not sources:
        raise ValueError("sources: empty")

    total = 0.0
    for index, source in enumerate(sources):
        if len(source) != 3:
            raise ValueError(f"source {index}: expected (time, voltage, current)")
        total += max(power_mw(*source), 0.0)
    return total


# ngspice wrdata files

def read_wrdata(path, columns):
    """Vectors of an ngspice wrdata file, keyed 'time' and the given names.

    A complex vector takes three columns in wrdata, so AC runs must write
    real vectors such as mag() and ph().
    """
    if columns is None or isinstance(columns, (str, bytes)):
        raise ValueError("columns: expected a list of vector names")
    names = list(columns)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"columns: need distinct names other than 'time', got {names}")
    width = 2 * len(names)

    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, TypeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the time columns disagree")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data
