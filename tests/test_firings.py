import numpy as np
import pytest

from lasar import firings

VDD = 1.8
CODE = 42
ORDER = [1, 3, 2, 3, 2, 3]


def pulse(time, start, width=0.2e-9):
    return np.where((time >= start) & (time < start + width), VDD, 0.0)


def set_code(table, k, time, code, after):
    for bit in range(6):
        level = VDD * ((code >> bit) & 1)
        start = VDD * ((32 >> bit) & 1)
        table[f"xcore.b{k}_{bit}"] = np.where(time > after, level, start)


def one_conversion(error_mv=0.0, order=ORDER, ready=None):
    """A 25 ns conversion whose comparators fire in the given order.

    The residues start from a 0.1 V sample and follow 25 mV per code. Slices 2 and 3 move far
    and settle fully; slice 1 moves one code and is left error_mv short when it fires.
    """
    time = np.arange(0, 25.0e-9, 2e-12)
    table = {"time": time, "vdd_src": np.full_like(time, VDD)}
    table["clk"] = np.where(time < 6.25e-9, VDD, 0.0)
    table["clk"][-1] = VDD
    for node, bit in zip(firings.CODE_NODES, [(CODE >> s) & 1 for s in range(5, -1, -1)]):
        table[node] = np.full_like(time, VDD * bit)
    fire = [8e-9 + 1.5e-9 * n for n in range(6)]
    move = 7e-9
    ready = ready or [0.4e-9] * 6
    table["xcore.start"] = np.where((time > 6.9e-9) & (time < 24e-9), VDD, 0.0)
    codes = {1: 33, 2: 1, 3: 63, 4: 32}
    for k in firings.SLICES:
        clock = np.zeros_like(time)
        for t, slice_number in zip(fire, order):
            if slice_number == k:
                clock += pulse(time, t)
        table[f"xcore.ck{k}"] = clock
        table[f"xcore.rdy{k}"] = np.zeros_like(time)
        for t, delay, slice_number in zip(fire, ready, order):
            if slice_number == k:
                table[f"xcore.rdy{k}"] += pulse(time, t + delay, 0.6e-9)
        set_code(table, k, time, codes[k], move)
        final = 0.1 - 0.025 * (codes[k] - 32)
        if k == 1 and error_mv:
            tau = (fire[0] - move) / np.log(0.025 / (error_mv * 1e-3))
        else:
            tau = 1e-12
        settle = np.exp(-np.clip(time - move, 0, None) / tau)
        residue = np.where(time > move, final + (0.1 - final) * settle, 0.1)
        table[f"xcore.topp{k}"] = 0.9 + residue / 2
        table[f"xcore.topn{k}"] = 0.9 - residue / 2
    return table


def test_expected_order_follows_the_table():
    assert firings.expected_order(CODE) == ORDER
    assert firings.expected_order(0) == [1, 4, 2, 4, 2, 4]
    assert firings.expected_order(63) == [1, 3, 1, 3, 1, 3]
    assert firings.expected_order(21, test_slice=3) == [3] * 6


def test_clean_conversion():
    result = firings.analyse(one_conversion())
    assert result["firing_errors"] == 0
    assert result["residue_error_mv"] < 0.01


def test_swapped_selector_outputs_are_caught():
    table = one_conversion()
    table["xcore.ck3"], table["xcore.ck4"] = table["xcore.ck4"], table["xcore.ck3"]
    assert firings.analyse(table)["firing_errors"] == 1


def test_residue_error_at_firing():
    result = firings.analyse(one_conversion(error_mv=5.0))
    assert result["residue_error_mv"] == pytest.approx(5.0, rel=0.02)
    assert result["worst"][1] == 1


def test_missing_vector_fails():
    table = one_conversion()
    del table["xcore.ck2"]
    with pytest.raises(firings.WaveformError, match="ck2"):
        firings.analyse(table)


def test_reads_wrdata_and_fails_on_garbage(tmp_path):
    table = one_conversion()
    names = list(table)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([table[n] for n in names]), header=" ".join(names),
               comments="")
    assert firings.analyse(firings.read_table(path))["firing_errors"] == 0
    path.write_text("time v(clk)\n0 1\n1e-9 oops\n")
    with pytest.raises(firings.WaveformError):
        firings.read_table(path)
    with pytest.raises(firings.WaveformError):
        firings.read_table(tmp_path / "absent.txt")


def test_no_residue_figure_without_firings(tmp_path, capsys):
    table = one_conversion()
    for k in firings.SLICES:
        table[f"xcore.ck{k}"] = np.zeros_like(table["time"])
    names = list(table)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([table[n] for n in names]), header=" ".join(names),
               comments="")
    assert firings.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "firing_errors = 1" in out
    assert "residue_error_mv" not in out


def conversion_in_test_mode(slice_under_test=2):
    """One conversion decided by one slice alone, with TEST and its slice select high."""
    table = one_conversion(order=[slice_under_test] * 6)
    time = table["time"]
    table["test"] = np.full_like(time, VDD)
    for k in firings.SLICES:
        table[f"ts{k}"] = np.full_like(time, VDD if k == slice_under_test else 0.0)
    return table


