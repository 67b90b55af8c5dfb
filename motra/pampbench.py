"""pamp bench: the residue path at the mid-scale forced code, trim search and amplifier figures.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import sys

import numpy as np

from . import measure, residue
from .ngspice import Session, SimulationError

CIRCUIT = "benches/residue_path.cir"
# The clock edges set the integration window, so the step is capped to time them well.
TMAX = "50p"
# OUT's common mode settles from the benches' start within about eight conversions.
SETTLE = [0.0] * 10
GAIN_INPUTS = [-0.1, 0.1]
# the same input after a -0.5 V and after a +0.5 V residue
CARRY_INPUTS = [-0.125, 0.05, 0.125, 0.05]
# The last conversion of a run has no input step in its hold and reads about
# 0.5 mV off the others (step pattern), so every run ends with one more.
TRAIL = [0.0]
# A first run out of step with the clock is simulated twice (see run), so a
# path's first long run is preceded by this short one, which takes the retime.
ALIGN_INPUTS = [0.0, 0.1]
# Gate, channel and Cdeg nodes of side P, which drives OUTN
PROBES = {
    "gate_n": "xpamp.gnp", "gate_p": "xpamp.gpp", "top_n": "xnp", "top_p": "xpp",
    "gate_nn": "xpamp.gnn", "gate_pn": "xpamp.gpn", "top_nn": "xnn", "top_pn": "xpn",
    "cdeg_n": "xpamp.cdnp", "cdeg_p": "xpamp.cdpp", "outp": "outp", "outn": "outn",
    "vbn": "vbn", "vbp": "vbp", "a": "a",
}


class ResiduePath:
    def __init__(self, session, fcode=3, tclk=residue.CLOCK, temp=None):
        self.session = session
        self.fcode = fcode
        self.tclk = tclk
        self.temp = temp
        self.first_sample = 12.5e-9
        self.levels = None
        self.runs = 0
        self.in_step = False

    def bias_levels(self):
        """VBN and VBP from an operating point, for the top plates' start."""
        if self.levels is None:
            body = self._circuit([0.0], 0)[0] + "\n.control\nop\nprint v(vbn) v(vbp)\n.endc"
            log = self.session.run(f"op_{self.fcode}_{self.temp}", body)
            values = {}
            for line in log.read_text().splitlines():
                fields = line.replace("=", " ").split()
                if len(fields) == 2 and fields[0] in ("v(vbn)", "v(vbp)"):
                    values[fields[0]] = float(fields[1])
            if len(values) != 2:
                raise SimulationError("pamp_op: VBN and VBP not printed")
            self.levels = (values["v(vbn)"], values["v(vbp)"])
        return self.levels

    def _circuit(self, inputs, code):
        s = self.session
        points = residue.staircase(self.first_sample, inputs, 4 * self.tclk)
        vcm = s.params["vcm"]
        lines = [f".param tclk={self.tclk:.6e}"] + ([f".temp {self.temp:g}"] if self.temp is not None else []) + [
                 f"Vinp inp_src 0 {residue.pwl([(t, vcm + v / 2) for t, v in points])}",
                 f"Vinn inn_src 0 {residue.pwl([(t, vcm - v / 2) for t, v in points])}"]
        for bit in range(5):
            if isinstance(code, int):
                lines.append(f"Vt{bit} t{bit} 0 {s.vdd if code >> bit & 1 else 0}")
            else:
                # The units take their charge when the gates are isolated at a's
                # rise, after the input's step, so each code is set one
                # conversion ahead of its input.
                ahead = [code[0]] + list(code)
                levels = [s.vdd if c >> bit & 1 else 0.0 for c in ahead]
                lines.append(f"Vt{bit} t{bit} 0 {residue.pwl(residue.staircase(self.first_sample, levels, 4 * self.tclk))}")
        for unit in range(1, 7):
            lines.append(f"Vf{unit} f{unit} 0 {s.vdd if unit <= self.fcode else 0}")
        lines.append(f".include {s.root / CIRCUIT}")
        return "\n".join(lines), points

    def align(self):
        """Puts the path's inputs in step with the clock by a short run, once."""
        if not self.in_step:
            self.run(f"align_{self.fcode}_{self.temp}", ALIGN_INPUTS, 0)

    def run(self, name, inputs, code, probes=()):
        """Residues for INPUTS at trim CODE (one, or one a conversion), with the held inputs."""
        if len(inputs) > len(ALIGN_INPUTS):
            self.align()
        for attempt in range(2):
            vbn, vbp = self.bias_levels()
            circuit, points = self._circuit(inputs, code)
            stop = self.first_sample + len(inputs) * 4 * self.tclk + 10e-9
            nodes = ["se", "d", "loadp", "loadn"] + [PROBES[p] for p in probes]
            ic = " ".join([f"v(xnp)={vbn:.4f} v(xnn)={vbn:.4f} v(xpp)={vbp:.4f} v(xpn)={vbp:.4f}"]
                          + [f"v(xpamp.{g})={lvl:.4f}" for g, lvl in
                             (("gnp", vbn), ("gnn", vbn), ("gpp", vbp), ("gpn", vbp))]
                          + [f"v(xpamp.{c})={lvl}" for c, lvl in
                             (("cdnp", self.session.vdd), ("cdnn", self.session.vdd), ("cdpp", 0), ("cdpn", 0))])
            vectors = " ".join(f"v({n})" for n in nodes)
            body = (f"{circuit}\n.ic {ic}\n.option method=trap klu\n.save {vectors}\n"
                    f".tran 1n {stop:.4e} 0 {TMAX}\n.control\nrun\nwrdata {name}.txt {vectors}\n.endc")
            # about 25 s of CPU a conversion on a loaded machine, 20 minutes at least
            self.session.run(name, body, minutes=max(20, len(inputs) // 2))
            self.runs += 1
            data = measure.read_wrdata(self.session.folder / f"{name}.txt", nodes)
            instants, values = residue.conversions(data["time"], data["se"], data["d"],
                                                   data["loadp"] - data["loadn"], self.session.vdd)
            if len(instants) < len(inputs):
                raise SimulationError(f"{name}: {len(instants)} conversions for {len(inputs)} inputs")
            # The quarter counter has no reset, so at some corners the first
            # sample comes after the first input step. Conversion k must hold
            # input k; otherwise the inputs are retimed once to the first
            # sample, and later runs of this path start in step.
            held = residue.held_inputs(points, instants, inputs)
            if held is None:
                self.first_sample = float(instants[0])
                continue
            self.in_step = True
            return held, values[:len(inputs)], data
        raise SimulationError(f"{name}: the first sample or the input steps still fall out of step with the clock")

    def settle(self, data, count):
        """Largest change of either output between the last two of the first COUNT conversions.

        Each output is checked alone: a bias drift moves both alike and
        leaves their difference unchanged.
        """
        worst = 0.0
        for side in ("loadp", "loadn"):
            _, values = residue.conversions(data["time"], data["se"], data["d"], data[side], self.session.vdd)
            worst = max(worst, residue.settle_error(values[:count]))
        return worst

    def _settled(self, data, name):
        settle = self.settle(data, len(SETTLE))
        if settle > residue.SETTLE_LIMIT:
            raise SimulationError(f"{name}: zero-input conversions still differ by {settle * 1e3:.2f} mV")
        return settle

    def gain(self, code, name=None, probes=()):
        name = name or f"gain_{code}"
        held, values, data = self.run(name, SETTLE + GAIN_INPUTS + TRAIL, code, probes)
        settle = self._settled(data, name)
        chosen = slice(len(SETTLE) - 1, len(SETTLE) + len(GAIN_INPUTS))
        return measure.fit_gain(held[chosen], values[chosen]), settle, data

    def gains(self, codes, name):
        """Gains at CODES from one run, the first straight after the settle."""
        inputs, per_conversion, pairs = code_run(codes)
        held, values, data = self.run(name, inputs, per_conversion)
        self._settled(data, name)
        return pair_gains(held, values, pairs)


def code_run(codes):
    """Inputs and trim code of each conversion of a run over CODES, and where each code's pair starts."""
    codes = list(codes)
    if not codes:
        raise ValueError("code_run: no trim codes")
    inputs = SETTLE + GAIN_INPUTS * len(codes) + TRAIL
    per_conversion = [codes[0]] * len(SETTLE) + [c for c in codes for _ in GAIN_INPUTS] + [codes[-1]] * len(TRAIL)
    pairs = [len(SETTLE) + index * len(GAIN_INPUTS) for index in range(len(codes))]
    return inputs, per_conversion, pairs


def pair_gains(held, values, pairs):
    """Gain of each pair of conversions from its held inputs and residues."""
    held = measure._vector("held", held)
    values = measure._vector("values", values)
    measure._same_length(held=held, values=values)
    gains = []
    for low in pairs:
        if not 0 <= low < held.size - 1:
            raise ValueError(f"pair at conversion {low} lies outside {held.size} conversions")
        step = held[low + 1] - held[low]
        if step <= 0:
            raise ValueError(f"pair at conversion {low}: the input does not rise")
        gains.append(float((values[low + 1] - values[low]) / step))
    return gains


def search(path):
    """Trim code closest to a gain of 4.00 at the path's corner, its gain, and the gains measured.

    The sweep's gains follow code changes and only steer the search
    (measure.trim_search); every gain compared comes from a run of its own.
    """
    sweep_of = lambda codes: path.gains(codes, f"sweep_{path.temp}")
    gain_of = lambda code: path.gain(code, f"gain_{code}_{path.temp}")[0]
    code, gain, sweep, settled = measure.trim_search(sweep_of, gain_of)
    return code, gain, {"sweep": sweep, "settled": settled}


def print_search(found):
    for c, gain in sorted(found["sweep"].items()):
        print(f"gain_sweep_code_{c} = {gain:.5f}")
    for c, gain in sorted(found["settled"].items()):
        print(f"gain_code_{c} = {gain:.5f}")


def main():
    try:
        session = Session()
        path = ResiduePath(session)
        code, gain, gains = search(path)
        print(f"trim_code = {code}")
        print(f"gain_trimmed = {gain:.5f}")
        print_search(gains)

        # figures at the trim code, side P, then the carry-over steps
        inputs = SETTLE + GAIN_INPUTS + CARRY_INPUTS + TRAIL
        _, values, data = path.run("figures", inputs, code, probes=list(PROBES))
        settle = path._settled(data, "figures")
        print(f"settle_mv = {settle * 1e3:.5f}")
        print(f"offset_mv = {values[len(SETTLE) - 1] * 1e3:.4f}")
        instants, _ = residue.conversions(data["time"], data["se"], data["d"], data["loadp"] - data["loadn"],
                                          session.vdd)
        ends = residue.edges(data["time"], data["a"], session.vdd / 2)
        starts = residue.edges(data["time"], data["a"], session.vdd / 2, falling=False)
        end = ends[ends > instants[len(SETTLE) + len(GAIN_INPUTS) - 1]][0]
        start = starts[starts < end][-1]
        before = start - 0.3e-9
        at = lambda name, t: float(residue.sample(data["time"], data[PROBES[name]], [t])[0])
        n_in = at("gate_n", before) - at("gate_nn", before)
        p_in = at("gate_p", before) - at("gate_pn", before)
        n_out = at("gate_n", end) - at("gate_nn", end)
        p_out = at("gate_p", end) - at("gate_pn", end)
        print(f"gate_ratio_n = {n_out / n_in:.4f}")
        print(f"gate_ratio_p = {p_out / p_in:.4f}")
        print(f"out_cm_v = {(at('outp', end) + at('outn', end)) / 2:.4f}")
        print(f"cdeg_sag_n_mv = {(session.vdd - at('cdeg_n', end)) * 1e3:.2f}")
        print(f"cdeg_rise_p_mv = {at('cdeg_p', end) * 1e3:.2f}")
        window = (data["time"] > start) & (data["time"] < end + 0.3e-9)
        print(f"gate_n_peak_v = {float(np.max(data[PROBES['gate_n']][window])):.4f}")
        print(f"gate_p_low_v = {float(np.min(data[PROBES['gate_p']][window])):.4f}")
        print(f"vbn_v = {at('vbn', before):.4f}")
        print(f"vbp_v = {at('vbp', before):.4f}")

        # carry-over: the same input after a -0.5 V and a +0.5 V residue
        carry = len(SETTLE) + len(GAIN_INPUTS)
        low, high = values[carry + 1], values[carry + 3]
        print(f"carry_over_mv = {(high - low) * 1e3:.4f}")

        # a 0.5 ns shorter a: the clock runs 0.5 ns a quarter faster
        short = ResiduePath(session, tclk=residue.CLOCK - 0.5e-9)
        short.levels = path.levels
        short_gain = short.gain(code, "short_a")[0]
        print(f"gain_change_short_a_pct = {(short_gain / gain - 1) * 100:.3f}")
        print(f"runs = {path.runs + short.runs}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"pamp bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
