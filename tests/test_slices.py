import itertools

import pytest

from lasar.slices import worst_slice

ERRORS = {1: 1.2, 2: -4.7, 3: 3.1, 4: 0.4}


def test_worst_slice_in_every_order():
    for order in itertools.permutations(ERRORS.items()):
        assert worst_slice(order) == (2, -4.7)


def test_worst_slice_sign_does_not_hide_it():
    assert worst_slice({1: -5.0, 2: 4.9}) == (1, -5.0)
    assert worst_slice({1: 4.9, 2: -5.0}) == (2, -5.0)


def test_worst_slice_rejects_gaps():
    with pytest.raises(ValueError):
        worst_slice([])
    with pytest.raises(ValueError):
        worst_slice([(1, 1.0), (1, 2.0)])
    with pytest.raises(ValueError):
        worst_slice({1: float("nan"), 2: 1.0})
