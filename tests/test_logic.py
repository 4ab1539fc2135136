"""Tests of the logic bench's vectors and figures."""

import numpy as np
import pytest

from espsub import model
from espsub.logic import LogicError, figure, single_bubbles, thermometer, write_vectors


def test_thermometer_puts_slice_seven_first():
    assert thermometer([1, 1, 1, 0, 0, 0, 0]) == "0000111"
    assert thermometer([0, 0, 0, 0, 0, 0, 1]) == "1000000"


def test_thermometer_refuses_garbled_decisions():
    with pytest.raises(LogicError):
        thermometer([1, 1, 1])
    with pytest.raises(LogicError):
        thermometer([1, 2, 0, 0, 0, 0, 0])


def test_vectors_hold_the_code(tmp_path):
    path = tmp_path / "vectors.txt"
    write_vectors(path, [([1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0], 19)])
    assert path.read_text().splitlines()[1] == "0000011 0000111 19"


def test_vectors_refuse_a_code_out_of_range(tmp_path):
    with pytest.raises(LogicError):
        write_vectors(tmp_path / "vectors.txt", [([0] * 7, [0] * 7, 64)])


def test_figure_reads_one_count():
    assert figure("bench: 3 frames\nfailures = 2\n", "failures") == 2


@pytest.mark.parametrize("text", ["bench: ran\n", "failures = 0\nfailures = 0\n", "failures = x\n"])
def test_figure_refuses_missing_repeated_or_garbled(text):
    with pytest.raises(LogicError):
        figure(text, "failures")


def test_single_bubbles_cover_every_one_slice_error():
    rows = single_bubbles(np.random.default_rng(1))
    assert len(rows) == 36
    for coarse, fine, code in rows:
        assert any(coarse[k] < coarse[k + 1] for k in range(6))
        assert code % 8 == fine.sum()
        assert code // 8 == model.coarse_segment(coarse)
