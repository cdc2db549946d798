from pathlib import Path

import numpy as np
import pytest

from lasar import model, ramp
from rampcase import LSB, ideal_ramp

CASES = Path(__file__).parent / "cases"
CENTRES = (np.arange(64) - 31.5) * LSB
MIDSCALE = np.arange(-60, 61) * 1e-3 + 0.5e-3


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def convert(folder, values, inputs, name="parameters.txt", **options):
    path = folder / name
    model.write_parameters(values, path)
    return model.run(path, inputs, folder, **options)


def ideal_codes(vin):
    return np.array([model.ideal_code(value) for value in vin])


def errors(record):
    return np.flatnonzero(record.codes != ideal_codes(record.vin))


# parameter files
def test_parameter_names():
    names = model.names()
    assert len(names) == len(set(names)) == 13 + 4 + 4 * 2 * 64 + 8
    assert "unit3p5_17" in names and "unit1nd" in names and "parasitic2p" in names


def test_parameters_read_back(tmp_path):
    values = model.ideal_parameters()
    values["offset3"] = -1.25e-3
    model.write_parameters(values, tmp_path / "p.txt")
    assert model.read_parameters(tmp_path / "p.txt") == values


def test_ideal_parameters_give_a_25_mv_lsb():
    values = model.ideal_parameters()
    total = sum(values[name] for name in model.unit_names(1, "p")) + values["parasitic1p"]
    assert values["vref_span"] * 2 * values["unit1p5_0"] / total == pytest.approx(LSB)


def test_writer_refuses_a_missing_name(tmp_path):
    values = model.ideal_parameters()
    del values["unit2n3_7"]
    with pytest.raises(model.ModelError, match="unit2n3_7"):
        model.write_parameters(values, tmp_path / "p.txt")


