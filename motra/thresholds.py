"""Comparator thresholds and sub-DAC levels of the MOTRA sub-ADC."""

import numpy as np

from motra.measure import CODE_MAX, CODE_MIN, STEP, THRESHOLDS, _integers, _same_length, _scalar, _vector

LIMIT = 0.040
COMPARATORS = len(THRESHOLDS)


# Waveform helpers

def _record(record, names):
    if not isinstance(record, dict):
        raise ValueError("record: expected a dict of vectors")
    missing = [name for name in ("time", *names) if name not in record]
    if missing:
        raise ValueError(f"record: missing {', '.join(missing)}")

    time = _vector("time", record["time"], minimum=2)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time: must rise over the record")
    waves = {name: _vector(name, record[name]) for name in names}
    _same_length(time=time, **waves)
    return time, waves


def edges(time, wave, level, rising=True):
    time = _vector("time", time, minimum=2)
    wave = _vector("wave", wave, minimum=2)
    level = _scalar("level", level)
    _same_length(time=time, wave=wave)

    high = wave >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def _steady(values, supply):
    return (values <= supply / 3) | (values >= 2 * supply / 3)


def _logic(name, values, supply, times):
    # A level in the middle third of the supply is a metastable or garbled
    # output, never a decision.
    middle = ~_steady(values, supply)
    if np.any(middle):
        index = np.flatnonzero(middle)[0]
        raise ValueError(f"{name}: {values[index]:.3f} V at {times[index] * 1e9:.2f} ns is no logic level")
    return values >= supply / 2


def _last_before(candidates, times, window, label):
    chosen = []
    for t in times:
        earlier = candidates[(candidates < t) & (candidates > t - window)]
        if earlier.size == 0:
            raise ValueError(f"no {label} edge within {window * 1e9:.2f} ns before {t * 1e9:.2f} ns")
        chosen.append(earlier[-1])
    return np.array(chosen)


def _start(start, instants, label):
    if start is not None:
        return _scalar("start", start)
    if instants.size == 0:
        raise ValueError(f"{label}: no edges")
    return float(instants[0])


def _period(times, label):
    if times.size < 2:
        raise ValueError(f"{label}: {times.size} edges, need at least 2")
    return float(np.median(np.diff(times)))


# Comparator thresholds

def comparator_decisions(record, supply, stairs, start=None, settle=1e-9, tolerance=1e-4):
    """Input at each decision (l rising) and the code registered from it on a.

    record holds time, vid, l, a and tq1..tq6. Decisions up to start are
    left out, by default the first one, which is made from the operating
    point. Every stair of the planned input must be decided at least
    once, so a truncated record fails. The input must hold still from 0.3 ns
    before l rises until settle after it.
    """
    names = ["vid", "l", "a"] + [f"tq{k}" for k in range(1, COMPARATORS + 1)]
    time, waves = _record(record, names)
    supply = _scalar("supply", supply, positive=True)
    stairs = _vector("stairs", stairs)
    settle = _scalar("settle", settle, positive=True)
    tolerance = _scalar("tolerance", tolerance, positive=True)

    half = supply / 2
    l_edges = edges(time, waves["l"], half)
    start = _start(start, l_edges, "l")
    a_rises = edges(time, waves["a"], half)
    period = _period(a_rises, "a")

    # Each registered code is read half a cycle after a rises, so drop the
    # last a edge if the record ends before then.
    a_rises = a_rises[(a_rises > start) & (a_rises + period / 2 <= time[-1])]
    l_rises = _last_before(l_edges, a_rises, period / 2, "l")
    a_rises, l_rises = a_rises[l_rises > start], l_rises[l_rises > start]

    before = np.interp(l_rises - 0.3e-9, time, waves["vid"])
    after = np.interp(l_rises + settle, time, waves["vid"])
    moved = np.abs(after - before) > tolerance
    if np.any(moved):
        when = l_rises[moved][0]
        raise ValueError(f"vid moved while the comparators decided at {when * 1e9:.2f} ns")

    nearest = np.abs(before[:, None] - stairs[None, :])
    if np.any(nearest.min(axis=1) > tolerance):
        when = l_rises[nearest.min(axis=1) > tolerance][0]
        raise ValueError(f"vid at {when * 1e9:.2f} ns is no planned stair")
    missing = np.setdiff1d(np.arange(stairs.size), nearest.argmin(axis=1))
    if missing.size:
        raise ValueError(f"{missing.size} of {stairs.size} stairs never decided, "
                         f"from {stairs[missing[0]] * 1e3:.1f} mV on")

    reads = a_rises + period / 2
    bits = np.array([_logic(f"tq{k}", np.interp(reads, time, waves[f"tq{k}"]), supply, reads)
                     for k in range(1, COMPARATORS + 1)]).T
    return before, bits


