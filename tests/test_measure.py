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
    VALID strobes follow its last pair.  The outputs sit at VDD/2 until the
    record's result is held, and TRF strobes 1.3 ms into every pair.
    """
    step = 0.25e-6
    time = np.arange(0, 101e-6 + len(records) * 8e-3, step)
    cath = np.zeros_like(time)
    anod = np.zeros_like(time)
    current = np.zeros_like(time)
    valid = np.zeros_like(time)
    outp = np.full_like(time, 1.65)
    outn = np.full_like(time, 1.65)
    trf = np.zeros_like(time)
    def span(start, stop):
        # half a step of margin, so that every span holds an exact count of points
        return (time >= start - step / 2) & (time < stop - step / 2)

    for index, (cathodic, anodic, positive, negative) in enumerate(records):
        base = 101e-6 + index * 8e-3
        for pair in range(4):
            start = base + pair * 2e-3
            phase_c = span(start, start + 500e-6)
            phase_a = span(start + 550e-6, start + 1050e-6)
            cath[phase_c] = VDDD
            anod[phase_a] = VDDD
            current[phase_c] = -cathodic
            current[phase_a] = anodic
            trf[span(start + 1.3e-3, start + 1.35e-3)] = 3.3
        for strobe in range(strobes):
            valid[span(base + 7.4e-3 + strobe * 0.1e-3, base + 7.45e-3 + strobe * 0.1e-3)] = VDDD
        held = time >= base + 7.3e-3 - step / 2
        outp[held] = positive
        outn[held] = negative
    return {"time": time, "valid": valid, "outp": outp, "outn": outn, "iel": current, "cath": cath, "anod": anod,
            "trf": trf}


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


# --- settling and charge windows ---------------------------------------------

def test_reading_taken_in_the_middle_of_valid():
    table = synthetic_table()
    time = table["time"]
    held = 101e-6 + 7.3e-3
    late = time >= held
    # OUTP still settles 40 us a step: 8.2 mV left at VALID's rise, 4.4 mV in
    # its middle, which the grid puts half a step early
    table["outp"][late] = 1.9 - 0.1 * np.exp(-(time[late] - held) / 40e-6)
    (one,) = measure.records(table, VDDD, 1)
    left = 0.1 * np.exp(-124.875e-6 / 40e-6)
    assert one.reading == pytest.approx(0.5 - left, abs=1e-7)
    assert one.common_mode == pytest.approx(1.65 - left / 2, abs=1e-7)


def margin_pulse(table, start, stop, current):
    table["iel"][(table["time"] >= start) & (table["time"] < stop)] = current
    return table


def test_charge_in_the_margins_is_counted():
    (plain,) = measure.records(synthetic_table(), VDDD, 1)
    last_anodic_end = 101e-6 + 6e-3 + 1.05e-3
    # 75 pC cathodic 0.75 us before the first flag, 2 nC anodic 30 us after the last
    table = margin_pulse(synthetic_table(), 100e-6, 100.5e-6, -150e-6)
    table = margin_pulse(table, last_anodic_end + 20e-6, last_anodic_end + 40e-6, 100e-6)
    (counted,) = measure.records(table, VDDD, 1)
    assert counted.net_charge - plain.net_charge == pytest.approx(75e-12 - 2e-9, rel=1e-9)


def test_charge_outside_the_margins_is_not_counted():
    (plain,) = measure.records(synthetic_table(), VDDD, 1)
    last_anodic_end = 101e-6 + 6e-3 + 1.05e-3
    table = margin_pulse(synthetic_table(), 98e-6, 99.5e-6, -150e-6)
    table = margin_pulse(table, last_anodic_end + 60e-6, last_anodic_end + 80e-6, 100e-6)
    (outside,) = measure.records(table, VDDD, 1)
    assert outside.net_charge == pytest.approx(plain.net_charge, rel=1e-12)


# --- transfers and reset ------------------------------------------------------

def with_plates(table, ca=3.04, cb=3.04):
    """CA and CB on VRST until the first flag, then charged far from it."""
    time = table["time"]
    table["ca"] = np.where(time < 101e-6, ca, 2.0)
    table["cb"] = np.where(time < 101e-6, cb, 2.5)
    if "vrst" not in table:
        table["vrst"] = np.full_like(time, 3.04)
    return table


def transfer_offsets(table, offsets):
    """Output common mode off VDD/2 by each offset over the 2 us before a transfer ends."""
    time = table["time"]
    for pair, offset in enumerate(offsets):
        end = 101e-6 + pair * 2e-3 + 1.35e-3
        near = (time >= end - 2e-6) & (time < end)
        table["outp"][near] += offset
        table["outn"][near] += offset
    return table


def test_transfer_common_mode_known_answer():
    for offsets in ((0.01, 0.03, -0.02, 0.0), (-0.02, 0.0, 0.01, 0.03), (0.0, -0.03, 0.02, 0.01)):
        table = transfer_offsets(synthetic_table((POSITIVE, NEGATIVE)), offsets)
        first, _ = measure.records(table, VDDD, 2)
        assert measure.worst_transfer_common_mode(table, first, 3.3) == pytest.approx(0.03, abs=1e-9)


def test_transfer_common_mode_read_before_the_edge():
    table = synthetic_table((POSITIVE, NEGATIVE))
    time = table["time"]
    # an offset that starts only 0.25 us before the fall is not seen
    end = 101e-6 + 1.35e-3
    table["outp"][(time >= end - 0.25e-6) & (time < end + 1e-6)] += 0.2
    first, _ = measure.records(table, VDDD, 2)
    assert measure.worst_transfer_common_mode(table, first, 3.3) == pytest.approx(0, abs=1e-9)


def test_transfer_count_must_be_four():
    table = synthetic_table((POSITIVE, NEGATIVE))
    first, _ = measure.records(table, VDDD, 2)
    missing = dict(table, trf=np.where(table["time"] < 2.1e-3, 0.0, table["trf"]))
    with pytest.raises(measure.MeasureError):
        measure.worst_transfer_common_mode(missing, first, 3.3)
    extra = dict(table, trf=table["trf"] + np.where((table["time"] > 7.0e-3) & (table["time"] < 7.05e-3), 3.3, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.worst_transfer_common_mode(extra, first, 3.3)


def test_reset_error_known_answer():
    for ca, cb in ((3.042, 3.035), (3.035, 3.042), (3.045, 3.039)):
        table = with_plates(synthetic_table(), ca, cb)
        (first,) = measure.records(table, VDDD, 1)
        assert measure.reset_error(table, first) == pytest.approx(0.005, abs=1e-9)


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
    gain = measure.NOMINAL_GAIN
    # 3 pC read against four pulses of 7.5 nC is 0.01 %
    balanced = measure.Record(gain * 3e-12, 1.65, 1, 0.0, 7.5e-9)
    assert measure.residual_pct(balanced) == pytest.approx(0.01, rel=1e-9)
    flipped = measure.Record(-gain * 3e-12, 1.65, 1, 0.0, 7.5e-9)
    assert measure.residual_pct(flipped) == pytest.approx(-0.01, rel=1e-9)
    unread = measure.Record(0.0, 1.65, 1, 3e-12, 7.5e-9)
    assert measure.residual_pct(unread) == pytest.approx(-0.01, rel=1e-9)


def test_residual_uses_nominal_gain():
    # 167 mV/nC, so 1 mV is 5.988 pC
    balanced = measure.Record(1e-3, 1.65, 1, 0.0, 7.5e-9)
    assert measure.residual_pct(balanced) == pytest.approx(1e-3 / 0.167e9 / 30e-9 * 100, rel=1e-9)


def test_charge_error_without_gain_fails():
    balanced = measure.Record(1e-3, 1.65, 1, 0.0, 7.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge_error_pct(balanced, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.charge_error_pct(measure.Record(1e-3, 1.65, 1, 0.0, 0.0), 1e8)


def test_balanced_error_with_fitted_slope():
    charges = np.array([-3e-9, -1.5e-9, 0.0, 1.5e-9, 3e-9])
    readings = 1.6e8 * charges + 1.6e8 * 7.5e-12
    slope, offset = measure.straight_line(charges, readings)
    assert slope == pytest.approx(1.6e8)
    zero = measure.Record(readings[2], 1.65, 1, 0.0, 75e-9)
    # 7.5 pC against four pulses of 75 nC
    assert measure.charge_error_pct(zero, slope) == pytest.approx(0.0025, rel=1e-9)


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


def test_post_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert post.main(["chain"]) == 1


# --- post ---------------------------------------------------------------------

def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = post.main([bench])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


GAIN = 1.6e8


def record_at(imbalance, current, gain=GAIN, error=0.0):
    """A record of the chain's shape: reading = gain (net charge + error)."""
    net = 4 * current * imbalance * 500e-6
    reading = gain * (net + error)
    return (current, current * (1 - imbalance), 1.65 + reading / 2, 1.65 - reading / 2)


