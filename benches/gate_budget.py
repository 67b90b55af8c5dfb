#!/usr/bin/env python3
"""Capacitance budget of the amplifier's side-P gate nodes at tt, printed as reStructuredText."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from motra import pampbench, residue  # noqa: E402
from motra.ngspice import Session, SimulationError  # noqa: E402

BENCH = "gate_budget"
RESULT = "gate_budget.rst"
CELLS = ["motra_bootstrap", "motra_clkgen", "motra_sampler", "motra_subdac", "motra_pamp", "motra_pamp_core",
         "motra_pamp_trimbit", "motra_bias"]
CONFIG = f"""include = "signoff/motra.limits.toml"

[library]
cells = {json.dumps(CELLS)}
schematic = "spice/{{cell}}.spice"

[[bench]]
name = "{BENCH}"
command = "python3 benches/gate_budget.py"
cell = {json.dumps(CELLS)}
minutes = 30
"""

CODE = 16
INPUTS = pampbench.SETTLE + [-0.1, 0.1]
GATES = {"n gate": pampbench.PROBES["gate_n"], "p gate": pampbench.PROBES["gate_p"]}
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TERMINALS = "dgsb"
OUTPUTS = ["cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
           "cbg", "cbd", "cbs", "cbb", "capbd", "capbs", "vds"]
FREQUENCY = 1e6
BEFORE_A = 0.3e-9
BEFORE_END = 0.2e-9
BEFORE_SE = 0.3e-9
POINTS = ("s", "a+", "a-")
GROUPS = ("source", "drain", "fixed")


# Netlist

class Device:
    def __init__(self, path, model, nets, params):
        self.path = path
        self.model = model
        self.nets = nets
        self.params = params

    @property
    def fet(self):
        return self.model in FETS

    def size(self):
        if not self.fet:
            return self.params
        values = dict(item.split("=", 1) for item in self.params.split())
        text = f"{values['w']}/{values['l']}"
        return text + (f" nf={values['nf']}" if values.get("nf", "1") != "1" else "")

    def area(self):
        values = dict(item.split("=", 1) for item in self.params.split())
        return float(values["w"]) * float(values["l"])


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    subcircuits, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            subcircuits[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(fields)
    return subcircuits


def flatten(subcircuits, name, prefix, netmap, devices):
    ports, body = subcircuits[name]
    local = dict(zip(ports, netmap))

    def resolve(net):
        return local.get(net, net if net == "0" else prefix + net)

    for fields in body:
        kind = fields[0][0]
        positional = [f for f in fields[1:] if "=" not in f]
        params = " ".join(f for f in fields[1:] if "=" in f)
        if kind == "x":
            model, nets = positional[-1], [resolve(n) for n in positional[:-1]]
            if model in subcircuits:
                flatten(subcircuits, model, f"{prefix}{fields[0]}.", nets, devices)
            else:
                devices.append(Device(prefix + fields[0], model, nets, params))
        elif kind == "c":
            devices.append(Device(prefix + fields[0], "c", [resolve(n) for n in positional[:2]],
                                  positional[2] if len(positional) > 2 else params))
        else:
            devices.append(Device(prefix + fields[0], kind, [resolve(n) for n in positional], params))


def amplifier_devices(session):
    subcircuits = read_subcircuits(session.netlist.read_text())
    instance = next(line.split() for line in logical_lines((session.root / pampbench.CIRCUIT).read_text())
                    if line.split()[-1] == "motra_pamp")
    devices = []
    flatten(subcircuits, "motra_pamp", f"{instance[0]}.", instance[1:-1], devices)
    return devices


class GateNode:
    """The devices on one gate net and how each of their other nets is grouped."""

    def __init__(self, label, net, devices):
        self.label = label
        self.net = net
        self.devices = [d for d in devices if net in d.nets]
        for device in self.devices:
            if not device.fet and device.model != "c":
                raise SimulationError(f"{device.path}: a {device.model} element on {net} is not budgeted")
        followers = [d for d in self.devices if d.fet and d.nets[1] == net]
        if not followers:
            raise SimulationError(f"{net}: no MOSFET gate on this net")
        self.follower = max(followers, key=Device.area)
        self.drain, self.source = self.follower.nets[0], self.follower.nets[2]
        self.trim = [d for d in self.devices if d is not self.follower and d.fet and d.nets[3] == self.source]
        self.bits = {}
        for device in self.trim:
            for n in device.nets[:3]:
                if n != net:
                    match = re.search(r"(\d+)$", n)
                    if not match:
                        raise SimulationError(f"{device.path}: trim node {n} carries no bit number")
                    self.bits[n] = int(match.group(1))

    def nets(self):
        return sorted({n for d in self.devices for n in d.nets if n != "0"})

    def group(self, net, point):
        if net == self.source:
            return "source"
        if net == self.drain:
            return "drain"
        if net in self.bits:
            # In a every unit's node joins the source; while sampling only a set bit's does.
            return "source" if point != "s" or CODE >> self.bits[net] & 1 else "fixed"
        return "fixed"


# Transient

def node_voltages(session, gates):
    """Net voltages at the end of s and of a for both inputs, with the gate and source swings."""
    nets = sorted({n for gate in gates for n in gate.nets()})
    # ResiduePath.run looks its probes up in PROBES by name.
    for net in nets:
        pampbench.PROBES.setdefault(net, net)
    path = pampbench.ResiduePath(session)
    held, _, data = path.run(BENCH, INPUTS, CODE, probes=["a"] + nets)
    instants, residues = residue.conversions(data["time"], data["se"], data["d"],
                                             data["loadp"] - data["loadn"], session.vdd)
    settle = residue.settle_error(residues[:len(pampbench.SETTLE)])
    if settle > residue.SETTLE_LIMIT:
        raise SimulationError(f"zero-input conversions still differ by {settle * 1e3:.2f} mV")

    rises = residue.edges(data["time"], data["a"], session.vdd / 2, falling=False)
    falls = residue.edges(data["time"], data["a"], session.vdd / 2)
    moments = {}
    for value, sign in ((-0.1, "-"), (0.1, "+")):
        index = int(np.argmin(np.abs(held - value)))
        if abs(held[index] - value) > 1e-6:
            raise SimulationError(f"no conversion held {value:+.1f} V")
        instant = instants[index]
        start = rises[rises > instant][0]
        # The falling edge of a kicks both gates by tens of millivolts (the next stage's switch and the p
        # side's isolation switch move on it), so the end of a is read just before that edge.
        end = falls[falls > start][0] - BEFORE_END
        moments[sign] = {"s": instant - BEFORE_SE, "before": start - BEFORE_A, "end": end}

    def at(net, t):
        return 0.0 if net == "0" else float(residue.sample(data["time"], data[net], [t])[0])

    voltages = {"s": {}, "a+": {}, "a-": {}}
    for net in nets + ["0"]:
        voltages["s"][net] = (at(net, moments["+"]["s"]) + at(net, moments["-"]["s"])) / 2
        voltages["a+"][net] = at(net, moments["+"]["end"])
        voltages["a-"][net] = at(net, moments["-"]["end"])
    swings = {}
    for gate in gates:
        gate_before = at(gate.net, moments["+"]["before"]) - at(gate.net, moments["-"]["before"])
        gate_end = voltages["a+"][gate.net] - voltages["a-"][gate.net]
        source_end = voltages["a+"][gate.source] - voltages["a-"][gate.source]
        drain_end = voltages["a+"][gate.drain] - voltages["a-"][gate.drain]
        swings[gate.net] = {"ratio": gate_end / gate_before, "follower": source_end / gate_end,
                            "before_mv": gate_before * 1e3, "end_mv": gate_end * 1e3, "drain_mv": drain_end * 1e3}
    return voltages, swings


# Capacitances at the operating points

def instance(tag, device, nets):
    if device.fet:
        return f"x{tag} {' '.join(nets)} {device.model} {device.params}"
    return f"c{tag} {' '.join(nets)} {device.params}"


def capacitance_deck(gates, voltages):
    """Each device on sources of its own, one a net, in one copy for each net that carries the AC drive.

    Terminals on one net share a node, so a unit whose drain and source are joined sits at exactly
    zero vds; two sources a hair apart flip BSIM4's mode and break its charge balance.
    """
    lines, outputs, currents = [], [], []
    for gi, gate in enumerate(gates):
        for pi, point in enumerate(POINTS):
            for di, device in enumerate(gate.devices):
                nets = list(dict.fromkeys(device.nets))
                for drive in nets + ["self"]:
                    tag = f"b{gi}p{pi}d{di}{'s' if drive == 'self' else nets.index(drive)}"
                    for ni, net in enumerate(nets):
                        excited = net == gate.net if drive == "self" else net == drive != gate.net
                        lines.append(f"v{tag}n{ni} {tag}n{ni} 0 dc {voltages[point][net]:.6f} ac {int(excited)}")
                    lines.append(instance(tag, device, [f"{tag}n{nets.index(n)}" for n in device.nets]))
                    currents.append(f"imag(i(v{tag}n{nets.index(gate.net)}))")
                if device.fet:
                    outputs += [f"@m.xb{gi}p{pi}d{di}s.m{device.model}[{o}]" for o in OUTPUTS]
    control = [".control", "op"] + [f"print {p}" for p in outputs]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + [f"print {p}" for p in currents] + [".endc"]
    return "\n".join(lines + control)


def read_prints(log):
    values = {}
    for line in log.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                pass
    return values


def device_budget(gi, pi, di, gate, device, values):
    """Capacitance from the gate net to each of the device's other nets, in farads.

    Each entry is [total, channel, junction]. The overlap is what the AC run
    finds beyond the device outputs' channel and junction parts.
    """
    nets = list(dict.fromkeys(device.nets))
    terminals = dict(zip(TERMINALS if device.fet else "pn", device.nets))
    on_gate = [t for t, n in terminals.items() if n == gate.net]
    omega = 2 * math.pi * FREQUENCY

    def current(copy):
        key = f"imag(i(vb{gi}p{pi}d{di}{copy}n{nets.index(gate.net)}))"
        if key not in values:
            raise SimulationError(f"{key} not printed")
        return values[key]

    out = {}
    if device.fet:
        out = {o: values.get(f"@m.xb{gi}p{pi}d{di}s.m{device.model}[{o}]") for o in OUTPUTS}
        if any(v is None for v in out.values()):
            raise SimulationError(f"{device.path}: device outputs not printed")
    # ngspice reports BSIM4's matrix in the device's own mode, with drain and source swapped when vds < 0.
    swap = {"d": "s", "s": "d"} if out and out["vds"] < 0 else {}

    def mode(terminal):
        return swap.get(terminal, terminal)

    rows = {}
    for ni, net in enumerate(nets):
        if net == gate.net:
            continue
        others = [t for t, n in terminals.items() if n == net]
        channel = junction = 0.0
        if device.fet:
            channel = -sum(out[f"c{mode(g)}{mode(t)}"] for g in on_gate for t in others)
            if "b" in others:
                junction = ("d" in on_gate) * out["capbd"] + ("s" in on_gate) * out["capbs"]
        rows[net] = [current(ni) / omega, channel, junction]
    found = sum(r[0] for r in rows.values())
    own = -current("s") / omega
    if abs(found - own) > max(0.02e-15, 0.005 * abs(own)):
        raise SimulationError(f"{device.path}: capacitances to its nets sum to {found * 1e15:.3f} fF, "
                              f"the gate net's own is {own * 1e15:.3f} fF")
    return rows


def budgets(session, gates, voltages):
    log = session.run(f"{BENCH}_caps", capacitance_deck(gates, voltages))
    values = read_prints(log)
    table = {}
    for gi, gate in enumerate(gates):
        for pi, point in enumerate(POINTS):
            for di, device in enumerate(gate.devices):
                for net, entry in device_budget(gi, pi, di, gate, device, values).items():
                    table[gate.net, point, device.path, net] = entry
    return table


# Report

def rst_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)

    def line(row):
        return "  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(r) for r in rows] + [rule])


def femto(value):
    return f"{value * 1e15:.2f}"


def short(path):
    return "vss" if path == "0" else path.split(".")[-1]


def gate_report(gate, table, swing, voltages):
    levels = rst_table(["Net", "Role", "s (V)", "a, +0.1 V (V)", "a, -0.1 V (V)"],
                       [[short(net), role] + [f"{voltages[p][net]:.4f}" for p in POINTS]
                        for net, role in [(gate.net, "gate"), (gate.source, "source"), (gate.drain, "drain")]
                        + [(n, f"trim bit {b}") for n, b in sorted(gate.bits.items(), key=lambda i: i[1])]])
    entries = {(p, d, n): v for (g, p, d, n), v in table.items() if g == gate.net}
    paths = sorted({(d, n) for _, d, n in entries}, key=lambda k: ([x.path for x in gate.devices].index(k[0]), k[1]))
    devices = {d.path: d for d in gate.devices}

    rows = []
    for path, net in paths:
        device = devices[path]
        terminal = "".join(t for t, n in zip(TERMINALS if device.fet else "pn", device.nets) if n == gate.net)
        rows.append([short(path), device.size(), terminal, short(net), gate.group(net, "s"), gate.group(net, "a+")]
                    + [femto(entries[p, path, net][0]) for p in POINTS])
    devices_table = rst_table(["Device", "W/L (um)", "On gate", "To net", "Group in s", "Group in a",
                               "s (fF)", "a, +0.1 V (fF)", "a, -0.1 V (fF)"], rows)

    def summed(point, group, part=0, trim_only=False):
        total = 0.0
        for (p, path, net), entry in entries.items():
            if p == point and gate.group(net, point) == group and (not trim_only or devices[path] in gate.trim):
                total += entry[part]
        return total

    def mean_a(group, part=0, trim_only=False):
        return (summed("a+", group, part, trim_only) + summed("a-", group, part, trim_only)) / 2

    rows = []
    for group in GROUPS:
        channel, junction = mean_a(group, 1), mean_a(group, 2)
        rows.append([group, femto(summed("s", group)), femto(summed("s", group, trim_only=True)),
                     femto(mean_a(group)), femto(mean_a(group, trim_only=True)), femto(channel),
                     femto(mean_a(group) - channel - junction), femto(junction)])
    total_s = sum(summed("s", g) for g in GROUPS)
    total_a = sum(mean_a(g) for g in GROUPS)
    rows.append(["total", femto(total_s), femto(sum(summed("s", g, trim_only=True) for g in GROUPS)),
                 femto(total_a), femto(sum(mean_a(g, trim_only=True) for g in GROUPS)),
                 femto(sum(mean_a(g, 1) for g in GROUPS)),
                 femto(total_a - sum(mean_a(g, 1) + mean_a(g, 2) for g in GROUPS)),
                 femto(sum(mean_a(g, 2) for g in GROUPS))])
    groups_table = rst_table(["Group", "s (fF)", "s, trim (fF)", "a (fF)", "a, trim (fF)", "a, channel (fF)",
                              "a, overlap (fF)", "a, junction (fF)"], rows)

    follower = swing["follower"]
    weight = {"source": 1 - follower, "drain": 1.0, "fixed": 1.0}
    cgd_star = sum(weight[g] * mean_a(g) for g in GROUPS)
    parts = []
    for path, net in paths:
        value = sum(entries[p, path, net][0] for p in ("a+", "a-")) / 2 * weight[gate.group(net, "a+")]
        parts.append((value, f"{short(path)} to {short(net)}"))
    parts.sort(reverse=True)
    shares = rst_table(["Part of Cgd*", "fF", "Share"],
                       [[name, femto(value), f"{value / cgd_star * 100:.0f} %"] for value, name in parts[:4]])

    figures = {"c_total_s": total_s, "cgd_star": cgd_star, "follower_gain": follower,
               "ap_predicted": total_s / cgd_star, "ap_simulated": swing["ratio"]}
    title = f"{gate.label} ({gate.net}), follower {short(gate.follower.path)}"
    text = "\n\n".join([
        title + "\n" + "-" * len(title),
        f"Operating points from the residue path's transient, at the end of s ({BEFORE_SE * 1e9:.1f} ns before "
        f"se falls) and at the end of a ({BEFORE_END * 1e9:.1f} ns before a falls) for each input.",
        levels,
        f"Every device on the gate net, by the net it couples to. The source group is {short(gate.source)}, "
        f"the drain group {short(gate.drain)} on Cdeg. A trim node counts with the source in a, and "
        f"while sampling only where its bit is set (code {CODE}).",
        devices_table,
        "Sums by group. The a columns are the mean of the two inputs. Channel and junction come from the "
        "device outputs (BSIM4 intrinsic matrix, capbd and capbs), and overlap is the rest of the AC total.",
        groups_table,
        f"The follower gain from gate to source over a is {follower:.3f}, so the source group counts "
        f"{1 - follower:.3f} of its value in Cgd* = {femto(cgd_star)} fF. The gate's difference between the "
        f"inputs was {swing['before_mv']:.2f} mV {BEFORE_A * 1e9:.1f} ns before a rose and "
        f"{swing['end_mv']:.2f} mV at its end, "
        f"while the drain's was {swing['drain_mv']:.2f} mV (Cdeg's sag follows the input, although Cgd* takes "
        f"the drain as fixed).",
        shares,
    ])
    return text, figures


def bench():
    session = Session()
    devices = amplifier_devices(session)
    gates = [GateNode(label, net, devices) for label, net in GATES.items()]
    voltages, swings = node_voltages(session, gates)
    table = budgets(session, gates, voltages)

    sections, summary = [], []
    title = f"Gate capacitance budget at {session.corner or 'tt'}, trim code {CODE}"
    for gate in gates:
        text, figures = gate_report(gate, table, swings[gate.net], voltages)
        sections.append(text)
        summary.append([gate.label, femto(figures["c_total_s"]), f"{figures['follower_gain']:.3f}",
                        femto(figures["cgd_star"]), f"{figures['ap_predicted']:.2f}",
                        f"{figures['ap_simulated']:.2f}"])
        for name, value in figures.items():
            print(f"{name}_{gate.label[0]} = {value:.5g}")
    overview = rst_table(["Gate", "C total, s (fF)", "Follower gain", "Cgd*, a (fF)", "Ap predicted",
                          "Ap simulated"], summary)
    report = "\n\n".join([title + "\n" + "=" * len(title), overview] + sections) + "\n"
    (session.folder / RESULT).write_text(report)
    print(f"cpu_s = {session.cpu_seconds:.1f}")


def through_signoff():
    """Runs this file as a command bench of a configuration of its own, at tt."""
    folder = Path(tempfile.mkdtemp(prefix=f"{BENCH}_"))
    try:
        config = folder / f"{BENCH}.toml"
        config.write_text(CONFIG)
        result = subprocess.run(["signoff", "sim", str(config), BENCH, "--corner", "tt"], cwd=ROOT,
                                capture_output=True, text=True)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    report = ROOT / "build" / "signoff" / f"{BENCH}.sim.{BENCH}" / "spec" / BENCH / "tt" / RESULT
    if result.returncode != 0 or not report.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        return 1
    sys.stdout.write(report.read_text())
    return 0


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        return through_signoff()
    try:
        bench()
    except (SimulationError, ValueError) as error:
        print(f"{BENCH} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
