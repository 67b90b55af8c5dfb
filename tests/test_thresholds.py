import numpy as np
import pytest

from motra import thresholds as th
from motra.measure import THRESHOLDS

SUPPLY = 1.62
PERIOD = 25e-9
EDGE = 100e-12


# Synthetic records

def steps(time, changes, levels):
    """Levels held between changes, with 100 ps ramps."""
    points_t, points_v = [time[0]], [levels[0]]
    for change, before, after in zip(changes, levels[:-1], levels[1:]):
        points_t += [change, change + EDGE]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def pulses(time, rises, width):
    points_t, points_v = [time[0]], [0.0]
    for rise in rises:
        points_t += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        points_v += [0.0, SUPPLY, SUPPLY, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def ramp_record(true_thresholds, stairs, warmup=3, phase=6.25e-9):
    """Comparators with the given thresholds under an input staircase.

    Stairs change 4 ns into each cycle, l rises 12.9 ns after phase and a one
    quarter later, and TQ takes the decision made at l 0.3 ns after a rises.
    """
    held = np.concatenate([[stairs[0]] * (warmup - 1), stairs])
    count = held.size + 1
    time = np.arange(0, count * PERIOD + phase + 20e-9, 50e-12)
    changes = 4e-9 + PERIOD * np.arange(1, held.size)
    vid = steps(time, changes, held)

    l_rises = phase + 12.9e-9 + PERIOD * np.arange(count)
    a_rises = l_rises + PERIOD / 4
    record = {"time": time, "vid": vid,
              "l": pulses(time, l_rises, 12.4e-9), "a": pulses(time, a_rises, 6.15e-9)}
    sampled = np.interp(l_rises, time, vid)
    for k, threshold in enumerate(true_thresholds, 1):
        decided = np.where(sampled > threshold, SUPPLY, 0.0)
        record[f"tq{k}"] = steps(time, a_rises + 0.3e-9, np.r_[0.0, decided][:-1])
    return record


COARSE = -0.356 + 0.008 * np.arange(90)
OFFSETS = np.array([13.0, -7.0, 0.5, 21.0, -33.0, 3.0]) * 1e-3


def expected_errors(true_thresholds, stairs):
    errors = []
    for threshold, ideal in zip(true_thresholds, THRESHOLDS):
        below = stairs[stairs <= threshold].max()
        above = stairs[stairs > threshold].min()
        errors.append((below + above) / 2 - ideal)
    return np.array(errors)


# Comparator thresholds

def test_ramp_gives_each_threshold_to_half_a_step():
    true = THRESHOLDS + OFFSETS
    record = ramp_record(true, COARSE)
    vid, bits = th.comparator_decisions(record, SUPPLY, COARSE, start=2 * PERIOD)
    assert np.unique(np.round(vid, 6)) == pytest.approx(COARSE)
    errors = th.threshold_errors(vid, bits)

    assert errors == pytest.approx(expected_errors(true, COARSE), abs=1e-9)
    assert np.all(np.abs(errors - OFFSETS) <= 0.004 + 1e-9)
    assert np.sign(errors[[0, 1, 3, 4]]).tolist() == [1, -1, 1, -1]


def test_ramp_at_any_counter_phase():
    true = THRESHOLDS + OFFSETS
    for phase in (0.0, 12.5e-9, 18.75e-9):
        record = ramp_record(true, COARSE, phase=phase)
        vid, bits = th.comparator_decisions(record, SUPPLY, COARSE)
        assert th.threshold_errors(vid, bits) == pytest.approx(expected_errors(true, COARSE), abs=1e-9)


def test_threshold_past_the_window_counts_at_the_record_end():
    true = THRESHOLDS + np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.06])
    vid, bits = th.comparator_decisions(ramp_record(true, COARSE), SUPPLY, COARSE, start=2 * PERIOD)
    errors = th.threshold_errors(vid, bits)
    assert errors[5] == pytest.approx(COARSE[-1] - THRESHOLDS[5])
    assert th.yield_figures(errors)[0] == 0

    with pytest.raises(ValueError):
        th.threshold_errors(vid[vid < 0.33], bits[vid < 0.33])


