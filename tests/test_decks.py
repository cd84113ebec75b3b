import re
from pathlib import Path

import pytest

from quill_derate import characterize as ch
from quill_derate import capacitance, idvg, stress
from quill_derate.characterize import TimingArc
from quill_derate.spice import runner

from fake_cells import nor2

AND2 = "sky130_fd_sc_hd__and2_2"
INV = "sky130_fd_sc_hd__inv_1"
FA2 = "sky130_fd_sc_hd__fa_2"


class Header:
    voltage = 1.8
    temperature = 25.0
    slew_derate = 1.0

    def slew_points(self, edge):
        return (0.2, 0.8)

    def input_threshold(self, edge):
        return 0.5

    def output_threshold(self, edge):
        return 0.5


class FakeKit:
    model_lines = '.param mc_switch=0\n.include "/models/fet.spice"'


def control(deck: str) -> list:
    return deck[deck.index(".control"):deck.index(".endc")].splitlines()


def transients(lines: list) -> list:
    """The control lines of each transient, up to its destroy."""
    found, current = [], []
    for line in lines:
        current.append(line)
        if line == "destroy all":
            found.append(current)
            current = []
    return [block for block in found if any(line.startswith("tran ") for line in block)]


def test_delay_point_sets_values_with_alter_and_stops_on_its_own_output():
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    session = ch.point_session("nor2", "nor2", Path("nor2.sp"), cell, arcs, [(0, 1, 0.1, 0.01)],
                               [ch.Variant("fresh")])
    lines = control(session.deck(FakeKit(), Header()))
    assert not [line for line in lines if line == "reset" or line.startswith("alterparam")]
    assert "alter c_Y 1e-14" in lines
    rise, fall = transients(lines)

    # arc 1 is B to Y when !A, negative unate: a rising B gives a falling Y
    assert "alter @v_B[pulse] = [ 0 1.8 5e-11 1.66666667e-10 1.66666667e-10 1.34166667e-08 1 ]" in rise
    assert "alter @v_A[pulse] = [ 0 0 5e-11 1.66666667e-10 1.66666667e-10 1.34166667e-08 1 ]" in rise
    assert rise[rise.index("delete all") + 1] == "stop when v(out_Y) lt 0.36 when v(in_B) gt 0.9"
    assert fall[fall.index("delete all") + 1] == "stop when v(out_Y) gt 1.44 when v(in_B) lt 0.9"
    for block in (rise, fall):
        # tran keeps its step and its whole stop time
        assert "tran 4e-11 1.34166667e-08 0 4e-11" in block
        assert block.index("delete all") < block.index("tran 4e-11 1.34166667e-08 0 4e-11")
    assert any(line.startswith('echo "QD p0r d1=$&d1 t1=$&t1 e1=$&e1"') for line in rise)


def test_every_shift_source_is_set_with_alter_once_a_variant():
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    variants = [ch.Variant("fresh"), ch.Variant("aged", (("X0", 0.0515),))]
    points = [(0, 0, 0.1, 0.01), (0, 1, 0.1, 0.01), (1, 0, 0.1, 0.01)]
    session = ch.point_session("nor2", "nor2", Path("nor2.sp"), cell, arcs, points, variants, ["X0"])
    lines = control(session.deck(FakeKit(), Header()))
    assert [line for line in lines if line.startswith("alter @v.xdut")] == [
        "alter @v.xdut.vsh_x0[dc] = 0", "alter @v.xdut.vsh_x0[dc] = 0.0515"]
    unknown = ch.point_session("nor2", "nor2", Path("nor2.sp"), cell, arcs, points,
                               [ch.Variant("fresh"), ch.Variant("aged", (("X9", 0.0515),))], ["X0"])
    with pytest.raises(ch.CharacterizationError, match="X9"):
        unknown.deck(FakeKit(), Header())


def test_half_step_variant_halves_the_step_of_its_own_points():
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    variants = [ch.Variant("fresh"), ch.Variant("fresh__half_step", (), 0.5),
                ch.Variant("aged__half_step", (("X0", 0.0515),), 0.5)]
    points = [(0, 1, 0.1, 0.01), (1, 1, 0.1, 0.01), (2, 1, 0.1, 0.01)]
    session = ch.point_session("nor2", "nor2", Path("nor2.sp"), cell, arcs, points, variants, ["X0"])
    steps = [line for line in control(session.deck(FakeKit(), Header())) if line.startswith("tran ")]
    assert steps == ["tran 4e-11 1.34166667e-08 0 4e-11"] * 2 + ["tran 2e-11 1.34166667e-08 0 2e-11"] * 4