def chain_records(low_gain=GAIN, zero_error=0.0):
    return [record_at(imbalance, current, low_gain if current < 100e-6 else GAIN,
                      zero_error if imbalance == 0 else 0.0)
            for _, imbalance, current in post.CHAIN_RECORDS]


def chain_table(path, records, offsets=(0, 0, 0, 0), ca=3.04, cb=3.04, early=None):
    table = with_plates(with_park(transfer_offsets(synthetic_table(records), offsets), early=early), ca, cb)
    write_table(path, table, {**post.COLUMNS, **post.CHAIN})


def test_chain_post_known_answer(tmp_path, monkeypatch, capsys):
    # 30 pC on the balanced record is 0.01 % of four 75 nC pulses; 15 uA reads 3 % low
    chain_table(tmp_path / "chain.txt", chain_records(low_gain=0.97 * GAIN, zero_error=30e-12), early=3.035)
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["valid_count"]) == 7
    assert float(figures["park_error_mv"]) == pytest.approx(5, rel=1e-6)
    assert float(figures["cm_error_mv"]) == pytest.approx(0, abs=1e-6)
    # the fit takes the measured net charges, which the DAC edges on the grid move a little
    assert float(figures["gain_mv_per_nc"]) == pytest.approx(160, rel=0.015)
    assert float(figures["reading_pos_mv"]) == pytest.approx(GAIN * 3e-9 * 1e3, rel=1e-6)
    assert float(figures["reading_neg_mv"]) == pytest.approx(-GAIN * 3e-9 * 1e3, rel=1e-6)
    assert float(figures["balanced_error_pct"]) == pytest.approx(0.01, rel=0.01)
    # 4.8 mV off the line at zero against the 480 mV of the +1 % record, less the fit's share
    assert 0.6 < float(figures["deviation_pct"]) < 1.0
    assert float(figures["gain_change_pct"]) == pytest.approx(3, rel=0.02)
    assert float(figures["gain_15u_mv_per_nc"]) < float(figures["gain_150u_mv_per_nc"])


