import numpy as np

from lasar import dump, ramp
from rampcase import LSB, dump_text, ideal_ramp


def test_ideal_ramp_is_clean():
    vin, codes = ideal_ramp()
    assert ramp.missing_codes(codes) == 0
    assert ramp.nonmonotonic_steps(codes) == 0


def test_reversed_bit_order_is_caught():
    vin, codes = ideal_ramp()
    record = dump.parse(dump_text(vin, codes, reverse_bits=True))
    figures = ramp.check(record)
    assert figures["nonmonotonic_steps"] > 0


def test_neighbour_swap_is_caught():
    vin, codes = ideal_ramp()
    swapped = codes.copy()
    swapped[[41, 42]] = swapped[[42, 41]]
    assert codes[41] != codes[42]
    assert ramp.nonmonotonic_steps(swapped) == 1


def test_counts_missing_codes():
    vin, codes = ideal_ramp()
    assert ramp.missing_codes(np.minimum(codes, 62)) == 1
    assert ramp.missing_codes(np.clip(2 * codes, 0, 63)) == 31


def test_transitions_of_an_ideal_ramp():
    vin, codes = ideal_ramp(steps=1280)
    levels = ramp.transitions(vin, codes)
    ideal = (np.arange(1, 64) - 32) * LSB
    assert np.nanmax(np.abs(levels - ideal)) < LSB / 10
    assert levels[0] < levels[-1]


def test_cli_fails_on_a_missing_dump(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "absent.txt")]) != 0
    assert "no such dump" in capsys.readouterr().err


def test_cli_prints_figures(tmp_path, capsys):
    vin, codes = ideal_ramp()
    path = tmp_path / "segment.txt"
    path.write_text(dump_text(vin, codes))
    assert ramp.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out
    assert "nonmonotonic_steps = 0" in out
