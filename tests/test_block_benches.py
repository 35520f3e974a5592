# ------------------------------------------------------------------------------
# test_block_benches.py  known answers for the drawn blocks' bench decks
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE = shutil.which("ngspice")


def run_deck(tmp_path, deck, stand_in):
    """Figures the deck prints with an ideal stand-in for its block."""
    assert NGSPICE, "ngspice is not on the PATH"
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    path = tmp_path / deck
    path.write_text(f"{title}\n.param vdd=3.3\n{stand_in}\n{body}")
    result = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in found}


# --- capacitor bank -------------------------------------------------------------

def bank(ca, cb, coupling="1p"):
    return (".subckt capbank CA CB VSS\n"
            f"C1 CA VSS {ca}\nC2 CB VSS {cb}\nC3 CA CB {coupling}\n.ends capbank")


def test_bank_known_answer(tmp_path):
    figures = run_deck(tmp_path, "capbank_alone.sp", bank("40p", "50p"))
    assert figures["ca_pf"] == pytest.approx(41, rel=1e-3)
    assert figures["cb_pf"] == pytest.approx(51, rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(10 / 41 * 100, rel=1e-3)


def test_bank_other_order(tmp_path):
    figures = run_deck(tmp_path, "capbank_alone.sp", bank("50p", "40p"))
    assert figures["ca_pf"] == pytest.approx(51, rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(10 / 51 * 100, rel=1e-3)


def test_bank_open_capacitor(tmp_path):
    stand_in = ".subckt capbank CA CB VSS\nC1 CA VSS 50p\nR2 CB VSS 1g\n.ends capbank"
    figures = run_deck(tmp_path, "capbank_alone.sp", stand_in)
    assert "mismatch_pct" not in figures


def test_bank_missing(tmp_path):
    assert "mismatch_pct" not in run_deck(tmp_path, "capbank_alone.sp", "")


# --- integrator -----------------------------------------------------------------

def switches(route_a, route_b):
    """Stand-in whose gates RTA and RTB move a known charge onto CA and CB."""
    return (".subckt integrator ICPY CA CB VRST RTA RTAB RTB RTBB PARK PARKB RST RSTB VDD VSS\n"
            f"BA CA VSS I = -({route_a}) * ddt(v(RTA, VSS))\n"
            f"BB CB VSS I = -({route_b}) * ddt(v(RTB, VSS))\n"
            "RA CA VSS 1g\nRB CB VSS 1g\n.ends integrator")


def test_injection_known_answer(tmp_path):
    figures = run_deck(tmp_path, "integrator_alone.sp", switches("1f", "2f"))
    assert figures["qa_1v0_fc"] == pytest.approx(-3.3, rel=1e-2)
    assert figures["qb_1v0_fc"] == pytest.approx(-6.6, rel=1e-2)
    assert figures["injection_diff_fc"] == pytest.approx(3.3, rel=1e-2)


def test_injection_worst_at_high_level(tmp_path):
    figures = run_deck(tmp_path, "integrator_alone.sp", switches("1f", "1f * v(CB, VSS)"))
    assert figures["qb_2v5_fc"] == pytest.approx(-8.25, rel=1e-2)
    assert figures["injection_diff_fc"] == pytest.approx(4.95, rel=1e-2)


def test_injection_worst_at_low_level(tmp_path):
    figures = run_deck(tmp_path, "integrator_alone.sp", switches("1f", "1f * (3.5 - v(CB, VSS))"))
    assert figures["qb_1v0_fc"] == pytest.approx(-8.25, rel=1e-2)
    assert figures["injection_diff_fc"] == pytest.approx(4.95, rel=1e-2)


def test_injection_missing(tmp_path):
    assert "injection_diff_fc" not in run_deck(tmp_path, "integrator_alone.sp", "")
