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

def _decisions(record, supply, start, settle, tolerance):
    names = ["vid", "l", "a"] + [f"tq{k}" for k in range(1, COMPARATORS + 1)]
    time, waves = _record(record, names)
    supply = _scalar("supply", supply, positive=True)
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

    reads = a_rises + period / 2
    bits = np.array([_logic(f"tq{k}", np.interp(reads, time, waves[f"tq{k}"]), supply, reads)
                     for k in range(1, COMPARATORS + 1)]).T.reshape(-1, COMPARATORS)
    return l_rises, before, bits


def decisions_so_far(record, supply, start=None, settle=1e-9, tolerance=1e-4):
    """Input at each decision (l rising) whose code on a can be read yet.

    record holds time, vid, l, a and tq1..tq6. Decisions up to start are
    left out, by default the first one, which is made from the operating
    point. The input must hold still from 0.3 ns before l rises until
    settle after it.
    """
    _, before, bits = _decisions(record, supply, start, settle, tolerance)
    return before, bits


def comparator_decisions(record, supply, stairs, start=None, settle=1e-9, tolerance=1e-4):
    """Input at each decision and its registered code, as decisions_so_far.

    Every stair of the planned input must be decided at least once, so a
    truncated record fails.
    """
    stairs = _vector("stairs", stairs)
    l_rises, before, bits = _decisions(record, supply, start, settle, tolerance)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    if before.size == 0:
        raise ValueError("no decision in the record")

    nearest = np.abs(before[:, None] - stairs[None, :])
    if np.any(nearest.min(axis=1) > tolerance):
        when = l_rises[nearest.min(axis=1) > tolerance][0]
        raise ValueError(f"vid at {when * 1e9:.2f} ns is no planned stair")
    missing = np.setdiff1d(np.arange(stairs.size), nearest.argmin(axis=1))
    if missing.size:
        raise ValueError(f"{missing.size} of {stairs.size} stairs never decided, "
                         f"from {stairs[missing[0]] * 1e3:.1f} mV on")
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


# Threshold search

# Every probe lies on the 2 mV grid of the earlier full ramps (even mV from
# -360 to +360 mV), so a bracket found here is one those ramps could find.
GRID = 0.002
SPAN = 0.360
RING = 0.016


def _grid_units(vid, grid):
    units = np.round(vid / grid)
    if np.any(np.abs(units * grid - vid) > 1e-4):
        raise ValueError("vid: input off the search grid")
    return units.astype(int)


def _bracket_error(low, ideal, end):
    # error in grid units if the threshold lies between low and low + 1
    if low < -end:
        return -end - ideal
    if low >= end:
        return end - ideal
    return low + 0.5 - ideal


def _search_state(vid, bits, ideal, grid, span):
    vid = _vector("vid", vid) if np.size(vid) else np.zeros(0)
    ideal = _vector("ideal", ideal)
    grid = _scalar("grid", grid, positive=True)
    span = _scalar("span", span, positive=True)
    bits = np.asarray(bits).reshape(vid.size, -1) if vid.size else np.zeros((0, ideal.size), dtype=bool)
    if bits.shape != (vid.size, ideal.size) or bits.dtype != bool:
        raise ValueError(f"bits: expected {vid.size} x {ideal.size} booleans, got {bits.shape} {bits.dtype}")

    units = _grid_units(vid, grid)
    end = int(round(span / grid))
    states = []
    for k, target in enumerate(ideal / grid):
        low, high = units[~bits[:, k]], units[bits[:, k]]
        below = int(low.max()) if low.size else -end - 1
        above = int(high.min()) if high.size else end + 1
        state = {"ideal": target, "below": below, "above": above}
        if below >= above:
            ends = np.array([below, above]) - target
            state["error"] = float(ends[np.argmax(np.abs(ends))])
        elif above - below == 1:
            state["error"] = _bracket_error(below, target, end)
        else:
            state["worst"] = max(abs(_bracket_error(below, target, end)),
                                 abs(_bracket_error(above - 1, target, end)))
            state["closed"] = -end <= below and above <= end
        states.append(state)
    return states, end


def _open(states):
    settled = [abs(state["error"]) for state in states if "error" in state]
    worst = max(settled) if settled else -np.inf
    return [k for k, state in enumerate(states)
            if "error" not in state and not (state["closed"] and state["worst"] <= worst)]


def worst_error_found(vid, bits, ideal=THRESHOLDS, grid=GRID, span=SPAN):
    """True once the decisions fix the largest threshold error to the grid.

    The comparator with the largest error must have a bracket one grid step
    wide (or be past the end of the span), and every other comparator must
    be bracketed so that its error can be no larger.
    """
    states, _ = _search_state(vid, bits, ideal, grid, span)
    return not _open(states)


def _probe_in(low, high, ideal, ring, end):
    centre = int(round(ideal))
    if low < centre < high:
        probe = centre
    elif centre >= high:
        probe = int(round(ideal - max(2 * (ideal - high), ring)))
        if probe <= low:
            probe = (low + high) // 2
    else:
        probe = int(round(ideal + max(2 * (low - ideal), ring)))
        if probe >= high:
            probe = (low + high) // 2
    return min(max(probe, low + 1, -end), high - 1, end)


def next_probe(vid, bits, pending, ideal=THRESHOLDS, grid=GRID, span=SPAN, ring=RING):
    """Input for the next stair of the threshold search, or None once done.

    vid and bits are the decisions read so far, and pending holds the stairs
    already planned whose decisions are still on their way. The search
    starts at each ideal, steps out by ring and then twice as far each time,
    and bisects once a threshold is bracketed. The comparator with the
    fewest pending probes and the largest possible error goes first, so all
    six share the stairs while their decisions are in flight.
    """
    states, end = _search_state(vid, bits, ideal, grid, span)
    ring = _scalar("ring", ring, positive=True) / grid
    pending = _grid_units(np.atleast_1d(np.asarray(pending, dtype=float)), grid)
    remaining = _open(states)
    if not remaining:
        return None

    # a pending probe counts against the comparator whose ideal is nearest
    targets = np.array([state["ideal"] for state in states])
    aimed = np.argmin(np.abs(pending[:, None] - targets[None, :]), axis=1) if pending.size else pending

    choices = []
    for k in remaining:
        state = states[k]
        below, above, target = state["below"], state["above"], state["ideal"]
        cuts = sorted(set(int(p) for p in pending if below < p < above))
        points = [below, *cuts, above]
        segments = [(low, high) for low, high in zip(points[:-1], points[1:]) if high - low >= 2]
        if not segments:
            continue
        low, high = min(segments, key=lambda segment: (
            max(segment[0] - target, target - segment[1], 0.0), segment[0] - segment[1]))
        choices.append((int(np.sum(aimed == k)), -state["worst"], k, _probe_in(low, high, target, ring, end)))
    if not choices:
        # every open bracket waits on a probe in flight
        return float(pending[-1] * grid)
    return float(min(choices)[3] * grid)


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
