# ------------------------------------------------------------------------------
# test_measure.py  known answers for the whole-chain measurements
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from nakim import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDD = 1.2


# --- synthetic run ------------------------------------------------------------

def synthetic_table(records=((150e-6, 148.5e-6, 1.9, 1.4),), strobes=1):
    """Back-to-back four-pair records with flat phase currents.

    Each record is (cathodic current, anodic current, OUTP, OUTN), and its
    VALID strobes follow its last pair.
    """
    step = 0.25e-6
    time = np.arange(0, 101e-6 + len(records) * 8e-3, step)
    cath = np.zeros_like(time)
    anod = np.zeros_like(time)
    current = np.zeros_like(time)
    valid = np.zeros_like(time)
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    for index, (cathodic, anodic, positive, negative) in enumerate(records):
        base = 101e-6 + index * 8e-3
        for pair in range(4):
            start = base + pair * 2e-3
            phase_c = (time >= start) & (time < start + 500e-6)
            phase_a = (time >= start + 550e-6) & (time < start + 1050e-6)
            cath[phase_c] = VDDD
            anod[phase_a] = VDDD
            current[phase_c] = -cathodic
            current[phase_a] = anodic
        for strobe in range(strobes):
            valid[(time >= base + 7.4e-3 + strobe * 0.1e-3) & (time < base + 7.45e-3 + strobe * 0.1e-3)] = VDDD
        held = time >= base + 7.3e-3
        outp[held] = positive
        outn[held] = negative
    return {"time": time, "valid": valid, "outp": outp, "outn": outn, "iel": current, "cath": cath, "anod": anod}


