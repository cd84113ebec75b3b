import pytest

from quill_derate import stress
from quill_derate.kit import read_subcircuit

XNOR = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def xnor_stress(kit, tmp_path_factory):
    cell = kit.cell(XNOR)
    return cell, stress.analyse(cell, kit, kit.header(), tmp_path_factory.mktemp("op"))[0]


@pytest.mark.ngspice
def test_series_pmos_with_discharged_source_is_not_stressed(xnor_stress):
    cell, found = xnor_stress
    at_10 = {bias.device: bias for bias in found["10"].biases}
    series = at_10["X1"]  # pfet, gate B, between a_377_297# and Y
    assert series.gate == pytest.approx(0.0, abs=1e-6)
    assert series.vgs > -0.9, "its source has discharged, so Vgs stays above -VDD/2"
    assert not series.stressed
    # the same device is stressed where its source is held high through X0 (A=0)
    assert {bias.device: bias for bias in found["00"].biases}["X1"].stressed


@pytest.mark.ngspice
def test_only_pmos_are_stressed(xnor_stress):
    cell, found = xnor_stress
    kinds = {device.name: device.is_pmos for device in cell.subcircuit.devices}
    for vector in found.values():
        assert all(kinds[name] for name in vector.stressed)


def test_rule_just_past_half_supply():
    subcircuit = read_subcircuit(".subckt c A VGND VNB VPB VPWR Y\n"
                                 "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n", "c")
    from quill_derate.kit import Cell, Pin
    cell = Cell("c", 1.0, None, [Pin("A", "input"), Pin("Y", "output", "!A")], [0.01], [0.001], subcircuit)
    gate_volts = {"in_a": 0.8999, "out_y": 0.0, "vpwr": 1.8}
    (bias,) = stress.classify(cell, gate_volts, 1.8)
    assert bias.stressed  # Vgs = -0.9001
    gate_volts["in_a"] = 0.9001
    (bias,) = stress.classify(cell, gate_volts, 1.8)
    assert not bias.stressed  # Vgs = -0.8999


def test_missing_node_voltage_fails():
    subcircuit = read_subcircuit(".subckt c A VGND VNB VPB VPWR Y\n"
                                 "X1 n1 A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n", "c")
    from quill_derate.kit import Cell, Pin
    cell = Cell("c", 1.0, None, [Pin("A", "input"), Pin("Y", "output", "!A")], [0.01], [0.001], subcircuit)
    with pytest.raises(stress.StressError, match="n1"):
        stress.classify(cell, {"in_a": 0.0, "out_y": 1.8, "vpwr": 1.8}, 1.8)


def test_shift_source_raises_the_gate_terminal():
    subcircuit = read_subcircuit(".subckt inv A VGND VNB VPB VPWR Y\n"
                                 "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                                 "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n", "inv")
    text = stress.shifted_subcircuit(subcircuit, "inv__v0", {"X1": 0.0515})
    lines = text.splitlines()
    assert lines[0] == ".subckt inv__v0 A VGND VNB VPB VPWR Y"
    # positive terminal on the device side: V(qd_gate_X1) = V(A) + 0.0515
    assert "VSH_X1 qd_gate_X1 A 0.0515" in lines
    assert "VSH_X0 qd_gate_X0 A 0" in lines
    assert "X1 VPWR qd_gate_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    with pytest.raises(stress.StressError):
        stress.shifted_subcircuit(subcircuit, "inv__v0", {"X9": 0.01})


def test_corner_names():
    assert stress.corner_name(51.5) == "bti_51p5mV"
    assert stress.corner_name(17.2) == "bti_17p2mV"
    assert stress.corner_name(25.8) == "bti_25p8mV"


def test_garbled_operating_point_fails():
    from quill_derate.spice.runner import OutputError
    with pytest.raises(OutputError):
        stress.parse_op("QD BEGIN v0\nin_a = x\nQD STOP\nQD END\n", ["0"])
    with pytest.raises(OutputError, match="vector 1"):
        stress.parse_op("QD BEGIN v0\nin_a = 0\nQD STOP\nQD END\n", ["0", "1"])
    with pytest.raises(OutputError, match="end marker"):
        stress.parse_op("QD BEGIN v0\nin_a = 0\nQD STOP\n", ["0"])
