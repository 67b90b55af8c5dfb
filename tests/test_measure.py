import math
from pathlib import Path

import numpy as np
import pytest

from motra import measure as m

CASES = Path(__file__).parent / "cases"


# Sub-ADC code

def test_ideal_code_regions():
    vid = [-0.5, -0.32, -0.25, -0.1, 0.0, 0.1, 0.25, 0.32, 0.5]
    assert list(m.ideal_code(vid)) == [-3, -3, -2, -1, 0, 1, 2, 3, 3]


def test_ideal_code_at_threshold_takes_lower_code():
    assert list(m.ideal_code([-0.0625, 0.0625, 0.3125])) == [-1, 0, 2]


def test_code_errors_worst_in_both_orders():
    vid = np.array([-0.4, -0.1, 0.0, 0.2, 0.4])
    codes = m.ideal_code(vid)
    assert m.code_errors(codes, vid) == 0

    off = codes.copy()
    off[1] += 1
    off[3] -= 2
    assert m.code_errors(off, vid) == 2
    assert m.code_errors(off[::-1], vid[::-1]) == 2


@pytest.mark.parametrize("codes, vid", [
    ([0, 1], [0.0]),
    ([], []),
    (None, [0.0]),
    ([0, 4], [0.0, 0.0]),
    ([0, 0.5], [0.0, 0.0]),
    ([0, 1], [0.0, float("nan")]),
])
def test_code_errors_rejects_bad_records(codes, vid):
    with pytest.raises(ValueError):
        m.code_errors(codes, vid)


# Residue error

def test_residue_errors_against_chosen_code():
    vid = np.array([-0.26, -0.24, 0.0, 0.1, 0.14, 0.3])
    codes = m.ideal_code(vid)
    residue = 4 * (vid - codes * 0.125)
    residue[4] += 0.015
    residue[1] -= 0.008

    result = m.residue_errors(residue, codes, vid)
    assert result["worst_pct_fs"] == pytest.approx(1.5)
    assert result["by_code"][1] == pytest.approx(1.5)
    assert result["by_code"][-2] == pytest.approx(0.8)
    assert result["by_code"][0] == pytest.approx(0.0, abs=1e-12)
    assert set(result["by_code"]) == {-2, 0, 1, 2}


def test_residue_errors_worst_within_region_in_both_orders():
    vid = np.array([0.08, 0.1, 0.12])
    codes = np.array([1, 1, 1])
    residue = 4 * (vid - 0.125) + np.array([0.004, -0.012, 0.0])
    for order in (slice(None), slice(None, None, -1)):
        result = m.residue_errors(residue[order], codes[order], vid[order])
        assert result["by_code"] == {1: pytest.approx(1.2)}


def test_residue_errors_follows_a_redundant_code():
    vid = np.array([0.07, 0.1])
    codes = np.array([0, 0])
    residue = 4 * vid
    assert m.residue_errors(residue, codes, vid)["worst_pct_fs"] == pytest.approx(0.0, abs=1e-12)


def test_residue_errors_rejects_bad_records():
    with pytest.raises(ValueError):
        m.residue_errors([0.1, 0.2], [0], [0.0, 0.0])
    with pytest.raises(ValueError):
        m.residue_errors([0.1, float("inf")], [0, 0], [0.0, 0.0])
    with pytest.raises(ValueError):
        m.residue_errors([], [], [])


# Residue gain

def test_fit_gain_uses_window_and_code_zero():
    vid = np.linspace(-0.2, 0.2, 41)
    residue = np.where(np.abs(vid) <= 0.125, 3.96 * vid + 0.01, 0.0)
    assert m.fit_gain(vid, residue) == pytest.approx(3.96)

    codes = np.where(vid > 0.06, 1, 0)
    residue = np.where(codes == 1, 8.0 * vid, residue)
    assert m.fit_gain(vid, residue, codes) == pytest.approx(3.96)