def write_table(path, table, columns=post.COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


POSITIVE = (150e-6, 148.5e-6, 1.9, 1.4)
NEGATIVE = (148.5e-6, 150e-6, 1.4, 1.9)


# --- records ------------------------------------------------------------------

def test_record_known_answer():
    (one,) = measure.records(synthetic_table(), VDDD, 1)
    assert one.reading == pytest.approx(0.5, abs=1e-9)
    assert one.common_mode == pytest.approx(1.65, abs=1e-9)
    assert one.strobes == 1
    # the square edges on a 0.25 us grid leave about one step of charge
    assert one.net_charge == pytest.approx(4 * 1.5e-6 * 500e-6, rel=0.015)
    assert one.pulse_charge == pytest.approx(75e-9, rel=2e-3)


def test_records_in_order():
    first, second = measure.records(synthetic_table((POSITIVE, NEGATIVE)), VDDD, 2)
    assert first.reading == pytest.approx(0.5) and first.net_charge > 0
    assert second.reading == pytest.approx(-0.5) and second.net_charge < 0
    assert second.net_charge == pytest.approx(-first.net_charge, rel=0.02)


def test_record_counts_strobes():
    table = synthetic_table(strobes=2)
    assert measure.records(table, VDDD, 1)[0].strobes == 2
    assert measure.strobe_count(table, VDDD) == 2


def test_record_without_strobe_fails():
    table = synthetic_table((POSITIVE, NEGATIVE))
    table["valid"][table["time"] > 8e-3] = 0
    with pytest.raises(measure.MeasureError):
        measure.records(table, VDDD, 2)


def test_too_few_pairs_fail():
    with pytest.raises(measure.MeasureError):
        measure.records(synthetic_table(), VDDD, 2)


# --- figures ------------------------------------------------------------------

def test_gain_known_answer():
    positive, negative = measure.records(synthetic_table((POSITIVE, NEGATIVE)), VDDD, 2)
    # 1 V between the readings over 6 nC between the net charges
    assert measure.gain_mv_per_nc(positive, negative) == pytest.approx(1000 / 6, rel=0.015)
    assert measure.gain_mv_per_nc(negative, positive) == pytest.approx(1000 / 6, rel=0.015)


def test_gain_with_swapped_readings_is_negative():
    swapped = ((150e-6, 148.5e-6, 1.4, 1.9), (148.5e-6, 150e-6, 1.9, 1.4))
    positive, negative = measure.records(synthetic_table(swapped), VDDD, 2)
    assert measure.gain_mv_per_nc(positive, negative) < 0


def test_worst_common_mode_in_both_orders():
    low = measure.Record(0.1, 1.60, 1, 1e-9, 7.5e-9)
    high = measure.Record(0.1, 1.72, 1, 1e-9, 7.5e-9)
    assert measure.worst_common_mode_error([low, high], 3.3) == pytest.approx(0.07)
    assert measure.worst_common_mode_error([high, low], 3.3) == pytest.approx(0.07)


def test_straight_line_deviation_known_answer():
    charges = np.array([-2, -1, 0, 1, 2], dtype=float)
    readings = charges.copy()
    readings[2] += 0.1
    # the fit moves up by 0.02, so the middle record sits 0.08 above it
    deviation = measure.straight_line_deviation_pct(charges, readings, 4)
    assert deviation == pytest.approx(0.08 / 2 * 100, rel=1e-6)
    assert measure.straight_line_deviation_pct(charges[::-1], readings[::-1], 0) == pytest.approx(deviation)


def test_change_known_answer():
    assert measure.change_pct(105, 100) == pytest.approx(5)
    assert measure.change_pct(100, 105) == pytest.approx(4.7619, rel=1e-4)


def test_residual_known_answer():
    gain = 0.5 / 6e-9
    balanced = measure.Record(gain * 7.5e-12, 1.65, 1, 0.0, 7.5e-9)
    calibration = measure.Record(gain * 3e-9, 1.65, 1, 3e-9, 7.5e-9)
    # 7.5 pC read against four pulses of 7.5 nC is 0.025 %, and the same
    # 7.5 pC lowers the calibration step by 0.25 %
    assert measure.residual_pct(balanced, calibration) == pytest.approx(0.025 / 0.9975, rel=1e-6)
    flipped = measure.Record(-gain * 7.5e-12, 1.65, 1, 0.0, 7.5e-9)
    assert measure.residual_pct(flipped, calibration) == pytest.approx(-0.025 / 1.0025, rel=1e-6)


# --- inputs -------------------------------------------------------------------

def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_table.txt"), list(post.COLUMNS))


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "missing_column_table.txt"), list(post.COLUMNS))


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_table.txt"), list(post.COLUMNS))


def with_park(table, parked=3.04, early=None):
    """ICPY on VRST between phases, optionally off by early at one phase start."""
    table["vrst"] = np.full_like(table["time"], 3.04)
    table["icpy"] = np.full_like(table["time"], parked)
    if early is not None:
        table["icpy"][(table["time"] > 2.640e-3) & (table["time"] < 2.651e-3)] = early
    return table


def test_park_error_known_answer():
    table = with_park(synthetic_table((POSITIVE, NEGATIVE)), early=3.01)
    assert measure.worst_park_error(table, VDDD) == pytest.approx(0.03, abs=1e-9)
    table = with_park(synthetic_table((POSITIVE, NEGATIVE)), early=3.07)
    assert measure.worst_park_error(table, VDDD) == pytest.approx(0.03, abs=1e-9)
    assert measure.worst_park_error(with_park(synthetic_table()), VDDD) == pytest.approx(0, abs=1e-12)


def test_chain_post_known_answer(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "chain.txt", with_park(synthetic_table((POSITIVE, NEGATIVE)), early=3.035),
                {**post.COLUMNS, **post.PARK})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["chain"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_mv_per_nc"]) == pytest.approx(1000 / 6, rel=0.015)
    assert float(figures["valid_count"]) == 2
    assert float(figures["cm_error_mv"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["park_error_mv"]) == pytest.approx(5, rel=1e-6)


def test_chain_post_with_one_record_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "chain.txt", with_park(synthetic_table()), {**post.COLUMNS, **post.PARK})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["chain"]) == 1


def test_post_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["scale"]) == 1
