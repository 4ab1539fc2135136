"""Tests of the merge of parallel fingers in the extracted slice."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_parallel", Path(__file__).parent.parent / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_either_way_round_become_one_instance():
    merged, counts = merge_parallel.merge(CASE.read_text())
    found = devices(merged)
    # X0 to X2 join a and b with one gate and bulk at 4u; X1 is turned round
    assert params(found["X0"][6:])["m"] == "3"
    assert "X1" not in found and "X2" not in found
    assert counts == {"mos": 10, "merged": 6, "dropped_mos": 1, "dropped_mim": 1}


def test_junctions_are_the_mean_in_the_first_fingers_way_round():
    merged, _ = merge_parallel.merge(CASE.read_text())
    p = params(devices(merged)["X0"][6:])
    # drain a: X0 0.76p, X1 (turned) 1.36p, X2 0.76p; source b: 1.36p, 0.76p, 0.76p
    assert float(p["ad"]) == pytest.approx((0.76 + 1.36 + 0.76) / 3 * 1e-12)
    assert float(p["as"]) == pytest.approx((1.36 + 0.76 + 0.76) / 3 * 1e-12)
    assert float(p["pd"]) == pytest.approx((4.38 + 8.68 + 4.38) / 3 * 1e-6)


def test_other_widths_models_and_parasitics_stay_apart():
    merged, _ = merge_parallel.merge(CASE.read_text())
    found = devices(merged)
    assert params(found["X3"][6:])["m"] == "1"
    assert found["X5"][5] == "sg13_lv_pmos"
    assert "X6" in found and "X7" not in found and "X4" not in found
    assert "Cw0 a b 1.5e-16" in merged


def test_an_unknown_device_is_refused():
    with pytest.raises(ValueError, match="does not know"):
        merge_parallel.merge(".subckt c a b\nX0 a b rppd w=1u l=2u\n.ends c\n")


def test_a_finger_already_multiplied_is_refused():
    with pytest.raises(ValueError, match="already multiplied"):
        merge_parallel.merge(".subckt c a b g s\nX0 a g b s sg13_lv_nmos w=1u l=1u m=2\n.ends c\n")


def test_short_fingers_off_the_switches_stay_apart_and_long_ones_merge():
    merged, _ = merge_parallel.merge(CASE.read_text())
    found = devices(merged)
    assert "X8" in found and "X9" in found
    assert params(found["X10"][6:])["m"] == "2" and "X11" not in found
