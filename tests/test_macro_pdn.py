import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import macro_pdn  # noqa: E402

CONNECTED = [
    "macro_pdn: pins EN IBIAS INN INP OUT REF TEST TM VDD VSS",
    "[INFO PDN-0001] Inserting grid: grid",
    "macro_pdn: check VDD",
    "[INFO PSM-0040] All shapes on net VDD are connected.",
    "macro_pdn: checked VDD",
    "macro_pdn: check VSS",
    "[INFO PSM-0040] All shapes on net VSS are connected.",
    "macro_pdn: checked VSS",
    "macro_pdn: done",
]


def with_vss(section):
    start = CONNECTED.index("macro_pdn: check VSS")
    return CONNECTED[:start + 1] + section + CONNECTED[start + 2:]


def test_every_shape_connected_counts_zero():
    assert macro_pdn.judge(CONNECTED) == 0


def test_unconnected_shapes_and_pins_are_counted():
    lines = with_vss([
        "[WARNING PSM-0038] Unconnected shape on net VSS at (1.0um, 2.0um) - (3.0um, 4.0um), layer: Metal4.",
        "[WARNING PSM-0038] Unconnected shape on net VSS at (5.0um, 2.0um) - (7.0um, 4.0um), layer: Metal4.",
        "[WARNING PSM-0039] Unconnected instance u_macro/VSS at location (9.0um, 9.0um).",
        "[ERROR PSM-0069] Check connectivity failed on VSS.",
        "macro_pdn: check VSS failed: PSM-0069",
    ])
    assert macro_pdn.judge(lines) == 3


def test_a_supply_pin_on_no_net_is_counted():
    lines = ["[WARNING PDN-0189] Supply pin u_macro/VDDARRAY! is not connected to any net."] + CONNECTED
    assert macro_pdn.judge(lines) == 1


def test_a_grid_error_gives_no_figure():
    lines = CONNECTED[:2] + ["[ERROR PDN-0233] Failed to generate full power grid."]
    with pytest.raises(macro_pdn.Failure, match="PDN-0233"):
        macro_pdn.judge(lines)


def test_an_unfinished_log_gives_no_figure():
    with pytest.raises(macro_pdn.Failure, match="does not reach the end"):
        macro_pdn.judge(CONNECTED[:-1])


def test_a_net_without_a_verdict_gives_no_figure():
    with pytest.raises(macro_pdn.Failure, match="no clear outcome"):
        macro_pdn.judge(with_vss([]))


def test_a_failed_check_with_nothing_counted_gives_no_figure():
    with pytest.raises(macro_pdn.Failure, match="no clear outcome"):
        macro_pdn.judge(with_vss(["[ERROR PSM-0069] Check connectivity failed on VSS."]))


def test_pins_must_equal_the_subcircuit_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt yelta VDD VSS INP INN REF IBIAS TM\n+ EN OUT TEST\n.ends\n")
    macro_pdn.compare_pins(CONNECTED, str(netlist), "yelta")
    netlist.write_text(".subckt yelta VDD VSS INP INN REF IBIAS TM EN OUT\n.ends\n")
    with pytest.raises(macro_pdn.Failure, match="are not the ports"):
        macro_pdn.compare_pins(CONNECTED, str(netlist), "yelta")
