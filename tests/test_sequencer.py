import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import netlist_to_spice  # noqa: E402
import sequencer  # noqa: E402
import sequencer_netlists as cases  # noqa: E402


@pytest.fixture
def files(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(cases.KIT)
    netlist = tmp_path / "div2.v"
    netlist.write_text(cases.DIVIDER)
    return kit, netlist


def convert(kit, netlist):
    return netlist_to_spice.convert(str(netlist), str(kit), "div2_cells", "test")


def test_the_divider_becomes_kit_cells_in_their_port_order(files):
    kit, netlist = files
    text = convert(kit, netlist)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt div2_cells VDD VSS CLK EN Q",
        "xq_0___DFF_PN0_ q_0_ CLK n1 EN VDD VSS sg13g2_dfrbpq_1",
        "x_1_ n1 q_0_ VDD VSS sg13g2_inv_1",
        "xoutput1 Q q_0_ VDD VSS sg13g2_buf_1",
        ".ends div2_cells",
    ]


def test_the_written_subcircuit_reads_back(files, tmp_path):
    kit, netlist = files
    out = tmp_path / "div2_cells.spice"
    out.write_text(convert(kit, netlist))
    words, body = netlist_to_spice.read_subckt(str(out), "div2_cells")
    assert words == [".subckt", "div2_cells", "VDD", "VSS", "CLK", "EN", "Q"]
    assert len(body) == 3


def test_an_assign_is_refused(files):
    kit, netlist = files
    netlist.write_text(cases.DIVIDER.replace("endmodule", " assign Q = n1;\nendmodule"))
    with pytest.raises(netlist_to_spice.Failure, match="assign"):
        convert(kit, netlist)


def test_an_open_input_is_refused(files):
    kit, netlist = files
    netlist.write_text(cases.DIVIDER.replace(",\n    .RESET_B(EN)", ""))
    with pytest.raises(netlist_to_spice.Failure, match="input RESET_B"):
        convert(kit, netlist)


def test_a_cell_the_kit_lacks_is_refused(files):
    kit, netlist = files
    netlist.write_text(cases.DIVIDER.replace("sg13g2_inv_1", "sg13g2_inv_9"))
    with pytest.raises(netlist_to_spice.Failure, match="sg13g2_inv_9"):
        convert(kit, netlist)


def test_a_cut_netlist_is_refused(files):
    kit, netlist = files
    netlist.write_text(cases.DIVIDER.replace("endmodule\n", ""))
    with pytest.raises(netlist_to_spice.Failure, match="no whole module"):
        convert(kit, netlist)


def test_the_wrapper_matches_the_gate_netlist(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(cases.WRAPPER)
    assert sequencer.interface_mismatches(str(spice)) == []


@pytest.mark.parametrize("old, new, says", [
    ("[CLK EN] [dclk den]", "[EN CLK] [dclk den]", "does not take CLK EN"),
    ("[dph dphase] [PH PHASE]", "[dph dphase] [PHASE PH]", "does not drive PH PHASE"),
    ("VDD VSS CLK EN PH PHASE", "VDD VSS EN CLK PH PHASE", "ports"),
    ("yelta_sequencer_logic", "other_logic", "0 instances"),
])
def test_a_wrapper_off_the_port_order_is_counted(tmp_path, old, new, says):
    spice = tmp_path / "cells.spice"
    spice.write_text(cases.WRAPPER.replace(old, new))
    found = sequencer.interface_mismatches(str(spice))
    assert len(found) == 1 and says in found[0]
