"""Tests of the model's block-run arithmetic."""

import math
import shutil

import pytest

from espsub import blocks
from espsub.blocks import Transistor

SLICE_TEXT = """* extracted
.subckt comparator_slice topp topn vdd vss
X1 topp xarrayp_bottom4 cap_cmim l=2.58u w=2.58u
X2 xarrayp_bottom4 topp cap_cmim l=2.58u w=2.58u
X3 topp xarrayp_bottom4 cap_cmim l=2.58u w=2.58u
X4 topp xarrayp_bottom4 cap_cmim l=2.58u w=2.58u
X5 topp xarrayp_bottom2 cap_cmim l=2.58u w=2.58u
X6 topp xarrayp_bottom2 cap_cmim l=2.58u w=2.58u
X7 topp xarrayp_bottom1 cap_cmim l=2.58u w=2.58u
X8 topp xarrayp_bottomt cap_cmim l=2.58u w=2.58u
X9 first1p topp xstage1_tail vss sg13_lv_nmos ad=0.7p pd=5u as=0.7p ps=5u w=2.5u
+ l=0.3u pre_layout=0
Cw0 topp vss 1.5e-15
.ends
"""


def test_spice_numbers():
    print("SPICE numbers with suffixes")
    assert blocks.spice_number("2.58u") == pytest.approx(2.58e-6)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("5.569e-17") == pytest.approx(5.569e-17)
    assert blocks.spice_number("10fF") == pytest.approx(10e-15)
    with pytest.raises(ValueError):
        blocks.spice_number("wide")


def test_read_slice():
    print("extracted slice netlist")
    transistors, capacitors, wires = blocks.read_slice(SLICE_TEXT)
    assert len(transistors) == 1 and transistors[0].length == pytest.approx(0.3e-6)
    assert transistors[0].gate == "topp" and transistors[0].channel == {"first1p", "xstage1_tail"}
    assert len(capacitors) == 8 and wires[0].value == pytest.approx(1.5e-15)
    with pytest.raises(blocks.SimulationError):
        blocks.read_slice(SLICE_TEXT.replace(".subckt comparator_slice", ".subckt other"))


def test_array_units_need_every_unit():
    print("array units by group")
    _, capacitors, _ = blocks.read_slice(SLICE_TEXT)
    with pytest.raises(blocks.SimulationError):
        blocks.array_units(capacitors)
    mirrored = SLICE_TEXT.replace(".ends", "\n".join(
        line.replace("topp", "topn").replace("xarrayp", "xarrayn").replace("X", "X10")
        for line in SLICE_TEXT.splitlines()[2:10]) + "\n.ends")
    _, capacitors, _ = blocks.read_slice(mirrored)
    units = blocks.array_units(capacitors)
    assert [unit.minus for unit in units["p"][4:6]] == ["xarrayp_bottom2"] * 2
    assert len(units["n"]) == 8
    del capacitors[0]
    with pytest.raises(blocks.SimulationError):
        blocks.array_units(capacitors)


def test_kit_mismatch_cards():
    print("kit mismatch parameters")
    assert blocks.mos_mismatch()["nmos"][0] == pytest.approx(3.9e-9)
    assert blocks.mos_mismatch()["pmos"][0] == pytest.approx(2.2e-9)
    assert blocks.cmim_mismatch() == pytest.approx(0.01)
    assert blocks.rppd_mismatch() == pytest.approx({"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01})


def test_strip_sigma():
    print("rppd strip of 2 um by 5.9 um")
    mismatch = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    expected = math.sqrt((0.015 / math.sqrt(11.8)) ** 2 + (0.01 / math.sqrt(5.9) / 2) ** 2 + (0.01 / math.sqrt(2) / 5.9) ** 2)
    assert blocks.strip_sigma(2e-6, 5.9e-6, mismatch) == pytest.approx(expected)
    sheet = dict(mismatch, smm_w=0, smm_l=0)
    assert blocks.strip_sigma(4e-6, 11.8e-6, sheet) == pytest.approx(blocks.strip_sigma(2e-6, 5.9e-6, sheet) / 2)


def device(name, drain, gate, source, model="sg13_lv_nmos"):
    return Transistor(name, drain, gate, source, "vss", model, 1e-6, 1e-6)


def test_stage_gain_counts_every_load():
    print("stage gain from an operating point, unequal sides")
    transistors = [device("x1", "outp", "inn", "tail"), device("x2", "outn", "inp", "tail"),
                   device("x3", "outp", "outp", "vdd", "sg13_lv_pmos"), device("x4", "outn", "outn", "vdd", "sg13_lv_pmos"),
                   device("x5", "outp", "vbp", "vdd", "sg13_lv_pmos"), device("x6", "outn", "vbp", "vdd", "sg13_lv_pmos"),
                   device("x7", "outp", "az", "inn"), device("x8", "outn", "az", "inp"),
                   device("x9", "outp", "outp", "outn")]
    point = {"x1_gm": 1000, "x1_gds": 50, "x2_gm": 500, "x2_gds": 50, "x3_gm": 200, "x3_gds": 5, "x4_gm": 200,
             "x4_gds": 5, "x5_gm": 800, "x5_gds": 10, "x6_gm": 800, "x6_gds": 10, "x7_gm": 0, "x7_gds": 400,
             "x8_gm": 0, "x8_gds": 400, "x9_gm": 1, "x9_gds": 1}
    gain, pair = blocks.stage_gain(transistors, point, {"inp", "inn"}, ("outp", "outn"), "tail")
    expected = (1000 / (50 + 205 + 10 + 4) + 500 / (50 + 205 + 10 + 4)) / 2
    assert gain == pytest.approx(expected)
    assert {member.name for member in pair} == {"x1", "x2"}
    swapped, _ = blocks.stage_gain(transistors, dict(point, x1_gm=500, x2_gm=1000), {"inp", "inn"}, ("outp", "outn"), "tail")
    assert swapped == pytest.approx(expected)
    with pytest.raises(blocks.SimulationError):
        blocks.stage_gain(transistors, dict(point, x1_gm=0), {"inp", "inn"}, ("outp", "outn"), "tail")


def test_grouped_fingers():
    print("fingers merged by terminals")
    fingers = [device("x1", "outp", "inn", "tail"), device("x2", "tail", "inn", "outp"), device("x3", "outn", "inp", "tail")]
    groups = blocks.grouped(fingers)
    assert sorted(len(group) for group in groups) == [1, 2]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_deck_fails_without_its_figure(tmp_path):
    print("a deck that prints no figure must fail")
    deck = "* empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho other = 1\n.endc\n.end\n"
    assert blocks.run_deck("empty", deck, tmp_path, ["other"]) == {"other": 1.0}
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck("empty", deck, tmp_path, ["wanted"])
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck("broken", "* broken\nq1 a b\n.control\nop\n.endc\n.end\n", tmp_path, [])


def test_held_charge_deck_takes_the_corner():
    print("held-charge bench on the corner's netlist")
    deck = blocks.held_charge_deck({"header": "/runs/header.spice", "netlist": "/runs/cells.spice"})
    lines = deck.splitlines()
    assert lines[0].startswith("*") and lines[1] == ".include /runs/header.spice"
    assert ".include /runs/cells.spice" in lines
    assert f".include {blocks.ROOT / 'spice/ladder.spice'}" in lines
    assert f".include {blocks.ROOT / 'benches/slice_frame.inc'}" in lines
    assert not any(line.startswith(".param vdd=") or "../spice" in line for line in lines)
