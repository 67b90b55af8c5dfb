"""trim bench: residue gain at all 32 trim codes in one run, then the code closest to 4.00.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys

from . import measure, residue
from .ngspice import Session, SimulationError
from .pampbench import SETTLE, TRAIL, ResiduePath

CODES = range(32)
STEP = 0.1
# The run settles at the first code, so that code needs no transition of its
# own. Each code takes a conversion to move the bias nodes, then two measured ones.
PATTERN = (-STEP, -STEP, STEP)


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        inputs = list(SETTLE) + [v for _ in CODES for v in PATTERN] + list(TRAIL)
        codes = [CODES[0]] * len(SETTLE) + [c for c in CODES for _ in PATTERN] + [CODES[-1]] * len(TRAIL)
        _, values, data = path.run("sweep", inputs, codes)
        settle = path.settle(data, len(SETTLE))
        print(f"settle_mv = {settle * 1e3:.4f}")
        if settle > residue.SETTLE_LIMIT:
            raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV")
        gains = []
        for index, code in enumerate(CODES):
            low, high = values[len(SETTLE) + index * len(PATTERN) + 1:][:2]
            gains.append((high - low) / (2 * STEP))
            print(f"gain_code_{code} = {gains[-1]:.5f}")
        figures = measure.trim_figures(gains)
        print(f"trim_code = {figures['best_code']}")
        print(f"gain_trimmed = {figures['gain_trimmed']:.5f}")
        print(f"step_max_pct = {figures['step_max_pct']:.4f}")
        print(f"range_margin_pct = {figures['range_margin_pct']:.4f}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
