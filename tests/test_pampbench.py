import numpy as np
import pytest

from motra import pampbench as pb

GAINS = {0: 4.03, 8: 4.10, 31: 3.62}


def residues(inputs, per_conversion, offset=0.002):
    return [GAINS[code] * vin + offset for vin, code in zip(inputs, per_conversion)]


@pytest.mark.parametrize("codes", [[0, 8, 31], [31, 8, 0]])
def test_code_run_pairs_give_each_code_its_gain(codes):
    inputs, per_conversion, pairs = pb.code_run(codes)
    assert len(inputs) == len(per_conversion)
    assert inputs[:len(pb.SETTLE)] == pb.SETTLE
    assert inputs[-len(pb.TRAIL):] == pb.TRAIL
    gains = pb.pair_gains(inputs, residues(inputs, per_conversion), pairs)
    assert gains == pytest.approx([GAINS[c] for c in codes], rel=1e-12)
    for code, low in zip(codes, pairs):
        assert per_conversion[low] == per_conversion[low + 1] == code
        assert (inputs[low], inputs[low + 1]) == tuple(pb.GAIN_INPUTS)


def test_code_run_first_pair_follows_the_settle():
    inputs, per_conversion, pairs = pb.code_run([5, 6])
    assert pairs == [len(pb.SETTLE), len(pb.SETTLE) + 2]
    assert set(per_conversion[:pairs[0] + 2]) == {5}


def test_pair_gains_catches_a_swapped_pair_and_a_short_record():
    inputs, per_conversion, pairs = pb.code_run([0, 8])
    values = residues(inputs, per_conversion)
    swapped = list(inputs)
    swapped[pairs[1]], swapped[pairs[1] + 1] = swapped[pairs[1] + 1], swapped[pairs[1]]
    with pytest.raises(ValueError, match="does not rise"):
        pb.pair_gains(swapped, values, pairs)
    with pytest.raises(ValueError):
        pb.pair_gains(inputs[:-3], values[:-3], pairs)
    with pytest.raises(ValueError):
        pb.pair_gains(inputs, values[:-1], pairs)
    with pytest.raises(ValueError):
        pb.pair_gains(inputs, [np.nan] + values[1:], pairs)
    with pytest.raises(ValueError):
        pb.code_run([])


class _Session:
    vdd = 1.8
    params = {"vcm": 0.9}

    def __init__(self, root):
        self.root = root


def _level(line, time):
    values = [float(v) for v in line[line.index("pwl(") + 4:-1].split()]
    return float(np.interp(time, values[0::2], values[1::2]))


@pytest.mark.parametrize("codes", [[31, 0, 0], [0, 31, 31]])
def test_trim_code_is_set_before_its_conversions_a(codes, tmp_path):
    # The units take their charge at a's rise, a quarter after the sample
    # and after the input's step, so the code must already hold then.
    path = pb.ResiduePath(_Session(tmp_path))
    circuit, _ = path._circuit([0.0, 0.1, -0.1], codes)
    line = next(l for l in circuit.splitlines() if l.startswith("Vt0 "))
    for k, code in enumerate(codes):
        a_rise = path.first_sample + k * 4 * path.tclk + path.tclk
        assert _level(line, a_rise) == pytest.approx(1.8 if code & 1 else 0.0)
