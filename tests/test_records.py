# ------------------------------------------------------------------------------
# test_records.py  known answers for the crossing and mismatch records
# ------------------------------------------------------------------------------

import csv
import importlib.util
import os
import shutil

import numpy as np
import pytest

from nakim import records
from nakim.measure import MeasureError, Record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDDD = 1.2
STEP = 0.25e-6
START = 601e-6


def load(name):
    """A generator script of crossings/ as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "crossings", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runs = load("runs")


# --- synthetic record ---------------------------------------------------------

def synthetic_record(current=150e-6, imbalance=0.01, capacitor=50e-12, ratio=1e-3, late=0.0,
                     lows=(None, None), reading=(1.9, 1.4)):
    """One four-pair record with flat phase currents and ABBA routing.

    Each routed capacitor falls linearly from 2.8 V by the copy's charge over
    its phase and is reset 300 us after the pair's second flag falls.  The
    electrode current holds late seconds past each flag's fall.  lows puts a
    dip on CA or CB after the first flag, to find the lowest level.
    """
    time = np.arange(0, START + 8.15e-3, STEP)
    table = {name: np.zeros_like(time) for name in ("valid", "iel", "cath", "anod")}
    table["time"] = time
    table["outp"] = np.full_like(time, 1.65)
    table["outn"] = np.full_like(time, 1.65)
    plates = {"ca": np.full_like(time, 2.8), "cb": np.full_like(time, 2.8)}

    def span(start, stop):
        return (time >= start - STEP / 2) & (time < stop - STEP / 2)

    order = ["ca", "cb", "cb", "ca"]
    for pair in range(4):
        base = START + pair * 2e-3
        phases = [(base, current, -1, "cath", order[pair]),
                  (base + 550e-6, current * (1 - imbalance), 1, "anod", "cb" if order[pair] == "ca" else "ca")]
        for start, level, sign, flag, plate in phases:
            stop = start + 500e-6
            table[flag][span(start, stop)] = VDDD
            table["iel"][span(start, stop + late)] = sign * level
            inside = span(start, stop + late)
            plates[plate][inside] = 2.8 - ratio * level * (time[inside] - start) / capacitor
            after = span(stop + late, base + 1.05e-3 + 300e-6)
            plates[plate][after] = 2.8 - ratio * level * (500e-6 + late) / capacitor
    table["valid"][span(START + 7.4e-3, START + 7.45e-3)] = VDDD
    held = time >= START + 7.3e-3 - STEP / 2
    table["outp"][held] = reading[0]
    table["outn"][held] = reading[1]
    for plate, low in zip(("ca", "cb"), lows):
        if low is not None:
            plates[plate][span(START + 3e-3, START + 3.01e-3)] = low
    table.update(plates)
    return table


def write(path, table, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns.values())):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(bench, folder, monkeypatch, capsys, vddd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", vddd)
    status = records.main([bench])
    lines = capsys.readouterr().out.splitlines()
    return status, dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines)


def headroom_table(lows=(None, None)):
    table = synthetic_record(lows=lows)
    time = table["time"]

    # the spare bank of 45 pF, ramped from 2.8 to 1.0 V between 150 and 450 us
    table["probe"] = np.interp(time, [0, 150e-6, 450e-6, time[-1]], [2.8, 2.8, 1.0, 1.0])
    table["iprobe"] = np.where((time > 150e-6) & (time < 450e-6), 45e-12 * -1.8 / 300e-6, 0.0)
    table["fa"] = table["ca"] - 0.6
    table["fb"] = table["cb"] - 0.7
    return table


# --- copy ratio -----------------------------------------------------------------

def test_copy_ratio_known_answer():
    table = synthetic_record()
    assert records.copy_ratio(table, VDDD, 50e-12) == pytest.approx(1e-3, rel=2e-3)


def test_copy_ratio_scales_with_capacitance():
    table = synthetic_record(ratio=1.2e-3, capacitor=25e-12)
    assert records.copy_ratio(table, VDDD, 25e-12) == pytest.approx(1.2e-3, rel=2e-3)
    assert records.copy_ratio(table, VDDD, 50e-12) == pytest.approx(2.4e-3, rel=2e-3)


def test_copy_ratio_of_rising_capacitors_fails():
    table = synthetic_record()
    table["ca"] = 5.6 - table["ca"]
    table["cb"] = 5.6 - table["cb"]
    with pytest.raises(MeasureError):
        records.copy_ratio(table, VDDD, 50e-12)


def test_copy_ratio_needs_four_pairs():
    table = synthetic_record()
    table["cath"][table["time"] > START + 5e-3] = 0
    with pytest.raises(MeasureError):
        records.copy_ratio(table, VDDD, 50e-12)


def test_capacitance_known_answer():
    table = headroom_table()
    found = records.capacitance(table["time"], table["probe"], table["iprobe"], *records.PROBE)
    assert found == pytest.approx(45e-12, rel=1e-6)


def test_capacitance_against_its_step_fails():
    table = headroom_table()
    with pytest.raises(MeasureError):
        records.capacitance(table["time"], table["probe"], -table["iprobe"], *records.PROBE)


def test_capacitance_without_a_step_fails():
    table = headroom_table()
    with pytest.raises(MeasureError):
        records.capacitance(table["time"], table["probe"], table["iprobe"], 500e-6, 550e-6)


# --- levels and the worst ---------------------------------------------------------

def test_lowest_after_start():
    time = np.linspace(0, 1, 11)
    signal = np.array([0.0, 5, 4, 3, 2, 1.5, 2, 3, 4, 5, 6])
    assert records.lowest(time, signal, 0.1) == 1.5
    assert records.highest(time, signal, 0.1) == 6
    with pytest.raises(MeasureError):
        records.lowest(time, signal, 2)


@pytest.mark.parametrize("lows", [(0.9, 1.1), (1.1, 0.9)])
def test_headroom_takes_the_lower_capacitor(lows, tmp_path, monkeypatch, capsys):
    write(tmp_path / "headroom.txt", headroom_table(lows), records.HEADROOM)
    status, figures = run_post("headroom", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["ca_min_v"] == pytest.approx(lows[0])
    assert figures["cb_min_v"] == pytest.approx(lows[1])
    assert figures["capacitor_min_v"] == pytest.approx(0.9)
    assert figures["follower_min_v"] == pytest.approx(min(lows[0] - 0.6, lows[1] - 0.7))
    assert figures["capacitance_pf"] == pytest.approx(45, rel=1e-6)
    # the table's capacitors hold 50 pF, so the spare bank's 45 pF reads 0.9 of the ratio
    assert figures["copy_ratio_permille"] == pytest.approx(0.9, rel=3e-3)
    assert figures["reading_mv"] == pytest.approx(500)
    assert figures["output_min_v"] == pytest.approx(1.4)
    assert figures["output_max_v"] == pytest.approx(1.9)


def test_headroom_lowest_level_ignores_power_up(tmp_path, monkeypatch, capsys):
    table = headroom_table()
    table["ca"][table["time"] < 100e-6] = 0.0
    write(tmp_path / "headroom.txt", table, records.HEADROOM)
    status, figures = run_post("headroom", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["ca_min_v"] == pytest.approx(2.8 - 1.5, abs=0.01)


def test_level_at_a_ratio():
    assert records.level_at([0.9, 1.0, 1.1], [1.4, 1.3, 1.2], 1.2) == pytest.approx(1.1)
    assert records.level_at([1.1, 0.9, 1.0], [1.2, 1.4, 1.3], 0.8) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        records.level_at([1.0, 1.0, 1.0], [1.2, 1.3, 1.4], 1.2)
    with pytest.raises(MeasureError):
        records.level_at([0.9, 1.0], [1.4, 1.3], 1.2)


def test_largest_in_both_orders():
    assert records.largest({"sample 1": 1.01, "sample 2": 1.03}) == "sample 2"
    assert records.largest({"sample 2": 1.03, "sample 1": 1.01}) == "sample 2"
    with pytest.raises(MeasureError):
        records.largest({})


# --- ratio change and spread -----------------------------------------------------

def test_ratio_change_sign():
    assert records.ratio_change_pct(1.01e-3, 1.00e-3) == pytest.approx(1.0)
    assert records.ratio_change_pct(1.00e-3, 1.01e-3) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(MeasureError):
        records.ratio_change_pct(0, 1e-3)


def test_ratio_at_the_middle_of_the_sweep(tmp_path, monkeypatch, capsys):
    drain = np.linspace(1.0, 3.5, 51)
    low = {"drain": drain, "sink": np.full_like(drain, 15e-6), "copy": 15e-9 * (1 + 0.004 * drain)}
    high = {"drain": drain, "sink": np.full_like(drain, 150e-6), "copy": np.full_like(drain, 150e-9)}
    write(tmp_path / "ratio_15u.txt", low, records.RATIO)
    write(tmp_path / "ratio_150u.txt", high, records.RATIO)
    status, figures = run_post("ratio_spread", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["ratio_15u"] == pytest.approx(1e-3 * 1.009, rel=1e-6)
    assert figures["ratio_150u"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["ratio_change_pct"] == pytest.approx(0.9, rel=1e-4)

    # the two sweeps swapped turn the sign
    write(tmp_path / "ratio_15u.txt", high, records.RATIO)
    write(tmp_path / "ratio_150u.txt", low, records.RATIO)
    status, figures = run_post("ratio_spread", tmp_path, monkeypatch, capsys)
    assert figures["ratio_change_pct"] == pytest.approx(-0.891972, rel=1e-4)


def test_ratio_with_a_reversed_current_fails():
    drain = np.linspace(1.0, 3.5, 51)
    with pytest.raises(MeasureError):
        records.ratio_at(drain, np.full_like(drain, 15e-6), np.full_like(drain, -15e-9))


def test_spread_known_answer():
    assert records.spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(MeasureError):
        records.spread([1.0])
    with pytest.raises(MeasureError):
        records.spread([1.0, float("nan")])


def test_flatness_share_away_from_zero():
    assert records.flatness_share_pct(-0.2, 0.1) == pytest.approx(0.5)
    assert records.flatness_share_pct(0.2, 0.1) == pytest.approx(0.5)


# --- records against each other ----------------------------------------------------

def record(reading, net=3e-9, pulse=75e-9):
    return Record(reading, 1.65, 1, net, pulse)


def test_shift_known_answer():
    gain = 0.167 / 1e-9
    # 10 mV more reading is 59.9 pC, 0.02 % of four 75 nC pulses
    assert records.shift_pct(record(0.511), record(0.501), gain) == pytest.approx(0.019960, rel=1e-4)
    assert records.shift_pct(record(0.501), record(0.511), gain) == pytest.approx(-0.019960, rel=1e-4)


def test_corrected_error_scales_the_gain():
    gain = 0.167 / 1e-9
    one = record(0.167 * 3.3, net=3e-9)
    # 10 % more copy reads 10 % high at the plain gain, and right at the scaled one
    assert records.corrected_error_pct(one, gain) == pytest.approx(0.3 / 300 * 100, rel=1e-6)
    assert records.corrected_error_pct(one, gain, 1.1e-3, 1.0e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        records.corrected_error_pct(one, gain, 1.1e-3, None)


@pytest.mark.parametrize("late", [0.0, 5e-6])
def test_release_known_answer(late):
    table = synthetic_record(late=late)
    assert records.release_us(table, VDDD) == pytest.approx(late * 1e6, abs=0.3)


@pytest.mark.parametrize("phase", [0, 7])
def test_release_takes_the_latest_phase(phase):
    table = synthetic_record()
    windows = records.phase_windows(table, VDDD)
    fall = windows[phase][1] - records.HOLD
    time = table["time"]
    table["iel"][(time >= fall) & (time < fall + 7e-6)] = table["iel"][time < fall][-1]
    assert records.release_us(table, VDDD) == pytest.approx(7, abs=0.3)


def test_offset_figures(tmp_path, monkeypatch, capsys):
    table = synthetic_record()
    table["sump"] = np.full_like(table["time"], 1.65)
    table["inp"] = table["sump"] + 0.01
    write(tmp_path / "offset.txt", table, records.OFFSET)
    status, figures = run_post("offset", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(10)
    assert figures["reading_mv"] == pytest.approx(500)
    assert figures["net_nc"] == pytest.approx(3, rel=0.02)
    assert figures["pulse_nc"] == pytest.approx(75, rel=2e-3)


# --- missing and garbled input -------------------------------------------------------

@pytest.mark.parametrize("bench", ["headroom", "offset", "late_gate", "ratio_spread"])
def test_missing_table_fails(bench, tmp_path, monkeypatch, capsys):
    status, figures = run_post(bench, tmp_path, monkeypatch, capsys)
    assert status == 1 and not figures


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_table.txt"), tmp_path / "late_gate.txt")
    status, figures = run_post("late_gate", tmp_path, monkeypatch, capsys)
    assert status == 1 and not figures


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "late_gate.txt", synthetic_record(), records.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert records.main(["late_gate"]) == 1


def test_unknown_bench_fails():
    assert records.main(["nokit"]) == 2


# --- run folders ------------------------------------------------------------------------

ROW = {"name": "capacitor_match", "figure": "capbank_alone.mismatch_pct", "max": 0.5, "unit": "%"}


def test_judge_limits():
    assert runs.judge(ROW, 0.4) == "met"
    assert runs.judge(ROW, 0.6) == "missed"
    # a lone maximum met only by being negative, and a rounding below zero
    assert runs.judge(ROW, -0.6) == "missed"
    assert runs.judge(ROW, -2.6e-11) == "met"
    assert runs.judge({"name": "x", "min": 0.99}, 0.98) == "missed"
    assert runs.judge({"name": "x", "min": 0.99}, 1.2) == "met"
    assert runs.judge({"name": "x", "min": -1, "max": 1}, -0.5) == "met"
    assert runs.judge(ROW, float("nan")) == "missed"


def test_split_name():
    corners = ["typical", "ss_cold_low", "ss_cold"]
    assert runs.split_name("ss_cold_low", corners) == ("ss_cold_low", "")
    assert runs.split_name("ss_cold_low_sample_12", corners) == ("ss_cold_low", "sample 12")
    assert runs.split_name("typical_icopy_15n", corners) == ("typical", "icopy=15n")
    assert runs.split_name("ss_cold_standing_-0.05", corners) == ("ss_cold", "standing=-0.05")
    with pytest.raises(runs.RunError):
        runs.split_name("nokit", corners)


def make_run(folder, log="", post=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    for name in ("post.log", "post.log.cmd"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    if post is not None:
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(post)
        with open(os.path.join(folder, "post.log.cmd"), "w") as handle:
            handle.write("python3 -m nakim.records headroom\n")


def make_folder(path, runs_=(), values=(), verdicts=()):
    spec = os.path.join(path, "spec")
    os.makedirs(spec, exist_ok=True)
    with open(os.path.join(spec, "values.csv"), "w", newline="") as handle:
        lines = csv.writer(handle)
        lines.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in values:
            lines.writerow([row, where, value, "%", "layout"])
    with open(os.path.join(spec, "table.md"), "w") as handle:
        handle.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
        handle.write("|---|---|---|---|---|---|---|---|\n")
        for line in verdicts:
            handle.write(line + "\n")
    for bench, name, log, post in runs_:
        make_run(os.path.join(spec, bench, name), log, post)


CAPBANK_ABOUT = "|CA - CB| / CA of the extracted bank, each capacitor driven with the other on VSS"


def test_read_run_figures_and_failures(tmp_path):
    corners = ["typical"]
    make_run(tmp_path / "typical", "Circuit: x\nca_pf = 50.58\nmismatch_pct = 0.0061 \n")
    run = runs.read_run(str(tmp_path / "typical"), "capbank_alone", corners)
    assert run.figures == [("ca_pf", 50.58), ("mismatch_pct", 0.0061)] and not run.failure
    make_run(tmp_path / "typical", "Undefined parameter [icopy]\nERROR: fatal error in ngspice, exit(1)\n")
    assert "Undefined parameter" in runs.read_run(str(tmp_path / "typical"), "capbank_alone", corners).failure
    make_run(tmp_path / "typical", "Note: nothing printed\n")
    assert runs.read_run(str(tmp_path / "typical"), "capbank_alone", corners).failure == "printed no figure"
    make_run(tmp_path / "typical", "done\n", "error: headroom.txt: empty table\n")
    assert runs.read_run(str(tmp_path / "typical"), "capbank_alone", corners).failure.startswith("error:")
    make_run(tmp_path / "typical", "mismatch_pct = nan\n")
    assert "not finite" in runs.read_run(str(tmp_path / "typical"), "capbank_alone", corners).failure


def test_values_garbled_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ncapacitor_match,typical,x7\n")
    with pytest.raises(runs.RunError):
        runs.read_values(str(path))
    path.write_text("name;value\n")
    with pytest.raises(runs.RunError):
        runs.read_values(str(path))


# --- generators -----------------------------------------------------------------------------

HEADROOM_FIGURES = ("capacitor_min_v = {low}\nca_min_v = {low}\ncb_min_v = 1.3\nfa_min_v = 0.6\nfb_min_v = 0.7\n"
                    "follower_min_v = 0.6\noutput_min_v = 0.3\noutput_max_v = 2.7\nreading_mv = 2400\n"
                    "net_nc = 15\npulse_nc = 75\nerror_nominal_pct = 0.1\ncapacitance_pf = 45.5\n"
                    "copy_ratio_permille = {ratio}\n")


def generator_folders(tmp_path, crashed=False):
    main = str(tmp_path / "crossings")
    head = str(tmp_path / "headroom")
    log = "ERROR: fatal error in ngspice, exit(1)\n" if crashed else "ca_pf = 45.5\nmismatch_pct = 0.007\n"
    make_folder(main, [("capbank_alone", "ss_passives_low", log, None)],
                [] if crashed else [("capacitor_match", "ss_passives_low", 0.007)],
                [f"| {CAPBANK_ABOUT.replace('|', chr(92) + '|')} | at most 0.5 | {'' if crashed else 0.007} | % | "
                 f"ss_passives_low | | | {'not measured' if crashed else 'met'} |"])
    samples = [("headroom", f"ss_passives_low_sample_{index}", "done\n",
                HEADROOM_FIGURES.format(low=low, ratio=ratio))
               for index, low, ratio in ((1, 1.05, 1.02), (2, 0.97, 1.09))]
    values = [(row, f"ss_passives_low sample {index}", value)
              for index, low in ((1, 1.05), (2, 0.97))
              for row, value in (("headroom_capacitor", low), ("headroom_follower", 0.6),
                                 ("headroom_output", 0.3))]
    make_folder(head, samples, values)
    return main, head


def table_arguments(main, head, output):
    return [str(output), "--runs", main, "--headroom", head, "--benches", "capbank_alone",
            "--corners", "ss_passives_low"]


def test_crossing_table_written(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path)
    output = tmp_path / "crossings.md"
    assert load("table").main(table_arguments(main, head, output)) == 0
    text = output.read_text()
    assert "generated by crossings/table.py" in text
    assert "| mismatch_pct | 0.007 | capacitor_match | at most 0.5 % | met |" in text
    assert "The largest copy ratio is that of sample 2." in text
    assert "| capacitor_min_v | 0.97 | headroom_capacitor | at least 0.99 V | missed |" in text


def test_crossing_table_fails_after_writing_a_crashed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path, crashed=True)
    output = tmp_path / "crossings.md"
    assert load("table").main(table_arguments(main, head, output)) == 1
    assert "ERROR: fatal error in ngspice" in output.read_text()


def test_crossing_table_fails_on_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path)
    output = tmp_path / "crossings.md"
    assert load("table").main(table_arguments(str(tmp_path / "nowhere"), head, output)) == 2
    assert load("table").main(table_arguments(main, str(tmp_path / "nowhere"), output)) == 2
    assert not output.exists()


def test_crossing_table_fails_on_a_garbled_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path)
    with open(os.path.join(main, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\ncapacitor_match,ss_passives_low,x7,%,layout\n")
    output = tmp_path / "crossings.md"
    assert load("table").main(table_arguments(main, head, output)) == 2
    assert not output.exists()


def test_crossing_table_fails_on_a_disagreement(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path)
    with open(os.path.join(main, "spec", "table.md"), "a") as handle:
        handle.write("")
    table_md = os.path.join(main, "spec", "table.md")
    text = open(table_md).read().replace("| met |", "| missed |")
    open(table_md, "w").write(text)
    assert load("table").main(table_arguments(main, head, tmp_path / "crossings.md")) == 2


def test_mismatch_table_fails_on_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "mismatch.md"
    missing = str(tmp_path / "nowhere")
    assert load("mismatch").main([missing, missing, missing, str(output)]) == 2
    assert not output.exists()


def test_crossing_table_reads_several_folders(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    main, head = generator_folders(tmp_path)
    other = str(tmp_path / "other")
    make_folder(other, [("copy_alone", "ss_passives_low_icopy_15n", "icpy_drift_pct = 0.21\n", None)],
                [("copy_icpy_drift", "ss_passives_low icopy=15n", 0.21)])
    output = tmp_path / "crossings.md"
    arguments = [str(output), "--runs", main, other, "--headroom", head, "--benches", "capbank_alone copy_alone",
                 "--corners", "ss_passives_low"]
    assert load("table").main(arguments) == 0
    assert "| icpy_drift_pct | 0.21 | copy_icpy_drift | at most 2 % | met |" in output.read_text()


# --- mismatch generator ------------------------------------------------------------------------

RATIO_ABOUT = ("copy ratio at 15 uA over the ratio at 150 uA, less one, mean and three sigma over mismatch; the "
               "architecture holds this change under 1 % at three sigma, against the 2 % share of the gain flatness "
               "budget")


def mismatch_folders(tmp_path, offset_mv=5.0):
    ratio = str(tmp_path / "ratio")
    changes = [0.1, -0.2, 0.4]
    make_folder(ratio, [("ratio_spread", f"typical_sample_{index}", "done\n",
                         f"ratio_15u = {1e-3 * (1 + change / 100):.9g}\nratio_150u = 0.001\n"
                         f"ratio_change_pct = {change}\n") for index, change in enumerate(changes, start=1)],
                [("copy_ratio_change", "typical, 3sigma of 3 samples", -1.0),
                 ("copy_ratio_change", "typical, 3sigma of 3 samples", 1.2)],
                [f"| {RATIO_ABOUT} | at least -1, at most 1 | 1.2 | % | typical, 3sigma of 3 samples | -1 | 1.2 | "
                 "missed on the schematic |"])
    residual = str(tmp_path / "residual")
    make_folder(residual, [("residual", corner, "done\n", f"reading_balanced_mv = 0.2\nnet_balanced_nc = 0.01\n"
                                                           f"residual_pct = {value}\n")
                           for corner, value in (("fast", 0.02), ("ff_hot_low", 0.15))])
    interface = str(tmp_path / "records")
    make_folder(interface, [("chain", "typical", "done\n", "gain_mv_per_nc = 167\n"),
                            ("offset", "typical", "done\n", "offset_mv = 10\nrelease_us = 0.02\n"),
                            ("late_gate", "typical", "done\n", "release_us = 5.0\n")])
    spec = os.path.join(interface, "spec")
    write(os.path.join(spec, "chain", "typical", "chain.txt"), synthetic_record(), records.COLUMNS)
    shifted = synthetic_record(reading=(1.9 + offset_mv * 1e-3, 1.4))
    shifted["sump"] = np.full_like(shifted["time"], 1.65)
    shifted["inp"] = shifted["sump"] + 0.01
    write(os.path.join(spec, "offset", "typical", "offset.txt"), shifted, records.OFFSET)
    write(os.path.join(spec, "late_gate", "typical", "late_gate.txt"), synthetic_record(late=5e-6),
          records.COLUMNS)
    return [ratio, residual, interface]


def test_mismatch_table_known_answers(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "mismatch.md"
    assert load("mismatch").main(mismatch_folders(tmp_path) + [str(output)]) == 0
    text = output.read_text()
    assert "generated by crossings/mismatch.py" in text
    # mean 0.1 %, sigma 0.3 %, so 1.0 % away from zero, a fifth of the 5 % row
    assert "| mean (%) | 0.1 |" in text and "| sigma (%) | 0.3 |" in text
    assert "| mean plus three sigma, away from zero (%) | 1 |" in text
    assert "| share of the gain_flatness limit (%) | 20 |" in text
    assert "| ff_hot_low | 0.2 | 0.01 | 0.15 | outside |" in text
    # 5 mV at 167 mV/nC over four 75 nC pulses
    assert "moves the record by 0.00998 % of four pulse charges, so the bound of 0.02 % is met" in text


def test_mismatch_table_fails_after_writing_a_missed_offset(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "mismatch.md"
    assert load("mismatch").main(mismatch_folders(tmp_path, offset_mv=20.0) + [str(output)]) == 1
    assert "so the bound of 0.02 % is missed" in output.read_text()


def test_mismatch_table_fails_after_writing_a_crashed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folders = mismatch_folders(tmp_path)
    make_run(os.path.join(folders[1], "spec", "residual", "fast"), "ERROR: fatal error in ngspice, exit(1)\n")
    output = tmp_path / "mismatch.md"
    assert load("mismatch").main(folders + [str(output)]) == 1
    assert "ERROR: fatal error in ngspice" in output.read_text()
