import numpy as np
import pytest

from motra import residue as r

VDD = 1.8
NS = 1e-9


def wave(time, start, steps, ramp=0.1 * NS):
    """Piecewise-linear levels, each step a ramp centered on its instant."""
    xs, ys, level = [0.0], [start], start
    for instant, value in sorted(steps):
        xs += [instant - ramp / 2, instant + ramp / 2]
        ys += [level, value]
        level = value
    xs.append(max(time[-1], xs[-1]) + 1.0)
    ys.append(level)
    return np.interp(time, xs, ys)


def grid(stop, step=0.037 * NS):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


# Edges

FALLS = np.array([5.0, 30.0, 55.0]) * NS
RISES = np.array([17.5, 42.5]) * NS


def clock(time, ramp=0.2 * NS):
    steps = [(t, 0.0) for t in FALLS] + [(t, VDD) for t in RISES]
    return wave(time, VDD, steps, ramp)


def test_edges_at_mid_level():
    time = grid(70 * NS)
    signal = clock(time)
    assert r.edges(time, signal, VDD / 2) == pytest.approx(FALLS, abs=1e-15)
    assert r.edges(time, signal, VDD / 2, falling=False) == pytest.approx(RISES, abs=1e-15)


def test_edges_off_centre_level_separates_falls_from_rises():
    # A quarter-supply level crosses a 200 ps ramp 50 ps after a fall's centre
    # and 50 ps before a rise's centre.
    time = grid(70 * NS)
    signal = clock(time, ramp=0.2 * NS)
    falls = r.edges(time, signal, VDD / 4)
    rises = r.edges(time, signal, VDD / 4, falling=False)
    assert falls == pytest.approx(FALLS + 0.05 * NS, abs=1e-15)
    assert rises == pytest.approx(RISES - 0.05 * NS, abs=1e-15)


def test_edges_none_when_level_not_crossed():
    time = grid(70 * NS)
    assert r.edges(time, clock(time), 2.0).size == 0
    assert r.edges(time, clock(time), -0.1, falling=False).size == 0


def test_edges_rejects_bad_records():
    time = grid(70 * NS)
    signal = clock(time)
    backwards = time.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError):
        r.edges(backwards, signal, VDD / 2)
    with pytest.raises(ValueError):
        r.edges(repeated, signal, VDD / 2)
    with pytest.raises(ValueError):
        r.edges(time, signal[:-1], VDD / 2)
    with pytest.raises(ValueError):
        r.edges(time, None, VDD / 2)
    with pytest.raises(ValueError):
        r.edges(time, signal, float("nan"))
    with pytest.raises(ValueError):
        r.edges([0.0], [1.0], 0.5)


# Samples

def test_sample_interpolates():
    time = [0.0, 1.0, 3.0]
    signal = [0.0, 2.0, -2.0]
    assert r.sample(time, signal, [0.5, 2.0, 2.5, 3.0]) == pytest.approx([1.0, 0.0, -1.0, -2.0])


def test_sample_rejects_instant_outside_record():
    time = [0.0, 1.0, 3.0]
    signal = [0.0, 2.0, -2.0]
    for at in ([-0.01], [1.0, 3.01], [], [float("nan")], None):
        with pytest.raises(ValueError):
            r.sample(time, signal, at)
    with pytest.raises(ValueError):
        r.sample(time, signal[:2], [1.0])


# Conversions

SAMPLES = np.array([10.0, 35.0, 60.0, 85.0]) * NS
HANDOVER = 20 * NS
RESIDUES = [0.31, -0.42, 0.05, 0.27]
TRACK = 0.7


