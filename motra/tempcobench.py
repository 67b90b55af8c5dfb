"""tempco bench: trim code found at 27 C, then the gain at -20, 27 and 85 C.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys

from . import measure
from .ngspice import Session, SimulationError
from .pampbench import ResiduePath, search

TEMPERATURES = (-20, 27, 85)
SEARCH_TEMPERATURE = 27


def main():
    try:
        session = Session()
        code, searched, _ = search(ResiduePath(session, temp=SEARCH_TEMPERATURE))
        print(f"trim_code = {code}")
        worst = 0.0
        for temp in TEMPERATURES:
            # The search takes its gain from a run settled at the code, so 27 C is not run again.
            if temp == SEARCH_TEMPERATURE:
                gain = searched
            else:
                gain = ResiduePath(session, temp=temp).gain(code, f"tempco_{temp}")[0]
            print(f"gain_{temp:+d}c = {gain:.5f}".replace("+", "p").replace("-", "m"))
            worst = max(worst, abs(gain / measure.GAIN - 1) * 100)
        print(f"gain_dev_pct = {worst:.4f}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"tempco bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
