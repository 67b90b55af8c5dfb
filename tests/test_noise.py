import math

import numpy as np
import pytest

from motra import noisebench as nb
from motra.ngspice import SimulationError

KT_300 = nb.BOLTZMANN * 300.0
ROOM = 300.0 - 273.15


# kT/C

def test_ktc_of_one_picofarad_at_300_k():
    assert nb.ktc_uvrms(1e-12, ROOM) == pytest.approx(64.4, abs=0.05)


def test_ktc_follows_temperature_and_capacitance():
    assert nb.ktc_uvrms(0.5e-12, ROOM) == pytest.approx(64.36 * math.sqrt(2), rel=1e-3)
    assert nb.ktc_uvrms(1e-12, 85) == pytest.approx(64.36 * math.sqrt(358.15 / 300), rel=1e-3)


@pytest.mark.parametrize("capacitance, temp_c", [(0, 27), (-1e-12, 27), ("1p", 27), (1e-12, -300), (1e-12, None)])
def test_ktc_rejects_bad_input(capacitance, temp_c):
    with pytest.raises(ValueError):
        nb.ktc_uvrms(capacitance, temp_c)


# Top plates and gates

def test_top_plates_of_one_picofarad_give_ktc_differentially():
    variance = nb.top_plate_variance((1e-12, 1e-12), (1.0, 1.0), (0.5, 0.5), ROOM)
    assert math.sqrt(variance) * 1e6 == pytest.approx(64.4, abs=0.05)


def test_top_plates_one_gate_alone_doubles_the_power():
    shared = nb.top_plate_variance((1e-12, 1e-12), (1.0, 1.0), (0.5, 0.5), ROOM)
    alone = nb.top_plate_variance((1e-12, 1e-12), (1.0, 1.0), (1.0, 1e-30), ROOM)
    assert alone == pytest.approx(2 * shared, rel=1e-6)


def test_top_plates_attenuation_refers_through_its_square():
    full = nb.top_plate_variance((1e-12, 1e-12), (1.0, 1.0), (0.5, 0.5), ROOM)
    half = nb.top_plate_variance((1e-12, 1e-12), (0.5, 0.5), (0.5, 0.5), ROOM)
    assert half == pytest.approx(4 * full, rel=1e-9)


def test_top_plates_unequal_in_both_orders():
    one = nb.top_plate_variance((1e-12, 2e-12), (0.8, 0.6), (0.7, 0.3), ROOM)
    other = nb.top_plate_variance((2e-12, 1e-12), (0.6, 0.8), (0.3, 0.7), ROOM)
    expected = 2 * KT_300 * (0.49 / (1e-12 * 0.64) + 0.09 / (2e-12 * 0.36))
    assert one == pytest.approx(expected, rel=1e-9)
    assert other == pytest.approx(expected, rel=1e-9)


def test_isolation_keeps_the_series_capacitance():
    variance = nb.isolation_variance((0.25e-12, 0.25e-12), (1e-12, 1e-12), (1.0, 1.0), (0.5, 0.5), ROOM)
    assert variance == pytest.approx(KT_300 * 0.75 / 0.25e-12, rel=1e-9)


@pytest.mark.parametrize("gate, island", [((1e-12, 0.2e-12), (1e-12, 1e-12)), ((0.2e-12, 2e-12), (1e-12, 1e-12))])
def test_isolation_rejects_a_gate_as_large_as_its_island(gate, island):
    with pytest.raises(ValueError):
        nb.isolation_variance(gate, island, (1.0, 1.0), (0.5, 0.5), ROOM)


@pytest.mark.parametrize("pair", [None, "np", (1e-12,), (1e-12, 1e-12, 1e-12), (1e-12, float("nan")),
                                  (1e-12, -1e-12)])
def test_gate_terms_reject_bad_pairs(pair):
    with pytest.raises(ValueError):
        nb.top_plate_variance(pair, (1.0, 1.0), (0.5, 0.5), ROOM)