def test_fit_gain_needs_three_points_with_spread():
    with pytest.raises(ValueError):
        m.fit_gain([0.0, 0.1], [0.0, 0.4])
    with pytest.raises(ValueError):
        m.fit_gain([0.05, 0.05, 0.05], [0.2, 0.2, 0.2])
    with pytest.raises(ValueError):
        m.fit_gain([0.0, 0.1, 0.2, 0.3], [0.0, 0.4, 0.8, 1.2])
    with pytest.raises(ValueError):
        m.fit_gain([0.0, 0.05, 0.1], [0.0, 0.2])


def test_chord_gain_of_linear_stage():
    vid = np.linspace(0, 0.125, 9)
    res0 = 3.98 * vid
    res1 = 3.98 * (vid - 0.125)
    assert m.chord_gain(vid, res0, res1) == pytest.approx(3.98)


def test_chord_average_tracks_fit_for_cubic_stage():
    # Stage y = 4*(u - 0.4*u**3/0.5**2): THD 47.9 dB at 0.8 Vppd output, so it
    # passes the 42 dB row, yet one chord misses the fit slope by about 1 %.
    def stage(u):
        return 4.0 * (u - 0.4 * u**3 / 0.5**2)

    n = np.arange(64)
    output = stage(0.1 * np.sin(2 * np.pi * 13 * n / 64))
    assert np.ptp(output) == pytest.approx(0.8, abs=0.02)
    assert m.thd_db(output, 13) == pytest.approx(47.85, abs=0.05)

    dense = np.linspace(-0.125, 0.125, 2001)
    slope = m.fit_gain(dense, stage(dense))

    vid = np.linspace(0, 0.125, 9)
    single = m.chord_gain(vid[:1], stage(vid[:1]), stage(vid[:1] - 0.125))
    assert abs(single / slope - 1) == pytest.approx(0.0101, abs=0.001)

    average = m.chord_gain(vid, stage(vid), stage(vid - 0.125))
    assert abs(average / slope - 1) < 0.002


def test_chord_gain_rejects_bad_inputs():
    with pytest.raises(ValueError):
        m.chord_gain([0.0, 0.1], [0.0, 0.4], [-0.5])
    with pytest.raises(ValueError):
        m.chord_gain([0.0, 0.2], [0.0, 0.8], [-0.5, 0.3])
    with pytest.raises(ValueError):
        m.chord_gain([], [], [])


# Tester quantizer

def test_tester_quantizer_lsb_sign_and_clip():
    lsb = 1 / 1024
    assert list(m.tester_quantize([1e-4, -1e-4, 0.0])) == [512, 511, 512]
    assert list(m.tester_quantize([0.7, 0.5, -0.5, -0.7])) == [1023, 1023, 0, 0]
    assert list(m.tester_quantize([lsb * 1.01, lsb * 0.99])) == [513, 512]

    volts = m.tester_volts([511, 512, 1023, 0])
    assert volts[1] - volts[0] == pytest.approx(lsb)
    assert volts[1] == pytest.approx(lsb / 2)
    assert volts[2] == pytest.approx(0.5 - lsb / 2)
    assert volts[3] == pytest.approx(-0.5 + lsb / 2)

    words = np.arange(1024)
    assert np.array_equal(m.tester_quantize(m.tester_volts(words)), words)


def test_tester_quantizer_other_scale():
    assert list(m.tester_quantize([0.3], bits=4, full_scale=2.0)) == [10]
    assert m.tester_volts([10], bits=4, full_scale=2.0)[0] == pytest.approx(0.3125)


def test_tester_quantizer_rejects_bad_words():
    for words in ([1024], [-1], [3.5], None, [float("nan")]):
        with pytest.raises(ValueError):
            m.tester_volts(words)
    with pytest.raises(ValueError):
        m.tester_quantize([0.0], bits=0)
    with pytest.raises(ValueError):
        m.tester_quantize([0.0], full_scale=-1.0)


# Coherent spectrum

