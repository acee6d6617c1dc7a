import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import kit_rules  # noqa: E402

LAYERS = kit_rules.kit_layers()


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *box in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x, y=0.0, length=1.0):
    return [("activ", x, y, x + length, y + 1)]


# substrate tie reach

@pytest.mark.parametrize("gap, untied", [(19.98, 0), (20.02, 1)])
def test_tie_reach_along_an_axis(tmp_path, gap, untied):
    figures = kit_rules.measure(write(tmp_path, tie() + n_plus(1 + gap - 1)))
    assert figures["lu_b_untied"] == untied
    assert figures["lu_b_farthest_um"] == pytest.approx(gap, abs=0.02)


@pytest.mark.parametrize("offset, untied", [(14.1, 0), (14.16, 1)])
def test_tie_reach_on_the_diagonal(tmp_path, offset, untied):
    # a far corner 14.14 um away in x and in y is 20 um from the tie's corner
    shapes = tie() + [("activ", offset, offset, 1 + offset, 1 + offset)]
    assert kit_rules.measure(write(tmp_path, shapes))["lu_b_untied"] == untied


def test_every_part_of_an_area_counts(tmp_path):
    # its near end is 5 um from the tie, its far end 20.05 um
    figures = kit_rules.measure(write(tmp_path, tie() + n_plus(6, length=15.05)))
    assert figures["lu_b_untied"] == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(20.05, abs=0.02)


def test_the_nearer_of_two_ties_counts(tmp_path):
    shapes = tie() + tie(x=60) + n_plus(30) + n_plus(45)
    figures = kit_rules.measure(write(tmp_path, shapes))
    assert figures["lu_b_untied"] == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(29.5, abs=0.02)


def test_a_tie_without_contact_or_in_a_well_does_not_count(tmp_path):
    open_tie = [shape for shape in tie() if shape[0] != "cont"]
    well_tie = tie(x=10) + [("nwell", 9, -1, 12, 2)]
    figures = kit_rules.measure(write(tmp_path, open_tie + well_tie + n_plus(5)))
    assert figures["lu_b_untied"] == 1
    assert figures["substrate_ties"] == 0


def test_n_plus_in_a_well_is_not_counted(tmp_path):
    shapes = tie() + n_plus(40) + [("nwell", 39, -1, 42, 2)]
    figures = kit_rules.measure(write(tmp_path, shapes))
    assert figures["lu_b_untied"] == 0
    assert figures["n_plus_areas"] == 0


# wide-line spacing

def pair(layer, width, space, run, length=3.0):
    """A line of this width, 3 um long, and a 0.2 um line beside it over this run."""
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + 0.2, run)]


@pytest.mark.parametrize("width, space, run, count", [
    (0.31, 0.215, 1.5, 1),
    (0.31, 0.22, 1.5, 0),
    (0.30, 0.215, 1.5, 0),
    (0.31, 0.215, 1.0, 0),
    (0.31, 0.215, 1.01, 1),
])
def test_metal1_wide_space(tmp_path, width, space, run, count):
    figures = kit_rules.measure(write(tmp_path, pair("metal1", width, space, run)))
    assert figures["metal1_wide_space"] == count


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, space, run, count", [
    (0.40, 0.235, 1.5, 1),
    (0.40, 0.24, 1.5, 0),
    (0.39, 0.235, 1.5, 0),
    (0.40, 0.235, 1.0, 0),
])
def test_metaln_wide_space(tmp_path, layer, width, space, run, count):
    figures = kit_rules.measure(write(tmp_path, pair(layer, width, space, run)))
    assert figures["metaln_wide_space"] == count
    assert figures["metal1_wide_space"] == 0


@pytest.mark.parametrize("layer", ["metal1", "metal4"])
@pytest.mark.parametrize("width, space, run, count", [
    (10.01, 0.59, 10.5, 1),
    (10.01, 0.6, 10.5, 0),
    (10.0, 0.59, 10.5, 0),
    (10.01, 0.59, 10.0, 0),
])
def test_ten_micron_space(tmp_path, layer, width, space, run, count):
    figures = kit_rules.measure(write(tmp_path, pair(layer, width, space, run, length=20)))
    assert figures["metal_10um_space"] == count