def threshold_errors(vid, bits, ideal=THRESHOLDS, limit=LIMIT):
    """Error of each comparator's threshold against its ideal, in volts.

    A threshold is placed midway between the highest input decided low and
    the lowest decided high. Where those overlap (a comparator that flips
    back), the end further from the ideal counts. A threshold beyond the
    record counts at the record's end, which is only allowed when that end
    lies beyond the limit, so that the verdict stands.
    """
    vid = _vector("vid", vid)
    ideal = _vector("ideal", ideal)
    limit = _scalar("limit", limit, positive=True)
    bits = np.asarray(bits)
    if bits.shape != (vid.size, ideal.size) or bits.dtype != bool:
        raise ValueError(f"bits: expected {vid.size} x {ideal.size} booleans, got {bits.shape} {bits.dtype}")

    errors = np.empty(ideal.size)
    for k, target in enumerate(ideal):
        low = vid[~bits[:, k]]
        high = vid[bits[:, k]]
        if low.size and high.size:
            below, above = low.max(), high.min()
            if below < above:
                errors[k] = (below + above) / 2 - target
            else:
                ends = np.array([below, above]) - target
                errors[k] = ends[np.argmax(np.abs(ends))]
            continue

        end = vid.min() if low.size == 0 else vid.max()
        if abs(end - target) <= limit:
            raise ValueError(f"comparator {k + 1} never flips, and the record ends "
                             f"{(end - target) * 1e3:.1f} mV from its ideal")
        errors[k] = end - target
    return errors


def brackets(vid, bits):
    """Highest input decided low and lowest decided high, for each comparator."""
    vid = _vector("vid", vid)
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] != vid.size or bits.dtype != bool:
        raise ValueError(f"bits: expected {vid.size} rows of booleans, got {bits.shape} {bits.dtype}")

    below = np.array([vid[~column].max() if np.any(~column) else -np.inf for column in bits.T])
    above = np.array([vid[column].min() if np.any(column) else np.inf for column in bits.T])
    return below, above


def refined_stairs(below, above, step):
    """Inputs step apart inside every clean bracket, for the next, finer pass."""
    below = np.asarray(below, dtype=float)
    above = np.asarray(above, dtype=float)
    step = _scalar("step", step, positive=True)

    stairs = []
    for low, high in zip(below, above):
        if np.isfinite(low) and np.isfinite(high) and high - low > 1.5 * step:
            count = int(round((high - low) / step))
            stairs.extend(low + step * np.arange(1, count))
    return np.sort(np.array(stairs))


# Sub-DAC levels

