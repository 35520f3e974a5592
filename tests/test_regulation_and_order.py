# ------------------------------------------------------------------------------
# test_regulation_and_order.py  sink regulation, loop margins and supply order
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from nakim import post
from test_loop import write_complex

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE = shutil.which("ngspice")


def run_post(bench, folder, monkeypatch, capsys, vdd="3.3"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = post.main([bench])
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines)


# --- sink regulation in the over-voltage deck -----------------------------------

def ideal_blocks(cathodic_dip, anodic_dip):
    """Stand-ins whose VXS leaves VREFX by known dips.

    Each phase holds a dip of its own after the loop's pick-up, and deeper
    dips come at the first phase start and between the phases, where the
    figure must not look.
    """
    def window(start, stop, depth):
        return f"({depth})*(time > {start} && time < {stop} ? 1 : 0)"

    offset = " + ".join([window("601.5u", "620u", -0.3), window("800u", "900u", cathodic_dip),
                         window("1110u", "1140u", -0.5), window("1300u", "1400u", anodic_dip)])
    return "\n".join([
        ".subckt sink SNKD SNKG VXS GCS VREFX PARK PARKB VDD VSS",
        f"BX VXS VSS v = v(VREFX, VSS) + {offset}",
        "RD SNKD NQ 1k\nRQ NQ NP 1k\nRP NP VXS 1k",
        "RG VG2 VDD 1k\nRL VPL VSS 1k\nRS GS VSS 1k\nRK SNKG VSS 1meg",
        ".ends sink",
        ".subckt rcamp OUT INP INN IBIAS PARK VDD VSS\nRO OUT VSS 1meg\n.ends rcamp",
        ".subckt copy ICPY SNKG VXS VXC GCC VREFX PARK PARKB VDD VSS\nRC ICPY VSS 1meg\n.ends copy",
        ".subckt copywell VXC VDD VSS\nRW VXC VSS 1meg\n.ends copywell",
        ".subckt sg13_hv_nmos d g s b w=1u l=1u m=1\nRM d s 1k\n.ends sg13_hv_nmos"])


