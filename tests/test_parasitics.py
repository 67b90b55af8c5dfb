import pytest

from motra import parasitics as p

EXTRACTED = """* core
.subckt motra_pamp_core GNP SNP GPP SPP VSS
X0 GNP tnp0 GNP SNP sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=1 l=0.15
X1 GPP tpp0 GPP SPP sky130_fd_pr__pfet_01v8 ad=1 pd=4
+ as=0 ps=0 w=1 l=0.15
C0 GNP SNP 2f
C1 VSS GNP 1.0e-15
C2 GNP tnp0 0.5f
C3 GNP SNP 0.25f
C4 SPP VSS 30f
.ends motra_pamp_core
"""

SCHEMATIC = """* core
.subckt motra_pamp_core GNP SNP GPP SPP VSS
Xb GNP tnp0 GNP SNP sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=2 ps=2
Xc GPP tpp0 GPP SPP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=2 ps=2
.ends motra_pamp_core
"""


def netlists():
    return p.read_netlist(SCHEMATIC), p.read_netlist(EXTRACTED)


def test_values_with_and_without_suffix():
    assert p.value("1.5f") == pytest.approx(1.5e-15)
    assert p.value("2e-15") == pytest.approx(2e-15)
    assert p.value("3MEG") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        p.value("f")


def test_gate_coupling_sorted_by_what_it_costs():
    schematic, extracted = netlists()
    groups = p.node_figures(schematic, extracted, "GNP")["groups"]
    assert groups["follower"] == pytest.approx(2.25e-15)
    assert groups["fixed"] == pytest.approx(1e-15)
    assert groups["trim"] == pytest.approx(0.5e-15)


def test_source_node_sees_its_gate_and_the_rail():
    schematic, extracted = netlists()
    groups = p.node_figures(schematic, extracted, "SNP")["groups"]
    assert groups["follower"] == pytest.approx(2.25e-15)
    assert groups["fixed"] == 0.0
    assert p.node_figures(schematic, extracted, "SPP")["groups"]["fixed"] == pytest.approx(30e-15)


def test_junction_charges_bottom_sidewall_and_gate_edge():
    _, extracted = netlists()
    area, perimeter, farad = extracted.junctions("GNP")["SNP"]
    assert (area, perimeter) == (1.0, 4.0)
    # drain: 1 um2, 3 um of sidewall, 1 um of gate edge; source: its gate edge only
    assert farad == pytest.approx(1.339749237e-15 + 3 * 3.67354204e-17 + 2 * 2.38232788e-16)
    p_area, _, p_farad = extracted.junctions("GPP")["SPP"]
    assert p_area == 1.0
    assert p_farad == pytest.approx(7.380194454e-16 + 3 * 9.888892e-17 + 2 * 2.39155046e-16)


def test_schematic_junctions_from_ad_and_as():
    schematic, _ = netlists()
    area, perimeter, farad = schematic.junctions("GNP")["SNP"]
    assert (area, perimeter) == (1.0, 4.0)
    assert farad == pytest.approx(1.339749237e-15 + 2 * 1 * 3.67354204e-17 + 2 * 2.38232788e-16)


def test_table_lists_every_node():
    schematic, extracted = netlists()
    text = p.table(schematic, extracted, ["GNP", "GPP"])
    assert "   * - GNP" in text and "   * - GPP" in text
    assert "VSS 1.00" in text


@pytest.mark.parametrize("text", [
    "",
    ".subckt other A B\nC0 A B 1f\n.ends\n",
    EXTRACTED.replace("2f", "two"),
    EXTRACTED.replace("C0 GNP SNP 2f", "C0 GNP 2f"),
    EXTRACTED.replace("X0 GNP tnp0 GNP SNP", "X0 GNP tnp0 GNP"),
])
def test_garbled_netlists_are_refused(text):
    with pytest.raises(ValueError):
        p.read_netlist(text)


def test_missing_junction_parameters_and_nets_are_refused():
    schematic, extracted = netlists()
    with pytest.raises(ValueError):
        p.read_netlist(EXTRACTED.replace(" as=0 ps=0 w=1 l=0.15\nX1", " w=1 l=0.15\nX1")).junctions("GNP")
    with pytest.raises(ValueError):
        p.node_figures(schematic, extracted, "GNN")
    with pytest.raises(ValueError):
        p.group("VSS", "GNP")