def test_shares_follow_gm_times_attenuation_in_both_orders():
    assert nb.shares((3e-4, 1e-4), (0.8, 0.8)) == pytest.approx((0.75, 0.25))
    assert nb.shares((1e-4, 3e-4), (0.8, 0.8)) == pytest.approx((0.25, 0.75))
    assert nb.shares((1e-4, 1e-4), (0.9, 0.3)) == pytest.approx((0.75, 0.25))


def test_attenuation_of_a_top_plate_moving_against_the_input():
    assert nb.attenuation(-0.0772, 0.1) == pytest.approx(0.772)
    assert nb.attenuation(0.0772, -0.1) == pytest.approx(0.772)


@pytest.mark.parametrize("top, step", [(0.0772, 0.1), (-0.2, 0.1), (0.0, 0.1), (-0.05, 0.0), ("x", 0.1)])
def test_attenuation_rejects_a_wrong_sign_or_size(top, step):
    with pytest.raises(ValueError):
        nb.attenuation(top, step)


# Output terms

def test_reset_of_both_outputs_referred_by_the_gain():
    variance = nb.reset_variance(0.5e-12, 4.0, ROOM)
    assert variance == pytest.approx(2 * KT_300 / 0.5e-12 / 16, rel=1e-9)


@pytest.mark.parametrize("cout, gain", [(0, 4.0), (0.5e-12, 0), (0.5e-12, -4.0), (None, 4.0)])
def test_reset_rejects_bad_input(cout, gain):
    with pytest.raises(ValueError):
        nb.reset_variance(cout, gain, ROOM)


FREQ = np.geomspace(1e3, 1e11, 161)


def test_white_current_over_a_window_gives_half_its_length():
    assert nb.charge_variance(FREQ, np.full(FREQ.size, 1e-23), 6.25e-9) == pytest.approx(1e-23 * 6.25e-9 / 2,
                                                                                       rel=5e-3)


def test_window_variance_doubles_with_length_and_density():
    base = nb.charge_variance(FREQ, np.full(FREQ.size, 1e-23), 6.25e-9)
    assert nb.charge_variance(FREQ, np.full(FREQ.size, 1e-23), 12.5e-9) == pytest.approx(2 * base, rel=1e-2)
    assert nb.charge_variance(FREQ, np.full(FREQ.size, 2e-23), 6.25e-9) == pytest.approx(2 * base, rel=1e-9)


def test_window_passes_only_the_average_far_above_its_corner():
    freq = np.concatenate([[1e3, 9.99e9], np.geomspace(1e10, 1e11, 41)])
    psd = np.concatenate([[1e-40, 1e-40], np.full(41, 1e-23)])
    expected = 1e-23 / (2 * np.pi**2 * 1e10)
    assert nb.charge_variance(freq, psd, 6.25e-9) == pytest.approx(expected, rel=2e-2)


def test_flicker_noise_adds_to_the_white_floor():
    white = np.full(FREQ.size, 1e-23)
    flicker = white * (1 + 1e6 / FREQ)
    assert nb.charge_variance(FREQ, flicker, 6.25e-9) > 1.05 * nb.charge_variance(FREQ, white, 6.25e-9)


def test_overlap_refers_the_charge_through_cout_and_gain():
    variance = nb.overlap_variance(FREQ, np.full(FREQ.size, 1e-23), 6.25e-9, 0.5e-12, 4.0)
    assert variance == pytest.approx(1e-23 * 6.25e-9 / 2 / 0.25e-24 / 16, rel=5e-3)


@pytest.mark.parametrize("freq, psd, length", [
    (FREQ[::-1], np.full(FREQ.size, 1e-23), 6.25e-9),
    (FREQ, np.full(FREQ.size - 1, 1e-23), 6.25e-9),
    (FREQ, -np.full(FREQ.size, 1e-23), 6.25e-9),
    (FREQ, np.full(FREQ.size, np.nan), 6.25e-9),
    (FREQ, np.full(FREQ.size, 1e-23), 0.0),
    (np.concatenate([[0.0], FREQ[1:]]), np.full(FREQ.size, 1e-23), 6.25e-9),
    ("1k 1g", np.full(FREQ.size, 1e-23), 6.25e-9),
    (None, np.full(FREQ.size, 1e-23), 6.25e-9),
])
def test_window_rejects_garbled_spectra(freq, psd, length):
    with pytest.raises(ValueError):
        nb.charge_variance(freq, psd, length)