def test_chain_post_flatness_either_way(tmp_path, monkeypatch, capsys):
    chain_table(tmp_path / "chain.txt", chain_records(low_gain=1.03 * GAIN))
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["gain_change_pct"]) == pytest.approx(3, rel=0.02)
    assert float(figures["gain_15u_mv_per_nc"]) > float(figures["gain_150u_mv_per_nc"])
    assert float(figures["deviation_pct"]) == pytest.approx(0, abs=0.05)


def test_chain_post_balanced_error_sign(tmp_path, monkeypatch, capsys):
    chain_table(tmp_path / "chain.txt", chain_records(zero_error=-30e-12))
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["balanced_error_pct"]) == pytest.approx(-0.01, rel=0.01)


def test_chain_post_records_out_of_order_fail(tmp_path, monkeypatch, capsys):
    records = chain_records()
    records[0], records[1] = records[1], records[0]
    chain_table(tmp_path / "chain.txt", records)
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
    records = chain_records()
    records[5], records[4] = records[4], records[5]
    chain_table(tmp_path / "chain.txt", records)
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_chain_post_with_six_records_fails(tmp_path, monkeypatch, capsys):
    chain_table(tmp_path / "chain.txt", chain_records()[:6])
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_chain_post_transfer_and_reset(tmp_path, monkeypatch, capsys):
    chain_table(tmp_path / "chain.txt", chain_records(), offsets=(0, 0.012, 0, -0.004), ca=3.043, cb=3.038)
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["cm_transfer_error_mv"]) == pytest.approx(12, abs=1e-6)
    assert float(figures["reset_error_mv"]) == pytest.approx(3, abs=1e-6)


def test_chain_post_without_transfer_column_fails(tmp_path, monkeypatch, capsys):
    table = with_plates(with_park(synthetic_table(chain_records())))
    write_table(tmp_path / "chain.txt", table, {**post.COLUMNS, **post.PARK})
    status, figures = run_post("chain", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_record_check_known_answer():
    (one,) = measure.records(synthetic_table(), VDDD, 1)
    measure.check_record(one, "p100", 0.01, 150e-6)
    with pytest.raises(measure.MeasureError):
        measure.check_record(one, "m100", -0.01, 150e-6)
    with pytest.raises(measure.MeasureError):
        measure.check_record(one, "p100_15u", 0.01, 15e-6)
    with pytest.raises(measure.MeasureError):
        measure.check_record(one, "p100", 0.01, 300e-6)


def test_residual_post_known_answer(tmp_path, monkeypatch, capsys):
    reading = measure.NOMINAL_GAIN * 6e-12
    write_table(tmp_path / "residual.txt", synthetic_table(((15e-6, 15e-6, 1.65 - reading / 2, 1.65 + reading / 2),)))
    status, figures = run_post("residual", tmp_path, monkeypatch, capsys)
    assert status == 0
    # -6 pC against four pulses of 7.5 nC
    assert float(figures["residual_pct"]) == pytest.approx(-0.02, rel=1e-6)
    assert float(figures["reading_balanced_mv"]) == pytest.approx(-reading * 1e3, rel=1e-6)
