"""The residue bench's comparison of the held residue with the one on OUT."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from residue_post import held_difference  # noqa: E402


def test_per_sample_not_the_difference_of_the_maxima():
    # equal largest errors, on different samples: |max - max| would read 0
    e = np.array([0.0, 1.0, 0.0, -1.0])
    e_held = np.array([0.0, 0.0, 1.0, -1.0])
    assert held_difference(e, e_held) == pytest.approx(1.0)
    assert held_difference(e_held, e) == pytest.approx(1.0)


def test_offset_between_the_two_is_removed():
    e = np.array([0.2, -0.1, 0.4, 0.0])
    assert held_difference(e, e + 3.0) == pytest.approx(0.0, abs=1e-12)


def test_largest_of_unequal_differences_in_both_orders():
    e = np.zeros(6)
    d = np.array([0.0, 0.3, 0.0, -0.7, 0.0, 0.4])
    # the mean of d (0) is removed from e_held: the largest difference is 0.7
    assert held_difference(e, e + d) == pytest.approx(0.7)
    assert held_difference(e, e + d[::-1]) == pytest.approx(0.7)
    assert held_difference(e + d, e) == pytest.approx(0.7)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        held_difference(np.zeros(4), np.zeros(3))
    with pytest.raises(ValueError):
        held_difference(np.array([]), np.array([]))