def test_total_adds_in_power():
    assert nb.total_uvrms([9e-8, 16e-8]) == pytest.approx(500.0)


@pytest.mark.parametrize("variances", [[], None, "1e-8", [1e-8, -1e-8], [1e-8, float("inf")]])
def test_total_rejects_bad_parts(variances):
    with pytest.raises(ValueError):
        nb.total_uvrms(variances)


# Capacitance from an AC probe

def _series_response(capacitance, conductance, frequency, nodes):
    return nodes / complex(conductance, 2 * math.pi * frequency * capacitance)


def test_capacitance_of_two_probed_nodes():
    v = _series_response(1e-12, 1e-3, 1e7, 2)
    assert nb.node_capacitance(1e7, v.real, v.imag, nodes=2) == pytest.approx(1e-12, rel=1e-9)
    assert nb.node_capacitance(1e7, v.real, v.imag, nodes=1) == pytest.approx(0.5e-12, rel=1e-9)


@pytest.mark.parametrize("v_re, v_im", [(1e3, 0.0), (1e3, 50.0), (0.0, 0.0), ("1", 0.0), (float("nan"), -1.0)])
def test_capacitance_rejects_a_response_that_is_not_capacitive(v_re, v_im):
    with pytest.raises(ValueError):
        nb.node_capacitance(1e7, v_re, v_im)


# ngspice output

def test_printed_values():
    text = "Doing analysis\nid_n = 4.43e-05\n gm_n = 3.37e-04 \nother = 1\n"
    assert nb.printed(text, ["id_n", "gm_n"]) == {"id_n": 4.43e-05, "gm_n": 3.37e-04}


@pytest.mark.parametrize("text", ["id_n = 4e-5\n", "id_n = 4e-5\ngm_n = nan\n", "id_n = 4e-5\ngm_n = 3e-4,0\n",
                                  "id_n = 4e-5\ngm_n = 1\ngm_n = 2\n", ""])
def test_printed_rejects_missing_or_garbled_values(text):
    with pytest.raises(ValueError):
        nb.printed(text, ["id_n", "gm_n"])


def test_poly_noise_adds_the_resistor_bodies():
    text = ("onoise_total = 1e-4\nonoise_total_r.xpamp.xbias.xres_1.rbody = 3e-5\n"
            "onoise_total_r.xpamp.xbias.xres_1.rbody_thermal = 3e-5\n"
            "onoise_total_r.xpamp.xbias.xres_2.rbody = 4e-5\nonoise_total_r.xpamp.xbias.xres_2.rhead = 9e-5\n")
    assert nb.poly_noise(text) == pytest.approx(5e-5)


@pytest.mark.parametrize("text", ["onoise_total = 1e-4\n", "onoise_total_r.x.xres_1.rbody = 0.0\n"])
def test_poly_noise_fails_without_resistor_noise(text):
    with pytest.raises(SimulationError):
        nb.poly_noise(text)


def test_bench_fails_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert nb.main([]) == 1


def test_replica_currents_match_in_both_orders():
    transient = {"n": 44e-6, "p": 15e-6}
    assert nb.matching_currents(transient, {"n": 46.2e-6, "p": 14.7e-6}) == pytest.approx(0.05)
    assert nb.matching_currents({"n": 15e-6, "p": 44e-6}, {"n": 14.7e-6, "p": 46.2e-6}) == pytest.approx(0.05)


@pytest.mark.parametrize("replica", [{"n": 44e-6, "p": 30e-6}, {"n": 22e-6, "p": 15e-6}, {"n": 44e-6},
                                     {"n": 44e-6, "p": 0.0}, {"n": "44u", "p": 15e-6}])
def test_replica_currents_that_disagree_fail(replica):
    with pytest.raises(ValueError):
        nb.matching_currents({"n": 44e-6, "p": 15e-6}, replica)