def bench(stop, handovers=None):
    """se, d and a residue that holds its value only around d's fall + 1 ns."""
    handovers = SAMPLES + HANDOVER if handovers is None else np.asarray(handovers)
    time = grid(stop)
    se = wave(time, VDD, [(t, 0.0) for t in SAMPLES] + [(t + 12.5 * NS, VDD) for t in SAMPLES])
    d = wave(time, 0.0, [(t - 5 * NS, VDD) for t in handovers] + [(t, 0.0) for t in handovers])
    steps = []
    for fall, value in zip(SAMPLES + HANDOVER, RESIDUES):
        steps += [(fall + 0.5 * NS, value), (fall + 1.5 * NS, TRACK)]
    return time, se, d, wave(time, TRACK, steps)


def test_conversions_read_one_ns_after_d_falls():
    instants, values = r.conversions(*bench(100 * NS), VDD)
    assert instants == pytest.approx(SAMPLES[:3], abs=1e-15)
    assert values == pytest.approx(RESIDUES[:3], abs=1e-12)


def test_conversions_keep_the_last_only_when_its_read_is_recorded():
    # The fourth d fall is at 105 ns, so its read at 106 ns needs the record to reach it.
    instants, _ = r.conversions(*bench(105.5 * NS), VDD)
    assert instants.size == 3

    instants, values = r.conversions(*bench(107 * NS), VDD)
    assert instants == pytest.approx(SAMPLES, abs=1e-15)
    assert values == pytest.approx(RESIDUES, abs=1e-12)


def test_conversions_fail_on_a_missing_handover():
    handovers = (SAMPLES + HANDOVER)[[0, 2, 3]]
    with pytest.raises(ValueError, match="within a conversion"):
        r.conversions(*bench(107 * NS, handovers), VDD)


def test_conversions_fail_without_a_complete_conversion():
    with pytest.raises(ValueError, match="no complete conversion"):
        r.conversions(*bench(29 * NS), VDD)

    time, se, _, residue = bench(100 * NS)
    with pytest.raises(ValueError, match="no complete conversion"):
        r.conversions(time, se, np.full(time.size, VDD), residue, VDD)


def test_conversions_reject_bad_records():
    time, se, d, residue = bench(100 * NS)
    with pytest.raises(ValueError):
        r.conversions(time, se, d, None, VDD)
    with pytest.raises(ValueError):
        r.conversions(time, se, d[:-1], residue, VDD)
    with pytest.raises(ValueError):
        r.conversions(time, se, d, residue[:-1], VDD)
    with pytest.raises(ValueError):
        r.conversions(time, se, d, residue, None)
    with pytest.raises(ValueError):
        r.conversions(time, se, d, residue, -VDD)


# Settling

def test_settle_error_last_two_in_both_orders():
    assert r.settle_error([0.0, 0.4531, 0.4543]) == pytest.approx(1.2e-3)
    assert r.settle_error([0.0, 0.4543, 0.4531]) == pytest.approx(1.2e-3)
    assert r.settle_error([-0.3, -0.3005]) == pytest.approx(0.5e-3)
    assert r.settle_error([-0.3005, -0.3]) == pytest.approx(0.5e-3)


def test_settle_error_rejects_short_or_garbled_records():
    for residues in ([0.45], [], None, [0.45, float("nan")], "0.45 0.46"):
        with pytest.raises(ValueError):
            r.settle_error(residues)


# Input staircase

def test_staircase_steps_three_ns_after_each_sample():
    points = r.staircase(10 * NS, [0.1, -0.2, 0.3])
    times, values = np.array(points).T
    assert times == pytest.approx(np.array([0.0, 13.0, 13.1, 38.0, 38.1]) * NS, abs=1e-18)
    assert values == pytest.approx([0.1, 0.1, -0.2, -0.2, 0.3])


def test_staircase_holds_each_value_over_its_sample():
    values = [0.1, -0.2, 0.3, -0.05]
    for period in (25 * NS, 12 * NS, 40 * NS):
        points = r.staircase(10 * NS, values, period)
        for k, value in enumerate(values):
            assert r.held_value(points, 10 * NS + k * period) == pytest.approx(value)


def test_staircase_single_value():
    points = r.staircase(10 * NS, [0.25])
    assert points == [(0.0, 0.25)]
    assert r.held_value(points, 40 * NS) == pytest.approx(0.25)


