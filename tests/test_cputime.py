import pytest

from lasar import cputime

LOG = """conversions 16
cpu_s = 12.5
Total elapsed time (seconds) = 400.000
cpu_s = 320.0
Note: Simulation executed from .control section
"""


def test_last_total_is_taken():
    assert cputime.cpu_seconds(LOG) == 320.0


def test_per_conversion(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert cputime.main([str(path), "--conversions", "16"]) == 0
    assert "cpu_per_conversion_s = 20.00" in capsys.readouterr().out


def test_missing_total_or_log_fails(tmp_path):
    with pytest.raises(ValueError):
        cputime.cpu_seconds("conversions 16\n")
    assert cputime.main([str(tmp_path / "absent.log"), "--conversions", "16"]) == 2
    garbled = tmp_path / "garbled.log"
    garbled.write_text("cpu_s = soon\n")
    assert cputime.main([str(garbled), "--conversions", "16"]) == 2
