"""Runs the benches' own ngspice decks inside a signoff command bench."""

import os
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class Session:
    """The corner, files and run folder that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.params = {key[len("SIGNOFF_"):].lower(): float(value) for key, value in environ.items()
                       if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):].lower() in ("vcm", "vcmo", "vrdp", "vrdn", "vrefp", "vrefn")}
        if "vcm" not in self.params:
            raise SimulationError("SIGNOFF_VCM unset")
        self.root = Path.cwd()
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = 0.0

    def run(self, name, body, minutes=20):
        """Writes NAME.sp around BODY and simulates it; returns the log."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* MOTRA bench {name}\n.include {self.header}\n.include {self.netlist}\n"
                        f"{body}\n.end\n")
        log = self.folder / f"{name}.log"
        start = os.times()
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
        finally:
            end = os.times()
            self.cpu_seconds += end.children_user - start.children_user + end.children_system - start.children_system
        log.write_text(result.stdout + result.stderr)
        bad = [line for line in (result.stdout + result.stderr).splitlines()
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}): "
                                  f"{bad[0] if bad else 'see ' + str(log)}")
        return log