def test_reader_refuses_a_garbled_line(tmp_path):
    model.write_parameters(model.ideal_parameters(), tmp_path / "p.txt")
    with open(tmp_path / "p.txt", "a") as file:
        file.write("droop abc\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_parameters(tmp_path / "p.txt")


# conversion
def test_ideal_ramp_gives_every_code(folder):
    vin, codes = ideal_ramp()
    record = convert(folder, model.ideal_parameters(), vin)
    assert ramp.check(record) == {
        "missing_codes": 0,
        "nonmonotonic_steps": 0,
        "unfinished_conversions": 0,
    }
    assert list(record.codes) == list(codes)


def test_ideal_code_centres(folder):
    record = convert(folder, model.ideal_parameters(), CENTRES)
    assert list(record.codes) == list(range(64))
    assert record.done.all()


def test_comp1_offset_moves_the_midscale_transition(folder):
    values = model.ideal_parameters()
    values["offset1"] = LSB
    record = convert(folder, values, MIDSCALE)
    levels = ramp.transitions(record.vin, record.codes)
    assert levels[31] == pytest.approx(LSB, abs=1e-3)
    assert set(record.codes[(record.vin > 0) & (record.vin < LSB)]) == {31}


def test_missing_msb_unit_shows_near_midscale(folder):
    # slice 3 decides d6 just below midscale, where its MSB is switched away from track
    values = model.ideal_parameters()
    values["unit3p5_0"] = 0.0
    record = convert(folder, values, MIDSCALE)
    wrong = errors(record)
    assert wrong.size > 0
    assert np.all(np.abs(record.vin[wrong]) < 2 * LSB)
    assert np.all(record.codes[wrong] == ideal_codes(record.vin[wrong]) - 1)


@pytest.mark.parametrize("slice_number", [1, 2, 3, 4])
def test_test_mode_matches_normal_mode(folder, slice_number):
    normal = convert(folder, model.ideal_parameters(), CENTRES, period=50e-9)
    test = convert(
        folder, model.ideal_parameters(), CENTRES, period=50e-9, test_slice=slice_number
    )
    assert list(test.codes) == list(normal.codes) == list(range(64))
    assert test.done.all()


def test_sine_is_sampled_at_the_clock_fall(folder):
    period = 25e-9
    sine = model.Sine(amplitude=0.79, frequency=40e6 * 7 / 256, conversions=256)
    record = convert(folder, model.ideal_parameters(), sine, period=period)
    instants = np.arange(256) * period + period / 4
    expected = sine.amplitude * np.sin(2 * np.pi * sine.frequency * instants)
    assert np.max(np.abs(record.vin - expected)) < 2e-6
    assert np.max(np.abs(record.codes - ideal_codes(record.vin))) <= 1
    assert errors(record).size < 8


def test_slow_track_remembers_the_previous_sample(folder):
    values = model.ideal_parameters()
    values["sample_tau"] = 2e-9
    record = convert(folder, values, [0.45, -0.45] * 8)
    memory = np.exp(-6.25e-9 / values["sample_tau"])
    held = 0.45 * (1 - memory) / (1 + memory)
    assert list(record.codes[2:]) == list(ideal_codes([held, -held] * 7))


def test_sine_lags_by_the_track_time_constant(folder):
    values = model.ideal_parameters()
    values["sample_tau"] = tau = 200e-12
    period = 25e-9
    sine = model.Sine(amplitude=0.79, frequency=40e6 * 61 / 256, conversions=256)
    record = convert(folder, values, sine, period=period)
    omega = 2 * np.pi * sine.frequency
    instants = np.arange(256) * period + period / 4
    gain = sine.amplitude / np.hypot(1, omega * tau)
    held = gain * np.sin(omega * instants - np.arctan(omega * tau))
    assert list(record.codes) == list(ideal_codes(held))
    assert errors(record).size > 32


def test_cut_off_keeps_the_code_before(folder):
    # a 2.4 ns window ends every conversion before its last decisions
    vin, _ = ideal_ramp()
    record = convert(folder, model.ideal_parameters(), vin, period=3.2e-9)
    assert not record.done.any()
    assert not record.codes.any()


def test_slow_dac_loop_breaks_the_look_ahead(folder):
    values = model.ideal_parameters()
    values["loop_delay"] = 1.0e-9
    vin, _ = ideal_ramp()
    assert errors(convert(folder, values, vin)).size > 64


def test_droop_pushes_codes_outward(folder):
    values = model.ideal_parameters()
    values["droop"] = 0.02
    vin, _ = ideal_ramp()
    record = convert(folder, values, vin)
    wrong = errors(record)
    assert wrong.size > 0
    assert np.all(np.abs(record.codes[wrong] - 31.5) > np.abs(ideal_codes(vin[wrong]) - 31.5))


def test_noise_follows_the_seed(folder):
    values = model.ideal_parameters()
    values["comparator_noise"] = 5e-3
    values["sample_noise"] = 2e-3
    vin, _ = ideal_ramp()
    first = convert(folder, values, vin, seed=3)
    again = convert(folder, values, vin, seed=3)
    other = convert(folder, values, vin, seed=4)
    assert list(first.codes) == list(again.codes)
    assert list(first.codes) != list(other.codes)


# bad parameter files
def test_missing_name_stops_the_model(folder):
    model.write_parameters(model.ideal_parameters(), folder / "full.txt")
    lines = (folder / "full.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("unit4n2_3 ")]
    assert len(kept) == len(lines) - 1
    (folder / "missing.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match="unit4n2_3 is missing"):
        model.run(folder / "missing.txt", CENTRES, folder)


def test_blank_line_stops_the_model(folder):
    model.write_parameters(model.ideal_parameters(), folder / "full.txt")
    text = (folder / "full.txt").read_text().replace("\ndroop ", "\n\ndroop ")
    (folder / "blank.txt").write_text(text)
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.run(folder / "blank.txt", CENTRES, folder)


@pytest.mark.parametrize(
    "line", (CASES / "model_bad_lines.txt").read_text().splitlines()
)
def test_bad_line_stops_the_model(folder, line):
    model.write_parameters(model.ideal_parameters(), folder / "full.txt")
    (folder / "bad.txt").write_text((folder / "full.txt").read_text() + line + "\n")
    with pytest.raises(model.ModelError, match="unreadable line|unknown parameter|given twice"):
        model.run(folder / "bad.txt", CENTRES, folder)


def test_absent_parameter_file_stops_the_model(folder):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(folder / "absent.txt", CENTRES, folder)