def tone(n, cycles, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def test_thd_of_known_third_harmonic():
    record = tone(64, 13, 0.4) + tone(64, 39, 0.004)
    assert m.thd_db(record, 13) == pytest.approx(40.0, abs=0.01)
    assert m.fundamental_amplitude(record, 13) == pytest.approx(0.4)


def test_thd_sums_second_and_third():
    record = tone(100, 13) + tone(100, 26, 10 ** (-50 / 20)) + tone(100, 39, 10 ** (-46 / 20))
    expected = -10 * math.log10(10 ** -5 + 10 ** -4.6)
    assert m.thd_db(record, 13) == pytest.approx(expected, abs=0.01)


def test_thd_counts_aliased_harmonic_and_ignores_other_bins():
    # 2nd harmonic of bin 29 in 64 samples lands in bin 6
    record = tone(64, 29) + tone(64, 58, 0.01)
    assert m.thd_db(record, 29) == pytest.approx(40.0, abs=0.01)

    spur = tone(64, 29) + tone(64, 3, 0.01) + tone(64, 58, 0.001)
    assert m.thd_db(spur, 29) == pytest.approx(60.0, abs=0.01)


def test_thd_stops_at_ninth_harmonic():
    record = tone(64, 1) + tone(64, 9, 0.01) + tone(64, 10, 0.1)
    assert m.thd_db(record, 1) == pytest.approx(40.0, abs=0.01)


def test_thd_nyquist_bin():
    n = np.arange(16)
    record = tone(16, 1) + 0.01 * np.cos(np.pi * n)
    assert m.thd_db(record, 1) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)


@pytest.mark.parametrize("record, cycles", [
    (tone(15, 2), 2),
    (tone(64, 8), 8),
    (tone(64, 13), 33),
    (tone(64, 13), 0),
    (tone(64, 13), 3),
    (np.r_[tone(63, 13), np.nan], 13),
    (None, 13),
])
def test_thd_rejects_bad_records(record, cycles):
    with pytest.raises(ValueError):
        m.thd_db(record, cycles)
    with pytest.raises(ValueError):
        m.fundamental_amplitude(record, cycles)


def test_thd_rejects_silent_record():
    with pytest.raises(ValueError):
        m.thd_db(np.zeros(64), 1)
    with pytest.raises(ValueError):
        m.fundamental_amplitude(np.zeros(64), 1)


# Sampler delay and ideal input

def test_group_delay_of_rc():
    tau = 1e-9
    freq = np.logspace(6, 10, 401)
    phase = -np.arctan(2 * np.pi * freq * tau)
    f0 = 1 / (2 * np.pi * tau)
    assert m.group_delay(freq, phase, f0) == pytest.approx(tau / 2, rel=1e-3)
    assert m.group_delay(freq[::-1], phase[::-1], f0) == pytest.approx(tau / 2, rel=1e-3)


def test_group_delay_of_pure_delay_and_advance():
    tau = 2e-9
    freq = np.linspace(1e6, 1e9, 1001)
    delayed = np.angle(np.exp(-2j * np.pi * freq * tau))
    advanced = np.angle(np.exp(2j * np.pi * freq * tau))
    assert m.group_delay(freq, delayed, 3e8) == pytest.approx(tau, rel=1e-6)
    assert m.group_delay(freq, advanced, 3e8) == pytest.approx(-tau, rel=1e-6)


def test_group_delay_rejects_bad_sweeps():
    freq = np.array([1e6, 2e6, 3e6, 4e6])
    phase = np.zeros(4)
    with pytest.raises(ValueError):
        m.group_delay([1e6, 3e6, 2e6, 4e6], phase, 2e6)
    with pytest.raises(ValueError):
        m.group_delay(freq, phase, 5e6)
    with pytest.raises(ValueError):
        m.group_delay(freq, phase[:3], 2e6)
    with pytest.raises(ValueError):
        m.group_delay(freq, [0, 0, np.nan, 0], 2e6)


def test_ideal_samples_subtracts_delay():
    values = m.ideal_samples([0.0, 25e-9, 50e-9], lambda t: 1e6 * t, 1e-9)
    assert values == pytest.approx([-1e-3, 24e-3, 49e-3])


