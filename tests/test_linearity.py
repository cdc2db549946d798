import itertools
from pathlib import Path

import numpy as np
import pytest

from lasar import dump, linearity, ramp
from rampcase import LSB, dump_text, ideal_ramp

CASES = Path(__file__).parent / "cases"
IDEAL_LEVELS = (np.arange(1, 64) - 32) * LSB


def quantize(vin, levels):
    return np.searchsorted(levels, vin, side="right")


def fine_ramp():
    vin, _ = ideal_ramp(steps=1280)
    return vin


def test_ideal_ramp_is_linear_both_ways():
    vin, codes = ideal_ramp(steps=1280)
    by_transitions = linearity.from_transitions(ramp.transitions(vin, codes))
    by_histogram = linearity.from_histogram(codes)
    assert by_transitions.dnl.size == by_histogram.dnl.size == 62
    assert by_transitions.inl.size == by_histogram.inl.size == 63
    for figures in (by_transitions, by_histogram):
        assert figures.worst_dnl < 0.01
        assert figures.worst_inl < 0.01


def test_shifted_transition_shows_in_both():
    levels = IDEAL_LEVELS.copy()
    levels[30 - 1] += 0.5 * LSB
    vin = fine_ramp()
    codes = quantize(vin, levels)
    for figures in (linearity.from_transitions(ramp.transitions(vin, codes)),
                    linearity.from_histogram(codes)):
        assert figures.dnl[29 - 1] == pytest.approx(0.5, abs=0.02)
        assert figures.dnl[30 - 1] == pytest.approx(-0.5, abs=0.02)
        assert figures.inl[30 - 1] == pytest.approx(0.5, abs=0.02)
        assert figures.worst_dnl == pytest.approx(0.5, abs=0.02)
        assert figures.worst_inl == pytest.approx(0.5, abs=0.02)


def test_missing_code_is_minus_one():
    levels = IDEAL_LEVELS.copy()
    levels[40 - 1] = levels[41 - 1]
    vin = fine_ramp()
    codes = quantize(vin, levels)
    for figures in (linearity.from_transitions(ramp.transitions(vin, codes)),
                    linearity.from_histogram(codes)):
        assert figures.dnl[40 - 1] == pytest.approx(-1.0, abs=0.02)


def test_reversed_bit_order_is_caught(tmp_path, capsys):
    vin, codes = ideal_ramp()
    path = tmp_path / "reversed.txt"
    path.write_text(dump_text(vin, codes, reverse_bits=True))
    assert ramp.check(dump.read(path))["nonmonotonic_steps"] > 0
    assert linearity.main([str(path)]) == 2
    assert "not seen" in capsys.readouterr().err


def test_neighbour_swap_is_caught():
    vin, codes = ideal_ramp()
    swapped = codes.copy()
    swapped[[41, 42]] = swapped[[42, 41]]
    assert codes[41] != codes[42]
    with pytest.raises(linearity.LinearityError, match="not seen"):
        linearity.from_transitions(ramp.transitions(vin, swapped))


def test_cli_prints_both_figures(tmp_path, capsys):
    vin, codes = ideal_ramp()
    path = tmp_path / "ramp.txt"
    path.write_text(dump_text(vin, codes))
    assert linearity.main([str(path)]) == 0
    assert linearity.main([str(path), "--histogram"]) == 0
    out = capsys.readouterr().out
    assert out.count("dnl_lsb = 0.0000") == 2
    assert out.count("inl_lsb = 0.0000") == 2


@pytest.mark.parametrize("case", ["ramp_truncated.txt", "ramp_garbled.txt", "absent.txt"])
def test_bad_dump_fails(case, capsys):
    assert linearity.main([str(CASES / case)]) == 2
    assert linearity.main([str(CASES / case), "--histogram"]) == 2
    assert "linearity:" in capsys.readouterr().err


def test_histogram_rejects_bad_codes():
    with pytest.raises(linearity.LinearityError):
        linearity.from_histogram([])
    with pytest.raises(linearity.LinearityError):
        linearity.from_histogram([0, 63, 64])
    with pytest.raises(linearity.LinearityError):
        linearity.from_histogram([1.0, np.nan])
    with pytest.raises(linearity.LinearityError):
        linearity.from_histogram([0, 63, 0])


def test_worst_seed_in_both_orders():
    figures = [(3, 0.21), (7, -0.48), (12, 0.47)]
    for order in itertools.permutations(figures):
        assert linearity.worst_seed(order) == (7, -0.48)
    assert linearity.worst_seed([(5, 0.3), (2, -0.3)]) == (2, -0.3)


def test_worst_seed_rejects_gaps():
    with pytest.raises(ValueError, match="no seed"):
        linearity.worst_seed([])
    with pytest.raises(ValueError, match="twice"):
        linearity.worst_seed([(1, 0.1), (1, 0.2)])
    with pytest.raises(ValueError, match="no figure"):
        linearity.worst_seed([(1, 0.1), (2, float("nan"))])


def test_transition_distance():
    shifted = IDEAL_LEVELS.copy()
    shifted[10] += 0.3 * LSB
    shifted[50] -= 0.2 * LSB
    assert linearity.transition_distance(IDEAL_LEVELS, shifted) == pytest.approx(0.3)
    assert linearity.transition_distance(shifted, IDEAL_LEVELS) == pytest.approx(0.3)
    unseen = IDEAL_LEVELS.copy()
    unseen[[0, 62]] = np.nan
    assert linearity.transition_distance(unseen, unseen) == 0.0


def test_transition_seen_in_one_ramp_only_fails():
    unseen = IDEAL_LEVELS.copy()
    unseen[20] = np.nan
    with pytest.raises(linearity.LinearityError, match=r"\[21\]"):
        linearity.transition_distance(IDEAL_LEVELS, unseen)
    with pytest.raises(linearity.LinearityError):
        linearity.transition_distance(IDEAL_LEVELS, IDEAL_LEVELS[:-1])
    with pytest.raises(linearity.LinearityError):
        linearity.transition_distance(np.full(63, np.nan), np.full(63, np.nan))
