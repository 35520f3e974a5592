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
    sigmas = {"capacitor": 0.0, "follower_gain": 0.0, "follower_offset": 0.0}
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