def test_comparator_flipping_back_counts_its_worse_end_in_both_orders():
    vid = np.array([-0.08, -0.07, -0.06, -0.05, -0.04])
    bits = np.zeros((5, 6), dtype=bool)
    bits[:, :2] = True
    bits[:, 3:] = False
    bits[:, 2] = [False, True, False, True, True]
    for order in (slice(None), slice(None, None, -1)):
        errors = th.threshold_errors(vid[order], bits[order], limit=0.001)
        assert errors[2] == pytest.approx(-0.0075)


def test_yield_picks_the_worst_in_both_orders():
    for errors in ([0.012, -0.041, 0.003], [0.003, -0.041, 0.012]):
        within, worst = th.yield_figures(errors)
        assert (within, worst) == (0, pytest.approx(0.041))
    for errors in ([-0.030, 0.039], [0.039, -0.030]):
        within, worst = th.yield_figures(errors)
        assert (within, worst) == (1, pytest.approx(0.039))


def test_truncated_ramp_fails():
    record = ramp_record(THRESHOLDS, COARSE)
    cut = record["time"] < 0.8 * record["time"][-1]
    short = {name: values[cut] for name, values in record.items()}
    with pytest.raises(ValueError, match="never decided"):
        th.comparator_decisions(short, SUPPLY, COARSE, start=2 * PERIOD)


def test_garbled_ramp_fails():
    record = ramp_record(THRESHOLDS, COARSE)

    broken = dict(record, tq3=np.full_like(record["tq3"], SUPPLY / 2))
    with pytest.raises(ValueError, match="no logic level"):
        th.comparator_decisions(broken, SUPPLY, COARSE, start=2 * PERIOD)

    broken = dict(record, vid=np.where(record["time"] > 1e-6, np.nan, record["vid"]))
    with pytest.raises(ValueError):
        th.comparator_decisions(broken, SUPPLY, COARSE, start=2 * PERIOD)

    broken = dict(record)
    del broken["tq6"]
    with pytest.raises(ValueError, match="missing"):
        th.comparator_decisions(broken, SUPPLY, COARSE, start=2 * PERIOD)

    with pytest.raises(ValueError, match="planned stair"):
        th.comparator_decisions(record, SUPPLY, COARSE + 0.001, start=2 * PERIOD)

    # input stepping right at the decision
    late = ramp_record(THRESHOLDS, COARSE, phase=4e-9 - 12.9e-9 + 25e-9)
    with pytest.raises(ValueError, match="moved"):
        th.comparator_decisions(late, SUPPLY, COARSE, start=2 * PERIOD)


# Threshold search

def searched(true_thresholds, latency=2, limit=60):
    """Stairs of the search against ideal comparators, decisions latency stairs late."""
    stairs = []
    while len(stairs) <= limit:
        known = max(0, len(stairs) - latency)
        vid = np.array(stairs[:known])
        bits = vid[:, None] > true_thresholds[None, :] if known else np.zeros((0, 6), dtype=bool)
        probe = th.next_probe(vid, bits, stairs[known:])
        if probe is None:
            vid = np.array(stairs)
            return vid, vid[:, None] > true_thresholds[None, :]
        stairs.append(probe)
    raise AssertionError("search did not finish")


GRID = 0.002 * np.arange(-180, 181)