def test_staircase_rejects_bad_inputs():
    for first_sample, values in ((0.0, [0.1]), (-1 * NS, [0.1]), (None, [0.1]),
                                 (10 * NS, []), (10 * NS, None), (10 * NS, [0.1, float("nan")])):
        with pytest.raises(ValueError):
            r.staircase(first_sample, values)


@pytest.mark.parametrize("period", [0.0, -25 * NS, float("nan")])
def test_staircase_rejects_bad_period(period):
    with pytest.raises(ValueError):
        r.staircase(10 * NS, [0.1, -0.2, 0.3], period)


def test_held_value_fails_near_a_step():
    # The step from 0.1 to -0.2 runs from 13.0 to 13.1 ns.
    points = r.staircase(10 * NS, [0.1, -0.2, 0.3])
    for instant in (11.1, 13.0, 14.9):
        with pytest.raises(ValueError):
            r.held_value(points, instant * NS)
    assert r.held_value(points, 10.9 * NS) == pytest.approx(0.1)
    assert r.held_value(points, 15.2 * NS) == pytest.approx(-0.2)


def test_held_value_rejects_non_finite_instant():
    points = r.staircase(10 * NS, [0.1, -0.2, 0.3])
    with pytest.raises(ValueError):
        r.held_value(points, float("nan"))


# PWL text

def parse_pwl(text):
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = np.array([float(field) for field in text[4:-1].split()])
    assert numbers.size % 2 == 0
    return numbers.reshape(-1, 2)


def test_pwl_parses_back():
    points = r.staircase(10 * NS, [0.123456, -0.654321, 1.15])
    table = parse_pwl(r.pwl(points))
    assert table[:, 0] == pytest.approx([p[0] for p in points], rel=1e-6, abs=1e-18)
    assert table[:, 1] == pytest.approx([p[1] for p in points], abs=1e-6)


def test_pwl_resolves_ten_picoseconds_and_a_microvolt():
    table = parse_pwl(r.pwl([(0.0, 0.9), (1.2345e-6, 0.900001), (1.23451e-6, -0.65)]))
    assert table[1:, 0] == pytest.approx([1.2345e-6, 1.23451e-6], rel=1e-7)
    assert table[:, 1] == pytest.approx([0.9, 0.900001, -0.65], abs=1e-9)


@pytest.mark.parametrize("points", [[], [(0.0, float("nan"))], [(float("inf"), 0.9)]])
def test_pwl_rejects_garbled_points(points):
    with pytest.raises(ValueError):
        r.pwl(points)


def test_stage_initial_conditions_put_each_node_at_its_level():
    from motra.stagebench import initial_conditions
    line = initial_conditions(1.8, (0.7, 0.25))
    assert line.startswith(".ic ")
    fields = dict(item.split("=") for item in line[4:].split())
    assert fields["v(xstage.xpamp.gnp)"] == "0.7000"
    assert fields["v(xstage.xpn)"] == "0.2500"
    assert fields["v(xstage.xpamp.cdnn)"] == "1.8000"
    assert fields["v(xstage.xpamp.cdpp)"] == "0.0000"
    assert len(fields) == 12


def test_held_inputs_in_step_and_out_of_step():
    from motra import residue
    import numpy as np
    import pytest
    inputs = [0.0, 0.1, -0.1]
    points = residue.staircase(12.5e-9, inputs)
    instants = 12.5e-9 + 25e-9 * np.arange(4)
    assert residue.held_inputs(points, instants, inputs) == pytest.approx(inputs)
    # a first sample one conversion late holds each conversion's next input
    assert residue.held_inputs(points, instants + 25e-9, inputs) is None
    # a sample within 2 ns of a step is no held value
    assert residue.held_inputs(points, instants + 3e-9, inputs) is None
    with pytest.raises(ValueError):
        residue.held_inputs(points, instants[:2], inputs)
    with pytest.raises(ValueError):
        residue.held_inputs(points, instants, "garbled")
