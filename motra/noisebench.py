"""noise bench: input-referred noise of the stage at one corner, an estimate from .noise and kT/C.

Run by signoff as a command bench, it prints 'name = value' lines.
"""

import argparse
import math
import re
import sys

import numpy as np

from . import measure, residue
from .measure import _scalar, _vector
from .ngspice import Session, SimulationError
from .pampbench import SETTLE, ResiduePath

BOLTZMANN = 1.380649e-23
REPLICA = "benches/noise_replica.sp"
# largest difference between the replica's follower currents and the transient's
CURRENT_TOLERANCE = 0.2
CODE = 16
STEP = 0.1
# Capacitances are read at 10 MHz, where the channels still sit on their rails and the switches
# look resistive. gm is read at 100 Hz, where a softly held gate still follows its source.
PROBE_FREQUENCY = 10e6
GM_FREQUENCY = 100.0
SOFT_HOLD = "10meg"
SWEEP = "dec 20 1k 100g"
# The clock edges set the integration window, so the step is capped to time them well.
TMAX = "50p"
# The p gates rejoin their top plates on a's fall, so the end-of-a bias is read just before it.
END_MARGIN = 0.1e-9

GATES = {"n": ("xpamp.gnp", "xpamp.gnn"), "p": ("xpamp.gpp", "xpamp.gpn")}
TOPS = {"n": ("xnp", "xnn"), "p": ("xpp", "xpn")}
CDEG = ("xpamp.cdnp", "xpamp.cdnn", "xpamp.cdpp", "xpamp.cdpn")
BOOSTED = ("xpamp.gon", "xpamp.gop", "load_gate_p", "load_gate_n")
SUPPLY = {"n": "@m.xpamp.xsupply_np.msky130_fd_pr__pfet_01v8[id]",
          "p": "@m.xpamp.xsupply_pp.msky130_fd_pr__nfet_01v8[id]"}
NODES = (["se", "d", "a", "p", "loadp", "loadn", "outp", "outn", "vbn", "vbp", "xpamp.pre_gate"]
         + [node for pair in GATES.values() for node in pair] + [node for pair in TOPS.values() for node in pair]
         + list(CDEG) + list(BOOSTED))

RESET = {"s": 0, "se": 1, "d": 1, "p": 1, "a": 0, "ac": 0}
END_OF_A = {"s": 0, "se": 1, "d": 1, "p": 0, "a": 1, "ac": 1}


# Noise arithmetic

def kelvin(temp_c):
    temp = _scalar("temp_c", temp_c) + 273.15
    if temp <= 0:
        raise ValueError(f"temp_c: {temp_c} C is below absolute zero")
    return temp


def ktc_uvrms(capacitance, temp_c):
    capacitance = _scalar("capacitance", capacitance, positive=True)
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance) * 1e6


def _pair(name, values, positive=True):
    if values is None or isinstance(values, (str, bytes)) or len(values) != 2:
        raise ValueError(f"{name}: expected an (n, p) pair")
    return tuple(_scalar(f"{name}[{index}]", value, positive=positive) for index, value in enumerate(values))


def attenuation(top_step, input_step):
    """Top-plate attenuation from the change of a differential top plate for a differential input step.

    The top plates move against the input, so a positive result needs a negative top step.
    """
    top_step = _scalar("top_step", top_step)
    input_step = _scalar("input_step", input_step)
    if input_step == 0:
        raise ValueError("input_step: zero")
    att = -top_step / input_step
    if not 0 < att <= 1:
        raise ValueError(f"attenuation {att:.4f} outside 0..1: the top plates did not follow the input")
    return att


def shares(gm, att):
    """Each gate's share of the residue gain, taken as its follower's gm times its attenuation."""
    gm = _pair("gm", gm)
    att = _pair("att", att)
    weight = [g * a for g, a in zip(gm, att)]
    return tuple(w / sum(weight) for w in weight)


def top_plate_variance(island, att, share, temp_c):
    """Input-referred variance (V^2, differential) of the charge that se leaves on the four top plates.

    Each top plate with its gate holds kT times its capacitance ISLAND, against the signal charge
    att * island per volt of input.
    """
    island, att, share = _pair("island", island), _pair("att", att), _pair("share", share)
    kt = BOLTZMANN * kelvin(temp_c)
    return 2 * sum(w**2 * kt / (c * a**2) for c, a, w in zip(island, att, share))


