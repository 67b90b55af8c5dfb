"""trim bench: residue gain at all 32 trim codes, then the code closest to 4.00.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys
from . import measure
from .ngspice import Session, SimulationError
from .pampbench import ResiduePath

CODES = range(32)


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        gains = [path.gain(code, f"gain_{code}")[0] for code in CODES]
        for code, gain in zip(CODES, gains):
            print(f"gain_code_{code} = {gain:.5f}")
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
