import numpy as np
import pytest

from motra import headroombench as h
from motra.ngspice import SimulationError

NETLIST = """* cells
.subckt stage IN OUT VDD VSS
Xsw IN ctl mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbuf mid OUT VDD VSS buffer
XC mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends stage

.subckt buffer A Y VDD VSS
* inverter
XMp Y A VDD VDD sky130_fd_pr__pfet_01v8 w = 1 l = 0.15
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pull-down
.ends buffer
"""

TOP = """* bench
V1 vdd 0 1.8
Xdut in out vdd 0 stage
"""


def devices():
    cells, _ = h.read_netlist(NETLIST)
    _, top = h.read_netlist(TOP)
    return {d.path: d for d in h.flatten(cells, top)}


# Netlist

def test_flatten_names_terminals_as_ngspice_does():
    found = devices()
    assert sorted(found) == ["xdut.xbuf.xmn", "xdut.xbuf.xmp", "xdut.xsw"]

    switch = found["xdut.xsw"]
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("in", "xdut.ctl", "xdut.mid", "0")
    assert switch.kind == "n" and switch.cell == "stage"
    assert switch.params == ("w=2", "l=0.15", "ad=0.58", "as=0.58", "pd=4.58", "ps=4.58")

    pull_up = found["xdut.xbuf.xmp"]
    assert (pull_up.drain, pull_up.gate, pull_up.source, pull_up.body) == ("out", "xdut.mid", "vdd", "vdd")
    assert pull_up.kind == "p" and pull_up.cell == "buffer"
    assert pull_up.params == ("w=1", "l=0.15")


def test_first_of_two_equal_definitions_is_kept():
    cells, _ = h.read_netlist(NETLIST + NETLIST.split("* cells\n")[1])
    assert sorted(cells) == ["buffer", "stage"]


