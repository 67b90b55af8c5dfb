import re

import pytest

from motra.ngspice import Session, SimulationError

RC = """.subckt rc in out
R1 in out 1k
C1 out 0 1n
.ends
"""

# One time constant of 1 us after a 1 V step at 1 ns.
STEP_RESPONSE = """X1 in out rc
Vin in 0 pwl(0 0 1n 1)
.tran 10n 5u
.meas tran vtau find v(out) at=1.001u
"""


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("")
    netlist.write_text(RC)
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "ss_cold",
        "SIGNOFF_VDD": "1.62",
        "SIGNOFF_TEMP": "-20",
        "SIGNOFF_VCM": "0.9",
        "SIGNOFF_VREFP": "1.15",
        "SIGNOFF_VREFN": "0.65",
        "SIGNOFF_VRDP": "1.45",
        "SIGNOFF_VRDN": "0.15",
        "SIGNOFF_VCMO": "1.2",
    }


# Corner and files

def test_session_reads_corner(environ, tmp_path):
    session = Session(environ)
    assert (session.corner, session.vdd, session.temp) == ("ss_cold", 1.62, -20.0)
    assert session.params == {"vcm": 0.9, "vrefp": 1.15, "vrefn": 0.65,
                              "vrdp": 1.45, "vrdn": 0.15, "vcmo": 1.2}
    assert session.header == (tmp_path / "header.spice").resolve()
    assert session.netlist == (tmp_path / "netlist.spice").resolve()
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


def test_session_defaults_to_process_environment(environ, monkeypatch):
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_TEMP")
    session = Session()
    assert (session.vdd, session.temp, session.params["vcmo"]) == (1.62, 27.0, 1.2)


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_VCM"])
def test_session_needs_every_signoff_variable(environ, key):
    del environ[key]
    with pytest.raises(SimulationError, match=key):
        Session(environ)

    environ[key] = ""
    with pytest.raises((SimulationError, ValueError)):
        Session(environ)


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_session_needs_header_and_netlist_files(environ, tmp_path, key):
    environ[key] = str(tmp_path / "absent.spice")
    with pytest.raises(SimulationError, match="missing"):
        Session(environ)


def test_session_rejects_garbled_supply(environ):
    environ["SIGNOFF_VDD"] = "1.8V"
    with pytest.raises(ValueError):
        Session(environ)


def test_session_takes_params_from_signoff_only(environ):
    del environ["SIGNOFF_VCM"]
    environ["DEFAULT_VCM"] = "0.5"
    with pytest.raises(SimulationError, match="SIGNOFF_VCM"):
        Session(environ)


# Runs

def test_run_returns_log_of_rc_step(environ, tmp_path):
    session = Session(environ)
    log = session.run("rc_step", STEP_RESPONSE)
    assert log == tmp_path / "run" / "rc_step.log"

    deck = (tmp_path / "run" / "rc_step.sp").read_text()
    assert deck.startswith("* ")
    assert f".include {session.header}\n" in deck
    assert f".include {session.netlist}\n" in deck
    assert deck.rstrip().endswith(".end")

    text = log.read_text()
    # The compatibility note shows that ngspice read the run folder's .spiceinit.
    assert "Compatibility modes selected: hs a" in text
    vtau = float(re.search(r"^vtau\s*=\s*(\S+)", text, re.M).group(1))
    assert vtau == pytest.approx(0.632, abs=0.002)


def test_run_fails_on_unknown_model(environ, tmp_path):
    session = Session(environ)
    body = "Vin in 0 1\nR1 in mid 1k\nM1 mid mid 0 0 nokit w=1u l=1u\n.tran 10n 1u\n"
    with pytest.raises(SimulationError, match=r"unknown_model: ngspice failed \(exit 1\)"):
        session.run("unknown_model", body)
    assert "nokit" in (tmp_path / "run" / "unknown_model.log").read_text()


def test_run_fails_on_error_line_with_zero_exit(environ):
    session = Session(environ)
    body = STEP_RESPONSE + ".meas tran vmissing find v(nothere) at=1u\n"
    with pytest.raises(SimulationError, match=r"exit 0\): Error: no such vector"):
        session.run("missing_vector", body)


def test_run_fails_on_nonzero_exit(environ):
    session = Session(environ)
    body = "Vin in 0 1\nR1 in 0 1k\n.control\nop\nquit 3\n.endc\n"
    with pytest.raises(SimulationError, match=r"exit 3\): see "):
        session.run("quit_three", body)