def test_charge_deck_never_stops_early():
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    session = ch.charge_session("nor2__charge", "nor2", Path("nor2.sp"), cell, arcs, 0.1, 0.001)
    deck = session.deck(FakeKit(), Header())
    lines = control(deck)
    assert not [line for line in lines if line.startswith(("stop", "delete")) or line == "reset"]
    for block in transients(lines):
        tran = next(line for line in block if line.startswith("tran "))
        integral = next(line for line in block if line.startswith("meas tran q"))
        assert integral.endswith(f"to={tran.split()[2]}"), "the charge integral runs to the stop time"


def test_every_deck_takes_the_model_section_lines(kit):
    cell = nor2()
    arcs = ch.cell_arcs(cell)
    decks = {
        "delay": ch.grid_session("nor2", "nor2", Path("nor2.sp"), cell, arcs, {0: ([0.1], [0.01])}).deck(
            FakeKit(), Header()),
        "charge": ch.charge_session("nor2__charge", "nor2", Path("nor2.sp"), cell, arcs, 0.1, 0.001).deck(
            FakeKit(), Header()),
        "op": stress.op_deck(cell, FakeKit(), Header(), Path("nor2.sp")),
        "capacitance": capacitance.sweep_deck(cell, arcs[0], "A", FakeKit(), Header(), Path("nor2.sp"), 0.001),
    }
    for name, deck in decks.items():
        assert FakeKit.model_lines in deck, name
        assert not re.search(r"^\s*\.lib\b", deck, re.MULTILINE | re.IGNORECASE), name
    proof = idvg.deck(kit=kit)
    assert kit.model_lines in proof
    assert not re.search(r"^\s*\.lib\b", proof, re.MULTILINE | re.IGNORECASE)


def test_transient_times_are_differences_of_running_totals():
    output = ("Total elapsed time (seconds) = 4.512 \n"
              "Total analysis time (seconds) = 0.25\n"
              "Total analysis time (seconds) = 0.3\n"
              "Total analysis time (seconds) = 1.3\n")
    assert ch.analysis_times(output) == pytest.approx([0.25, 0.05, 1.0])
    assert ch.start_time(output) == pytest.approx(4.512)
    with pytest.raises(runner.OutputError, match="went back"):
        ch.analysis_times("Total analysis time (seconds) = 0.3\nTotal analysis time (seconds) = 0.2\n")
    with pytest.raises(runner.OutputError, match="no start time"):
        ch.start_time("Total analysis time (seconds) = 0.3\n")
    with pytest.raises(runner.OutputError, match="start time"):
        ch.start_time("Total elapsed time (seconds) = 4.5x\n")
    with pytest.raises(runner.OutputError, match="analysis time"):
        ch.analysis_times("Total analysis time (seconds) = 0.3s\n")


def test_operating_point_and_idvg_decks_use_alter():
    cell = nor2()
    deck = stress.op_deck(cell, FakeKit(), Header(), Path("nor2.sp"))
    lines = control(deck)
    assert "alter vin_A dc = 1.8" in lines and "alter vin_B dc = 0" in lines
    assert not [line for line in lines if line == "reset" or line.startswith(("alterparam", "stop"))]
    idvg = runner.template("idvg.sp")
    assert "alter vsh_p dc = $level" in idvg
    assert not re.search(r"^\s*(reset|alterparam|stop)\b", idvg, re.MULTILINE)


# ngspice on the kit's cells

def simulate(kit, cell, arcs, points, variants, sources, folder):
    session = ch.point_session(cell.name, cell.subcircuit.name, folder / "cell.sp", cell, arcs, points, variants,
                               sources)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(stress.shifted_subcircuit(cell.subcircuit, cell.subcircuit.name, {}))
    measured = ch.run_session((session, kit.name, str(kit.pdk_root), kit.header(), folder / "run", None))
    assert measured.error is None, measured.error
    return session, measured


def stops(session, kit) -> dict:
    """Each transient's stop time by point tag and edge, read from the rendered deck."""
    found = {}
    for block in transients(control(session.deck(kit, kit.header()))):
        tran = next(line for line in block if line.startswith("tran "))
        echo = next(line for line in block if line.startswith('echo "QD '))
        found[echo.split()[2]] = float(tran.split()[2])
    return found