def test_slice_under_test_from_slice_selects():
    table = conversion_in_test_mode()
    time = table["time"]
    assert firings.test_slice_at(table, 7e-9, VDD / 2) == 2
    assert firings.analyse(table)["firing_errors"] == 0
    table["ts4"] = np.full_like(time, VDD)
    with pytest.raises(firings.WaveformError, match="slices"):
        firings.test_slice_at(table, 7e-9, VDD / 2)


def test_start_margin_from_the_later_gate():
    table = one_conversion()
    time = table["time"]
    for name, fall in (("xcore.xsampler.gatep", 6.6e-9), ("xcore.xsampler.gaten", 6.4e-9)):
        table[name] = np.where(time < fall, 2.5, 0.0)
    assert firings.analyse(table)["start_margin_ps"] == pytest.approx(400, abs=5)
    table["xcore.xsampler.gatep"], table["xcore.xsampler.gaten"] = (
        table["xcore.xsampler.gaten"], table["xcore.xsampler.gatep"])
    assert firings.analyse(table)["start_margin_ps"] == pytest.approx(400, abs=5)
    table["xcore.xsampler.gaten"] = np.full_like(time, 2.5)
    with pytest.raises(firings.WaveformError, match="gaten"):
        firings.analyse(table)


def test_no_start_margin_without_gates():
    assert firings.analyse(one_conversion())["start_margin_ps"] is None


def test_loops_take_the_longest_analog_and_shortest_digital():
    # slice 1 is 25 mV from its final value at the move and 5 mV at its firing, so it
    # enters the 6.25 mV band 0.861 ns after the move, 0.961 ns after START
    result = firings.analyse(one_conversion(error_mv=5.0))
    assert result["analog_loop_ps"] == pytest.approx(961, abs=5)
    assert result["digital_loop_ps"] == pytest.approx(2600, abs=5)
    late_last = firings.analyse(one_conversion(ready=[0.4e-9] * 3 + [0.7e-9, 0.4e-9, 0.4e-9]))
    late_first = firings.analyse(one_conversion(ready=[0.7e-9] + [0.4e-9] * 5))
    assert late_last["digital_loop_ps"] == pytest.approx(2300, abs=5)
    assert late_first["digital_loop_ps"] == pytest.approx(2300, abs=5)
    assert late_first["settle_path_ps"] is None


def test_settle_path_in_test_mode():
    result = firings.analyse(conversion_in_test_mode())
    assert result["settle_path_ps"] == pytest.approx(1100, abs=5)
    assert result["digital_loop_ps"] is None


def test_no_loops_without_ready():
    table = one_conversion()
    del table["xcore.rdy3"]
    assert firings.analyse(table)["analog_loop_ps"] is None


def with_enables(table, leads):
    """Enables for bits 3 to 6, each rising a lead after its pair's RDY fell."""
    time = table["time"]
    falls = [8e-9 + 1.5e-9 * j + 0.4e-9 + 0.6e-9 for j in range(6)]
    for n in (1, 2):
        table[f"xcore.xlogic.en{n}"] = np.where(time > 7e-9, VDD, 0.0)
    for n, lead in zip(range(3, 7), leads):
        table[f"xcore.xlogic.en{n}"] = np.where(time > falls[n - 3] + lead, VDD, 0.0)
    return table


def test_enable_margin_is_the_smallest_lead():
    late = firings.analyse(with_enables(one_conversion(), [0.3e-9, 0.3e-9, 0.3e-9, 0.05e-9]))
    early = firings.analyse(with_enables(one_conversion(), [0.05e-9, 0.3e-9, 0.3e-9, 0.3e-9]))
    assert late["enable_margin_ps"] == pytest.approx(50, abs=3)
    assert early["enable_margin_ps"] == pytest.approx(50, abs=3)
    assert late["step_margin_ps"] is None
    stale = firings.analyse(with_enables(one_conversion(), [0.3e-9, -0.1e-9, 0.3e-9, 0.3e-9]))
    assert stale["enable_margin_ps"] == pytest.approx(-100, abs=3)


def test_missing_enable_fails():
    table = with_enables(one_conversion(), [0.3e-9] * 4)
    table["xcore.xlogic.en5"] = np.zeros_like(table["time"])
    with pytest.raises(firings.WaveformError, match="en5"):
        firings.analyse(table)


def test_step_margin_in_test_mode():
    table = conversion_in_test_mode()
    time = table["time"]
    falls = [8e-9 + 1.5e-9 * j + 1.0e-9 for j in range(6)]
    table["xcore.xlogic.en1"] = np.where(time > 7e-9, VDD, 0.0)
    for n in range(2, 7):
        lead = 0.08e-9 if n == 4 else 0.25e-9
        table[f"xcore.xlogic.en{n}"] = np.where(time > falls[n - 2] + lead, VDD, 0.0)
    result = firings.analyse(table)
    assert result["step_margin_ps"] == pytest.approx(80, abs=3)
    assert result["enable_margin_ps"] is None
