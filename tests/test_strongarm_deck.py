import re
from pathlib import Path

import pytest

from motra.ngspice import Session, SimulationError

DECK = Path(__file__).resolve().parent.parent / "benches" / "strongarm_block.sp"

# An ideal comparator in the cell's place. It takes its decision as l rises,
# holds it until the next rise, and shows it on Q and QB after fixed delays,
# with TQ a fixed time after Q. The load resistor sets its supply power.
COMPARATOR = """.subckt motra_strongarm INP INN REFP REFN l lb a ab Q QB TQ VDD VSS
bdiff diff 0 v = v(INP,INN) - v(REFP,REFN) - {offset}
bmaster 0 master i = 10m*(v(diff) - v(master))*u({vdd/2} - v(l))
cmaster master 0 1p
rmaster master 0 1G
bslave 0 slave i = 100m*({vdd}*u(v(master)) - v(slave))*u(v(l) - {vdd/2})
cslave slave 0 1p
rslave slave 0 1G
bhigh high 0 v = v(slave)
blow low 0 v = {vdd} - v(slave)
tup high 0 q_line 0 z0=50 td={delay_up}
rup q_line 0 50
tdown low 0 qb_line 0 z0=50 td={delay_down}
rdown qb_line 0 50
bq q_copy 0 v = v(q_line)
tregister q_copy 0 tq_line 0 z0=50 td={delay_register}
rregister tq_line 0 50
eq Q VSS q_line 0 1
eqb QB VSS qb_line 0 1
etq TQ VSS tq_line 0 1
rload VDD VSS {load}
.ends
"""

ENVIRON = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.9"}


def deck_body():
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("StrongARM") and lines[-1].strip().lower() == ".end"
    return "\n".join(lines[1:-1])


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(tmp_path, offset="-2.33m", delay_up="1n", delay_down="2n", cell=True):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.8 vcm=0.9\n")
    parameters = (f".param offset={offset} delay_up={delay_up} delay_down={delay_down}"
                  f" delay_register=3n load=270k\n")
    netlist.write_text(parameters + (COMPARATOR if cell else ""))
    session = Session({**ENVIRON, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(tmp_path / "run")})
    return figures(session.run("strongarm", deck_body(), minutes=5))


# Known comparator

def test_threshold_resolution_and_power_of_ideal_comparator(tmp_path):
    result = simulate(tmp_path)
    assert result["offset_mv"] == pytest.approx(-2.35, abs=1e-3)
    assert result["resolve_up_ns"] == pytest.approx(1.0, abs=0.03)
    assert result["resolve_down_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["resolve_ns"] == pytest.approx(result["resolve_down_ns"])
    assert result["resolve_repeat_ps"] < 1
    assert result["register_delay_ns"] == pytest.approx(3.0, abs=0.03)
    assert result["power_uw"] == pytest.approx(12.0, rel=0.01)
    assert result["power_toggling_uw"] == pytest.approx(12.0, rel=0.01)
    assert abs(result["kick_peak_mv"]) < 0.01


def test_positive_offset_and_swapped_delays(tmp_path):
    result = simulate(tmp_path, offset="3.37m", delay_up="2n", delay_down="1n")
    assert result["offset_mv"] == pytest.approx(3.35, abs=1e-3)
    assert result["resolve_up_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["resolve_down_ns"] == pytest.approx(1.0, abs=0.03)


# Failures

def test_decision_after_its_cycle_fails(tmp_path):
    # Q follows 14 ns after l, past the end of its cycle, and would be found
    # in the next cycle's window by an unbounded measure.
    with pytest.raises(SimulationError, match="q_rise_up"):
        simulate(tmp_path, delay_up="14n")
    log = (tmp_path / "run" / "strongarm.log").read_text()
    assert "offset_mv = " in log
    assert "resolve_up_ns = " not in log and "resolve_ns = " not in log


def test_threshold_beyond_the_search_fails(tmp_path):
    with pytest.raises(SimulationError, match="flip_s"):
        simulate(tmp_path, offset="40m")
    assert "offset_mv = " not in (tmp_path / "run" / "strongarm.log").read_text()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="motra_strongarm"):
        simulate(tmp_path, cell=False)
