# ------------------------------------------------------------------------------
# test_pair.py  known answers for the record pair figures
# ------------------------------------------------------------------------------

import os
import shutil

import pytest

from nakim import pair
from nakim.measure import Record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# tests/cases/record_pair.txt holds two balanced records of four 15 uA
# pairs, each phase 500 us, read as +0.501 mV and then +0.167 mV.  At the
# nominal 167 mV/nC these are 3 pC and 1 pC against four pulse charges of
# 30 nC, so 0.01 % and 0.00333 %.
FIRST_PCT = 0.01
SECOND_PCT = 0.01 / 3


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = pair.main(["record_pair"])
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return status, found, out.err


def with_table(tmp_path, source):
    shutil.copy(os.path.join(CASES, source), tmp_path / "record_pair.txt")
    return tmp_path


# --- known answers --------------------------------------------------------------

def test_two_records(tmp_path, capsys, monkeypatch):
    status, found, _ = figures(with_table(tmp_path, "record_pair.txt"), capsys, monkeypatch)
    assert status == 0
    assert found["reading_first_mv"] == pytest.approx(0.501, rel=1e-6)
    assert found["reading_second_mv"] == pytest.approx(0.167, rel=1e-6)
    assert found["residual_first_pct"] == pytest.approx(FIRST_PCT, rel=1e-4)
    assert found["residual_second_pct"] == pytest.approx(SECOND_PCT, rel=1e-4)
    assert found["pair_difference_pct"] == pytest.approx(SECOND_PCT - FIRST_PCT, rel=1e-4)
    assert found["valid_count"] == 2


def test_difference_is_second_less_first():
    def balanced(reading):
        return Record(reading=reading, common_mode=1.65, strobes=1, net_charge=0.0, pulse_charge=7.5e-9)
    low, high = balanced(0.167e-3), balanced(0.501e-3)
    assert pair.difference_pct(high, low) == pytest.approx(SECOND_PCT - FIRST_PCT, rel=1e-6)
    assert pair.difference_pct(low, high) == pytest.approx(FIRST_PCT - SECOND_PCT, rel=1e-6)


# --- inputs that must fail ------------------------------------------------------

def test_missing_table(tmp_path, capsys, monkeypatch):
    status, found, error = figures(tmp_path, capsys, monkeypatch)
    assert status == 1 and not found and "record_pair.txt" in error


def test_garbled_table(tmp_path, capsys, monkeypatch):
    status, found, _ = figures(with_table(tmp_path, "garbled_table.txt"), capsys, monkeypatch)
    assert status == 1 and not found


def test_one_record_only(tmp_path, capsys, monkeypatch):
    with open(os.path.join(CASES, "record_pair.txt")) as handle:
        lines = handle.readlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 8.5e-3]
    (tmp_path / "record_pair.txt").write_text(lines[0] + "".join(kept))
    status, found, error = figures(tmp_path, capsys, monkeypatch)
    assert status == 1 and not found and "needed" in error


def test_no_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(with_table(tmp_path, "record_pair.txt")))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert pair.main(["record_pair"]) == 1


def test_unknown_bench():
    assert pair.main(["residual"]) == 2