def test_ideal_samples_rejects_bad_source():
    with pytest.raises(ValueError):
        m.ideal_samples([0.0], 0.5, 0.0)
    with pytest.raises(ValueError):
        m.ideal_samples([0.0, 1.0], lambda t: np.nan, 0.0)
    with pytest.raises(ValueError):
        m.ideal_samples([0.0], lambda t: np.array([t, t]), 0.0)
    with pytest.raises(ValueError):
        m.ideal_samples([], lambda t: t, 0.0)


# Gain trim

class Bench:
    """Gains from a table: a sweep reads SHIFT high after its first code, a code of its own reads true."""

    def __init__(self, gains, shift=0.0):
        self.gains = list(gains)
        self.shift = shift
        self.sweeps = []
        self.calls = []

    def sweep(self, codes):
        self.sweeps.append(list(codes))
        return [self.gains[c] + (self.shift if index else 0.0) for index, c in enumerate(codes)]

    def gain(self, code):
        self.calls.append(code)
        return self.gains[code]

    def search(self, **options):
        return m.trim_search(self.sweep, self.gain, **options)


def linear(start, step):
    return [start + step * k for k in range(32)]


@pytest.mark.parametrize("gains, code", [
    (linear(4.05, 0.01), 0),
    (linear(3.60, 0.01), 31),
    (linear(3.52, 0.03), 16),
    (linear(3.50, 0.032), 16),
    (linear(3.53, 0.032), 15),
])
def test_trim_search_finds_closest(gains, code):
    bench = Bench(gains)
    found, gain, sweep, settled = bench.search()
    assert (found, gain) == (code, gains[code])
    assert sweep == {c: gains[c] for c in m.SWEEP_CODES}
    assert bench.sweeps == [list(m.SWEEP_CODES)]
    assert {c for c in (code - 1, code + 1) if 0 <= c <= 31} <= set(settled)
    assert len(bench.calls) == len(set(bench.calls)) <= 3


@pytest.mark.parametrize("gains, code", [
    (linear(3.52, 0.03), 16),
    (linear(3.53, 0.032), 15),
    (linear(4.05, 0.01), 0),
])
def test_trim_search_falling_curve(gains, code):
    found, gain, _, _ = Bench(gains[::-1]).search()
    assert (found, gain) == (31 - code, gains[code])


def test_trim_search_lower_neighbour():
    gains = linear(3.53, 0.03)
    gains[15] = 3.995
    found, gain, _, settled = Bench(gains).search()
    assert (found, gain) == (15, 3.995)
    assert {14, 16} <= set(settled)


def test_trim_search_compares_only_codes_of_their_own():
    gains = linear(3.52, 0.03)
    bench = Bench(gains, shift=0.04)
    found, gain, sweep, settled = bench.search()
    assert (found, gain) == (16, gains[16])
    assert sweep[24] == pytest.approx(gains[24] + 0.04)
    assert all(settled[c] == gains[c] for c in settled)


def test_trim_search_matches_exhaustive_on_monotonic_tables():
    rng = np.random.default_rng(7)
    for _ in range(200):
        steps = np.sort(rng.uniform(0.005, 0.05, 31))[::-1]
        gains = rng.uniform(3.3, 4.2) + np.r_[0, np.cumsum(steps)]
        for table in (gains, gains[::-1]):
            bench = Bench(table, shift=rng.uniform(-0.04, 0.04))
            found, gain, _, _ = bench.search()
            assert (found, gain) == (int(np.argmin(np.abs(table - 4.0))), table[found])
            assert len(bench.calls) <= 6


def test_trim_search_keeps_to_the_first_stretch():
    # rises to code 8, then falls through 4.00 near code 20
    gains = [4.03 + 0.01 * k for k in range(9)] + [4.11 - 0.021 * k for k in range(1, 24)]
    found, gain, _, _ = Bench(gains).search()
    assert (found, gain) == (0, 4.03)


