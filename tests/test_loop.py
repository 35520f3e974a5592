# ------------------------------------------------------------------------------
# test_loop.py  known answers for the loop-gain figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nakim import loop, measure, post

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)    # 40 points a decade, as the deck


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def analytic(dc_gain, first, second):
    """Unity frequency and phase margin of a two-pole loop."""
    # |T|^2 = 1 is a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


# --- known answers ------------------------------------------------------------

@pytest.mark.parametrize("second, expected", [(7.07e4, 45), (3.89e5, 76)])
def test_two_pole_margin(second, expected):
    # a second pole near the unity frequency, 100 kHz over the square root of 2, gives 45 degrees
    dc_gain, first = 1000.0, 100.0
    found = loop.margin(FREQUENCY, two_pole(dc_gain, first, second))
    unity, margin = analytic(dc_gain, first, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.dc_gain_db == pytest.approx(60, abs=1e-3)


def test_three_pole_loop_past_180_degrees():
    # a third pole takes the phase past -180 before unity: a negative margin
    gain = two_pole(1e4, 100.0, 1e5) / (1 + 1j * FREQUENCY / 2e5)
    assert loop.margin(FREQUENCY, gain).phase_margin_deg < 0


def test_first_crossing_is_taken():
    # unity at 100 kHz with -120 degrees, then a second rise above unity near
    # 10 MHz, where the phase is -170 degrees
    decade = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(decade, [0, 2, 5, 6.5, 7, 8, 9], [3, 3, 0, -1, 0.5, -1, -2])
    phase = np.interp(decade, [0, 2, 4, 6, 7, 9], [0, -90, -120, -120, -170, -170])
    found = loop.margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert found.unity_hz == pytest.approx(1e5, rel=1e-6)
    assert found.phase_margin_deg == pytest.approx(60, abs=1e-6)


# --- loops that give no margin ------------------------------------------------

def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(measure.MeasureError):
        loop.margin(FREQUENCY, two_pole(1e12, 1.0, 1e12))


def test_loop_under_unity_fails():
    with pytest.raises(measure.MeasureError):
        loop.margin(FREQUENCY, two_pole(0.5, 100.0, 1e5))


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasureError):
        loop.margin(FREQUENCY, -two_pole(1000.0, 100.0, 1e5))


def test_short_or_empty_gain_fails():
    with pytest.raises(measure.MeasureError):
        loop.margin(FREQUENCY[:1], two_pole(1000.0, 100.0, 1e5, FREQUENCY[:1]))


# --- worst of several ---------------------------------------------------------

def test_worst_gain_in_both_orders():
    gains = [10 ** (80 / 20), 10 ** (62 / 20) * 1j, -(10 ** (75 / 20))]
    assert loop.worst_gain_db(gains) == pytest.approx(62)
    assert loop.worst_gain_db(gains[::-1]) == pytest.approx(62)
    with pytest.raises(measure.MeasureError):
        loop.worst_gain_db([])


# --- post ---------------------------------------------------------------------

def write_complex(path, frequency, columns):
    """A table as wrdata writes complex vectors: real and imaginary parts under one name."""
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in columns) + "\n")
        for index, value in enumerate(frequency):
            parts = [f"{value:.12e}"]
            for gain in columns.values():
                parts += [f"{gain[index].real:.12e}", f"{gain[index].imag:.12e}"]
            handle.write(" ".join(parts) + "\n")


def stability_folder(folder, loops, swings=(1e4, 2e4, 5e3), log="Note: Simulation executed from .control section\n"):
    (folder / "run.log").write_text(log)
    write_complex(folder / "stability.txt", FREQUENCY, {f"lg_{name}": gain for name, gain in loops.items()})
    for name, gain in zip(post.SWINGS, swings):
        write_complex(folder / f"ota_{name}.txt", [1.0], {"gain": [complex(gain)]})


def run_stability(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = post.main(["stability"])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_stability_post_known_answer(tmp_path, monkeypatch, capsys):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS}
    loops["acc_az"] = two_pole(1000.0, 100.0, 7.07e4)
    stability_folder(tmp_path, loops)
    status, figures = run_stability(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["pm_acc_az_deg"]) == pytest.approx(analytic(1000.0, 100.0, 7.07e4)[1], abs=0.05)
    assert float(figures["pm_sink_15u_deg"]) == pytest.approx(analytic(1000.0, 100.0, 3.89e5)[1], abs=0.05)
    assert float(figures["ota_gain_db"]) == pytest.approx(20 * math.log10(5e3), abs=1e-6)


def test_stability_post_with_one_loop_never_crossing_fails(tmp_path, monkeypatch, capsys):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS}
    loops["copy_150u"] = two_pole(1e12, 1.0, 1e12)
    stability_folder(tmp_path, loops)
    status, figures = run_stability(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_stability_post_with_real_column_fails(tmp_path, monkeypatch, capsys):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS}
    stability_folder(tmp_path, loops)
    text = (tmp_path / "stability.txt").read_text().splitlines()
    header = text[0].split()
    header[header.index("lg_acc_cm") + 1] = "other"
    (tmp_path / "stability.txt").write_text("\n".join([" ".join(header)] + text[1:]) + "\n")
    status, _ = run_stability(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_stability_post_after_a_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    loops = {name: two_pole(1000.0, 100.0, 3.89e5) for name in post.LOOPS}
    stability_folder(tmp_path, loops, log="Warning: source stepping failed\nNote: Transient op started\n")
    status, figures = run_stability(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
    (tmp_path / "run.log").unlink()
    status, _ = run_stability(tmp_path, monkeypatch, capsys)
    assert status == 1
