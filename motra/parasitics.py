"""Capacitance on the amplifier core's gate and source nodes, from its schematic and its extraction."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "motra_pamp_core"
FOLLOWERS = {"GNP": "SNP", "GNN": "SNN", "GPP": "SPP", "GPN": "SPN"}
TRIM_NODE = re.compile(r"t[np][pn]\d$")

# zero-bias junction of the tt models: bottom F/m2, sidewall and gate edge F/m
JUNCTION = {"sky130_fd_pr__nfet_01v8": (1.339749237e-3, 3.67354204e-11, 2.38232788e-10),
            "sky130_fd_pr__pfet_01v8": (7.380194454e-4, 9.888892e-11, 2.39155046e-10)}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise ValueError(f"not finite: {text!r}")
    return number


class Netlist:
    def __init__(self, ports, fets, capacitors):
        self.ports = ports
        self.fets = fets              # (name, model, [d, g, s, b], {param: value})
        self.capacitors = capacitors  # (name, a, b, farad)

    def nets(self):
        found = set(self.ports)
        for _, _, nets, _ in self.fets:
            found.update(nets)
        for _, a, b, _ in self.capacitors:
            found.update((a, b))
        return found

    def coupling(self, net):
        """Wiring capacitance from net to every other net, F."""
        found = defaultdict(float)
        for _, a, b, farad in self.capacitors:
            if net in (a, b) and a != b:
                found[b if a == net else a] += farad
        return dict(found)

    def junctions(self, net):
        """Source and drain diffusion on net by body net: area um2, perimeter um and zero-bias F.

        The perimeter includes the gate edge, which is charged at the gate-edge
        rate as the models do (perMod 1); a terminal whose area another device
        carries still has its own gate edge."""
        found = defaultdict(lambda: [0.0, 0.0, 0.0])
        for name, model, nets, params in self.fets:
            for terminal, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
                if nets[terminal] != net:
                    continue
                if any(key not in params for key in (area, perimeter, "w")):
                    raise ValueError(f"{name}: no {area}, {perimeter} or w")
                bottom, side, edge = JUNCTION[model]
                width = params["w"]
                entry = found[nets[3]]
                entry[0] += params[area]
                entry[1] += params[perimeter]
                entry[2] += (bottom * params[area] * 1e-12 + side * max(params[perimeter] - width, 0.0) * 1e-6
                             + edge * width * 1e-6)
        return {body: tuple(entry) for body, entry in found.items()}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text, cell=CELL):
    ports, fets, capacitors, inside = None, [], [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            positional = [f for f in fields[1:] if "=" not in f]
            params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
            if keyword.startswith("x") and positional and positional[-1] in JUNCTION:
                if len(positional) != 5:
                    raise ValueError(f"{fields[0]}: expected four terminals")
                fets.append((fields[0], positional[-1], positional[:4], {k: value(v) for k, v in params.items()}))
            elif keyword.startswith("c"):
                if len(positional) != 3:
                    raise ValueError(f"{fields[0]}: expected two nets and a value")
                capacitors.append((fields[0], positional[0], positional[1], value(positional[2])))
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    return Netlist(ports, fets, capacitors)


def partner(net):
    """The source of a follower's gate, or the gate of its source."""
    for gate, source in FOLLOWERS.items():
        if net in (gate, source):
            return source if net == gate else gate
    raise ValueError(f"{net}: not a follower's gate or source")


def group(net, other):
    """How a net that couples to a follower's gate or source acts on the gain."""
    if other == partner(net):
        return "follower"
    source = FOLLOWERS.get(net, net)
    if TRIM_NODE.match(other) and other[1:3] == source[1:3].lower():
        # every unit's node joins the source in a
        return "trim"
    return "fixed"


def node_figures(schematic, extracted, net):
    for netlist in (schematic, extracted):
        if net not in netlist.nets():
            raise ValueError(f"{net}: not in the netlist")
    wiring = extracted.coupling(net)
    groups = {"follower": 0.0, "trim": 0.0, "fixed": 0.0}
    for other, farad in wiring.items():
        groups[group(net, other)] += farad
    return {"wiring": wiring, "groups": groups,
            "junction_schematic": schematic.junctions(net), "junction_extracted": extracted.junctions(net)}


def femto(farad):
    return f"{farad * 1e15:.2f}"


def fixed_listing(net, wiring, smallest=5e-17):
    chosen = sorted(((farad, other) for other, farad in wiring.items()
                     if group(net, other) == "fixed" and farad >= smallest), reverse=True)
    return ", ".join(f"{other} {femto(farad)}" for farad, other in chosen) or "-"


def junction_text(junctions):
    return ", ".join(f"{femto(farad)} to {body} ({area:.2f} um2, {perimeter:.1f} um)"
                     for body, (area, perimeter, farad) in sorted(junctions.items())) or "-"


def table(schematic, extracted, nets):
    """A reStructuredText list-table, in fF."""
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - Node", "     - To its gate or source", "     - To trim nodes", "     - Fixed",
            "     - Fixed, by net (0.05 fF and more)", "     - Junctions, schematic", "     - Junctions, extracted"]
    for net in nets:
        figures = node_figures(schematic, extracted, net)
        groups = figures["groups"]
        rows += [f"   * - {net}", f"     - {femto(groups['follower'])}", f"     - {femto(groups['trim'])}",
                 f"     - {femto(groups['fixed'])}", f"     - {fixed_listing(net, figures['wiring'])}",
                 f"     - {junction_text(figures['junction_schematic'])}",
                 f"     - {junction_text(figures['junction_extracted'])}"]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance on the core's gate and source nodes")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--schematic", type=Path, default=Path(__file__).resolve().parent.parent / f"spice/{CELL}.spice")
    args = parser.parse_args(argv)
    schematic = read_netlist(args.schematic.read_text())
    extracted = read_netlist(args.extracted.read_text())
    print(table(schematic, extracted, list(FOLLOWERS) + list(FOLLOWERS.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
