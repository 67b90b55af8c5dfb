"""thd bench: mid-scale forced code, the corner's trim code, input set for a 0.8 Vppd output.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import math
import sys

from . import measure, residue
from .ngspice import Session, SimulationError
from .pampbench import SETTLE, ResiduePath, search

SAMPLES = 64
CYCLES = 7
OUTPUT_PEAK = 0.4
TOLERANCE = 0.02


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        code, gain, _ = search(path)
        print(f"trim_code = {code}")

        amplitude = OUTPUT_PEAK / gain
        for attempt in range(2):
            inputs = [amplitude * math.sin(2 * math.pi * CYCLES * k / SAMPLES) for k in range(SAMPLES)]
            _, values, data = path.run(f"thd_{attempt}", SETTLE + inputs, code)
            settle = path.settle(data, len(SETTLE))
            if settle > residue.SETTLE_LIMIT:
                raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV")
            record = values[len(SETTLE):]
            peak = measure.fundamental_amplitude(record, CYCLES)
            if abs(peak / OUTPUT_PEAK - 1) <= TOLERANCE:
                break
            amplitude *= OUTPUT_PEAK / peak
        else:
            raise SimulationError(f"output fundamental {2 * peak:.4f} Vppd, not 0.8 Vppd")
        print(f"settle_mv = {settle * 1e3:.4f}")
        print(f"input_vppd = {2 * amplitude:.5f}")
        print(f"output_vppd = {2 * peak:.5f}")
        print(f"thd_db = {measure.thd_db(record, CYCLES):.3f}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"thd bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