def isolation_variance(gate, island, att, share, temp_c):
    """Input-referred variance (V^2, differential) of the charge that the isolation switches trap on the gates.

    Opening the switch splits the island's charge between the gate (GATE) and its top plate
    (ISLAND - GATE), so the gate keeps kT times their series capacitance.
    """
    gate, island, att, share = (_pair("gate", gate), _pair("island", island), _pair("att", att),
                                _pair("share", share))
    if any(g >= c for g, c in zip(gate, island)):
        raise ValueError("gate: a gate's capacitance must be below its island's")
    kt = BOLTZMANN * kelvin(temp_c)
    return 2 * sum(w**2 * kt * (1 - g / c) / (g * a**2) for g, c, a, w in zip(gate, island, att, share))


def reset_variance(cout, gain, temp_c):
    """Input-referred variance (V^2, differential) of the pre-charge left on both outputs when p ends."""
    cout = _scalar("cout", cout, positive=True)
    gain = _scalar("gain", gain, positive=True)
    return 2 * BOLTZMANN * kelvin(temp_c) / cout / gain**2


def charge_variance(freq, psd, length):
    """Variance (C^2) of the charge that a current of one-sided density PSD (A^2/Hz) delivers in LENGTH seconds.

    The window's power response is sin^2(pi f T) / (pi f)^2, which gives PSD * T / 2 for white noise.
    The density is interpolated in log-log between the sweep's points, held at its last value above
    the sweep and taken as zero below it.
    """
    freq = _vector("freq", freq, minimum=3)
    psd = _vector("psd", psd, minimum=3)
    measure._same_length(freq=freq, psd=psd)
    length = _scalar("length", length, positive=True)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq: must be positive and rising")
    if np.any(psd < 0):
        raise ValueError("psd: negative density")

    # Above 20/T the window's ripple is averaged out, so a sparse log grid serves there.
    corner = 20 / length
    linear = np.linspace(0, min(corner, freq[-1]), 4000)[1:]
    logs = np.geomspace(freq[0], freq[-1], 200 * max(1, int(np.ceil(np.log10(freq[-1] / freq[0])))))
    grid = np.union1d(linear[linear >= freq[0]], logs)
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    weight = np.where(grid < corner, np.sin(np.pi * grid * length) ** 2, 0.5) / (np.pi * grid) ** 2
    inside = float(np.trapezoid(density * weight, grid))
    tail = psd[-1] / (2 * np.pi**2 * freq[-1])
    return inside + tail


def overlap_variance(freq, psd, length, cout, gain):
    """Input-referred variance (V^2) of the output current noise PSD integrated on COUT over LENGTH."""
    cout = _scalar("cout", cout, positive=True)
    gain = _scalar("gain", gain, positive=True)
    return charge_variance(freq, psd, length) / cout**2 / gain**2


def node_capacitance(frequency, v_re, v_im, nodes=2):
    """Capacitance of each of NODES equal nodes in series that a unit AC current drives to V."""
    frequency = _scalar("frequency", frequency, positive=True)
    nodes = measure._count("nodes", nodes)
    voltage = complex(_scalar("v_re", v_re), _scalar("v_im", v_im))
    if voltage == 0:
        raise ValueError("node_capacitance: zero response")
    capacitance = (nodes / voltage).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise ValueError(f"node_capacitance: {capacitance:.3e} F, the node does not look capacitive")
    return capacitance


def total_uvrms(variances):
    if variances is None or isinstance(variances, (str, bytes)):
        raise ValueError("variances: expected numbers")
    values = _vector("variances", list(variances))
    if np.any(values < 0):
        raise ValueError("variances: negative")
    return float(math.sqrt(values.sum()) * 1e6)