@pytest.mark.parametrize("offsets_mv", [
    [-16.6, 8.4, 1.4, -1.6, 5.4, 6.4],
    [0.3, 0.3, 0.3, 0.3, 0.3, 0.3],
    [-39.7, 5.0, 5.0, 5.0, 5.0, 5.0],
    [5.0, 5.0, 5.0, 5.0, -5.0, 40.9],
    [28.0, -28.0, 20.0, -20.0, 25.0, 3.0],
])
@pytest.mark.parametrize("latency", [1, 2])
def test_search_finds_the_worst_error_of_a_full_2mv_ramp(offsets_mv, latency):
    true = THRESHOLDS + np.array(offsets_mv) * 1e-3
    vid, bits = searched(true, latency)
    full = th.threshold_errors(GRID, GRID[:, None] > true[None, :])
    errors = th.threshold_errors(vid, bits)

    assert th.worst_error_found(vid, bits)
    assert np.max(np.abs(errors)) == pytest.approx(np.max(np.abs(full)), abs=1e-9)
    assert th.yield_figures(errors)[0] == th.yield_figures(full)[0]
    assert vid.size <= 36
    assert np.all(np.isin(np.round(vid * 500), np.round(GRID * 500)))


def test_search_counts_a_threshold_past_the_span_at_its_end():
    true = THRESHOLDS + np.array([-70.0, 5.0, 5.0, 5.0, 5.0, 5.0]) * 1e-3
    vid, bits = searched(true)
    errors = th.threshold_errors(vid, bits)
    assert errors[0] == pytest.approx(-0.360 - THRESHOLDS[0])
    assert th.yield_figures(errors)[0] == 0


def test_worst_error_not_found_on_a_cut_search():
    true = THRESHOLDS + np.array([-16.6, 8.4, 1.4, -1.6, 5.4, 6.4]) * 1e-3
    vid, bits = searched(true)
    assert not th.worst_error_found(vid[:-3], bits[:-3])
    assert not th.worst_error_found([], np.zeros((0, 6), dtype=bool))


def test_search_rejects_inputs_off_its_grid():
    with pytest.raises(ValueError, match="grid"):
        th.next_probe([0.0011], np.zeros((1, 6), dtype=bool), [])
    with pytest.raises(ValueError, match="bits"):
        th.next_probe([0.002], np.zeros((1, 5), dtype=bool), [])


def test_decisions_so_far_leave_out_unread_codes():
    true = THRESHOLDS + OFFSETS
    record = ramp_record(true, COARSE)
    cut = record["time"] < 40 * PERIOD
    partial = {name: values[cut] for name, values in record.items()}
    vid, bits = th.decisions_so_far(partial, SUPPLY, start=2 * PERIOD)
    assert 30 <= vid.size < COARSE.size
    assert vid == pytest.approx(COARSE[:vid.size], abs=1e-6)
    assert np.array_equal(bits, vid[:, None] > true[None, :])


# Sub-DAC levels

def top_plate(codes, vid, att=0.8, offset=0.01, errors=None):
    errors = errors or {}
    level = np.array([code * 0.125 + errors.get(int(code), 0.0) for code in codes])
    return offset - att * (np.asarray(vid) - level)


CODES = np.array([0, 0, -3, -2, -1, 1, 2, 3, 0])
INPUTS = np.array([0.0] * 8 + [0.125])


def test_level_errors_referred_to_the_input():
    top = top_plate(CODES, INPUTS, errors={2: 0.003, -3: -0.0015})
    errors = th.subdac_level_errors(CODES, INPUTS, top)
    assert errors[2] == pytest.approx(0.003)
    assert errors[-3] == pytest.approx(-0.0015)
    assert errors[1] == pytest.approx(0.0, abs=1e-12)
    assert set(errors) == {-3, -2, -1, 1, 2, 3}


def test_level_errors_in_any_order():
    top = top_plate(CODES, INPUTS, errors={3: 0.004})
    order = np.arange(CODES.size)[::-1]
    assert th.subdac_level_errors(CODES[order], INPUTS[order], top[order])[3] == pytest.approx(0.004)