def assert_stopped_early(session, measured, kit):
    ends = stops(session, kit)
    for tag, variant, arc, slew, load in session.points:
        point = measured.value(arc, slew, load, variant)
        assert point.ok, (tag, point.failed)
        for name, suffix in ch.EDGE_TAGS.items():
            stop = ends[tag + suffix]
            assert point.values[f"e{name}"] < 0.5 * stop, (tag, suffix, point.values[f"e{name}"], stop)


@pytest.fixture(scope="module")
def and2(kit, tmp_path_factory):
    """and2_2 fresh and with every PMOS shifted by 51.5 mV, both pins, and one arc whose output never switches."""
    cell = kit.cell(AND2)
    # A toggles with B held low, so X stays low on both edges
    held = TimingArc("X", "A", "!B", "positive_unate", (("B", 0),))
    arcs = ch.cell_arcs(cell) + [held]
    shifted = tuple((device.name, 0.0515) for device in cell.subcircuit.devices if device.is_pmos)
    variants = [ch.Variant("fresh"), ch.Variant("aged", shifted)]
    points = [(variant, arc, cell.slews[slew], cell.loads[load]) for variant in (0, 1)
              for arc in range(len(arcs) - 1) for slew, load in ((0, 0), (6, 0), (3, 6))]
    points.append((0, len(arcs) - 1, cell.slews[0], cell.loads[0]))
    return simulate(kit, cell, arcs, points, variants, [device.name for device in cell.subcircuit.devices],
                    tmp_path_factory.mktemp("and2"))


@pytest.mark.ngspice
def test_two_related_pins_stop_early_on_both_edges(kit, and2):
    session, measured = and2
    assert {arc.related_pin for arc in session.arcs[:-1]} == {"A", "B"}
    checked = ch.Session(**{**session.__dict__, "points": [point for point in session.points
                                                            if point[2] < len(session.arcs) - 1]})
    assert len(checked.points) == 12
    assert_stopped_early(checked, measured, kit)

    # the shift sources were set: every aged rise of X is slower than fresh
    for _, variant, arc, slew, load in checked.points:
        if variant == 1:
            fresh, aged = measured.value(arc, slew, load, 0), measured.value(arc, slew, load, 1)
            assert aged.values["d1"] > fresh.values["d1"], (arc, slew, load)


@pytest.mark.ngspice
def test_negative_delay_is_measured_before_the_stop(kit, tmp_path):
    cell = kit.cell(INV)
    arcs = ch.cell_arcs(cell)
    # inv_1 at the largest slew and smallest load: Y falls before A reaches half supply
    points = [(0, 0, cell.slews[-1], cell.loads[0])]
    session, measured = simulate(kit, cell, arcs, points, [ch.Variant("fresh")], [], tmp_path)
    assert_stopped_early(session, measured, kit)
    assert measured.value(0, cell.slews[-1], cell.loads[0]).values["d1"] < -20e-12


@pytest.mark.ngspice
def test_both_outputs_of_fa_2_stop_early_on_both_edges(kit, tmp_path):
    cell = kit.cell(FA2)
    arcs = ch.cell_arcs(cell)
    assert {arc.output for arc in arcs} == {"COUT", "SUM"}
    points = [(0, arc, cell.slews[3], cell.loads[0]) for arc in range(len(arcs))]
    session, measured = simulate(kit, cell, arcs, points, [ch.Variant("fresh")], [], tmp_path)
    assert_stopped_early(session, measured, kit)


@pytest.mark.ngspice
def test_output_that_never_crosses_is_a_failed_point(kit, and2):
    session, measured = and2
    cell = kit.cell(AND2)
    point = measured.value(len(session.arcs) - 1, cell.slews[0], cell.loads[0])
    assert not point.ok
    assert {"d1", "t1", "d2", "t2"} <= set(point.failed)
    # ngspice's measure errors fail the point, not the session
    assert "out of interval" in (Path(measured.session.netlist).parent / "run" / "ngspice.out").read_text()


@pytest.mark.ngspice
def test_point_gives_the_same_values_in_any_session(kit, and2, tmp_path):
    # the rounds share a cell's dvth 0 point between its runs, which may sit in other sessions
    session, measured = and2
    cell = kit.cell(AND2)
    sources = [device.name for device in cell.subcircuit.devices]
    alone = [point[1:] for point in session.points[::-1] if point[2] < len(session.arcs) - 1][:3]
    other, again = simulate(kit, cell, session.arcs, alone, session.variants, sources, tmp_path)
    assert len(other.points) == 3
    for _, variant, arc, slew, load in other.points:
        assert again.value(arc, slew, load, variant).values == measured.value(arc, slew, load, variant).values