def printed(text, names):
    """Values of 'name = number' lines in an ngspice log. Every name must appear once, as a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)}: printed twice")
            try:
                found[match.group(1)] = _scalar(match.group(1), float(match.group(2)))
            except ValueError:
                raise ValueError(f"{match.group(1)}: not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


# Simulation

def _phases(levels, vdd):
    lines = []
    for phase, level in levels.items():
        lines.append(f"V{phase} {phase} 0 {vdd * level}")
        lines.append(f"V{phase}b {phase}b 0 {vdd * (1 - level)}")
    return lines


def _codes(session, code, fcode):
    lines = [f"Vt{bit} t{bit} 0 {session.vdd if code >> bit & 1 else 0}" for bit in range(5)]
    lines += [f"Vf{unit} f{unit} 0 {session.vdd if unit <= fcode else 0}" for unit in range(1, 7)]
    return lines


def _label(node):
    return re.sub(r"\W", "_", node)


def _held(node, level, soft=True):
    """A bench source holding NODE at LEVEL. A soft hold lets the node float above some 100 kHz."""
    label = _label(node)
    if not soft:
        return [f"Vhold_{label} {node} 0 {level:.6f}"]
    return [f"Vhold_{label} hold_{label} 0 dc {level:.6f} ac 0",
            f"Rhold_{label} hold_{label} {node} {SOFT_HOLD} noisy=0"]


def transient(path, code):
    """Levels, currents and gains from the residue path at zero input and after one step."""
    session = path.session
    inputs = SETTLE + [STEP]
    for attempt in range(2):
        vbn, vbp = path.bias_levels()
        circuit, points = path._circuit(inputs, code)
        stop = path.first_sample + len(inputs) * 4 * path.tclk + 4e-9
        ic = " ".join([f"v({top})={vbn:.4f}" for top in TOPS["n"]] + [f"v({top})={vbp:.4f}" for top in TOPS["p"]]
                      + [f"v({gate})={vbn:.4f}" for gate in GATES["n"]]
                      + [f"v({gate})={vbp:.4f}" for gate in GATES["p"]]
                      + [f"v({c})={level}" for c, level in zip(CDEG, (session.vdd, session.vdd, 0, 0))])
        vectors = [f"v({node})" for node in NODES] + list(SUPPLY.values())
        body = (f"{circuit}\n.ic {ic}\n.option method=trap klu\n.tran 1n {stop:.4e} 0 {TMAX}\n"
                f".control\nsave {' '.join(vectors)}\nrun\nwrdata noise_tran.txt {' '.join(vectors)}\n.endc")
        session.run("noise_tran", body)
        data = measure.read_wrdata(session.folder / "noise_tran.txt", vectors)
        data = {name.removeprefix("v(").removesuffix(")"): values for name, values in data.items()}
        instants, values = residue.conversions(data["time"], data["se"], data["d"], data["loadp"] - data["loadn"],
                                               session.vdd)
        try:
            held = np.array([residue.held_value(points, t) for t in instants])
        except ValueError:
            path.first_sample = float(instants[0])
            continue
        # A late start of the clock generator may take one zero-input conversion.
        stepped = np.nonzero(np.abs(held) > STEP / 2)[0]
        if not stepped.size or stepped[0] < len(SETTLE) - 1:
            path.first_sample = float(instants[0])
            continue
        step = int(stepped[0])
        settle = path.settle(data, step)
        if settle > residue.SETTLE_LIMIT:
            raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV at an output")
        return _levels(session, data, instants, held, values, step)
    raise SimulationError("noise_tran: the input still steps near a sampling instant or too early")


def _levels(session, data, instants, held, values, step):
    zero = step - 1
    time = data["time"]
    half = session.vdd / 2
    a_rise = residue.edges(time, data["a"], half, falling=False)
    a_fall = residue.edges(time, data["a"], half)
    p_fall = residue.edges(time, data["p"], half)

    def window(index):
        start = a_rise[a_rise > instants[index]][0]
        return start, a_fall[a_fall > start][0] - END_MARGIN, p_fall[p_fall > instants[index]][0]

    def at(node, t):
        return float(residue.sample(time, data[node], [t])[0])

    start, end, precharge = window(zero)
    step_start = window(step)[0]
    before, step_before = start - 0.3e-9, step_start - 0.3e-9
    input_step = held[step] - held[zero]

    def diff(pair, t):
        return at(pair[0], t) - at(pair[1], t)

    currents = {side: abs(at(SUPPLY[side], end)) for side in GATES}
    earlier = window(zero - 1)[1]
    change = max(abs(currents[side] / abs(at(SUPPLY[side], earlier)) - 1) for side in GATES)
    return {
        "gain": (values[step] - values[zero]) / input_step,
        "att": tuple(attenuation(diff(TOPS[side], step_before) - diff(TOPS[side], before), input_step)
                     for side in ("n", "p")),
        "length": end + END_MARGIN - start,
        "current": currents,
        "current_change": change,
        "isolation": {node: at(node, before) for node in ("vbn", "vbp")},
        "precharge": {node: at(node, precharge - 0.3e-9)
                      for node in ("xpamp.pre_gate", "load_gate_p", "load_gate_n")},
        "end": {node: at(node, end) for node in NODES},
    }


def reset_replica(session, levels, code, fcode):
    """Gate, island and output capacitances with every reset switch closed, at the isolation bias."""
    lines = [f".temp {session.temp:g}"] + _phases(RESET, session.vdd) + _codes(session, code, fcode)
    for node, level in levels["isolation"].items():
        lines += _held(node, level, soft=False)
    for node, level in levels["precharge"].items():
        lines += _held(node, level)
    probes = {f"gate_{side}": GATES[side] for side in GATES}
    probes.update({f"island_{side}": TOPS[side] for side in TOPS})
    probes["out"] = ("outp", "outn")
    lines += [f"Iprobe_{name} {minus} {plus} dc 0 ac 0" for name, (plus, minus) in probes.items()]
    lines.append(f".include {session.root / REPLICA}")

    # The gates and the outputs, and the two top-plate pairs, meet only through nodes that a closed
    # switch holds, so each group is probed in one run.
    control = ["op"]
    for group in (("gate_n", "gate_p", "out"), ("island_n", "island_p")):
        control += [f"alter @iprobe_{name}[acmag] = 1" for name in group]
        control.append(f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
        for name in group:
            plus, minus = probes[name]
            control += [f"let {name}_re = real(v({plus}) - v({minus}))",
                        f"let {name}_im = imag(v({plus}) - v({minus}))", f"print {name}_re {name}_im"]
        control += [f"alter @iprobe_{name}[acmag] = 0" for name in group]
    log = _operating_point(session.run("noise_reset", "\n".join(lines) + "\n.control\n" + "\n".join(control)
                                       + "\n.endc"))
    found = printed(log.read_text(), [f"{name}_{part}" for name in probes for part in ("re", "im")])
    return {name: node_capacitance(PROBE_FREQUENCY, found[f"{name}_re"], found[f"{name}_im"]) for name in probes}


def end_of_a_replica(session, levels, code, fcode):
    """Output capacitance, follower gm and the outputs' short-circuit current noise at the end of a."""
    end = levels["end"]
    frequency = 1 / (2 * levels["length"])
    lines = [f".temp {session.temp:g}"] + _phases(END_OF_A, session.vdd) + _codes(session, code, fcode)
    for node in [gate for pair in GATES.values() for gate in pair] + list(BOOSTED):
        lines += _held(node, end[node])
    for node in CDEG:
        lines += _held(node, end[node], soft=False)
    # The outputs are held so that the followers keep their end-of-a currents. The current senses
    # turn the noise into the outputs into voltages for .noise.
    lines += [f"Vout_p outp 0 dc {end['outp']:.6f} ac 0", f"Vout_n outn 0 dc {end['outn']:.6f} ac 0",
              "Hsense_p sense_p 0 Vout_p 1", "Hsense_n sense_n 0 Vout_n 1",
              f".include {session.root / REPLICA}"]

    control = ["op", f"let id_n = abs({SUPPLY['n']})", f"let id_p = abs({SUPPLY['p']})", "print id_n id_p",
               "alter @vout_n[acmag] = 1", f"ac lin 1 {frequency:g} {frequency:g}",
               "let out_re = real(-i(vout_n))", "let out_im = imag(-i(vout_n))", "print out_re out_im",
               "alter @vout_n[acmag] = 0"]
    # The n gate of side P and the p gate of side N drive different outputs, so one run reads both.
    holds = [f"vhold_{_label(GATES['n'][0])}", f"vhold_{_label(GATES['p'][1])}"]
    control += [f"alter @{hold}[acmag] = 1" for hold in holds]
    control += [f"ac lin 1 {GM_FREQUENCY:g} {GM_FREQUENCY:g}", "let gm_n = abs(real(i(vout_n)))",
                "let gm_p = abs(real(i(vout_p)))", "print gm_n gm_p"]
    control += [f"alter @{hold}[acmag] = 0" for hold in holds]
    control += ["alter @vout_n[acmag] = 1",
                f"noise v(sense_p, sense_n) vout_n {SWEEP}",
                "setplot previous", "wrdata noise_current.txt onoise_spectrum",
                "noise v(vbn) vout_n dec 10 1k 10g 1", "print all > noise_vbn.txt"]
    log = _operating_point(session.run("noise_end_of_a", "\n".join(lines) + "\n.control\n" + "\n".join(control)
                                       + "\n.endc"))
    found = printed(log.read_text(), ["id_n", "id_p", "out_re", "out_im", "gm_n", "gm_p"])
    admittance = complex(found["out_re"], found["out_im"])
    if admittance == 0:
        raise SimulationError("noise_end_of_a: no current into OUTN")
    impedance = 1 / admittance
    spectrum = measure.read_wrdata(session.folder / "noise_current.txt", ["density"])
    return {
        "current": {"n": found["id_n"], "p": found["id_p"]},
        "gm": (found["gm_n"], found["gm_p"]),
        "cout": node_capacitance(frequency, impedance.real, impedance.imag, nodes=1),
        "freq": spectrum["time"],
        "psd": spectrum["density"] ** 2,
        "poly": poly_noise((session.folder / "noise_vbn.txt").read_text()),
    }


