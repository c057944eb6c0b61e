import pytest

from velin import acrun, post


def test_hints_are_node_voltages_only(raw_dir):
    hints = acrun.node_hints(raw_dir / "hint_settle.raw")
    assert hints["in"] == pytest.approx(1.0)
    assert hints["out"] == pytest.approx(0.5)
    assert not [node for node in hints if "#" in node or node.startswith("i(")]


def test_point_at_its_hints_passes(raw_dir):
    hints = acrun.node_hints(raw_dir / "hint_settle.raw")
    point = acrun.check_against_hints(raw_dir / "hint_op.raw", hints)
    assert point.vector("v(out)").real[0] == pytest.approx(0.5)


@pytest.mark.parametrize("shift", [0.06, -0.06])
def test_point_away_from_its_hints_fails(raw_dir, shift):
    hints = acrun.node_hints(raw_dir / "hint_settle.raw")
    hints["out"] += shift
    with pytest.raises(post.NotStarted, match="v\\(out\\)"):
        acrun.check_against_hints(raw_dir / "hint_op.raw", hints)


def test_point_within_tolerance_passes(raw_dir):
    hints = acrun.node_hints(raw_dir / "hint_settle.raw")
    hints["out"] += 0.04
    acrun.check_against_hints(raw_dir / "hint_op.raw", hints)


def test_nodeset_lines(tmp_path):
    path = tmp_path / "nodeset.spice"
    acrun.write_nodeset(path, {"x1.out": 0.5, "in": 1.0})
    assert path.read_text().splitlines() == [".nodeset v(in)=1", ".nodeset v(x1.out)=0.5"]


def test_bench_body_drops_cell_includes_and_control():
    title, circuit, control = acrun.bench_body("benches/stb.sp")
    assert title.startswith("* ")
    assert ".include" not in circuit
    assert "Vprobe_gp" in circuit
    assert control.startswith(".control") and control.rstrip().endswith(".endc")
    assert ".control" not in circuit


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nR1 a 0 1k\n.end\n")
    with pytest.raises(acrun.RunError, match="no .control"):
        acrun.bench_body(deck)


def test_extracted_core_replaces_its_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt velin_core VDD VSS\n.ends velin_core\n")
    includes = acrun.project_includes(netlist, ".")
    assert not [line for line in includes if "velin_core.spice" in line]
    assert [line for line in includes if "velin_ref.spice" in line]


def test_missing_signoff_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert acrun.main(["acrun", "stb"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert acrun.main(["acrun", "unknown"]) == 2


def test_shorted_dummies_are_left_out_of_the_newton_netlist(tmp_path):
    path = tmp_path / "cells_newton.spice"
    left_out = acrun.write_newton_netlist("tests/cases/shorted_dummies.spice", path)
    assert left_out == ["X2", "X3"]
    active = [line.split()[0] for line in path.read_text().splitlines()
              if line and not line.startswith("*") and not line.startswith("+") and line.startswith("X")]
    assert active == ["X0", "X1", "X4", "X5"]
    assert "+ VSS npn13g2" not in [line for line in path.read_text().splitlines() if not line.startswith("*")]


def test_netlist_without_shorted_devices_is_copied_whole(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt core A VSS\nX0 A A VSS VSS npn13g2 nx=1\n.ends core\n")
    path = tmp_path / "cells_newton.spice"
    assert acrun.write_newton_netlist(source, path) == []
    assert "X0 A A VSS VSS npn13g2 nx=1" in path.read_text().splitlines()


def test_floating_nets_are_those_with_only_capacitors_and_a_tie():
    assert acrun.floating_nets("tests/cases/floating_nets.spice") == {"f1", "f2"}


def test_floating_nets_leave_the_comparison_by_their_last_name():
    hints = {"xcore.f1": 0.3, "xcore.n1": 0.5, "xf1.n1": 0.2, "vref": 0.75}
    assert acrun.without_floating(hints, {"f1"}) == {"xcore.n1": 0.5, "xf1.n1": 0.2, "vref": 0.75}


def test_relaxed_decks_leave_out_each_option_set_once():
    circuit = ".options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gminsteps=0\n"
    decks = list(acrun.relaxed_decks(circuit))
    assert [removed for _, removed in decks] == [[], ["abstol=1e-14", "vntol=1e-7"], ["gminsteps=0"],
                                                 ["gminsteps=0", "abstol=1e-14", "vntol=1e-7"]]
    assert decks[3][0] == ".options method=gear reltol=1e-4\n"


def test_relaxed_decks_skip_a_deck_already_tried():
    decks = list(acrun.relaxed_decks(".options method=gear reltol=1e-4 gminsteps=0\n"))
    assert [removed for _, removed in decks] == [[], ["gminsteps=0"]]
