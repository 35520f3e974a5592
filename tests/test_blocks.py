# ------------------------------------------------------------------------------
# test_blocks.py  known answers for the start-up, ratio and over-voltage figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nakim import measure, post

TIME = np.arange(0, 1.205e-3, 20e-9)


def supply_ramp(start, length, vdd=3.3):
    return np.interp(TIME, [0, start, start + length, TIME[-1]], [0, 0, vdd, vdd])


def settling(start, tau, final=1e-6, overshoot=False):
    """Zero until start, then an exponential approach to final."""
    late = np.clip(TIME - start, 0, None)
    shape = np.exp(-late / tau)
    current = final * (1 + shape) if overshoot else final * (1 - shape)
    return np.where(TIME < start, 0.0, current)


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = post.main([bench])
    lines = capsys.readouterr().out.splitlines()
    return status, [line.split(" = ") for line in lines]


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


# --- start-up -----------------------------------------------------------------

def test_settle_time_known_answer():
    # 5 us after a ramp ending at 15 us, then tau ln 50 to come within 2 %
    end = 15e-6
    current = settling(20e-6, 5e-6)
    assert measure.settle_time(TIME, current, end) == pytest.approx(5e-6 + 5e-6 * math.log(50), abs=20e-9)


def test_settle_time_from_above():
    current = settling(20e-6, 8e-6, overshoot=True)
    assert measure.settle_time(TIME, current, 15e-6) == pytest.approx(5e-6 + 8e-6 * math.log(50), abs=20e-9)


def test_settled_before_the_ramp_ends_reads_zero():
    assert measure.settle_time(TIME, settling(20e-6, 5e-6), 1.005e-3) == 0


def test_current_that_never_starts_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, settling(20e-6, 5e-6, final=0.15e-6), 15e-6)


def test_current_that_never_settles_fails():
    drifting = 1e-6 * (1 + 0.5 * TIME / TIME[-1])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, drifting, 15e-6)
    ringing = 1e-6 * (1 + 0.01 * np.sin(2 * np.pi * TIME / 10e-6))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, ringing, 15e-6)