def _operating_point(log):
    """Fails a replica whose operating point ngspice only found by a transient."""
    if "transient op" in log.read_text().lower():
        raise SimulationError(f"{log.name}: no DC operating point, ngspice fell back to a transient one")
    return log


def matching_currents(transient_currents, replica_currents, tolerance=CURRENT_TOLERANCE):
    """Largest relative difference of the replica's follower currents from the transient's.

    A replica that misses them by more than TOLERANCE does not stand for the end of a, and fails.
    """
    worst = 0.0
    for side in ("n", "p"):
        if side not in transient_currents or side not in replica_currents:
            raise ValueError(f"follower currents: side {side} missing")
        reference = _scalar(f"transient current {side}", transient_currents[side], positive=True)
        replica = _scalar(f"replica current {side}", replica_currents[side], positive=True)
        worst = max(worst, abs(replica / reference - 1))
    if worst > tolerance:
        raise ValueError(f"the replica's follower currents differ from the transient's by {worst * 100:.1f} %")
    return worst


def poly_noise(text):
    """RMS noise (V) that the res_high_po bodies put on VBN, from a .noise summary. None fails."""
    values = [float(value) for value in re.findall(r"^onoise_total_r\.\S*rbody\s*=\s*(\S+)\s*$", text, re.M)]
    if not values:
        raise SimulationError("the .noise summary lists no res_high_po body")
    total = math.sqrt(sum(value**2 for value in values))
    if total <= 0:
        raise SimulationError("res_high_po makes no noise in .noise")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m motra.noisebench")
    parser.add_argument("--code", type=int, default=CODE, help="trim code (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        session = Session()
        path = ResiduePath(session, temp=session.temp)
        levels = transient(path, args.code)
        reset = reset_replica(session, levels, args.code, path.fcode)
        end = end_of_a_replica(session, levels, args.code, path.fcode)

        mismatch = matching_currents(levels["current"], end["current"])
        gain, att = levels["gain"], levels["att"]
        share = shares(end["gm"], att)
        island = (reset["island_n"], reset["island_p"])
        gate = (reset["gate_n"], reset["gate_p"])
        parts = {
            "ktc_top_est_uvrms": top_plate_variance(island, att, share, session.temp),
            "isolation_est_uvrms": isolation_variance(gate, island, att, share, session.temp),
            "out_reset_est_uvrms": reset_variance(reset["out"], gain, session.temp),
            "overlap_est_uvrms": overlap_variance(end["freq"], end["psd"], levels["length"], end["cout"], gain),
        }

        print(f"trim_code = {args.code}")
        print(f"temp_c = {session.temp:g}")
        print(f"gain_at_code = {gain:.4f}")
        print(f"att_n = {att[0]:.4f}")
        print(f"att_p = {att[1]:.4f}")
        print(f"a_length_ns = {levels['length'] * 1e9:.3f}")
        for side in ("n", "p"):
            print(f"id_{side}_end_a_ua = {levels['current'][side] * 1e6:.3f}")
            print(f"id_{side}_replica_ua = {end['current'][side] * 1e6:.3f}")
        print(f"id_replica_error_pct = {mismatch * 100:.2f}")
        print(f"id_change_last_cycle_pct = {levels['current_change'] * 100:.2f}")
        print(f"gm_n_us = {end['gm'][0] * 1e6:.2f}")
        print(f"gm_p_us = {end['gm'][1] * 1e6:.2f}")
        print(f"share_n = {share[0]:.4f}")
        print(f"c_island_n_pf = {island[0] * 1e12:.4f}")
        print(f"c_island_p_pf = {island[1] * 1e12:.4f}")
        print(f"c_gate_n_ff = {gate[0] * 1e15:.2f}")
        print(f"c_gate_p_ff = {gate[1] * 1e15:.2f}")
        print(f"c_out_reset_pf = {reset['out'] * 1e12:.4f}")
        print(f"c_out_a_pf = {end['cout'] * 1e12:.4f}")
        print(f"poly_vbn_uvrms = {end['poly'] * 1e6:.3f}")
        for name, variance in parts.items():
            print(f"{name} = {math.sqrt(variance) * 1e6:.2f}")
        print(f"in_uvrms = {total_uvrms(parts.values()):.2f}")
        print("note: in_uvrms and its parts are estimates. ngspice has no periodic noise analysis and its "
              "devices are silent in transient, so the sampled terms are kT times measured capacitances and "
              "the overlap term integrates the short-circuit output current noise from .noise at the end-of-a "
              "bias over the length of a.")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
