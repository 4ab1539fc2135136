"""Decoding and wrong-code count of the code-centre bench."""

import numpy as np
import pytest

from conftest import VDD, frames_table, write_table
from espsub.codes import wrong_codes
from espsub.waveform import MeasurementError, conversions, ideal_code, read_table

VREFP, VREFN = 0.85, 0.35


def part_inputs(centres, part):
    """Lead-in centre and the part's eight centres, as the bench applies them."""
    lead = 63 if part == 0 else 8 * part - 1
    return [centres[lead]] + centres[8 * part:8 * part + 8], [lead] + list(range(8 * part, 8 * part + 8))


@pytest.mark.parametrize("part", [0, 3, 7])
def test_every_code_right(centres, part):
    inputs, codes = part_inputs(centres, part)
    assert wrong_codes(frames_table(inputs, codes), VDD, VREFP, VREFN) == []


def test_each_wrong_code_counted(centres):
    inputs, codes = part_inputs(centres, 4)
    codes[2], codes[7] = 32, 40
    wrong = wrong_codes(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert [(index, expected, got) for index, expected, got, _ in wrong] == [(1, 33, 32), (6, 38, 40)]


def test_wrong_lead_in_is_not_counted(centres):
    inputs, codes = part_inputs(centres, 0)
    codes[0] = 12
    assert wrong_codes(frames_table(inputs, codes), VDD, VREFP, VREFN) == []


def test_conversion_out_of_reset_is_skipped(centres):
    inputs, codes = part_inputs(centres, 2)
    assert wrong_codes(frames_table([0.0] + inputs, [5] + codes), VDD, VREFP, VREFN) == []


def test_lead_in_off_the_part_boundary_fails(centres):
    inputs, codes = [centres[20]] + centres[21:29], list(range(20, 29))
    with pytest.raises(MeasurementError):
        wrong_codes(frames_table(inputs, codes), VDD, VREFP, VREFN)


def test_bit_order(centres):
    # Code 1 read as 32 would mean a swapped bit order.
    found = conversions(frames_table(centres[:3], [1, 32, 6]), VDD)
    assert [code for _, code in found] == [1, 32, 6]


def test_sampling_instant_is_az2_falling_edge(centres):
    table = frames_table(centres[:2], [0, 1])
    instants = [instant for instant, _ in conversions(table, VDD)]
    assert instants[0] == pytest.approx(2e-8 + 2e-8 + 2.3e-9, abs=0.1e-9)
    assert instants[1] - instants[0] == pytest.approx(4e-8, abs=0.1e-9)


def test_ideal_code_edges():
    lsb = 1.0 / 64
    assert ideal_code(-0.5 + 0.5 * lsb, VREFP, VREFN) == 0
    assert ideal_code(0.0 + 0.01 * lsb, VREFP, VREFN) == 32
    assert ideal_code(-0.01 * lsb, VREFP, VREFN) == 31
    assert ideal_code(0.7, VREFP, VREFN) == 63
    assert ideal_code(-0.7, VREFP, VREFN) == 0
    # Twice the references, twice the LSB.
    assert ideal_code(0.25, 1.1, 0.1) == 40


def test_inputs_off_centre_fail(centres):
    inputs, codes = part_inputs(centres, 1)
    inputs[4] += 1.0 / 64
    with pytest.raises(MeasurementError):
        wrong_codes(frames_table(inputs, codes), VDD, VREFP, VREFN)


def test_too_few_conversions_fail(centres):
    inputs, codes = part_inputs(centres, 1)
    with pytest.raises(MeasurementError):
        wrong_codes(frames_table(inputs[:8], codes[:8]), VDD, VREFP, VREFN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "codes.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_table("tests/cases/garbled_table.txt")


def test_file_round_trip(tmp_path, centres):
    path = tmp_path / "codes.txt"
    write_table(path, frames_table(*part_inputs(centres, 5)))
    assert wrong_codes(read_table(path), VDD, VREFP, VREFN) == []


def test_missing_column_fails(centres):
    table = frames_table(*part_inputs(centres, 5))
    del table["v(code3)"]
    with pytest.raises(MeasurementError):
        wrong_codes(table, VDD, VREFP, VREFN)


@pytest.fixture
def run_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREFP", "0.85")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.35")
    return tmp_path


def test_post_fails_without_its_run(run_environment):
    from espsub.codes import report
    from espsub.waveform import run_post

    with pytest.raises(SystemExit) as stop:
        run_post("codes.txt", report)
    assert stop.value.code == 1


def test_post_prints_the_figures(run_environment, centres, capsys):
    from espsub.codes import report
    from espsub.waveform import run_post

    inputs, codes = part_inputs(centres, 6)
    codes[8] = 54
    write_table(run_environment / "codes.txt", add_fine_step(frames_table(inputs, codes), [{}, {1: -0.0125}]))
    run_post("codes.txt", report)
    printed = capsys.readouterr().out
    assert "wrong_codes = 1" in printed
    assert "fine_margin_mv = -12.50" in printed
    assert "conversion 7 at" in printed
    assert "gave 54, not 55" in printed


def add_fine_step(table, margins, vdd=VDD):
    """Strobe, fine and stage-2 columns for the frames of a table: the coarse strobe 10 ns and the
    fine strobe 25 ns after each sampling instant, the fine switch closed from 17 ns to 30 ns. At
    the fine strobe, stage 2 of each slice holds margins[index][slice] with the sign that the right
    decision needs, 300 mV for a slice not given; at the coarse strobe it holds 300 mV of the wrong
    sign, which the measurement must not read."""
    time = table["time"]
    instants = [instant for instant, _ in conversions(table, vdd)]
    table["v(xdut.strobe)"] = np.zeros_like(time)
    table["v(xdut.fine)"] = np.zeros_like(time)
    for number in range(1, 8):
        table[f"v(xdut.xslice{number}.out2p)"] = np.full_like(time, 0.6)
        table[f"v(xdut.xslice{number}.out2n)"] = np.full_like(time, 0.6)
    for index, instant in enumerate(instants):
        fine = ideal_code(float(np.interp(instant, time, table["v(signal)"])), VREFP, VREFN) % 8
        for start in (10e-9, 25e-9):
            table["v(xdut.strobe)"][(time >= instant + start) & (time < instant + start + 5e-9)] = vdd
        table["v(xdut.fine)"][(time >= instant + 17e-9) & (time < instant + 30e-9)] = vdd
        for number in range(1, 8):
            sign = 1.0 if fine >= number else -1.0
            given = margins[index].get(number, 0.3) if index < len(margins) else 0.3
            coarse = (time >= instant) & (time < instant + 17e-9)
            held = (time >= instant + 17e-9) & (time < instant + 30e-9)
            for window, value in ((coarse, -0.3 * sign), (held, given * sign)):
                table[f"v(xdut.xslice{number}.out2p)"][window] = 0.6 + value / 2
                table[f"v(xdut.xslice{number}.out2n)"][window] = 0.6 - value / 2
    return table


def test_fine_margins_of_the_deciding_slices(centres):
    from espsub.codes import fine_margins

    inputs, codes = part_inputs(centres, 6)
    # Code 48 is fine code 0 (slice 1 deciding), code 51 fine code 3 (slices 3 and 4).
    margins = [{}, {1: 0.040}, {}, {}, {3: 0.025, 4: -0.012}]
    table = add_fine_step(frames_table(inputs, codes), margins)
    found = {(index, number): margin for index, number, margin in fine_margins(table, VDD, VREFP, VREFN)}
    assert sorted(number for index, number in found if index == 0) == [1]
    assert sorted(number for index, number in found if index == 3) == [3, 4]
    assert sorted(number for index, number in found if index == 7) == [7]
    assert found[(0, 1)] == pytest.approx(0.040, abs=1e-6)
    assert found[(3, 3)] == pytest.approx(0.025, abs=1e-6)
    assert found[(3, 4)] == pytest.approx(-0.012, abs=1e-6)


@pytest.mark.parametrize("order", [(0.020, 0.050), (0.050, 0.020)])
def test_fine_margin_is_the_smallest_in_either_order(centres, capsys, order):
    from espsub.codes import report

    inputs, codes = part_inputs(centres, 2)
    table = add_fine_step(frames_table(inputs, codes), [{}, {}, {2: order[0]}, {}, {}, {}, {6: order[1]}])
    report(table, VDD, VREFP, VREFN)
    assert "fine_margin_mv = 20.00" in capsys.readouterr().out


def test_fine_margin_without_stage2_column_fails(centres):
    from espsub.codes import fine_margins

    inputs, codes = part_inputs(centres, 1)
    table = add_fine_step(frames_table(inputs, codes), [])
    del table["v(xdut.xslice4.out2n)"]
    with pytest.raises(MeasurementError):
        fine_margins(table, VDD, VREFP, VREFN)


def test_fine_margin_without_fine_strobe_fails(centres):
    from espsub.codes import fine_margins

    inputs, codes = part_inputs(centres, 1)
    table = add_fine_step(frames_table(inputs, codes), [])
    table["v(xdut.fine)"][:] = 0
    with pytest.raises(MeasurementError):
        fine_margins(table, VDD, VREFP, VREFN)


def swing_inputs():
    """A lead-in at +480 mV and eight conversions, each level 0.25 LSB from a transition."""
    levels = [0.48, -0.2539, -0.48, 0.2539, 0.48, -0.1289, -0.48, 0.1289, 0.48]
    return levels, [ideal_code(level, VREFP, VREFN) for level in levels]


def test_levels_judged_against_their_ideal_codes():
    from espsub.codes import wrong_levels

    levels, codes = swing_inputs()
    assert codes == [62, 15, 1, 48, 62, 23, 1, 40, 62]
    assert wrong_levels(frames_table(levels, codes), VDD, VREFP, VREFN) == []


@pytest.mark.parametrize("swap", [False, True])
def test_each_wrong_level_counted_in_either_order(swap):
    from espsub.codes import wrong_levels

    levels, codes = swing_inputs()
    first, second = (1, 3) if not swap else (3, 1)
    codes[first] -= 3
    codes[second] += 1
    wrong = wrong_levels(frames_table(levels, codes), VDD, VREFP, VREFN)
    assert [(index, expected, got) for index, expected, got, _ in wrong] == [
        (0, 15, 15 - 3 if not swap else 16), (2, 48, 49 if not swap else 45)]


def test_level_near_a_transition_fails():
    from espsub.codes import wrong_levels

    levels, codes = swing_inputs()
    levels[3] = 0.25 + 0.1 / 64
    with pytest.raises(MeasurementError):
        wrong_levels(frames_table(levels, codes), VDD, VREFP, VREFN)


def test_level_post_prints_the_figures(run_environment, capsys):
    from espsub.select_step import level_report
    from espsub.waveform import run_post

    levels, codes = swing_inputs()
    codes[1] = 12
    write_table(run_environment / "select_step.txt", add_fine_step(frames_table(levels, codes), [{}]))
    run_post("select_step.txt", level_report)
    printed = capsys.readouterr().out
    assert "wrong_codes = 1" in printed
    assert "gave 12, not 15" in printed


def test_level_post_fails_without_its_run(run_environment):
    from espsub.select_step import level_report
    from espsub.waveform import run_post

    with pytest.raises(SystemExit) as stop:
        run_post("select_step.txt", level_report)
    assert stop.value.code == 1