def forced_conversions(record, supply, start=None, guard=1e-9, tolerance=1e-4):
    """Code, input and top-plate values of every conversion whose forced code held.

    record holds time, vid, se, a, f1..f6 and any further vectors, which are
    read as a rises. Conversions sampled up to start are left out, by
    default the first one, which starts from the operating point. A
    conversion counts only if its code and input hold from half a cycle
    before se falls (the sampling instant, after a whole tracking phase)
    until guard after a rises, since a change in between mixes two codes or
    leaves the input switches settling.
    """
    forced = [f"f{k}" for k in range(1, COMPARATORS + 1)]
    if not isinstance(record, dict):
        raise ValueError("record: expected a dict of vectors")
    extra = [name for name in record if name not in ("time", "vid", "se", "a", *forced)]
    if not extra:
        raise ValueError("record: no top-plate vectors")
    time, waves = _record(record, ["vid", "se", "a", *forced, *extra])
    supply = _scalar("supply", supply, positive=True)
    guard = _scalar("guard", guard, positive=True)

    half = supply / 2
    se_falls = edges(time, waves["se"], half, rising=False)
    start = _start(start, se_falls, "se")
    a_rises = edges(time, waves["a"], half)
    period = _period(a_rises, "a")
    a_rises = a_rises[(a_rises > start) & (a_rises + guard <= time[-1])]
    samples = _last_before(se_falls, a_rises, period / 2, "se")
    a_rises, samples = a_rises[samples > start], samples[samples > start]

    first = samples - period / 2
    last = a_rises + guard
    held = np.abs(np.interp(first, time, waves["vid"]) - np.interp(last, time, waves["vid"])) <= tolerance
    bits = []
    for name in forced:
        opening = np.interp(first, time, waves[name])
        closing = np.interp(last, time, waves[name])
        held &= (opening >= half) == (closing >= half)
        held &= _steady(opening, supply) & _steady(closing, supply)
        bits.append(closing >= half)
    bits = np.array(bits).T[held]

    # thermometer: F1 is set first
    if np.any(bits[:, 1:] & ~bits[:, :-1]):
        raise ValueError("forced code is no thermometer code")
    codes = bits.sum(axis=1) - 3
    vid = np.interp(a_rises[held], time, waves["vid"])
    values = {name: np.interp(a_rises[held], time, waves[name]) for name in extra}
    return codes, vid, values


def subdac_level_errors(codes, vid, top, step=STEP, tolerance=1e-3):
    """Error of each code's level against code * step, referred to the input.

    The top plate carries -att * (vin - code * step) on a common offset. All
    seven codes are forced at one input, and code 0 at a second input gives
    att. Repeated conversions of one code and input must agree within
    tolerance at the top plate, or the bench has not settled.
    """
    codes = _integers("codes", codes, CODE_MIN, CODE_MAX)
    vid = _vector("vid", vid)
    top = _vector("top", top)
    step = _scalar("step", step, positive=True)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    _same_length(codes=codes, vid=vid, top=top)

    inputs = np.unique(np.round(vid, 5))
    points = {}
    for code, level, value in zip(codes, np.round(vid, 5), top):
        points.setdefault((int(code), float(level)), []).append(value)
    for (code, level), values in points.items():
        if np.ptp(values) > tolerance:
            raise ValueError(f"code {code} at {level * 1e3:.1f} mV: repeated conversions differ "
                             f"by {np.ptp(values) * 1e3:.2f} mV")
    mean = {key: float(np.mean(values)) for key, values in points.items()}

    every = range(CODE_MIN, CODE_MAX + 1)
    bases = [level for level in inputs if all((code, level) in mean for code in every)]
    if len(bases) != 1:
        raise ValueError(f"need exactly one input with all codes forced, got {len(bases)}")
    base = bases[0]
    others = [level for level in inputs if level != base and (0, level) in mean]
    if not others:
        raise ValueError("need code 0 at a second input for the attenuation")
    other = others[0]

    att = -(mean[(0, other)] - mean[(0, base)]) / (other - base)
    if att <= 0:
        raise ValueError(f"top plate follows the input with gain {-att:.3f}, expected a negative gain")
    return {code: (mean[(code, base)] - mean[(0, base)]) / att - code * step
            for code in every if code != 0}


# Verdict

def yield_figures(errors, limit=LIMIT):
    """1 when every error lies within +-limit, else 0, and the worst magnitude."""
    errors = _vector("errors", errors)
    limit = _scalar("limit", limit, positive=True)
    worst = float(np.max(np.abs(errors)))
    return int(worst <= limit), worst
