"""headroom bench: peak voltages across the amplifier's and bootstraps' devices, gate extremes, junctions.

Run by signoff as a command bench; prints 'name = value' lines.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import residue
from .ngspice import Session, SimulationError
from .pampbench import CIRCUIT, SETTLE, ResiduePath

LIMIT = 1.98
# A device whose terminals sit on both rails reads a few uV over VDD from the
# solver alone, which at ff_hot (VDD = 1.98 V) would count as a breach.
TOLERANCE = 1e-3
JUNCTION_FLOOR = -0.3
CODES = (0, 31)
# About -0.5 and +0.5 V of residue at the mid-scale code, each twice, once after
# the other polarity and once after itself
INPUTS = [0.125, -0.125, -0.125, 0.125]
# ResiduePath times its input steps for a first se fall near 12.5 ns. At ss_cold
# the first se fall comes near 20.6 ns, so every conversion holds the input meant
# for the next one. One zero more keeps the settle conversions at zero input in
# both cases, and the held values show where the inputs begin.
PADDED = [0.0] * (len(SETTLE) + 1) + INPUTS
SCOPE = ("motra_pamp", "motra_pamp_core", "motra_pamp_trimbit", "motra_bias", "motra_bootstrap")
MOSFETS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
PASSIVES = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po")
MOSCAPS = {"np": "xpamp.xcore.xmos_np", "nn": "xpamp.xcore.xmos_nn",
           "pp": "xpamp.xcore.xmos_pp", "pn": "xpamp.xcore.xmos_pn"}
# the residue path's own reading, and a for the phase edges
BASE_NODES = ("se", "d", "a", "loadp", "loadn")
# The gates are read this long before a rises, as the pamp bench does.
BEFORE_A = 0.3e-9


# Netlist

@dataclass
class Cell:
    ports: list
    instances: list


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    cell: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: tuple


def _cards(text):
    """Lower-case cards with continuations joined and comments dropped, with their first line number."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line.lower()).split()) for number, line in cards]


def _instance(tokens, number):
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 3:
        raise ValueError(f"line {number}: instance {tokens[0]} has no nodes or no cell")
    return positional[0], positional[1:-1], positional[-1], tuple(tokens[len(positional):])


def read_netlist(text):
    """Subcircuits by name, and the instances outside any subcircuit.

    ngspice keeps the first of two definitions of a subcircuit, so the first
    is kept here too, and a second one that differs is refused.
    """
    if not isinstance(text, str) or not text.strip():
        raise ValueError("netlist: empty")
    cells, top, current, name = {}, [], None, None
    for number, tokens in _cards(text):
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt inside {name}")
            if len(tokens) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            name = tokens[1]
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Cell(ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            if name in cells and cells[name] != current:
                raise ValueError(f"line {number}: a second, different definition of {name}")
            cells.setdefault(name, current)
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current.instances).append(_instance(tokens, number))
    if current is not None:
        raise ValueError(f"{name}: no .ends")
    return cells, top


def flatten(cells, top):
    """Every MOSFET under the top instances, with its terminals named as ngspice names the nodes."""
    devices = []

    def walk(instances, ports, prefix, cell, depth):
        if depth > 20:
            raise ValueError(f"{prefix}: subcircuits nested too deep")
        for name, nodes, model, params in instances:
            path = prefix + name
            nets = ["0" if n == "0" else ports.get(n, prefix + n) for n in nodes]
            if model in MOSFETS:
                if len(nets) != 4:
                    raise ValueError(f"{path}: {len(nets)} terminals, expected 4")
                devices.append(Device(path, MOSFETS[model], cell, *nets, model, params))
            elif model in cells:
                child = cells[model]
                if len(nets) != len(child.ports):
                    raise ValueError(f"{path}: {len(nets)} nodes for the {len(child.ports)} ports of {model}")
                walk(child.instances, dict(zip(child.ports, nets)), path + ".", model, depth + 1)
            elif model not in PASSIVES:
                raise ValueError(f"{path}: unknown cell {model}")

    walk(top, {}, "", "", 0)
    if not devices:
        raise ValueError("netlist: no MOSFET found")
    return devices


