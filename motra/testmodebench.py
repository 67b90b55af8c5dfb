"""testmode bench: gain from forced codes 0 and +1 through a 10-bit tester quantizer, against the direct gain.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys

import numpy as np

from . import measure, residue
from .ngspice import Session, SimulationError
from .pampbench import SETTLE, ResiduePath, search

CHORD_INPUTS = list(np.linspace(0.0, measure.STEP, 9))
# the rest of the D = 0 region, for the direct least-squares gain
LOWER_INPUTS = [-0.125, -0.09375, -0.0625, -0.03125]


def main():
    try:
        session = Session()
        zero = ResiduePath(session, fcode=3)
        code, _, _ = search(zero)
        print(f"trim_code = {code}")

        held0, res0, data0 = zero.run("testmode_d0", SETTLE + CHORD_INPUTS + LOWER_INPUTS, code)
        one = ResiduePath(session, fcode=4)
        one.levels, one.first_sample, one.in_step = zero.levels, zero.first_sample, True
        held1, res1, data1 = one.run("testmode_d1", SETTLE + CHORD_INPUTS, code)
        for name, path, data in (("d0", zero, data0), ("d1", one, data1)):
            settle = path.settle(data, len(SETTLE))
            print(f"settle_{name}_mv = {settle * 1e3:.4f}")
            if settle > residue.SETTLE_LIMIT:
                raise SimulationError(f"{name}: zero-input conversions still differ by {settle * 1e3:.2f} mV")

        n = len(SETTLE)
        direct = measure.fit_gain(held0[n:], res0[n:])
        words0 = measure.tester_quantize(res0[n:n + len(CHORD_INPUTS)])
        words1 = measure.tester_quantize(res1[n:])
        chord = measure.chord_gain(held1[n:], measure.tester_volts(words0), measure.tester_volts(words1))
        print(f"gain_direct = {direct:.5f}")
        print(f"gain_chords = {chord:.5f}")
        print(f"gain_err_pct = {abs(chord / direct - 1) * 100:.4f}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"testmode bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