def run_overvoltage(tmp_path, stand_in):
    assert NGSPICE, "ngspice is not on the PATH"
    with open(os.path.join(ROOT, "benches", "overvoltage.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    path = tmp_path / "overvoltage.sp"
    path.write_text(f"{title}\n.param vdd=3.3 vddd=1.2 standing=0.01\n{stand_in}\n{body}")
    result = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    found = re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in found}


def test_regulation_known_answer(tmp_path):
    figures = run_overvoltage(tmp_path, ideal_blocks(-0.04, -0.07))
    assert figures["compliance_cathodic_mv"] == pytest.approx(-40, abs=0.5)
    assert figures["compliance_anodic_mv"] == pytest.approx(-70, abs=0.5)
    assert figures["compliance_mv"] == pytest.approx(-70, abs=0.5)


def test_regulation_worst_in_the_cathodic_phase(tmp_path):
    figures = run_overvoltage(tmp_path, ideal_blocks(-0.07, -0.04))
    assert figures["compliance_cathodic_mv"] == pytest.approx(-70, abs=0.5)
    assert figures["compliance_mv"] == pytest.approx(-70, abs=0.5)


def test_regulation_without_sink(tmp_path):
    stand_in = ideal_blocks(-0.04, -0.07).split(".ends sink\n", 1)[1]
    assert "compliance_mv" not in run_overvoltage(tmp_path, stand_in)


# --- loop margins at two drain levels -------------------------------------------

FREQUENCY = np.logspace(0, 9, 361)


def two_pole(gain, first, second):
    s = 2j * math.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def phase_margin(gain, first, second):
    """Exact margin of the two-pole loop, from its unity-gain frequency."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def stability_folder(folder, loops):
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    write_complex(folder / "stability.txt", FREQUENCY, {f"lg_{name}": gain for name, gain in loops.items()})
    for name in post.SWINGS:
        write_complex(folder / f"ota_{name}.txt", [1.0], {"gain": [complex(1e4)]})


@pytest.mark.parametrize("low_second, high_second", [(3.89e5, 1.5e5), (1.5e5, 3.89e5)])
def test_margin_is_the_worst_drain_level(tmp_path, monkeypatch, capsys, low_second, high_second):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS}
    loops["sink_150u"] = two_pole(1000.0, 100.0, low_second)
    loops["sink_150u_3v5"] = two_pole(1000.0, 100.0, high_second)
    stability_folder(tmp_path, loops)
    status, figures = run_post("stability", tmp_path, monkeypatch, capsys)
    assert status == 0
    worse = phase_margin(1000.0, 100.0, 1.5e5)
    better = phase_margin(1000.0, 100.0, 3.89e5)
    assert worse < better - 10
    assert float(figures["pm_sink_150u_deg"]) == pytest.approx(worse, abs=0.5)
    assert float(figures["pm_sink_150u_1v0_deg"]) == pytest.approx(phase_margin(1000.0, 100.0, low_second), abs=0.5)
    assert float(figures["pm_sink_150u_3v5_deg"]) == pytest.approx(phase_margin(1000.0, 100.0, high_second), abs=0.5)
    assert float(figures["pm_copy_15u_deg"]) == pytest.approx(better, abs=0.5)


def test_margin_without_the_high_drain_level_fails(tmp_path, monkeypatch, capsys):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS if not name.endswith("_3v5")}
    stability_folder(tmp_path, loops)
    status, figures = run_post("stability", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


# --- supply order ---------------------------------------------------------------

TIME = np.arange(0, 801e-6, 0.5e-6)
FLAG = 651e-6


def supply_order_columns(vdd=3.3, unpowered=None, held=None, phase=None):
    """Lines at their levels, VDD up at 10 us, VDDD at 55 us, RSTN at 110 us and the flag at 651 us.

    Each of unpowered, held and phase is (line, error in V) added to one line
    in the middle of that window.
    """
    supply = np.interp(TIME, [0, 5e-6, 10e-6, TIME[-1]], [0, 0, vdd, vdd])
    logic = np.interp(TIME, [0, 50e-6, 55e-6, TIME[-1]], [0, 0, 1.2, 1.2])
    columns = {"time": TIME, "v(vdd)": supply, "v(vddd)": logic, "v(rstn)": np.where(TIME > 110e-6, 1.2, 0.0),
               "v(cath)": np.where(TIME > FLAG, 1.2, 0.0)}
    after = TIME > FLAG + 20e-6
    for name in post.CONTROLS:
        level = np.where(after, post.FIRST_PHASE[name], post.RESET_STATE[name])
        columns[f"v(xmeter.{name})"] = supply * level
        columns[f"v(xmeter.{name}b)"] = supply * (1 - level)
    for change, middle in ((unpowered, 30e-6), (held, 80e-6), (phase, 750e-6)):
        if change:
            line, error = change
            columns[f"v(xmeter.{line})"] = columns[f"v(xmeter.{line})"] + error * (np.abs(TIME - middle) < 2e-6)
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def test_supply_order_clean(tmp_path, monkeypatch, capsys):
    write(tmp_path / "supply_order.txt", supply_order_columns())
    status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["state_error_v"]) < 1e-9


@pytest.mark.parametrize("where, change, figure", [
    ("unpowered", ("park", -1.5), "unpowered_error_v"),
    ("held", ("trfb", -0.8), "held_error_v"),
    ("phase", ("rta", -0.6), "first_phase_error_v"),
    ("unpowered", ("rtb", 0.4), "unpowered_error_v")])
def test_supply_order_known_answer(tmp_path, monkeypatch, capsys, where, change, figure):
    write(tmp_path / "supply_order.txt", supply_order_columns(**{where: change}))
    status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures[figure]) == pytest.approx(abs(change[1]), abs=1e-6)
    assert float(figures["state_error_v"]) == pytest.approx(abs(change[1]), abs=1e-6)


def test_supply_order_takes_the_worst_window(tmp_path, monkeypatch, capsys):
    for first, second in ((0.2, 0.5), (0.5, 0.2)):
        write(tmp_path / "supply_order.txt", supply_order_columns(unpowered=("ci", first), phase=("ars", -second)))
        status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
        assert status == 0
        assert float(figures["unpowered_error_v"]) == pytest.approx(first, abs=1e-6)
        assert float(figures["first_phase_error_v"]) == pytest.approx(second, abs=1e-6)
        assert float(figures["state_error_v"]) == pytest.approx(0.5, abs=1e-6)


def test_supply_order_with_vddd_first_fails(tmp_path, monkeypatch, capsys):
    columns = supply_order_columns()
    columns["v(vddd)"] = np.interp(TIME, [0, 1e-6, 4e-6, TIME[-1]], [0, 0, 1.2, 1.2])
    write(tmp_path / "supply_order.txt", columns)
    status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_supply_order_without_complement_fails(tmp_path, monkeypatch, capsys):
    columns = supply_order_columns()
    del columns["v(xmeter.rstb)"]
    write(tmp_path / "supply_order.txt", columns)
    status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_supply_order_without_flag_fails(tmp_path, monkeypatch, capsys):
    columns = supply_order_columns()
    columns["v(cath)"] = np.zeros_like(TIME)
    write(tmp_path / "supply_order.txt", columns)
    status, figures = run_post("supply_order", tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