def test_second_different_definition_is_refused():
    changed = NETLIST.replace("w=0.5", "w=0.6").split("* cells\n")[1]
    with pytest.raises(ValueError, match="different definition of buffer"):
        h.read_netlist(NETLIST + changed)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (".subckt a X\nXM X X X X sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".ends a\n", "outside a subcircuit"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "inside a"),
    ("+ w=1\n", "continuation"),
    (".subckt a X\nXM X\n.ends\n", "no nodes"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        h.read_netlist(text)


@pytest.mark.parametrize("top, message", [
    ("Xdut in out vdd 0 nocell\n", "unknown cell nocell"),
    ("Xdut in out vdd stage\n", "3 nodes for the 4 ports"),
    ("XM a b c sky130_fd_pr__nfet_01v8 w=1\n", "3 terminals"),
    ("V1 a 0 1\n", "no MOSFET"),
])
def test_bad_hierarchy_fails(top, message):
    cells, _ = h.read_netlist(NETLIST)
    _, instances = h.read_netlist(top)
    with pytest.raises(ValueError, match=message):
        h.flatten(cells, instances)


# Rawfile

def write_raw(path, names, table, flags="real", points=None):
    header = ["Title: * t", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())
    return path


def test_raw_round_trip(tmp_path):
    table = [[0.0, 1.0, -0.5], [1e-9, 1.5, -0.25], [2e-9, 0.25, 0.75]]
    waves = h.read_raw(write_raw(tmp_path / "r.raw", ["time", "v(x1.mid)", "v(out)"], table))
    assert sorted(waves) == ["out", "time", "x1.mid"]
    assert waves["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["x1.mid"] == pytest.approx([1.0, 1.5, 0.25])
    assert waves["out"] == pytest.approx([-0.5, -0.25, 0.75])


@pytest.mark.parametrize("options, message", [
    ({"points": 4}, "values for 4 points"),
    ({"flags": "complex"}, "flags"),
])
def test_raw_inconsistent_header_fails(tmp_path, options, message):
    table = [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], table, **options)
    with pytest.raises(ValueError, match=message):
        h.read_raw(path)


def test_raw_truncated_or_missing_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    whole = path.read_bytes()
    path.write_bytes(whole[:-3])
    with pytest.raises(ValueError, match="not whole doubles"):
        h.read_raw(path)
    path.write_bytes(whole[:-8])
    with pytest.raises(ValueError, match="3 values for 2 points"):
        h.read_raw(path)
    (tmp_path / "t.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="no binary section"):
        h.read_raw(tmp_path / "t.raw")
    with pytest.raises(ValueError, match="cannot read"):
        h.read_raw(tmp_path / "none.raw")


# Peaks

def waves_for(**nodes):
    time = np.arange(len(next(iter(nodes.values())))) * 1e-9
    return {"time": time, **{k: np.asarray(v, dtype=float) for k, v in nodes.items()}}


def test_peaks_of_each_terminal_pair():
    device = h.Device("xm", "n", "cell", "d", "g", "s", "0", "sky130_fd_pr__nfet_01v8", ())
    # the last sample lies outside the window and must not count
    waves = waves_for(d=[0.2, 1.5, 0.0, 9.0], g=[1.9, 0.1, 0.3, 9.0], s=[0.0, 0.0, -0.4, -9.0])
    peaks = h.device_peaks([device], waves, [True, True, True, False])
    assert peaks["xm"] == pytest.approx({"vgs": 1.9, "vgd": 1.7, "vds": 1.5}, abs=1e-12)


def test_peaks_take_magnitudes_and_ground():
    device = h.Device("xm", "p", "cell", "d", "g", "0", "0", "sky130_fd_pr__pfet_01v8", ())
    waves = waves_for(d=[-0.3, 0.0], g=[-2.1, 0.5])
    assert h.device_peaks([device], waves, [True, True])["xm"] == pytest.approx(
        {"vgs": 2.1, "vgd": 1.8, "vds": 0.3}, abs=1e-12)


def test_peaks_fail_on_a_missing_node_or_window():
    device = h.Device("xm", "n", "cell", "d", "g", "s", "0", "sky130_fd_pr__nfet_01v8", ())
    with pytest.raises(ValueError, match="node s was not saved"):
        h.device_peaks([device], waves_for(d=[0, 1], g=[0, 1]), [True, True])
    with pytest.raises(ValueError, match="peak window"):
        h.device_peaks([device], waves_for(d=[0, 1], g=[0, 1], s=[0, 0]), [False, False])


@pytest.mark.parametrize("order", [("code 0", "code 31"), ("code 31", "code 0")])
def test_merge_and_worst_pick_the_larger_in_either_order(order):
    runs = {"code 0": {"xa": {"vgs": 1.2, "vgd": 2.1, "vds": 0.5}, "xb": {"vgs": 1.9, "vgd": 0.3, "vds": 0.4}},
            "code 31": {"xa": {"vgs": 1.3, "vgd": 1.0, "vds": 0.6}, "xb": {"vgs": 1.8, "vgd": 0.2, "vds": 1.7}}}
    peaks = h.merge_peaks({label: runs[label] for label in order})
    assert peaks["xa"]["vgd"] == (2.1, "code 0")
    assert peaks["xb"]["vds"] == (1.7, "code 31")
    assert h.worst(peaks, "vgs") == ("xb", 1.9, "code 0")
    assert h.worst(peaks, "vgd") == ("xa", 2.1, "code 0")
    assert h.worst(peaks, "vds") == ("xb", 1.7, "code 31")
    assert h.worst(dict(reversed(list(peaks.items()))), "vds") == ("xb", 1.7, "code 31")


def test_input_conversions_found_aligned_or_one_early():
    assert h.input_conversions([0.0] * 11 + h.INPUTS) == 11
    assert h.input_conversions([0.0] * 10 + h.INPUTS + [h.INPUTS[-1]]) == 10


@pytest.mark.parametrize("held", [
    [0.0] * 9 + h.INPUTS,
    [0.0] * 11 + h.INPUTS[:3],
    [0.0] * 11 + [-v for v in h.INPUTS],
    [0.0] * 15,
])
def test_input_conversions_out_of_pattern_fail(held):
    with pytest.raises(ValueError, match="held inputs"):
        h.input_conversions(held)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no device peaks"):
        h.worst({}, "vgs")


def test_over_limit_allows_only_the_solver_spread():
    peaks = {"xa": {"vgs": (1.9805, "c"), "vgd": (0.1, "c"), "vds": (0.2, "c")},
             "xb": {"vgs": (0.1, "c"), "vgd": (0.1, "c"), "vds": (1.982, "c")}}
    assert h.over_limit(peaks) == ["xb"]


def test_time_over_the_limit():
    device = h.Device("xm", "n", "cell", "d", "g", "0", "0", "sky130_fd_pr__nfet_01v8", ())
    # Vgd at 2.1 V from 2 to 5 ns; an interval counts when its midpoint is over
    gate = [0.0, 0.0, 2.1, 2.1, 2.1, 2.1, 0.0, 0.0]
    waves = waves_for(d=np.zeros(8), g=gate)
    spent = h.time_over([device], waves, np.ones(8, dtype=bool))["xm"]
    assert spent == pytest.approx(3e-9)
    window = np.array([True] * 4 + [False] * 4)
    assert h.time_over([device], waves, window)["xm"] == pytest.approx(1e-9)


# Junctions

def test_junction_check_finds_the_low_nplus_gate_and_pmos_on_a_high_gate():
    found = [h.Device("xiso", "n", "c", "top", "ab", "gp", "0", "m", ()),
             h.Device("xiso2", "n", "c", "top2", "ab", "gq", "0", "m", ()),
             h.Device("xleak", "p", "c", "gn", "g", "vdd", "vdd", "m", ()),
             h.Device("xcap", "p", "c", "gp", "gp", "gp", "s", "m", ())]
    gates = ["gn", "gp", "gq"]
    for lows in ({"gn": 0.5, "gp": -0.45, "gq": -0.2}, {"gn": 0.5, "gp": -0.2, "gq": -0.45}):
        lowest, low, pmos = h.junction_check(found, gates, lows, {"gn": 2.2, "gp": 0.4, "gq": 0.4}, 1.8)
        assert low == -0.45 and lowest == min(lows, key=lows.get)
        assert pmos == ["xleak on gn"]
    _, _, pmos = h.junction_check(found, gates, {"gn": 0.5, "gp": -0.4, "gq": -0.4},
                                  {"gn": 1.7, "gp": 0.4, "gq": 0.4}, 1.8)
    assert pmos == []


def test_junction_check_without_nplus_fails():
    found = [h.Device("xcap", "p", "c", "gp", "gp", "gp", "s", "m", ())]
    with pytest.raises(ValueError, match="no gate node"):
        h.junction_check(found, ["gp"], {"gp": -0.4}, {"gp": 0.4}, 1.8)


# Runs

class FakeSession:
    def __init__(self, folder, log=""):
        self.folder = folder
        self.log = log
        self.bodies = {}
        self.vdd = 1.8

    def run(self, name, body, **options):
        self.bodies[name] = body
        path = self.folder / f"{name}.log"
        path.write_text(self.log)
        return path


def test_recorder_saves_and_writes_only_the_chosen_run(tmp_path):
    session = FakeSession(tmp_path)
    recorder = h.Recorder(session, [f"n{i}" for i in range(10)])
    recorder.names.add("rec")
    body = "V1 a 0 1\n.tran 1n 10n\n.control\nrun\nwrdata rec.txt v(a)\n.endc"
    recorder.run("rec", body)
    recorder.run("op", body)
    recorded = session.bodies["rec"]
    assert recorded.count(".save ") == 2 and "v(n0)" in recorded and "v(n9)" in recorded
    assert recorded.index(".save") < recorded.index(".control")
    assert "run\nset filetype=binary\nwrite rec.raw\nwrdata" in recorded
    assert session.bodies["op"] == body
    assert recorder.vdd == 1.8


def test_recorder_fails_on_an_unexpected_deck(tmp_path):
    recorder = h.Recorder(FakeSession(tmp_path), ["a"])
    recorder.names.add("rec")
    with pytest.raises(SimulationError, match="no single"):
        recorder.run("rec", ".tran 1n 10n\n.control\ntran 1n 10n\n.endc")


def moscap(kind):
    model = f"sky130_fd_pr__{kind}fet_01v8"
    return h.Device("xm", kind, "c", "d", "g", "s", "s", model, ("w=16", "l=2"))


def test_thresholds_read_from_the_operating_point(tmp_path):
    log = ("@m.xvth0.msky130_fd_pr__nfet_01v8[vth] = 5.485000e-01\n"
           "@m.xvth1.msky130_fd_pr__pfet_01v8[vth] = -1.050300e+00\n")
    session = FakeSession(tmp_path, log)
    values = h.thresholds(session, [(moscap("n"), [0, 0.71, 0, 0]), (moscap("p"), [1.45, 0.26, 1.45, 1.45])])
    assert values == pytest.approx([0.5485, 1.0503])
    deck = session.bodies["thresholds"]
    assert "Xvth1 vth1_d vth1_g vth1_s vth1_b sky130_fd_pr__pfet_01v8 w=16 l=2" in deck
    assert "Vvth1_g vth1_g 0 0.260000" in deck


@pytest.mark.parametrize("log, message", [
    ("@m.xvth0.msky130_fd_pr__nfet_01v8[vth] = 5.4e-01\n", "xvth1.* not printed"),
    ("@m.xvth0.msky130_fd_pr__nfet_01v8[vth] = 5.4e-01\n@m.xvth1.msky130_fd_pr__pfet_01v8[vth] = nope\n",
     "unreadable"),
])
def test_thresholds_missing_or_garbled_fail(tmp_path, log, message):
    with pytest.raises(SimulationError, match=message):
        h.thresholds(FakeSession(tmp_path, log), [(moscap("n"), [0, 0.7, 0, 0]), (moscap("p"), [1.45, 0.3, 1.45, 1.45])])