def test_trim_search_climbs_to_a_peak_below_target():
    gains = [3.08 - 0.0015 * (k - 26) ** 2 for k in range(32)]
    found, gain, _, _ = Bench(gains).search()
    assert (found, gain) == (26, gains[26])
    with pytest.raises(ValueError, match="passes"):
        Bench(gains).search(passes=1)


def test_trim_branch_in_both_orders():
    rising = {0: 3.0, 8: 3.5, 16: 3.9, 24: 3.7, 31: 3.2}
    assert m.trim_branch(rising) == 16
    assert m.trim_branch({31 - c: g for c, g in rising.items()}) == 15
    assert m.trim_branch({0: 4.2, 8: 4.0, 16: 4.0, 24: 3.8}) == 24
    assert m.trim_branch({0: 4.2, 8: 3.9, 16: 4.1}) == 8


def test_trim_branch_ignores_a_dip_within_the_turn():
    # the sweep at ss_cold, which dips by 0.07 % from code 12 to 16
    sweep = {0: 2.415, 4: 2.580, 8: 2.682, 12: 2.914, 16: 2.912, 20: 3.047, 24: 3.085, 28: 3.154, 31: 3.177}
    assert m.trim_branch(sweep) == 31
    assert m.trim_branch(sweep, turn=0.0005) == 12
    assert m.trim_branch({0: 4.00, 8: 4.03, 16: 3.99}) == 16
    # the sweep at tt, which peaks at code 8 and falls through 4.00 near code 20
    sweep = {0: 4.029, 4: 4.076, 8: 4.101, 12: 4.089, 16: 4.079, 20: 4.011, 24: 3.928, 28: 3.812, 31: 3.648}
    assert m.trim_branch(sweep) == 8
    with pytest.raises(ValueError):
        m.trim_branch({0: 4.0})
    with pytest.raises(ValueError):
        m.trim_branch({0: 4.0, 8: -1.0})


def test_trim_search_rejects_bad_gains():
    good = lambda codes: [4.0] * len(codes)
    with pytest.raises(ValueError):
        m.trim_search(good, lambda code: float("nan"))
    with pytest.raises(ValueError):
        m.trim_search(good, lambda code: None)
    with pytest.raises(ValueError):
        m.trim_search(lambda codes: [4.0] * (len(codes) - 1), lambda code: 4.0)
    with pytest.raises(ValueError):
        m.trim_search(lambda codes: [None] + [4.0] * (len(codes) - 1), lambda code: 4.0)
    with pytest.raises(ValueError):
        m.trim_search(lambda codes: None, lambda code: 4.0)
    with pytest.raises(ValueError):
        m.trim_search(lambda codes: "4.0", lambda code: 4.0)
    with pytest.raises(ValueError):
        m.trim_search([4.0] * 32, lambda code: 4.0)
    with pytest.raises(ValueError):
        m.trim_search(good, lambda code: 4.0, bits=0)
    with pytest.raises(ValueError):
        m.trim_search(good, lambda code: 4.0, sweep_codes=[0, 0])
    with pytest.raises(ValueError):
        m.trim_search(good, lambda code: 4.0, sweep_codes=[0, 32])


def test_trim_figures_large_step_first_short_top():
    result = m.trim_figures([3.8, 3.95, 4.0, 4.05])
    assert result["step_max_pct"] == pytest.approx((3.95 / 3.8 - 1) * 100)
    assert result["range_margin_pct"] == pytest.approx(1.25)
    assert (result["best_code"], result["gain_trimmed"]) == (2, 4.0)


def test_trim_figures_large_step_last_short_bottom():
    result = m.trim_figures([3.95, 4.0, 4.03, 4.25])
    assert result["step_max_pct"] == pytest.approx((4.25 / 4.03 - 1) * 100)
    assert result["range_margin_pct"] == pytest.approx(1.25)
    assert result["best_code"] == 1


