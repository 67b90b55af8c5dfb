"""stage bench: trim search on the residue path, then the whole stage on a coherent sine.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import math
import sys

import numpy as np

from . import measure, residue
from .ngspice import Session, SimulationError
from .pampbench import TMAX, ResiduePath, search

CIRCUIT = "benches/stage.cir"
SAMPLER_AC = "benches/sampler_ac.sp"
# levels above the leaf cells, which signoff does not list
LEVELS = ("spice/motra_subadc.spice", "spice/motra_stage.spice")
SAMPLES = 100
CYCLES = 13
SETTLE = 10
AMPLITUDE = 0.5
SOURCES = ("vdd", "vrefp", "vrefn", "vrdp", "vrdn", "vcm", "vcmo")


def group_delay(session):
    """The sampler's group delay at the input frequency, from its AC deck."""
    lines = (session.root / SAMPLER_AC).read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    log = session.run("sampler_ac", body)
    for line in log.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] == "group_delay_ns":
            return float(fields[1]) * 1e-9
    raise SimulationError("sampler_ac: group_delay_ns not printed")


def initial_conditions(vdd, levels):
    """The .ic line that starts the stage's top plates, gates and Cdeg at their bias."""
    vbn, vbp = levels
    starts = [(f"xstage.{n}", vbn) for n in ("xnp", "xnn", "xpamp.gnp", "xpamp.gnn")]
    starts += [(f"xstage.{n}", vbp) for n in ("xpp", "xpn", "xpamp.gpp", "xpamp.gpn")]
    starts += [(f"xstage.xpamp.{n}", vdd) for n in ("cdnp", "cdnn")]
    starts += [(f"xstage.xpamp.{n}", 0.0) for n in ("cdpp", "cdpn")]
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in starts)


def record(session, code, first_sample, levels, settle=SETTLE, samples=SAMPLES):
    """Simulates the stage; the sine starts a conversion before the first recorded sample."""
    frequency = CYCLES / SAMPLES / residue.CONVERSION
    start = first_sample + (settle - 1) * residue.CONVERSION + residue.STEP_AFTER_SAMPLE
    vcm = session.params["vcm"]
    lines = [f".param tclk={residue.CLOCK:.6e}",
             f"Vinp inp_src 0 sin({vcm} {AMPLITUDE / 2} {frequency:.6e} {start:.6e})",
             f"Vinn inn_src 0 sin({vcm} {-AMPLITUDE / 2} {frequency:.6e} {start:.6e})"]
    for bit in range(5):
        lines.append(f"Vt{bit} t{bit} 0 {session.vdd if code >> bit & 1 else 0}")
    for level in LEVELS:
        lines.append(f".include {session.root / level}")
    lines.append(f".include {session.root / CIRCUIT}")
    stop = first_sample + (settle + samples + 1) * residue.CONVERSION + 4e-9
    nodes = ["xstage.se", "d", "loadp", "loadn"] + [f"tq{k}" for k in range(1, 7)]
    currents = [f"i({name})" for name in SOURCES]
    lines.append(initial_conditions(session.vdd, levels))
    vectors = " ".join(f"v({n})" for n in nodes) + " " + " ".join(currents)
    lines += [".option method=trap klu", f".save {vectors}", f".tran 1n {stop:.4e} 0 {TMAX}", ".control", "run",
              f"wrdata stage.txt {vectors}", ".endc"]
    session.run("stage", "\n".join(lines), minutes=40)
    data = measure.read_wrdata(session.folder / "stage.txt", nodes + currents)
    return data, start, frequency


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        code, gain, _ = search(path)
        print(f"trim_code = {code}")
        print(f"gain_at_code = {gain:.5f}")
        delay = group_delay(session)
        print(f"group_delay_ns = {delay * 1e9:.4f}")

        data, start, frequency = record(session, code, path.first_sample, path.bias_levels())
        time = data["time"]
        half = session.vdd / 2
        instants, residues = residue.conversions(time, data["xstage.se"], data["d"],
                                                 data["loadp"] - data["loadn"], session.vdd)
        handovers = residue.edges(time, data["d"], half)
        reads = np.array([handovers[handovers > t][0] + residue.READ_AFTER for t in instants])
        bits = np.array([residue.sample(time, data[f"tq{k}"], reads) > half for k in range(1, 7)])
        codes = bits.sum(axis=0) - 3

        zero = instants < start
        settle = 0.0
        for side in ("loadp", "loadn"):
            _, values = residue.conversions(time, data["xstage.se"], data["d"], data[side], session.vdd)
            settle = max(settle, residue.settle_error(values[:int(zero.sum())]))
        print(f"settle_mv = {settle * 1e3:.4f}")
        if settle > residue.SETTLE_LIMIT:
            raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV")
        first = int(np.argmax(~zero))
        chosen = slice(first, first + SAMPLES)
        if instants[chosen].size < SAMPLES:
            raise SimulationError(f"{instants[chosen].size} recorded conversions, need {SAMPLES}")

        source = lambda t: AMPLITUDE * math.sin(2 * math.pi * frequency * (t - start)) if t > start else 0.0
        ideal = measure.ideal_samples(instants[chosen], source, delay)
        print(f"code_err_lsb = {measure.code_errors(codes[chosen], ideal)}")
        errors = measure.residue_errors(residues[chosen], codes[chosen], ideal)
        print(f"residue_err_pct_fs = {errors['worst_pct_fs']:.4f}")
        for d, worst in sorted(errors["by_code"].items()):
            print(f"residue_err_pct_fs_d{d:+d} = {worst:.4f}".replace("+", "p").replace("-", "m"))

        window = (time >= instants[first]) & (time <= instants[first] + SAMPLES * residue.CONVERSION)
        total = 0.0
        for name in SOURCES:
            level = session.vdd if name == "vdd" else session.params[name]
            delivered = measure.power_mw(time[window], np.full(window.sum(), level),
                                         -data[f"i({name})"][window])
            print(f"power_{name}_mw = {delivered:.4f}")
            total += max(delivered, 0.0)
        print(f"power_mw = {total:.4f}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
