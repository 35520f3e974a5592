# ------------------------------------------------------------------------------
# test_model.py  the meter model and the model bench's measurements
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from nakim import model, modelbench

CURRENT = 150e-6
PLAIN_ORDER = (0, 0, 0, 0)
PLAIN_SIGN = (-1, -1, -1, -1)


def ideal():
    return model.Fit()


def balanced():
    return model.record_pairs(CURRENT, 0.0)[0]


# --- equations ----------------------------------------------------------------

def test_ideal_meter_reads_gain_times_charge():
    fit = ideal()
    pairs, _ = model.record_pairs(CURRENT, 0.01)
    # G r / C = 8 * 1e-3 / 50 pF = 160 mV/nC, over 4 x 1 % of 75 nC
    assert model.reading(fit, pairs, CURRENT) == pytest.approx(0.160e9 * 3e-9, rel=1e-9)
    assert model.gain(fit) == pytest.approx(0.160e9, rel=1e-9)


def test_negative_imbalance_reads_negative():
    pairs, _ = model.record_pairs(CURRENT, -0.01)
    assert model.reading(ideal(), pairs, CURRENT) == pytest.approx(-0.48, rel=1e-9)


def test_capacitor_ratio_cancels_over_abba_only():
    fit = replace(ideal(), cb=55e-12)
    assert model.reading(fit, balanced(), CURRENT) == pytest.approx(0.0, abs=1e-12)
    plain = model.reading(fit, balanced(), CURRENT, order=PLAIN_ORDER, sign=PLAIN_SIGN)
    # 4 x G r Q (1/CA - 1/CB), with r Q = 75 pC
    assert plain == pytest.approx(4 * 8 * 75e-12 * (1 / 50e-12 - 1 / 55e-12), rel=1e-9)


def test_follower_offset_and_gain_mismatch_cancel_over_abba():
    mismatch = model.Mismatch(follower_gain=0.02, follower_offset=0.01)
    assert model.reading(ideal(), balanced(), CURRENT, mismatch) == pytest.approx(0.0, abs=1e-12)
    plain = model.reading(ideal(), balanced(), CURRENT, mismatch, order=PLAIN_ORDER, sign=PLAIN_SIGN)
    assert abs(plain) > 1e-3


def test_electrode_drain_levels():
    levels, wall = model.drain_levels(CURRENT, [(75e-9, 75e-9)])
    drop = CURRENT * (model.SERIES + 2 * model.BRIDGE)
    # the wall rises by Q / CW less its decay through RW, 0.748 V
    assert levels[0][0] == pytest.approx(model.RAIL - drop - 0.374, abs=5e-3)
    assert levels[0][1] == pytest.approx(model.RAIL - drop + 0.368, abs=5e-3)
    assert abs(wall) < 0.02


# --- each term's sign follows its cause ---------------------------------------

