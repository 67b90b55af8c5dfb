"""Thresholds bench: comparator thresholds and sub-DAC levels of one mismatch sample."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from motra import ngshared  # noqa: E402
from motra import thresholds as th  # noqa: E402
from motra.measure import STEP, read_wrdata  # noqa: E402

PERIOD = 25e-9
EDGE = 100e-12

# The counter starts in any state, so the first l rise comes within a cycle
# of the operating point. The ramp leaves that decision out and holds its
# first stair for one more.
WARMUP = 2

# Inputs change 4 ns after a CLK rise. The counter starts in any state, so l
# may follow any CLK edge, and a change this late stays clear of the
# decision as long as the clock generator delays l by less than 2.5 ns.
CHANGE = 4e-9

# The search plans each stair half a nanosecond before it starts, from the
# decisions read by then, and gives up after a fixed count of stairs.
PLAN_AHEAD = 0.5e-9
MAX_STAIRS = 48

# Time steps are capped at 0.2 ns in the ramps. At 0.5 ns one mismatch
# sample at ss_cold left a code flip-flop unset across a's edge, which finer
# steps do not repeat. The sub-DAC deck reads settled top plates and keeps 0.5 ns.
RAMP_STEP = 0.2e-9
SUBDAC_STEP = 0.5e-9

SUBDAC_BASE = 0.0
SUBDAC_OTHER = STEP
SUBDAC_HOLD = 2
# The first conversion starts from the operating point and is left out. Four
# cycles at code 0 leave at least two whole conversions after it to compare.
SUBDAC_WARMUP = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def staircase(values, hold):
    """PWL points: values[k] held for hold[k] conversions, changes 100 ps long.

    The stop time leaves one more conversion, since the last stair's code is
    registered on a and read half a cycle later.
    """
    points = [(0.0, values[0])]
    time = CHANGE
    for index in range(1, len(values)):
        time += hold[index - 1] * PERIOD
        points += [(time, values[index - 1]), (time + EDGE, values[index])]
    return points, time + (hold[-1] + 1) * PERIOD


def pwl(name, node, points):
    pairs = " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in points)
    return f"{name} {node} 0 pwl({pairs})"


def write_deck(directory, template, name, sources, stop, vectors, step):
    lines = (ROOT / template).read_text().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise SystemExit(f"{template}: expected .end on its last line")
    deck = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *lines[1:-1],
            *sources,
            f".tran {step * 1e9:g}n {stop * 1e9:.3f}n"]
    if vectors:
        deck += [".control", "run", f"wrdata {name}.txt {' '.join(vectors)}", ".endc"]
    deck.append(".end")
    path = directory / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(directory, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace").lower()
    if result.returncode != 0 or "error" in text or "aborted" in text:
        raise SystemExit(f"{deck.name}: ngspice failed, see {log}")


def input_sources(vid, hold, vcm):
    vid = np.asarray(vid)
    positive, stop = staircase(vcm + vid / 2, hold)
    negative, _ = staircase(vcm - vid / 2, hold)
    return [pwl("Vinp", "inp_source", positive), pwl("Vinn", "inn_source", negative)], stop


def change_time(index):
    """Start of stair index, the first stair being held for WARMUP conversions."""
    return CHANGE + (WARMUP + index - 1) * PERIOD if index else 0.0


class StairPlan:
    """Input stairs chosen while the ramp runs, one conversion ahead."""

    def __init__(self, supply, vcm):
        self.supply = supply
        self.vcm = vcm
        self.session = None
        self.stairs = [th.next_probe([], np.zeros((0, th.COMPARATORS), dtype=bool), [])]
        self.stop = None

    def record(self):
        record = {name: self.session.vector(name) for name in ["time", "l", "a"] + [f"tq{k}" for k in range(1, 7)]}
        record["vid"] = self.session.vector("inp_source") - self.session.vector("inn_source")
        return record

    def plan(self):
        vid, bits = th.decisions_so_far(self.record(), self.supply)
        if np.any(np.abs(vid - np.array(self.stairs[:vid.size])) > 1e-4):
            raise ValueError("decisions out of step with the planned stairs")
        probe = th.next_probe(vid, bits, self.stairs[vid.size:])
        if probe is None:
            self.stop = change_time(len(self.stairs) - 1) + 2 * PERIOD
            return
        start = change_time(len(self.stairs))
        self.session.breakpoint(start)
        self.session.breakpoint(start + EDGE)
        self.stairs.append(probe)

    def vid(self, time):
        index = len(self.stairs)
        if self.stop is None and index <= MAX_STAIRS and time >= change_time(index) - PLAN_AHEAD:
            self.plan()
        if self.stop is not None and time >= self.stop:
            self.session.halt()
        for index in range(len(self.stairs) - 1, 0, -1):
            start = change_time(index)
            if time >= start:
                share = min((time - start) / EDGE, 1.0)
                return self.stairs[index - 1] + share * (self.stairs[index] - self.stairs[index - 1])
        return self.stairs[0]

    def source(self, name, time):
        vid = self.vid(time)
        return self.vcm + vid / 2 if name == "vinp" else self.vcm - vid / 2


def ramp(directory, supply, vcm):
    plan = StairPlan(supply, vcm)
    sources = ["Vinp inp_source 0 dc 0 external", "Vinn inn_source 0 dc 0 external"]
    stop = change_time(MAX_STAIRS) + 2 * PERIOD
    vectors = ["v(inp_source)-v(inn_source)", "v(l)", "v(a)"] + [f"v(TQ{k})" for k in range(1, 7)]
    deck = write_deck(directory, "benches/thresholds.sp", "ramp", sources, stop, None, RAMP_STEP)

    log = directory / "ramp.log"
    with open(log, "w") as handle:
        setup = [line for line in SPICEINIT.format(root=ROOT).splitlines() if line]
        plan.session = ngshared.Session(deck, handle, plan.source, setup)
        plan.session.run()
        plan.session.command(f"wrdata {directory / 'ramp.txt'} {' '.join(vectors)}")
    text = log.read_text(errors="replace").lower()
    if "error" in text or "aborted" in text:
        raise SystemExit(f"{deck.name}: ngspice failed, see {log}")
    if plan.stop is None:
        raise SystemExit(f"threshold search unfinished after {MAX_STAIRS} stairs")

    columns = ["vid", "l", "a"] + [f"tq{k}" for k in range(1, 7)]
    record = read_wrdata(directory / "ramp.txt", columns)
    # a stair repeats its value while every open bracket waits on a decision
    vid, bits = th.comparator_decisions(record, supply, np.unique(plan.stairs))
    if not th.worst_error_found(vid, bits):
        raise SystemExit("threshold search stopped before the worst error was found")
    return vid, bits, len(plan.stairs)


def subdac(directory, supply, vcm):
    # every code at one input, then code 0 at a second input for the attenuation
    plan = [(0, SUBDAC_BASE)] + [(code, SUBDAC_BASE) for code in (-3, -2, -1, 1, 2, 3)]
    plan += [(0, SUBDAC_OTHER)]
    hold = [SUBDAC_WARMUP] + [SUBDAC_HOLD] * (len(plan) - 1)

    sources, stop = input_sources([vid for _, vid in plan], hold, vcm)
    for bit in range(1, 7):
        levels = [supply if code + 3 >= bit else 0.0 for code, _ in plan]
        points, _ = staircase(levels, hold)
        sources.append(pwl(f"Vf{bit}", f"f{bit}_source", points))
    vectors = (["v(inp_source)-v(inn_source)", "v(se)", "v(a)"] + [f"v(F{k})" for k in range(1, 7)]
               + ["v(XNP)-v(XNN)", "v(XPP)-v(XPN)"])
    deck = write_deck(directory, "benches/thresholds_subdac.sp", "subdac", sources, stop, vectors, SUBDAC_STEP)
    simulate(directory, deck)

    columns = ["vid", "se", "a"] + [f"f{k}" for k in range(1, 7)] + ["top_n", "top_p"]
    record = read_wrdata(directory / "subdac.txt", columns)
    codes, vid, tops = th.forced_conversions(record, supply)
    errors = {}
    for half in ("top_n", "top_p"):
        errors[half] = th.subdac_level_errors(codes, vid, tops[half])
    return errors


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    (directory / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    vid, bits, count = ramp(directory, supply, vcm)
    threshold_errors = th.threshold_errors(vid, bits)

    level_errors = subdac(directory, supply, vcm)
    every = list(threshold_errors)
    for half, errors in level_errors.items():
        every += list(errors.values())
    within, worst = th.yield_figures(every)

    below, above = th.brackets(vid, bits)
    for k, error in enumerate(threshold_errors, 1):
        print(f"comparator {k}: error {error * 1e3:+.1f} mV, decided low up to {below[k - 1] * 1e3:.1f} mV"
              f" and high from {above[k - 1] * 1e3:.1f} mV", file=sys.stderr)
    for half, errors in level_errors.items():
        text = ", ".join(f"{code:+d}: {error * 1e3:+.2f}" for code, error in errors.items())
        print(f"sub-DAC {half} level errors (mV): {text}", file=sys.stderr)
    print(f"threshold search: {count} stairs", file=sys.stderr)
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"CPU time with ngspice: {sum(use.ru_utime + use.ru_stime for use in cpu):.1f} s", file=sys.stderr)

    print(f"within_40mv = {within}")
    print(f"max_err_mv = {worst * 1e3:.2f}")
    print(f"threshold_err_mv = {np.max(np.abs(threshold_errors)) * 1e3:.2f}")
    level_worst = max(abs(error) for errors in level_errors.values() for error in errors.values())
    print(f"subdac_err_mv = {level_worst * 1e3:.2f}")


if __name__ == "__main__":
    main()