def test_ramp_end_known_answer():
    assert measure.ramp_end(TIME, supply_ramp(5e-6, 10e-6)) == pytest.approx(15e-6, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.ramp_end(TIME, np.zeros_like(TIME))


def startup_columns(currents):
    columns = {"time": TIME}
    for index, length in enumerate((1e-6, 10e-6, 1e-3), start=1):
        columns[f"v(vdd{index})"] = supply_ramp(5e-6, length)
    for index, current in enumerate(currents, start=1):
        columns[f"i(vias{index})"] = current
    columns["i(vdd1)"] = -10 * currents[0]
    return columns


def test_startup_post_in_ramp_order(tmp_path, monkeypatch, capsys):
    currents = [settling(8e-6, 1e-6), settling(17e-6, 3e-6), settling(1.02e-3, 2e-6)]
    write(tmp_path / "startup.txt", startup_columns(currents))
    status, figures = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    starts = [float(value) for name, value in figures if name == "t_start_us"]
    expected = [2 + math.log(50), 2 + 3 * math.log(50), 15 + 2 * math.log(50)]
    assert starts == pytest.approx(expected, abs=0.02)
    assert float(dict(figures)["isupply_ua"]) == pytest.approx(10, rel=1e-6)


def test_startup_post_with_one_dead_copy_fails(tmp_path, monkeypatch, capsys):
    currents = [settling(8e-6, 1e-6), np.full_like(TIME, 0.05e-6), settling(1.02e-3, 2e-6)]
    write(tmp_path / "startup.txt", startup_columns(currents))
    status, figures = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


# --- copy ratio ---------------------------------------------------------------

DRAIN = np.arange(1.0, 3.5001, 0.05)


def ratio_columns(change_15u, change_150u):
    """Sink currents and copies whose ratio grows by the given share across the sweep."""
    along = (DRAIN - DRAIN[0]) / (DRAIN[-1] - DRAIN[0])
    return {"v-sweep": DRAIN, "i(vsd1)": np.full_like(DRAIN, 15e-6), "i(vcp1)": 15e-9 * (1 + change_15u * along),
            "i(vsd2)": np.full_like(DRAIN, 150e-6), "i(vcp2)": 150e-9 * (1 + change_150u * along)}


def test_drift_known_answer():
    along = np.linspace(0, 1, 51)
    # 0.05 % over a mean 0.025 % above the start
    assert measure.drift_pct(1e-3 * (1 + 5e-4 * along)) == pytest.approx(0.05 / 1.00025, rel=1e-9)
    bump = 1e-3 * (1 + 5e-4 * np.sin(np.pi * along))
    assert measure.drift_pct(bump) == pytest.approx(0.05, rel=1e-3)


def test_ratio_post_known_answer(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ratio.txt", ratio_columns(5e-4, 2e-3))
    status, figures = run_post("ratio", tmp_path, monkeypatch, capsys)
    assert status == 0
    figures = dict(figures)
    assert float(figures["drift_15u_pct"]) == pytest.approx(0.05 / 1.00025, rel=1e-5)
    assert float(figures["drift_150u_pct"]) == pytest.approx(0.2 / 1.001, rel=1e-5)
    assert float(figures["ratio_15u"]) == pytest.approx(1e-3 * (1 + 2.5e-4), rel=1e-6)


def test_ratio_with_a_sign_change_fails():
    with pytest.raises(measure.MeasureError):
        measure.drift_pct([1e-3, -1e-3, 1e-3])


def test_garbled_ratio_table_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ratio.txt", ratio_columns(5e-4, 2e-3))
    lines = (tmp_path / "ratio.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e-05", "e-0x", 1)
    (tmp_path / "ratio.txt").write_text("\n".join(lines) + "\n")
    status, figures = run_post("ratio", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


def test_short_ratio_table_fails(tmp_path, monkeypatch, capsys):
    columns = {name: values[:2] for name, values in ratio_columns(5e-4, 2e-3).items()}
    write(tmp_path / "ratio.txt", columns)
    status, _ = run_post("ratio", tmp_path, monkeypatch, capsys)
    assert status == 1


# --- over-voltage -------------------------------------------------------------

def overvoltage_columns(upper, lower, mcs, early=0.0):
    """A reversal peak shared out over the three devices of the SNKD path.

    MPU, MPL and MCS see upper, lower and mcs from drain to source at the
    peak, and 0.2 V each before and after it.  The cathodic flag falls at
    30 us, and a power-up peak of early volts on every device comes before.
    """
    time = np.linspace(0, 100e-6, 1001)
    bump = np.exp(-((time - 50e-6) / 2e-6) ** 2)
    start = early * np.exp(-((time - 5e-6) / 2e-6) ** 2)
    vxs = np.full_like(time, 0.33)
    np_node = vxs + 0.2 + (mcs - 0.2) * bump + start
    nq = np_node + 0.2 + (lower - 0.2) * bump + start
    snkd = nq + 0.2 + (upper - 0.2) * bump + start
    cath = np.where((time > 10e-6) & (time < 30e-6), 1.2, 0.0)
    return {"time": time, "v(snkd)": snkd, "v(cath)": cath, "v(xsink.nq)": nq, "v(xsink.np)": np_node,
            "v(xsink.vg2)": np.full_like(time, 3.3 + 0.8), "v(xsink.vpl)": np.full_like(time, 0.7 * 3.3),
            "v(xsink.gs)": np.full_like(time, 0.9), "v(vxs)": vxs}


@pytest.mark.parametrize("upper, lower, mcs", [(2.9, 1.0, 0.5), (1.0, 2.9, 0.5), (0.5, 1.0, 2.9)])
def test_overvoltage_drain_source_on_each_device(tmp_path, monkeypatch, capsys, upper, lower, mcs):
    write(tmp_path / "overvoltage.txt", overvoltage_columns(upper, lower, mcs))
    status, figures = run_post("overvoltage", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["vds_max_v"]) == pytest.approx(2.9, abs=1e-6)


@pytest.mark.parametrize("upper, lower, mcs, drain_gate", [
    # SNKD at 4.73 V, 0.63 V over MPU's kicked gate
    (2.9, 1.0, 0.5, 0.63),
    # NQ at 4.33 V, 2.02 V over MPL's gate at 0.7 VDD, with SNKD 0.73 V over MPU's gate
    (0.5, 3.5, 0.5, 2.02),
    # NP at 3.23 V over MCS's gate at 0.9 V
    (0.5, 1.0, 2.9, 2.33)])
def test_overvoltage_drain_gate_on_each_device(tmp_path, monkeypatch, capsys, upper, lower, mcs, drain_gate):
    write(tmp_path / "overvoltage.txt", overvoltage_columns(upper, lower, mcs))
    status, figures = run_post("overvoltage", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["vdg_max_v"]) == pytest.approx(drain_gate, abs=1e-6)


def test_overvoltage_without_source_column_fails(tmp_path, monkeypatch, capsys):
    columns = overvoltage_columns(2.9, 1.0, 0.5)
    del columns["v(vxs)"]
    write(tmp_path / "overvoltage.txt", columns)
    status, figures = run_post("overvoltage", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


def test_overvoltage_ignores_the_power_up(tmp_path, monkeypatch, capsys):
    write(tmp_path / "overvoltage.txt", overvoltage_columns(2.9, 1.0, 0.5, early=5.0))
    status, figures = run_post("overvoltage", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["vds_max_v"]) == pytest.approx(2.9, abs=1e-6)


def test_overvoltage_without_cathodic_end_fails(tmp_path, monkeypatch, capsys):
    columns = overvoltage_columns(2.9, 1.0, 0.5)
    columns["v(cath)"] = np.zeros_like(columns["time"])
    write(tmp_path / "overvoltage.txt", columns)
    status, figures = run_post("overvoltage", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


# --- parked charge ------------------------------------------------------------

def rail_currents(without, with_offset):
    """Two rails delivering steady currents over a 950 us gap (negative: delivered)."""
    time = np.linspace(0, 950e-6, 951)
    return {"time": time, "i(vrl1)": np.full_like(time, -without), "i(vrl2)": np.full_like(time, -with_offset)}


def test_parked_charge_known_answer(tmp_path, monkeypatch, capsys):
    # 1 nA for 950 us is 0.95 pC, 0.0127 % of 7.5 nC; the offset stage draws 2 nA
    write(tmp_path / "clamp_offset.txt", rail_currents(1e-9, 2e-9))
    status, figures = run_post("clamp_offset", tmp_path, monkeypatch, capsys)
    figures = dict(figures)
    assert status == 0
    assert float(figures["parked_charge_pct"]) == pytest.approx(0.95e-12 / 7.5e-9 * 100, rel=1e-5)
    assert float(figures["clamp_offset_charge_pct"]) == pytest.approx(0.95e-12 / 7.5e-9 * 100, rel=1e-5)


def test_parked_charge_sign(tmp_path, monkeypatch, capsys):
    # a rail that takes charge back reads negative
    write(tmp_path / "clamp_offset.txt", rail_currents(-1e-9, -1e-9))
    status, figures = run_post("clamp_offset", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["parked_charge_pct"]) < 0


def test_parked_charge_missing_rail_fails(tmp_path, monkeypatch, capsys):
    columns = rail_currents(1e-9, 1e-9)
    del columns["i(vrl2)"]
    write(tmp_path / "clamp_offset.txt", columns)
    status, figures = run_post("clamp_offset", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


# --- supply power -------------------------------------------------------------

def supplies(analog, logic, spike=0.0):
    """Steady VDD and VDDD currents, two cathodic flags 2 ms apart, and a spike outside them."""
    time = np.linspace(0, 2.65e-3, 2651)
    isupply = np.full_like(time, -analog)
    isupply[time < 100e-6] -= spike
    cath = np.where(((time >= 601e-6) & (time < 1101e-6)) | (time >= 2601e-6), 1.2, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, 3.3), "v(vddd)": np.full_like(time, 1.2),
            "i(vsupply)": isupply, "i(vlogic)": np.full_like(time, -logic), "v(cath)": cath}


def test_power_known_answer(tmp_path, monkeypatch, capsys):
    # 20 uA at 3.3 V and 5 uA at 1.2 V are 66 and 6 uW; the start-up spike lies outside the pair
    write(tmp_path / "power.txt", supplies(20e-6, 5e-6, spike=1e-3))
    status, figures = run_post("power", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["supply_uw"]) == pytest.approx(72.0, rel=1e-3)


def test_power_needs_a_whole_pair(tmp_path, monkeypatch, capsys):
    columns = supplies(20e-6, 5e-6)
    columns["v(cath)"] = np.where(columns["time"] >= 601e-6, 1.2, 0.0)
    write(tmp_path / "power.txt", columns)
    status, figures = run_post("power", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []


# --- copy alone ---------------------------------------------------------------

def copy_sweep(start, stop):
    cap = np.linspace(1.0, 2.9, 96)
    return {"v-sweep": cap, "i(vcp)": np.linspace(start, stop, 96)}


def test_copy_drift_known_answer(tmp_path, monkeypatch, capsys):
    # 150 nA rising by 0.3 nA over the sweep: 0.2 % of the mean
    write(tmp_path / "copy_alone.txt", copy_sweep(150e-9, 150.3e-9))
    status, figures = run_post("copy_alone", tmp_path, monkeypatch, capsys)
    figures = dict(figures)
    assert status == 0
    assert float(figures["icpy_drift_pct"]) == pytest.approx(0.3 / 150.15 * 100, rel=1e-5)
    assert float(figures["icpy_a"]) == pytest.approx(150e-9 + 0.3e-9 * 1.0 / 1.9, rel=1e-5)


def test_copy_drift_either_direction(tmp_path, monkeypatch, capsys):
    write(tmp_path / "copy_alone.txt", copy_sweep(150.3e-9, 150e-9))
    status, figures = run_post("copy_alone", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(dict(figures)["icpy_drift_pct"]) == pytest.approx(0.3 / 150.15 * 100, rel=1e-5)


def test_copy_drift_garbled_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "copy_alone.txt").write_text("v-sweep i(vcp)\n1.0 1.5e-7\n1.1 nonsense\n")
    status, figures = run_post("copy_alone", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == []
