# ------------------------------------------------------------------------------
# test_longrecords.py  the model's long records
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from nakim import longrecords, model


def test_deviation_known_answer():
    charges = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    readings = charges * 10.0
    readings[2] += 0.5
    # line offset 0.1, largest distance 0.4 at the middle, against 20 at full scale
    assert longrecords.deviation_pct(charges, readings) == pytest.approx(2.0, rel=1e-9)
    assert longrecords.deviation_pct(charges[::-1], readings[::-1]) == pytest.approx(2.0, rel=1e-9)


def test_ideal_meter_is_linear_and_flat():
    fit = model.Fit()
    found = longrecords.linearity(fit)
    assert max(found["deviation_5pct"]) < 1e-9
    assert longrecords.gain_steps(fit)["change_pct"] == pytest.approx(0.0, abs=1e-9)


def test_draws_without_spread_read_zero():
    sigmas = {"capacitor": 0.0, "follower_gain": 0.0, "follower_offset": 0.0, "settling_15u": 0.0,
              "settling_150u": 0.0}
    found = longrecords.residual_draws(model.Fit(), sigmas, count=5)
    assert np.allclose(found["15u"], 0.0, atol=1e-12) and np.allclose(found["150u"], 0.0, atol=1e-12)


def test_electrode_reaches_its_standing_voltage():
    found = longrecords.steady_pairs(model.Fit(), 0.01)
    # fixed point of one pair: u = (Vc g t - Va) (1 - t) h / (1 - t^2 g h), V = I RW
    tau = 0.1
    t, g, h = (np.exp(-span / tau) for span in (500e-6, 50e-6, 950e-6))
    cathodic, anodic = 150e-6 * 1e6, 150e-6 * 0.99 * 1e6
    standing = (cathodic * g * t - anodic) * (1 - t) * h / (1 - t * t * g * h)
    assert found["wall_v"][-1] == pytest.approx(standing, rel=1e-3)


def test_spread_with_too_few_samples_fails(tmp_path):
    for index in range(3):
        folder = tmp_path / f"typical_sample_{index}"
        folder.mkdir()
        (folder / "fit.json").write_text(json.dumps(model.fit_to_dict(model.Fit())))
    with pytest.raises(longrecords.RecordError, match="3 samples"):
        longrecords.spread(tmp_path)


def test_garbled_fit_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{not json")
    with pytest.raises(longrecords.RecordError):
        longrecords.load_fit(path)


def test_spread_known_answer(tmp_path):
    ratios = [1.0 + 0.001 * (index - 4.5) for index in range(10)]
    for index, ratio in enumerate(ratios):
        folder = tmp_path / f"typical_sample_{index}"
        folder.mkdir()
        fit = model.Fit(cb=50e-12 * ratio)
        (folder / "fit.json").write_text(json.dumps(model.fit_to_dict(fit)))
    found = longrecords.spread(tmp_path)
    assert found["samples"] == 10
    assert found["capacitor"] == pytest.approx(np.std(ratios, ddof=1), rel=1e-6)
    assert found["follower_offset"] == pytest.approx(0.0, abs=1e-12)


# --- settling spread and budget check ------------------------------------------

def test_settling_spread_known_answer(tmp_path):
    shares = [1e-5 * (index - 4.5) for index in range(10)]
    for index, share in enumerate(shares):
        folder = tmp_path / f"typical_sample_{index}"
        folder.mkdir()
        fit = model.Fit(settling_anodic=np.array([share, -2 * share]))
        (folder / "fit.json").write_text(json.dumps(model.fit_to_dict(fit)))
    found = longrecords.spread(tmp_path)
    assert found["settling_15u"] == pytest.approx(np.std(shares, ddof=1), rel=1e-6)
    assert found["settling_150u"] == pytest.approx(2 * np.std(shares, ddof=1), rel=1e-6)


def test_draws_spread_with_the_settling_share():
    sigmas = {"capacitor": 0.0, "follower_gain": 0.0, "follower_offset": 0.0,
              "settling_15u": 2e-5, "settling_150u": 0.0}
    found = longrecords.residual_draws(model.Fit(), sigmas, count=400)
    # an anodic phase copied 2e-5 more reads -2e-5 of one pulse charge a pair: 0.002 % of four
    assert np.std(found["15u"], ddof=1) == pytest.approx(0.002, rel=0.1)
    assert np.mean(found["15u"]) == pytest.approx(0.0, abs=0.0005)
    assert np.allclose(found["150u"], 0.0, atol=1e-12)


BUDGET = {"budget_15u_settling_pct": 0.0019, "budget_15u_readout_pct": -1e-6, "budget_15u_total_pct": 0.0021,
          "transistors_15u_pct": 0.0042, "ratio_15u": 0.5,
          "budget_150u_settling_pct": 0.0018, "budget_150u_readout_pct": 0.0, "budget_150u_total_pct": 0.0030,
          "transistors_150u_pct": 0.0010, "ratio_150u": 3.0}


def budget_folder(tmp_path, values=BUDGET):
    for corner in longrecords.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "budget.json").write_text(json.dumps({"corner": corner, **values}))
    return tmp_path


def test_budget_table_marks_a_miss(tmp_path):
    found = longrecords.budgets(budget_folder(tmp_path))
    assert found["slow"]["ratio_150u"] == 3.0
    sigmas = {"samples": 10, "capacitor": 0.0, "follower_gain": 0.0, "follower_offset": 0.0,
              "settling_15u": 0.0, "settling_150u": 0.0}
    results = {"linearity": {}, "gain": {}, "residual": {}, "steady": []}
    text = longrecords.document("fits", "spread", sigmas, results, found, "a run")
    assert "| typical | 15uA | 0.0019 | -1e-06 | 0.000201 | 0.0021 | 0.0042 | 0.5 | yes |" in text
    assert "| typical | 150uA | 0.0018 | 0 | 0.0012 | 0.003 | 0.001 | 3 | no |" in text


def test_budget_without_a_figure_fails(tmp_path):
    values = {key: value for key, value in BUDGET.items() if key != "budget_150u_readout_pct"}
    with pytest.raises(longrecords.RecordError, match="budget_150u_readout_pct"):
        longrecords.budgets(budget_folder(tmp_path, values))


def test_budget_of_another_corner_fails(tmp_path):
    budget_folder(tmp_path)
    (tmp_path / "slow" / "budget.json").write_text(json.dumps({"corner": "fast", **BUDGET}))
    with pytest.raises(longrecords.RecordError, match="corner slow"):
        longrecords.budgets(tmp_path)