# Waveforms

def read_raw(path):
    """Vectors of a binary ngspice rawfile of real data, keyed 'time' and by node name."""
    try:
        blob = Path(path).read_bytes()
    except (OSError, TypeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise ValueError(f"{path}: no binary section")
    try:
        lines = blob[:at].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: header is not text") from None

    fields, names = {}, []
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            names = [entry.split() for entry in lines[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(names) != count or any(len(n) < 3 or n[0] != str(i) for i, n in enumerate(names)):
        raise ValueError(f"{path}: {len(names)} variable lines for {count} variables")
    if names[0][1] != "time" or points < 2:
        raise ValueError(f"{path}: not a transient record")

    payload = blob[at + len(marker):]
    if len(payload) % 8:
        raise ValueError(f"{path}: {len(payload)} bytes of data, not whole doubles")
    data = np.frombuffer(payload, dtype="<f8")
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values for {points} points of {count} variables")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")

    vectors = {}
    for column, (_, name, _kind, *_) in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        key = match.group(1) if match else name.lower()
        if key in vectors:
            raise ValueError(f"{path}: {key} twice")
        vectors[key] = table[:, column]
    return vectors


def node(waves, name):
    if name == "0":
        return np.zeros_like(waves["time"])
    if name not in waves:
        raise ValueError(f"node {name} was not saved")
    return waves[name]


# Peaks

def device_peaks(devices, waves, within):
    """Peak |Vgs|, |Vgd| and |Vds| of each device over the samples WITHIN selects."""
    within = np.asarray(within, dtype=bool)
    if within.shape != waves["time"].shape or not within.any():
        raise ValueError("peak window: empty or not the record's length")
    peaks = {}
    for device in devices:
        drain, gate, source = (node(waves, n)[within] for n in (device.drain, device.gate, device.source))
        peaks[device.path] = {"vgs": float(np.max(np.abs(gate - source))),
                              "vgd": float(np.max(np.abs(gate - drain))),
                              "vds": float(np.max(np.abs(drain - source)))}
    return peaks


def time_over(devices, waves, within, limit=LIMIT, tolerance=TOLERANCE):
    """Time each device spends with any of |Vgs|, |Vgd| or |Vds| over the limit, within the samples selected."""
    within = np.asarray(within, dtype=bool)
    time = waves["time"]
    steps = np.diff(time)
    inside = within[:-1] & within[1:]
    spent = {}
    for device in devices:
        drain, gate, source = (node(waves, n) for n in (device.drain, device.gate, device.source))
        stress = np.max(np.abs([gate - source, gate - drain, drain - source]), axis=0)
        middle = (stress[:-1] + stress[1:]) / 2
        spent[device.path] = float(np.sum(steps[inside & (middle > limit + tolerance)]))
    return spent


def input_conversions(held, settle_count=len(SETTLE), inputs=INPUTS):
    """Index of the first input conversion, after at least SETTLE_COUNT zero-input ones."""
    held = np.asarray(held, dtype=float)
    nonzero = np.flatnonzero(np.abs(held) > 1e-9)
    if nonzero.size == 0:
        raise ValueError("held inputs: every conversion held zero")
    first = int(nonzero[0])
    found = held[first:first + len(inputs)]
    if first < settle_count or found.size < len(inputs) or not np.allclose(found, inputs, atol=1e-9, rtol=0):
        raise ValueError(f"held inputs {np.round(held, 4).tolist()}: expected {settle_count} or more zeros, "
                         f"then {inputs}")
    return first


def merge_peaks(runs):
    """The larger of each figure over several runs, with the run that gave it."""
    merged = {}
    for label, peaks in runs.items():
        for path, figures in peaks.items():
            entry = merged.setdefault(path, {})
            for kind, value in figures.items():
                if kind not in entry or value > entry[kind][0]:
                    entry[kind] = (value, label)
    return merged


def worst(peaks, kind):
    """The device with the largest figure KIND, its value and its run."""
    if not peaks:
        raise ValueError("no device peaks")
    path = max(sorted(peaks), key=lambda p: peaks[p][kind][0])
    return path, peaks[path][kind][0], peaks[path][kind][1]


def over_limit(peaks, limit=LIMIT, tolerance=TOLERANCE):
    return sorted(p for p, figures in peaks.items() if max(v for v, _ in figures.values()) > limit + tolerance)


def node_extreme(waves, name, within, highest):
    values = node(waves, name)[np.asarray(within, dtype=bool)]
    if values.size == 0:
        raise ValueError(f"{name}: empty window")
    return float(values.max() if highest else values.min())


def junction_check(devices, gates, lows, highs, vdd):
    """Lowest gate node that carries an nMOS drain or source, and every pMOS drain or source on a gate above VDD."""
    nplus = [g for g in gates if any(d.kind == "n" and g in (d.drain, d.source) for d in devices)]
    if not nplus:
        raise ValueError("no gate node carries an nMOS drain or source")
    lowest = min(sorted(nplus), key=lambda g: lows[g])
    above = [g for g in gates if highs[g] > vdd]
    pmos = sorted(f"{d.path} on {g}" for g in above for d in devices
                  if d.kind == "p" and g in (d.drain, d.source))
    return lowest, lows[lowest], pmos


# Runs

class Recorder:
    """A Session whose chosen transient runs also save the devices' nodes and write them to a rawfile."""

    MARKER = "\n.control\nrun\n"

    def __init__(self, session, nodes):
        self._session = session
        self.nodes = list(nodes)
        self.names = set()

    def __getattr__(self, name):
        return getattr(self._session, name)

    def run(self, name, body, **options):
        if name in self.names:
            if body.count(self.MARKER) != 1:
                raise SimulationError(f"{name}: the residue path's deck has no single '.control / run'")
            saves = "".join(".save " + " ".join(f"v({n})" for n in self.nodes[i:i + 8]) + "\n"
                            for i in range(0, len(self.nodes), 8))
            body = body.replace(self.MARKER, f"\n{saves}{self.MARKER}set filetype=binary\nwrite {name}.raw\n")
        return self._session.run(name, body, **options)


def phase_instant(time, a, vdd, start, stop, rising):
    edges = residue.edges(time, a, vdd / 2, falling=not rising)
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size == 0:
        raise ValueError(f"no {'rise' if rising else 'fall'} of a within {start:.3e}..{stop:.3e} s")
    return float(inside[0])


def thresholds(session, biases):
    """Vth from an operating point of a copy of each MOSCAP at its sampled terminal voltages."""
    lines, vectors = [], []
    for index, (device, levels) in enumerate(biases):
        terminals = [f"vth{index}_{t}" for t in "dgsb"]
        for terminal, level in zip(terminals, levels):
            lines.append(f"V{terminal} {terminal} 0 {level:.6f}")
        lines.append(f"Xvth{index} {' '.join(terminals)} {device.model} {' '.join(device.params)}")
        vectors.append(f"@m.xvth{index}.m{device.model}[vth]")
    body = "\n".join(lines) + "\n.control\nop\nprint " + " ".join(vectors) + "\n.endc"
    log = session.run("thresholds", body)
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip().lower() in vectors:
            try:
                values[name.strip().lower()] = abs(float(value))
            except ValueError:
                raise SimulationError(f"thresholds: unreadable line {line!r}") from None
    missing = [v for v in vectors if v not in values]
    if missing:
        raise SimulationError(f"thresholds: {missing[0]} not printed")
    return [values[v] for v in vectors]


class Bench:
    """The residue path at each trim code, with every checked device's nodes recorded."""

    def __init__(self, session):
        self.session = session
        cells, _ = read_netlist(session.netlist.read_text())
        _, top = read_netlist((session.root / CIRCUIT).read_text())
        self.devices = flatten(cells, top)
        self.checked = [d for d in self.devices if d.cell in SCOPE]
        by_path = {d.path: d for d in self.devices}
        missing = [p for p in MOSCAPS.values() if p not in by_path]
        if missing:
            raise ValueError(f"netlist: no MOSCAP {missing[0]}")
        self.moscaps = {label: by_path[p] for label, p in MOSCAPS.items()}
        self.gates = sorted({m.gate for m in self.moscaps.values()})
        nodes = sorted(({n for d in self.checked for n in (d.drain, d.gate, d.source)}
                        | {m.body for m in self.moscaps.values()} | set(BASE_NODES)) - {"0"})
        print(f"devices = {len(self.checked)}")
        print(f"saved_nodes = {len(nodes)}")

        self.recorder = Recorder(session, nodes)
        self.path = ResiduePath(self.recorder)
        self.runs, self.stress_time, self.lows, self.highs, self.biases = {}, {}, {}, {}, []
        self.settled = True

    def run(self, code):
        vdd = self.session.vdd
        name = f"headroom_code{code}"
        self.recorder.names.add(name)
        held, values, data = self.path.run(name, PADDED, code)
        first = input_conversions(held)
        settle = self.path.settle(data, first)
        print(f"settle_code{code}_mv = {settle * 1e3:.3f}")
        if settle > residue.SETTLE_LIMIT:
            self.settled = False
            print(f"code {code}: NOT SETTLED, the zero-input conversions still differ by {settle * 1e3:.1f} mV, "
                  f"so the figures below come from a path that has not reached its steady state")

        # the record: the input conversions
        waves = read_raw(self.session.folder / f"{name}.raw")
        time = waves["time"]
        instants, _ = residue.conversions(time, waves["se"], waves["d"], waves["loadp"] - waves["loadn"], vdd)
        if instants.size < first + len(INPUTS):
            raise SimulationError(f"{name}: {instants.size} conversions in the rawfile")
        stop = instants[first + len(INPUTS) - 1] + residue.CONVERSION
        if stop > time[-1]:
            raise SimulationError(f"{name}: the record ends before the last conversion does")
        record = (time >= instants[first]) & (time < stop)

        # device peaks and gate extremes
        self.runs[f"code {code}"] = device_peaks(self.checked, waves, record)
        for device, spent in time_over(self.checked, waves, record).items():
            self.stress_time[device] = max(self.stress_time.get(device, 0.0), spent / len(INPUTS))
        for gate in self.gates:
            self.lows[gate] = min(self.lows.get(gate, np.inf), node_extreme(waves, gate, record, highest=False))
            self.highs[gate] = max(self.highs.get(gate, -np.inf), node_extreme(waves, gate, record, highest=True))

        # each residue polarity
        at = lambda n, t: float(np.interp(t, time, node(waves, n)))
        print(f"code {code}: {first} zero-input conversions, then held inputs "
              + ", ".join(f"{v:+.4f}" for v in held[first:first + len(INPUTS)]) + " V give residues "
              + ", ".join(f"{v:+.4f}" for v in values[first:first + len(INPUTS)]) + " V")
        for sign, polarity in ((1, "plus"), (-1, "minus")):
            chosen = [first + k for k, vin in enumerate(INPUTS) if np.sign(vin) == sign]
            print(f"residue_code{code}_{polarity}_v = {np.mean(values[chosen]):.4f}")
            within = np.logical_or.reduce([(time >= instants[k]) & (time < instants[k] + residue.CONVERSION)
                                           for k in chosen])
            for label, moscap in self.moscaps.items():
                high = moscap.kind == "n"
                print(f"gate_{label}_{'high' if high else 'low'}_code{code}_{polarity}_v = "
                      f"{node_extreme(waves, moscap.gate, within, high):.4f}")
            ends = [phase_instant(time, waves["a"], vdd, instants[k], instants[k] + residue.CONVERSION, False)
                    for k in chosen]
            for out in ("outp", "outn"):
                print(f"{out}_end_a_code{code}_{polarity}_v = {np.mean([at(out, t) for t in ends]):.4f}")
            for label, moscap in self.moscaps.items():
                vds = min(abs(at(moscap.drain, t) - at(moscap.source, t)) for t in ends)
                print(f"follower_vds_{label}_code{code}_{polarity}_v = {vds:.4f}")

        # sampled bias, at the last zero-input conversion
        rise = phase_instant(time, waves["a"], vdd, instants[first - 1], instants[first - 1] + residue.CONVERSION, True)
        sampled = rise - BEFORE_A
        print(f"vbn_code{code}_v = {at('vbn', sampled):.4f}")
        print(f"vbp_code{code}_v = {at('vbp', sampled):.4f}")
        for label, moscap in self.moscaps.items():
            levels = [at(n, sampled) for n in (moscap.drain, moscap.gate, moscap.source, moscap.body)]
            self.biases.append((code, label, moscap, levels))

    def overdrives(self):
        vths = thresholds(self.session, [(moscap, levels) for _, _, moscap, levels in self.biases])
        for (code, label, moscap, levels), vth in zip(self.biases, vths):
            vgs = levels[1] - levels[2] if moscap.kind == "n" else levels[2] - levels[1]
            print(f"vgs_{label}_code{code}_v = {vgs:.4f}")
            print(f"vth_{label}_code{code}_v = {vth:.4f}")
            print(f"overdrive_{label}_code{code}_v = {vgs - vth:.4f}")

    def summary(self):
        peaks = merge_peaks(self.runs)
        kinds = {d.path: f"{d.kind}MOS in {d.cell}" for d in self.checked}
        for device in sorted(peaks):
            figures = peaks[device]
            flag = "  OVER 1.98 V" if over_limit({device: figures}) else ""
            print(f"device {device} ({kinds[device]}): vgs {figures['vgs'][0]:.3f} vgd {figures['vgd'][0]:.3f} "
                  f"vds {figures['vds'][0]:.3f}{flag}")
        for kind in ("vgs", "vgd", "vds"):
            device, value, label = worst(peaks, kind)
            print(f"max_{kind}_v = {value:.4f}")
            print(f"worst {kind}: {device} ({kinds[device]}), {value:.3f} V at {label}")
        over = over_limit(peaks)
        print(f"over_1v98 = {len(over)}")
        cells = {d.path: d.cell for d in self.checked}
        for cell in SCOPE:
            print(f"over 1.98 V in {cell}: {sum(cells[d] == cell for d in over)} devices")
        highest = lambda d: max(v for v, _ in peaks[d].values())
        for device in sorted(over, key=highest, reverse=True):
            figures = peaks[device]
            kind = max(figures, key=lambda k: figures[k][0])
            print(f"over 1.98 V: {device}, {kind} {figures[kind][0]:.3f} V, "
                  f"{self.stress_time[device] * 1e9:.3f} ns a conversion over it")

        # junctions on the gate nodes
        lowest, low, pmos = junction_check(self.devices, self.gates, self.lows, self.highs, self.session.vdd)
        for gate in self.gates:
            print(f"gate node {gate}: {self.lows[gate]:.4f} to {self.highs[gate]:.4f} V")
        print(f"nplus_gate_low_v = {low:.4f}")
        print(f"lowest n+ gate node: {lowest}, {low:.3f} V against the {JUNCTION_FLOOR} V floor")
        print(f"pmos_on_high_gate = {len(pmos)}")
        for entry in pmos:
            print(f"pMOS drain or source on a gate above VDD: {entry}")

        holds = not over and low > JUNCTION_FLOOR and not pmos
        print(f"shared_out_holds = {int(holds)}")
        print(f"settled = {int(self.settled)}")
        print(f"shared OUT at VCMO {'holds' if holds else 'does not hold'} at {self.session.corner}"
              + ("" if self.settled else " (NOT SETTLED: the residue path had not reached its steady state)"))


def main():
    try:
        session = Session()
        bench = Bench(session)
        for code in CODES:
            bench.run(code)
        bench.overdrives()
        bench.summary()
        print(f"runs = {bench.path.runs}")
        print(f"cpu_s = {session.cpu_seconds:.1f}")
    except (SimulationError, ValueError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
