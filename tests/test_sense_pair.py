import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import netlist, sense  # noqa: E402


def pair(path):
    text = path.read_text()
    return sense.pair_lines(netlist.subcircuit(text, "bagel_sa"), sense.ports(text, "bagel_sa"))


def fields(words):
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    return words[1:5], netlist.scaled(values["w"]), netlist.scaled(values["l"])


def test_schematic_pair_is_found_by_name():
    devices = pair(ROOT / "cells" / "bagel_sa.spice")
    assert devices["xpull_bit"][0] == "xpull_bit"
    nodes, width, length = fields(devices["xpull_bit"])
    assert nodes == ["bit", "ref", "tail", "vss"]
    assert width == pytest.approx(1.0e-6)
    assert length == pytest.approx(0.3e-6)


def test_extracted_pair_is_found_by_its_nets_with_fingers_merged():
    devices = pair(ROOT / "tests" / "cases" / "sense_pair_extracted.spice")
    nodes, width, length = fields(devices["xpull_bit"])
    assert nodes == ["n_b", "n_r", "n_t", "vss"]
    assert width == pytest.approx(1.0e-6)
    assert length == pytest.approx(0.3e-6)
    nodes, width, _ = fields(devices["xpull_ref"])
    assert nodes == ["n_r", "n_b", "n_t", "vss"]
    assert width == pytest.approx(1.0e-6)


def test_merged_device_feeds_the_offset_deck():
    devices = pair(ROOT / "tests" / "cases" / "sense_pair_extracted.spice")
    line = sense.diode(devices["xpull_ref"], "xref", "ref")
    assert line.split()[:6] == ["xref", "ref", "ref", "0", "0", "sg13_lv_nmos"]


def test_fingers_of_unequal_length_are_refused(tmp_path):
    text = (ROOT / "tests" / "cases" / "sense_pair_extracted.spice").read_text()
    case = tmp_path / "unequal.spice"
    case.write_text(text.replace("X3 n_b n_r n_t vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u",
                                 "X3 n_b n_r n_t vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u"))
    with pytest.raises(ValueError, match="length"):
        pair(case)


def test_netlist_without_a_pair_is_refused(tmp_path):
    case = tmp_path / "nopair.spice"
    case.write_text(".subckt bagel_sa rbl rblref sae rd sd q vddp vdd vss\n"
                    "X0 n_b sae rbl vddp sg13_lv_pmos w=0.3u l=0.13u\n.ends bagel_sa\n")
    with pytest.raises(ValueError, match="pairs"):
        pair(case)