def share(fit, term, current=CURRENT):
    return model.budget(fit, current)[term]


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_share_follows_its_sign(sign):
    fit = replace(ideal(), leakage=np.array([sign * 2e-12, sign * 2e-12]))
    found = share(fit, "leakage", 15e-6)
    # the cathodic plate holds 550 us longer: 2 pA x 550 us against a 7.5 pC copy
    assert found == pytest.approx(sign * 2e-12 * 550e-6 / 7.5e-12 * 100, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_copy_ratio_share_follows_its_slope(sign):
    ratio = np.array([1e-3 * (1 - sign * 1e-3), 1e-3 * (1 + sign * 1e-3)])
    fit = replace(ideal(), ratio_15u=ratio, ratio_150u=ratio)
    found = share(fit, "copy_ratio")
    # the anodic phase sits 0.75 V higher on SNKD, so a rising ratio copies it more
    assert found == pytest.approx(-sign * 2e-3 / 2.5 * 0.75 * 100, rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_parked_sink_share_follows_its_current(sign):
    fit = replace(ideal(), parked=sign * 1e-9)
    found = share(fit, "parked_sink")
    assert found == pytest.approx(sign * 1e-9 * 0.95e-3 / 75e-9 * 100, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitor_mismatch_share_follows_its_sign_in_a_plain_order(sign):
    fit = replace(ideal(), cb=50e-12 * (1 + sign * 0.01))
    plain = model.reading(fit, balanced(), CURRENT, terms=("capacitor_mismatch",),
                          order=PLAIN_ORDER, sign=PLAIN_SIGN)
    assert math.copysign(1, plain) == sign


@pytest.mark.parametrize("sign", [1, -1])
def test_injection_slope_moves_the_gain_with_its_sign(sign):
    fit = replace(ideal(), injection=np.array([sign * 1e-13, -sign * 1e-13]))
    assert math.copysign(1, model.gain(fit) - model.gain(ideal())) == sign


def test_coupling_lowers_the_gain_by_its_share():
    fit = replace(ideal(), coupling=0.01)
    assert model.gain(fit) == pytest.approx(0.99 * model.gain(ideal()), rel=1e-9)
    assert model.reading(fit, balanced(), CURRENT) == pytest.approx(0.0, abs=1e-12)


# --- noise ---------------------------------------------------------------------

NOISE_FREQUENCY = np.logspace(-1, 8, 91)         # .noise dec 10 0.1 100meg


def phase_intervals():
    intervals = []
    for pair in range(model.PAIRS):
        start = pair * model.PAIR
        intervals += [(start, start + model.PHASE, 1.0),
                      (start + model.PHASE + model.GAP, start + 2 * model.PHASE + model.GAP, -1.0)]
    return intervals


def flicker_reference(constant):
    """Variance of a 1/f current K/f weighted by the phase windows, in the time domain.

    Its autocorrelation is -K ln|t| plus a constant, which the balanced window
    cancels, so the variance is -K times the double integral of w(t) w(t')
    ln|t - t'| over the windows, summed from the corners of each pair of
    intervals with x^2 ln|x| / 2 - 3 x^2 / 4, whose second derivative is ln|x|.
    """
    def corner(x):
        x = abs(x)
        return 0.0 if x == 0 else x * x * math.log(x) / 2 - 0.75 * x * x
    total = 0.0
    for a, b, first in phase_intervals():
        for c, d, second in phase_intervals():
            total += first * second * (corner(b - c) - corner(a - c) - corner(b - d) + corner(a - d))
    return -constant * total


def test_window_weight_passes_no_dc_and_weighs_a_phase():
    low = model.window_weight(np.array([1e-3]))[0]
    assert low < 1e-12
    middle = model.window_weight(np.array([1 / (2 * (model.PHASE + model.GAP))]))[0]
    assert middle > 0


def test_white_copy_noise_integrates_to_s_times_2_ms():
    density = np.full_like(NOISE_FREQUENCY, 1e-13)
    found = model.weighted_variance(NOISE_FREQUENCY, density, *model.phase_edges(), order=1)
    # one-sided S over eight phases of 0.5 ms: S / 2 x 4 ms
    assert found == pytest.approx(1e-26 * 2e-3, rel=0.01)


def test_flicker_copy_noise_against_the_time_domain():
    constant = 1e-24
    density = np.sqrt(constant / NOISE_FREQUENCY)
    found = model.weighted_variance(NOISE_FREQUENCY, density, *model.phase_edges(), order=1)
    assert found == pytest.approx(flicker_reference(constant), rel=0.01)


def test_white_sampled_noise_on_cs_adds_four_samples():
    corner = 1e6
    density = np.sqrt(1e-16 / (1 + (NOISE_FREQUENCY / corner) ** 2))
    found = model.weighted_variance(NOISE_FREQUENCY, density, *model.sample_times(), order=0)
    # a pole at fc passes S pi fc / 2 at each sample; four samples, uncorrelated
    assert found == pytest.approx(4 * 1e-16 * math.pi * corner / 2, rel=0.01)


def test_sampled_drift_cancels_over_the_signs():
    density = np.sqrt(1e-10 / NOISE_FREQUENCY ** 4)
    found = model.weighted_variance(NOISE_FREQUENCY, density, *model.sample_times(), order=0)
    plain = model.weighted_variance(NOISE_FREQUENCY, density, model.sample_times()[0], np.ones(4), order=0)
    assert found < 1e-3 * plain


@pytest.mark.parametrize("frequency, density", [
    (np.array([1.0, 10.0, 5.0]), np.array([1e-12, 1e-12, 1e-12])),
    (np.array([0.0, 10.0]), np.array([1e-12, 1e-12])),
    (np.array([1.0, 10.0]), np.array([1e-12, np.nan])),
    (np.array([1.0, 10.0]), np.array([1e-12])),
])
def test_garbled_noise_density_fails(frequency, density):
    with pytest.raises(model.ModelError):
        model.weighted_variance(frequency, density, *model.phase_edges(), order=1)


def test_thermal_noise_of_the_capacitors_alone():
    fit = ideal()
    sigma = model.noise_sigma(fit, CURRENT)
    thermal = model.BOLTZMANN * 300.15
    expected = fit.gain() * math.sqrt(4 * 2 * thermal / fit.ca + 4 * 2 * thermal / fit.cs)
    assert sigma == pytest.approx(expected, rel=1e-6)


# --- fit tables ----------------------------------------------------------------

def test_fit_table_round_trip():
    fit = replace(ideal(), ca=51e-12, corner="typical")
    again = model.fit_from_dict(model.fit_to_dict(fit))
    assert again.ca == 51e-12 and again.corner == "typical"


def test_missing_fit_entry_fails():
    table = model.fit_to_dict(ideal())
    del table["ca"]
    with pytest.raises(model.ModelError, match="ca"):
        model.fit_from_dict(table)


def test_garbled_fit_entry_fails():
    table = model.fit_to_dict(ideal())
    table["cs"] = "eight picofarad"
    with pytest.raises(model.ModelError, match="cs"):
        model.fit_from_dict(table)


# --- the bench's measurements --------------------------------------------------

NETLIST = """
.subckt accumulator FA FB
XCSA SUMN CSAL cap_cmim w=73.03u l=72.5u
XCIP SUMN CIOP cap_cmim w=25.1u l=25.2u
.ends accumulator
"""


def test_capacitor_sizes_from_the_netlist():
    assert modelbench.capacitor_sizes(NETLIST) == ".param ci_l=25.2u ci_w=25.1u cs_l=72.5u cs_w=73.03u\n"


def test_capacitor_sizes_without_the_device_fail():
    with pytest.raises(modelbench.BenchError, match="XCIP"):
        modelbench.capacitor_sizes(NETLIST.replace("XCIP", "XCIQ"))


def test_weighed_capacitance():
    volts = 1 / (2 * math.pi * 10e3 * 50e-12)
    table = {"v(caa)": np.array([3.0 - 1j * volts])}
    assert modelbench.weighed(table, "v(caa)") == pytest.approx(50e-12, rel=1e-3)
    with pytest.raises(modelbench.BenchError):
        modelbench.weighed({"v(caa)": np.array([0j])}, "v(caa)")


def switch_table(fall, other):
    time = np.linspace(0, 600e-6, 6001)
    plate = np.where(time < 40e-6, 2.76, np.where(time > 560e-6, 2.76 - fall, 2.76 - fall * (time - 40e-6) / 520e-6))
    return {"time": time, "plate": plate, "other": 2.76 - other / fall * (2.76 - plate)}


def test_switch_terms_known_answer():
    table = switch_table(1.5, 0.009)
    found = modelbench.switch_terms(table, 50e-12, ("plate", "other"), 150e-9, 500e-6)
    assert found["route"] == pytest.approx(50e-12 * 1.5 - 75e-12, abs=1e-16)
    assert found["coupling"] == pytest.approx(0.006, rel=1e-6)
    assert found["level"] == pytest.approx(1.26, rel=1e-9)


def test_switch_terms_with_a_rising_plate_fail():
    table = switch_table(-0.5, 0.0)
    with pytest.raises(modelbench.BenchError):
        modelbench.switch_terms(table, 50e-12, ("plate", "other"), 150e-9, 500e-6)


def test_agreement_known_answer_and_zero():
    assert modelbench.agreement_pct(0.470, 0.4578) == pytest.approx(2.665, rel=1e-3)
    assert modelbench.agreement_pct(0.4578, 0.470) == pytest.approx(2.596, rel=1e-3)
    with pytest.raises(modelbench.BenchError):
        modelbench.agreement_pct(0.47, 0.0)


def record_table(imbalance=0.01):
    """Four pairs as the benches drive them: flags 1 us after the clock, current inside each flag."""
    step = 0.1e-6
    time = np.arange(0, 8.2e-3, step)
    cath = np.zeros_like(time)
    anod = np.zeros_like(time)
    iel = np.zeros_like(time)
    for pair in range(4):
        start = 601e-6 + pair * 2e-3
        inside = (time >= start) & (time < start + 500e-6)
        cath[inside] = 1.2
        iel[inside] = -150e-6
        later = (time >= start + 550e-6) & (time < start + 1050e-6)
        anod[later] = 1.2
        iel[later] = 150e-6 * (1 - imbalance)
    return {"time": time, "cath": cath, "anod": anod, "iel": iel}


def test_record_pairs_take_each_phase_charge():
    pairs = modelbench.record_pairs(record_table(), 1.2)
    assert len(pairs) == 4
    for pair in pairs:
        assert pair.cathodic.charge == pytest.approx(75e-9, rel=2e-3)
        assert pair.anodic.charge == pytest.approx(74.25e-9, rel=2e-3)
        assert pair.anodic.drain > pair.cathodic.drain


def test_record_pairs_with_three_pairs_fail():
    table = record_table()
    table["cath"][table["time"] > 6.5e-3] = 0
    with pytest.raises(Exception):
        modelbench.record_pairs(table, 1.2)


def test_level_outside_the_follower_sweep_fails():
    fit = replace(ideal(), follower_in=np.array([0.8, 3.0]), follower_out=np.array([0.3, 2.5]), vrst=3.3)
    pairs, _ = model.record_pairs(15e-6, 0.0)
    with pytest.raises(model.ModelError, match="follower"):
        model.reading(fit, pairs, 15e-6)


def test_budget_total_holds_every_term():
    fit = replace(ideal(), leakage=np.array([2e-12, 2e-12]), parked=1e-9)
    shares = model.budget(fit, 15e-6)
    assert shares["total"] == pytest.approx(shares["leakage"] + shares["parked_sink"], rel=1e-3)


def test_ratio_tables_known_answer():
    table = {"i(vsd1)": np.array([15e-6, 15e-6]), "i(vcp1)": np.array([15e-9, 14.9e-9]),
             "i(vsd2)": np.array([150e-6, 150e-6]), "i(vcp2)": np.array([151e-9, 150e-9])}
    low, high = modelbench.ratio_tables(table)
    assert low == pytest.approx([1e-3, 0.99333e-3], rel=1e-4)
    assert high == pytest.approx([1.00667e-3, 1e-3], rel=1e-4)


def test_ratio_tables_without_sink_current_fail():
    table = {"i(vsd1)": np.array([15e-6, 0.0]), "i(vcp1)": np.array([15e-9, 0.0]),
             "i(vsd2)": np.array([150e-6, 150e-6]), "i(vcp2)": np.array([150e-9, 150e-9])}
    with pytest.raises(modelbench.BenchError, match="vsd1"):
        modelbench.ratio_tables(table)


def test_noise_spectra_on_other_frequencies_fail(tmp_path):
    (tmp_path / "copy.txt").write_text(" frequency onoise_spectrum\n 1 2e-12\n 10 1e-12\n")
    (tmp_path / "other.txt").write_text(" frequency onoise_spectrum\n 1 2e-12\n 20 1e-12\n")
    frequency, density = modelbench.noise_density(str(tmp_path), "copy.txt")
    assert list(frequency) == [1, 10] and list(density) == [2e-12, 1e-12]
    with pytest.raises(modelbench.BenchError, match="frequencies"):
        modelbench.noise_density(str(tmp_path), "other.txt", frequency)


# --- settling and readout terms ------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_share_follows_the_phase_difference(sign):
    fit = replace(ideal(), settling_cathodic=np.array([0.0, sign * 2e-5]), settling_anodic=np.array([0.0, 0.0]))
    # a cathodic phase copied 2e-5 more reads as 2e-5 of the pulse charge more imbalance
    assert share(fit, "settling") == pytest.approx(sign * 2e-5 * 100, rel=1e-3)
    assert share(fit, "settling", 15e-6) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_readout_residue_adds_to_every_record(sign):
    fit = replace(ideal(), readout=np.array([sign * 1e-4, sign * 1e-3]))
    # 1 mV at 160 mV/nC against four pulse charges of 75 nC
    assert share(fit, "readout") == pytest.approx(sign * 1e-3 / 0.160e9 / 300e-9 * 100, rel=1e-6)
    assert model.gain(fit) == pytest.approx(model.gain(ideal()), rel=1e-9)


TOP = """
.subckt meter VDD VDDD VSS SNKD SNKG CLK RSTN CATH ANOD OUTP OUTN VALID
Xsink       SNKD SNKG VXS GCS VREFX PARK PARKB VDD VSS              sink
Xamp_sink   GCS VREFX VXS IAMPS PARK VDD VSS                        rcamp
Xcopy       ICPY SNKG VXS VXC GCC VREFX PARK PARKB VDD VSS          copy
Xcopywell   VXC VDD VSS                                             copywell
Xamp_copy   GCC VXS VXC IAMPC PARK VDD VSS                          rcamp
Xintegrator ICPY CA CB VRST RTA RTAB RTB RTBB PARK PARKB RST RSTB VDD VSS  integrator
Xcapbank    CA CB VSS                                               capbank
Xfollow_a   CA FA IFOLA VDD VSS                                     follower
CWICPY      ICPY   VSS    50f
CWFA        FA     VSS    50f
.ends meter
"""


def test_readout_cell_drops_the_front_end():
    found = modelbench.readout_cell(TOP)
    assert ".subckt readout VDD VDDD VSS CA CB CLK RSTN CATH ANOD OUTP OUTN VALID" in found
    assert "Xfollow_a" in found and "CWFA" in found and found.rstrip().endswith(".ends readout")
    for name in ("Xsink", "Xcopy", "Xintegrator", "Xcapbank", "CWICPY"):
        assert name not in found


def test_readout_cell_without_a_front_end_cell_fails():
    with pytest.raises(modelbench.BenchError, match="capbank"):
        modelbench.readout_cell(TOP.replace("Xcapbank    CA CB VSS                                               capbank\n", ""))


# --- settling and readout fits -------------------------------------------------

def edges_table(cathodic, anodic, current=CURRENT, phases=("cath", "anod")):
    """An edges transient of one pair on an ideal copy whose phases copy (1 + s) of the ratio."""
    time = np.arange(0.0, 1.8e-3 + 0.5e-6, 0.5e-6)
    flags = {"cath": (601e-6, 1101e-6), "anod": (1151e-6, 1651e-6)}
    # the copy output sits under the output sweep before the phases, as it
    # does while VDD ramps
    level = np.where(time < 600e-6, -1.0, 2.0)
    table = {"time": time, "snkd": np.full_like(time, 2.25), "level": level,
             "iel": np.zeros_like(time), "icp": np.zeros_like(time)}
    for flag, (start, stop) in flags.items():
        high = (time >= start) & (time < stop)
        table[flag] = np.where(high & (flag in phases), 1.2, 0.0)
        share = cathodic if flag == "cath" else anodic
        table["iel"] += np.where(high, current if flag == "anod" else -current, 0.0)
        table["icp"] -= np.where(high, 1e-3 * (1 + share) * current, 0.0)
    return table


@pytest.mark.parametrize("first, second", [(3e-5, -1e-5), (-1e-5, 3e-5)])
def test_settling_shares_known_answer(first, second):
    found = modelbench.settling_shares(edges_table(first, second), ideal(), CURRENT, 1.2)
    assert found == pytest.approx([first, second], abs=1e-9)


def test_settling_shares_without_an_anodic_phase_fail():
    with pytest.raises(Exception, match="anod"):
        modelbench.settling_shares(edges_table(0.0, 0.0, phases=("cath",)), ideal(), CURRENT, 1.2)


def test_plate_level_of_a_balanced_pair():
    # 1e-3 x 75 nC on 50 pF: 1.5 V under VRST
    assert modelbench.plate_level(ideal(), CURRENT) == pytest.approx(2.76 - 1.5, rel=1e-9)


def record_of(error_pct, current):
    """A balanced record whose reading is error_pct of four pulse charges at the ideal gain."""
    pulse = current * model.PHASE
    reading = error_pct / 100 * 4 * pulse * model.gain(ideal(), current, terms=())
    return modelbench.measure.Record(reading=reading, common_mode=1.65, strobes=1, net_charge=0.0,
                                     pulse_charge=pulse)


@pytest.mark.parametrize("sign", [1, -1])
def test_budget_against_transistors_known_answer(sign):
    fit = replace(ideal(), settling_cathodic=np.array([sign * 2e-5, sign * 4e-5]))
    found = modelbench.budget_figures(fit, {"15u": record_of(sign * 0.004, 15e-6),
                                            "150u": record_of(sign * 0.002, CURRENT)})
    # the budget reads s_c Q: 0.002 % at 15 uA, 0.004 % at 150 uA
    assert found["budget_15u_settling_pct"] == pytest.approx(sign * 0.002, rel=1e-3)
    assert found["transistors_15u_pct"] == pytest.approx(sign * 0.004, rel=1e-9)
    assert found["ratio_15u"] == pytest.approx(0.5, rel=1e-3)
    assert found["ratio_150u"] == pytest.approx(2.0, rel=1e-3)


def test_budget_against_a_record_of_another_current_fails():
    with pytest.raises(modelbench.BenchError, match="15uA"):
        modelbench.budget_figures(ideal(), {"15u": record_of(0.001, CURRENT), "150u": record_of(0.001, CURRENT)})


def test_budget_without_the_readout_term_leaves_it_out():
    terms = modelbench.SIGNOFF_TERMS
    found = model.budget(replace(ideal(), readout=np.array([1e-3, 1e-3])), CURRENT, terms=terms)
    assert "readout" not in found and found["total"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(model.ModelError, match="nokind"):
        model.budget(ideal(), CURRENT, terms=("nokind",))


@pytest.mark.parametrize("sign", [1, -1])
def test_second_phase_injection_at_its_coupled_start(sign):
    slope = sign * 50e-15
    fit = replace(ideal(), coupling=0.01, injection_level=np.array([0.0, 3.6]),
                  injection=np.array([-1e-13, -1e-13 + slope * 3.6]))
    # the second phase's plate starts 1 % of 1.5 V under VRST, and ICPY's
    # 50 fF gives up 0.75 fC more on it: 1e-5 of a 75 pC copy, 0.001 %
    assert model.budget(fit, CURRENT)["total"] == pytest.approx(sign * 0.001, rel=0.03)
    assert model.budget(replace(fit, coupling=0.0), CURRENT)["total"] == pytest.approx(0.0, abs=1e-9)