def test_level_errors_reject_a_swapped_sign():
    with pytest.raises(ValueError, match="wrong sign|negative gain"):
        th.subdac_level_errors(CODES, INPUTS, -top_plate(CODES, INPUTS))


@pytest.mark.parametrize("keep", [
    np.arange(8),
    np.r_[0:4, 5:9],
])
def test_level_errors_need_every_code_and_the_second_input(keep):
    with pytest.raises(ValueError):
        th.subdac_level_errors(CODES[keep], INPUTS[keep], top_plate(CODES, INPUTS)[keep])


def test_level_errors_reject_unsettled_repeats():
    top = top_plate(CODES, INPUTS)
    top[0] += 0.002
    with pytest.raises(ValueError, match="differ"):
        th.subdac_level_errors(CODES, INPUTS, top)


def forced_record(plan, hold=2, warmup=4, phase=6.25e-9, lag=0.0):
    count = warmup + (len(plan) - 1) * hold + 2
    time = np.arange(0, count * PERIOD + phase, 50e-12)
    changes = 4e-9 + PERIOD * (warmup + hold * np.arange(len(plan) - 1))
    codes = np.array([code for code, _ in plan])
    inputs = np.array([vid for _, vid in plan])
    vid = steps(time, changes, inputs)

    se_rises = phase + 0.6e-9 + PERIOD * np.arange(count)
    a_rises = phase + 19.15e-9 + PERIOD * np.arange(count)
    record = {"time": time, "vid": vid,
              "se": pulses(time, se_rises, 12.2e-9), "a": pulses(time, a_rises, 6.15e-9)}
    for bit in range(1, 7):
        record[f"f{bit}"] = steps(time, changes, np.where(codes + 3 >= bit, SUPPLY, 0.0))

    # top plate follows the code at each se fall, and the input lag before it
    se_falls = se_rises + 12.2e-9
    held_code = np.interp(se_falls, time, steps(time, changes, codes.astype(float)))
    held_vid = np.interp(se_falls - lag, time, vid)
    record["top"] = steps(time, se_falls + 1e-9, np.r_[0.0, top_plate(held_code, held_vid)][:-1])
    return record


def test_forced_conversions_keep_only_held_codes():
    plan = [(0, 0.0), (-3, 0.0), (-2, 0.0), (-1, 0.0), (1, 0.0), (2, 0.0), (3, 0.0), (0, 0.125)]
    for phase in (0.0, 6.25e-9, 15e-9):
        codes, vid, values = th.forced_conversions(forced_record(plan, phase=phase), SUPPLY)
        assert set(zip(codes.tolist(), np.round(vid, 4).tolist())) == set(plan)
        errors = th.subdac_level_errors(codes, vid, values["top"])
        assert max(abs(e) for e in errors.values()) < 1e-9


def test_forced_conversions_wait_for_a_whole_tracking_phase():
    plan = [(0, 0.0), (-3, 0.0), (-2, 0.0), (-1, 0.0), (1, 0.0), (2, 0.0), (3, 0.0), (0, 0.125)]
    for phase in (0.0, 6.25e-9, 15e-9):
        record = forced_record(plan, phase=phase, lag=10e-9)
        codes, vid, values = th.forced_conversions(record, SUPPLY)
        errors = th.subdac_level_errors(codes, vid, values["top"])
        assert max(abs(e) for e in errors.values()) < 1e-9


def test_forced_conversions_reject_a_non_thermometer_code():
    record = forced_record([(0, 0.0), (1, 0.0)])
    record["f5"] = np.full_like(record["f5"], SUPPLY)
    with pytest.raises(ValueError, match="thermometer"):
        th.forced_conversions(record, SUPPLY, start=PERIOD)


def test_forced_conversions_reject_a_record_without_top_plates():
    record = forced_record([(0, 0.0), (1, 0.0)])
    del record["top"]
    with pytest.raises(ValueError):
        th.forced_conversions(record, SUPPLY, start=PERIOD)