def test_trim_figures_range_missing_target():
    assert m.trim_figures([4.02, 4.1, 4.2])["range_margin_pct"] == pytest.approx(-0.5)
    assert m.trim_figures([3.7, 3.8, 3.96])["range_margin_pct"] == pytest.approx(-1.0)


def test_trim_figures_rejects_bad_tables():
    for gains in ([4.0], [], [4.0, np.nan], [0.0, 4.0], None):
        with pytest.raises(ValueError):
            m.trim_figures(gains)


# Power

def test_power_dc_on_uneven_steps():
    time = np.array([0.0, 1e-9, 5e-9, 100e-9])
    assert m.power_mw(time, np.full(4, 1.8), np.full(4, 0.5e-3)) == pytest.approx(0.9)


def test_power_integrates_trapezoids():
    time = np.array([0.0, 0.2, 1.0])
    current = np.array([0.0, 0.4e-3, 2e-3])
    assert m.power_mw(time, np.ones(3), current) == pytest.approx(1.0)


def test_power_sign_and_no_credit():
    time = np.linspace(0, 1e-6, 11)
    absorbing = (time, np.full(11, 1.2), np.full(11, -0.5e-3))
    assert m.power_mw(*absorbing) == pytest.approx(-0.6)
    assert m.total_power_mw([absorbing]) == 0.0

    delivering = (time, np.full(11, 1.8), np.full(11, 0.5e-3))
    small = (time, np.full(11, 0.65), np.full(11, 0.2e-3))
    total = m.total_power_mw([delivering, absorbing, small])
    assert total == pytest.approx(0.9 + 0.13)


def test_power_rejects_bad_records():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        m.power_mw(time, np.ones(3), np.ones(2))
    with pytest.raises(ValueError):
        m.power_mw([0.0, 2.0, 1.0], np.ones(3), np.ones(3))
    with pytest.raises(ValueError):
        m.power_mw([1.0, 1.0, 1.0], np.ones(3), np.ones(3))
    with pytest.raises(ValueError):
        m.power_mw(time, np.ones(3), [1.0, np.inf, 1.0])
    with pytest.raises(ValueError):
        m.total_power_mw([])
    with pytest.raises(ValueError):
        m.total_power_mw([(time, np.ones(3))])


# ngspice wrdata files

def test_read_wrdata_case():
    data = m.read_wrdata(CASES / "wrdata_rc.txt", ["v(inp)", "v(outp)"])
    assert set(data) == {"time", "v(inp)", "v(outp)"}
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert data["v(inp)"] == pytest.approx([0.9, 0.925, 0.95, 0.975, 1.0])
    assert data["v(outp)"] == pytest.approx([1.2, 1.15, 1.1, 1.05, 1.0])


@pytest.mark.parametrize("garble", [
    lambda text: text.rsplit(maxsplit=1)[0],
    lambda text: text.replace("9.500000000e-01", "9.5O0000000e-01"),
    lambda text: text.replace("2.000000000e-09", "2.500000000e-09", 1),
    lambda text: text.replace("9.750000000e-01", "nan"),
    lambda text: "\n",
])
def test_read_wrdata_rejects_garbled_file(tmp_path, garble):
    path = tmp_path / "garbled.txt"
    path.write_text(garble((CASES / "wrdata_rc.txt").read_text()))
    with pytest.raises(ValueError):
        m.read_wrdata(path, ["v(inp)", "v(outp)"])


def test_read_wrdata_rejects_missing_file_and_bad_names(tmp_path):
    with pytest.raises(ValueError):
        m.read_wrdata(tmp_path / "absent.txt", ["v(inp)"])
    with pytest.raises(ValueError):
        m.read_wrdata(CASES / "wrdata_rc.txt", ["v(inp)"])
    with pytest.raises(ValueError):
        m.read_wrdata(CASES / "wrdata_rc.txt", "v(inp)")
    with pytest.raises(ValueError):
        m.read_wrdata(CASES / "wrdata_rc.txt", ["v(inp)", "v(inp)"])
