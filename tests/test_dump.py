import pytest

from lasar import dump
from rampcase import dump_text, ideal_ramp


def test_reads_codes_msb_first():
    text = "conversion 0 vin 0.1 bits 1 0 0 0 1 1 done 1\nconversions 1\n"
    record = dump.parse(text)
    assert list(record.codes) == [35]
    assert record.done.all()


def test_reads_a_whole_ramp():
    vin, codes = ideal_ramp()
    record = dump.parse(dump_text(vin, codes))
    assert list(record.codes) == list(codes)


def test_cut_short_dump_fails():
    vin, codes = ideal_ramp()
    text = dump_text(vin, codes)
    cut = "\n".join(text.splitlines()[:60]) + "\n"
    with pytest.raises(dump.DumpError, match="cut short"):
        dump.parse(cut)


def test_missing_records_fail():
    vin, codes = ideal_ramp()
    text = dump_text(vin[:100], codes[:100], count=128)
    with pytest.raises(dump.DumpError, match="missing"):
        dump.parse(text)


def test_garbled_record_fails():
    text = "conversion 0 vin 0.1 bits 1 0 2 0 1 1 done 1\nconversions 1\n"
    with pytest.raises(dump.DumpError, match="unreadable"):
        dump.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dump.DumpError, match="no such dump"):
        dump.read(tmp_path / "absent.txt")


def test_committed_truncated_case_fails():
    from pathlib import Path

    case = Path(__file__).parent / "cases" / "ramp_truncated.txt"
    with pytest.raises(dump.DumpError):
        dump.read(case)