@pytest.mark.parametrize("width, space, run, count", [
    (5.01, 4.99, 50.5, 1),
    (5.01, 5.0, 50.5, 0),
    (5.0, 4.99, 50.5, 0),
    (5.01, 4.99, 50.0, 0),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, count):
    shapes = [("topmetal2", 0, 0, width, 60), ("topmetal2", width + space, 0, width + space + 2, run)]
    assert kit_rules.measure(write(tmp_path, shapes))["topmetal2_wide_space"] == count


def test_a_notch_in_one_wide_line_counts(tmp_path):
    shapes = [("metal2", 0, 0, 0.5, 3), ("metal2", 0.5, 0, 0.7, 0.3), ("metal2", 0.7, 0, 0.9, 2)]
    figures = kit_rules.measure(write(tmp_path, shapes))
    assert figures["metaln_wide_space"] == 1


@pytest.mark.parametrize("wide_length, count", [(0.95, 0), (1.05, 1)])
def test_only_the_wide_part_of_a_line_counts(tmp_path, wide_length, count):
    # a 0.4 um wide stretch of a 0.2 um line, beside a neighbour 0.2 um away over 3 um
    shapes = [("metal1", 0, 0, 0.4, wide_length), ("metal1", 0, 0, 0.2, 3), ("metal1", 0.6, 0, 0.8, 3)]
    assert kit_rules.measure(write(tmp_path, shapes))["metal1_wide_space"] == count


@pytest.mark.parametrize("wide_length, count", [(0.95, 0), (1.05, 1)])
def test_a_line_widened_over_a_run(tmp_path, wide_length, count):
    # a 0.2 um line widened away from a neighbour 0.2 um away over 3 um
    shapes = [("metal1", -0.2, 0, 0.2, wide_length), ("metal1", 0, 0, 0.2, 3), ("metal1", 0.4, 0, 0.6, 3)]
    assert kit_rules.measure(write(tmp_path, shapes))["metal1_wide_space"] == count


@pytest.mark.parametrize("jog", [0.0, 0.005])
def test_a_jog_does_not_split_a_run(tmp_path, jog):
    # two runs of 0.75 um, the upper one 5 nm nearer when jogged
    shapes = [("metal2", 0, 0, 0.4, 0.75), ("metal2", 0, 0.75, 0.4 + jog, 3), ("metal2", 0.635, 0, 0.835, 1.5)]
    assert kit_rules.measure(write(tmp_path, shapes))["metaln_wide_space"] == 1


def test_runs_apart_are_not_joined(tmp_path):
    # two neighbours of 0.75 um each with a 0.3 um gap between them
    shapes = [("metal2", 0, 0, 0.4, 3), ("metal2", 0.635, 0, 0.835, 0.75), ("metal2", 0.635, 1.05, 0.835, 1.8)]
    assert kit_rules.measure(write(tmp_path, shapes))["metaln_wide_space"] == 0


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 20)
    assert kit_rules.main([str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().err


def test_wrong_top_cell_fails(tmp_path):
    assert kit_rules.main([str(write(tmp_path, tie())), "--top", "nocell"]) == 1


def labelled(tmp_path, names):
    layout = db.Layout()
    top = layout.create_cell("case")
    index = layout.layer(*LAYERS["metal1"])
    for at, name in enumerate(names):
        top.shapes(index).insert(db.DBox(at, 0, at + 0.5, 0.5))
        top.shapes(index).insert(db.DText(name, at + 0.25, 0.25))
    path = tmp_path / "labelled.gds"
    layout.write(str(path))
    return path


def test_labels_must_be_the_netlist_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* case\n.subckt case a b\n+ c\nr1 a b 1\n.ends case\n")
    assert kit_rules.main([str(labelled(tmp_path, ["a", "b", "c"])), "--netlist", str(netlist)]) == 0
    assert kit_rules.main([str(labelled(tmp_path, ["a", "b"])), "--netlist", str(netlist)]) == 1
    assert kit_rules.main([str(labelled(tmp_path, ["a", "b", "c", "d"])), "--netlist", str(netlist)]) == 1
    assert kit_rules.main([str(labelled(tmp_path, ["a", "b", "c"])), "--netlist", str(tmp_path / "none.spice")]) == 1


def test_figures_are_printed(tmp_path, capsys):
    assert kit_rules.main([str(write(tmp_path, tie() + n_plus(5)))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "lu_b_untied = 0" in lines
    assert "metal1_wide_space = 0" in lines
