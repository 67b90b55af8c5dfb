"""centres bench: the whole stage on held inputs at the centre of each code region.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys

import numpy as np

from . import measure, residue
from .ngspice import Session, SimulationError
from .pampbench import TMAX, ResiduePath
from .stagebench import CIRCUIT, LEVELS, SETTLE, initial_conditions

# At a region's centre the ideal residue is zero whatever the gain, so the
# figure reads the sub-DAC levels and the code each one is driven from.
CENTRES = [measure.STEP * d for d in (0, 1, -1, 2, -2, 3, -3)]
TRIM_CODE = 16


def run(session, path, inputs):
    """Residues and registered codes of the whole stage for held INPUTS."""
    for attempt in range(2):
        points = residue.staircase(path.first_sample, inputs)
        vcm = session.params["vcm"]
        lines = [f".param tclk={residue.CLOCK:.6e}",
                 f"Vinp inp_src 0 {residue.pwl([(t, vcm + v / 2) for t, v in points])}",
                 f"Vinn inn_src 0 {residue.pwl([(t, vcm - v / 2) for t, v in points])}"]
        lines += [f"Vt{bit} t{bit} 0 {session.vdd if TRIM_CODE >> bit & 1 else 0}" for bit in range(5)]
        lines += [f".include {session.root / level}" for level in LEVELS]
        lines.append(f".include {session.root / CIRCUIT}")

        lines.append(initial_conditions(session.vdd, path.bias_levels()))

        nodes = ["xstage.se", "d", "loadp", "loadn"] + [f"tq{k}" for k in range(1, 7)]
        vectors = " ".join(f"v({n})" for n in nodes)
        stop = path.first_sample + len(inputs) * residue.CONVERSION + 10e-9
        lines += [".option method=trap klu", f".save {vectors}", f".tran 1n {stop:.4e} 0 {TMAX}",
                  ".control", "run", f"wrdata centres.txt {vectors}", ".endc"]
        session.run("centres", "\n".join(lines), minutes=max(20, len(inputs) // 2))
        data = measure.read_wrdata(session.folder / "centres.txt", nodes)
        data["se"] = data["xstage.se"]

        time = data["time"]
        instants, residues = residue.conversions(time, data["xstage.se"], data["d"],
                                                 data["loadp"] - data["loadn"], session.vdd)
        if len(instants) < len(inputs):
            raise SimulationError(f"centres: {len(instants)} conversions for {len(inputs)} inputs")

        # The quarter counter has no reset: conversion k must hold input k,
        # or the inputs are retimed once to the first sample.
        held = residue.held_inputs(points, instants, inputs)
        if held is None:
            path.first_sample = float(instants[0])
            continue

        half = session.vdd / 2
        handovers = residue.edges(time, data["d"], half)
        reads = np.array([handovers[handovers > t][0] + residue.READ_AFTER for t in instants[:len(inputs)]])
        bits = np.array([residue.sample(time, data[f"tq{k}"], reads) > half for k in range(1, 7)])
        return held, residues[:len(inputs)], bits.sum(axis=0) - 3, data
    raise SimulationError("centres: the first sample or the input steps still fall out of step with the clock")


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        # A short residue-path run finds the first sample, so the stage is
        # not simulated twice where the counter starts late.
        path.align()
        inputs = [0.0] * SETTLE + CENTRES
        held, residues, codes, data = run(session, path, inputs)

        settle = path.settle(data, SETTLE)
        print(f"settle_mv = {settle * 1e3:.4f}")
        if settle > residue.SETTLE_LIMIT:
            raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV")

        chosen = slice(SETTLE, None)
        print(f"trim_code = {TRIM_CODE}")
        print(f"code_err_lsb = {measure.code_errors(codes[chosen], held[chosen])}")
        errors = measure.residue_errors(residues[chosen], codes[chosen], held[chosen])
        print(f"centre_err_pct_fs = {errors['worst_pct_fs']:.4f}")
        for d, worst in sorted(errors["by_code"].items()):
            print(f"centre_err_pct_fs_d{d:+d} = {worst:.4f}".replace("+", "p").replace("-", "m"))
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"centres bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
