import math

import pytest

from lasar import blocks, model


def law_points(t0, tau, v0=blocks.DELAY_V0):
    inputs = [0.3e-3, -1e-3, 3e-3, -10e-3, 30e-3, 0.1]
    return [(v, t0 + tau * math.log(v0 / abs(v))) for v in inputs]


def test_delay_law_recovers_its_constants():
    t0, tau = blocks.delay_law(law_points(600e-12, 35e-12))
    assert t0 == pytest.approx(600e-12, rel=1e-6)
    assert tau == pytest.approx(35e-12, rel=1e-6)


def test_delay_law_tells_a_doubled_tau():
    _, tau = blocks.delay_law(law_points(600e-12, 70e-12))
    assert tau == pytest.approx(70e-12, rel=1e-6)


def test_decision_points_are_taken_from_each_offset():
    log = "decision_point 2 0.0031 6.5e-10\ndecision_point 1 -0.001 7e-10\n"
    points = blocks.delay_points(log, {1: 0.0, 2: 0.003})
    assert points[0] == (pytest.approx(0.0001), 6.5e-10)
    assert points[1] == (-0.001, 7e-10)
    with pytest.raises(blocks.BlockError):
        blocks.delay_points("decision_point 5 0.001 7e-10", {1: 0.0})


def test_delay_law_needs_spread_inputs():
    with pytest.raises(blocks.BlockError):
        blocks.delay_law([(1e-3, 700e-12), (1.01e-3, 699e-12)])


def test_delay_law_refuses_a_decision_that_speeds_up_near_balance():
    points = [(v, 600e-12 - 35e-12 * math.log(0.025 / abs(v))) for v in (1e-3, 3e-3, 10e-3)]
    with pytest.raises(blocks.BlockError):
        blocks.delay_law(points)


def test_comparator_noise_over_the_integration_window():
    assert blocks.comparator_noise(4e-9, 125e-12) == pytest.approx(4e-9 * math.sqrt(4e9))
    with pytest.raises(blocks.BlockError):
        blocks.comparator_noise(0.0, 125e-12)


def test_track_tau_of_a_known_settling():
    tau = 200e-12
    assert blocks.track_tau(tau * math.log(1.2 / 3e-3)) == pytest.approx(tau)


def test_sample_noise_is_kt_over_c_of_both_sides():
    kt = blocks.BOLTZMANN * 300.0
    expected = math.sqrt(2 * kt / 400e-15)
    assert blocks.sample_noise(400e-15, 400e-15, 300.0 - 273.15) == pytest.approx(expected)


def capacitor_log(skip=(), extra=()):
    lines = []
    for k in model.SLICES:
        for side in model.SIDES:
            for bit in range(model.BITS):
                for index in range(2**bit):
                    if (k, side, bit, index) in skip:
                        continue
                    name = f"xc{side}{bit}_{index}"
                    lines.append(f"capacitor {k} {name} TOP{side.upper()} BOT{side.upper()}{bit} 5e-15")
            lines.append(f"capacitor {k} xc{side}d TOP{side.upper()} VSS 5e-15")
    lines += [f"capacitor {k} {name} {top} {bottom} 5e-15" for k, name, top, bottom in extra]
    return "\n".join(lines)


def test_dac_units_by_bottom_plate():
    values = blocks.dac_units(capacitor_log())
    assert values["unit3p5_31"] == 5e-15
    assert values["unit2nd"] == 5e-15


def test_a_missing_unit_reads_zero():
    values = blocks.dac_units(capacitor_log(skip={(1, "p", 5, 31)}))
    assert sum(values[f"unit1p5_{i}"] for i in range(32)) == pytest.approx(31 * 5e-15)
    assert values["unit2p5_31"] == 5e-15


def test_a_dummy_wired_into_a_weight_counts_there():
    log = capacitor_log().replace(
        "capacitor 4 xcnd TOPN VSS", "capacitor 4 xcnd TOPN BOTN5")
    values = blocks.dac_units(log)
    assert sum(values[f"unit4n5_{i}"] for i in range(32)) == pytest.approx(33 * 5e-15)
    assert values["unit4nd"] == 0.0


def test_a_garbled_capacitor_fails():
    with pytest.raises(blocks.BlockError):
        blocks.dac_units(capacitor_log().replace("capacitor 2 xcp3_1 TOPP BOTP3 5e-15",
                                                 "capacitor 2 xcp3_1 TOPP BOTP3 nan5"))


def test_a_missing_measure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.need(blocks.figures("offset1 = 1e-3\n"), "offset2")
