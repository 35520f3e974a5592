# ------------------------------------------------------------------------------
# longrecords.py  records too long for CI, through the model
# ------------------------------------------------------------------------------
"""`python3 -m nakim.longrecords FITS SPREAD BUDGET OUT DOC [LABEL]`, from `make model-records`.

FITS is the model bench's folder of a sign-off run (one fit.json for each
corner), SPREAD the folder of the block spread run over mismatch (one
fit.json for each sample) and BUDGET the folder of make budget-check (one
budget.json for each corner).  The records go to OUT as JSON and to DOC as
the recorded results, which name the fits' run by LABEL.
"""

import glob
import json
import math
import os
import sys

import numpy as np

from nakim import model

CURRENTS = (15e-6, 47e-6, 150e-6)
IMBALANCES = tuple(np.round(np.arange(-0.05, 0.0501, 0.005), 4))
AMPLITUDES = tuple(np.geomspace(15e-6, 150e-6, 10))
DRAWS = 1000
SEED = 1
STEADY_PAIRS = 1000


class RecordError(Exception):
    """A fit folder or spread run that the records cannot use."""


# --- inputs -------------------------------------------------------------------

def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error


def load_fit(path):
    return model.fit_from_dict(load_json(path))


CORNERS = ("typical", "slow", "fast")


def corner_fits(folder):
    fits = {}
    for corner in CORNERS:
        fits[corner] = load_fit(os.path.join(folder, corner, "fit.json"))
    return fits


def budgets(folder):
    """The budget check's figures at each corner, each current's budget, transistor figure and ratio."""
    found = {}
    for corner in CORNERS:
        values = load_json(os.path.join(folder, corner, "budget.json"))
        if values.get("corner") != corner:
            raise RecordError(f"{folder}/{corner}/budget.json is not of corner {corner}")
        for label in ("15u", "150u"):
            for key in (f"budget_{label}_settling_pct", f"budget_{label}_readout_pct", f"budget_{label}_total_pct",
                        f"transistors_{label}_pct", f"ratio_{label}"):
                value = values.get(key)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise RecordError(f"{folder}/{corner}/budget.json has no number {key}")
        found[corner] = values
    return found


def spread(folder):
    """Sigmas of the mismatch terms from the fits of a mismatch run.

    CA and CB are weighed on two instances of the bank, so CB / CA - 1
    spreads as the difference of two plates.  One follower is swept in
    each sample, so the difference of two followers spreads by sqrt(2)
    times one.  The settling shares of both phases come from one sink and
    copy in each sample, so their difference spreads as it is.
    """
    paths = sorted(glob.glob(os.path.join(folder, "*", "fit.json")))
    if len(paths) < 10:
        raise RecordError(f"{folder}: {len(paths)} samples, at least 10 needed")
    fits = [load_fit(path) for path in paths]
    capacitor = np.array([fit.cb / fit.ca - 1 for fit in fits])
    settling = np.array([fit.settling_anodic - fit.settling_cathodic for fit in fits])
    level = np.array([model.follower(fit, fit.vrst - 0.75, "A") for fit in fits])
    slope = np.array([model.follower_slope(fit) for fit in fits])
    return {
        "samples": len(fits),
        "capacitor": float(np.std(capacitor, ddof=1)),
        "follower_offset": float(np.std(level, ddof=1) * math.sqrt(2)),
        "follower_gain": float(np.std(slope / np.mean(slope), ddof=1) * math.sqrt(2)),
        "settling_15u": float(np.std(settling[:, 0], ddof=1)),
        "settling_150u": float(np.std(settling[:, 1], ddof=1)),
    }


# --- records ------------------------------------------------------------------

def linearity(fit):
    """Readings from -5 % to +5 % at 15, 47 and 150 uA, and the deviation from a line."""
    found = {"amplitude_ua": [current * 1e6 for current in CURRENTS],
             "imbalance_pct": [value * 100 for value in IMBALANCES], "reading_mv": [],
             "deviation_1pct": [], "deviation_5pct": []}
    for current in CURRENTS:
        charges, readings = [], []
        for value in IMBALANCES:
            pairs, _ = model.record_pairs(current, value)
            charges.append(model.net_charge(pairs))
            readings.append(model.reading(fit, pairs, current))
        charges, readings = np.array(charges), np.array(readings)
        found["reading_mv"].append([reading * 1e3 for reading in readings])
        for key, span in (("deviation_1pct", 0.01), ("deviation_5pct", 0.05)):
            inside = np.abs(np.array(IMBALANCES)) <= span + 1e-9
            found[key].append(deviation_pct(charges[inside], readings[inside]))
    return found


def deviation_pct(charges, readings):
    """Largest distance from the least-squares line, in % of the reading at the largest charge."""
    slope, offset = np.polyfit(charges, readings, 1)
    scale = abs(slope * charges[np.argmax(np.abs(charges))])
    return float(np.max(np.abs(readings - (slope * charges + offset))) / scale * 100)


def gain_steps(fit):
    gains = [model.gain(fit, current) * 1e-6 for current in AMPLITUDES]
    return {"amplitude_ua": [current * 1e6 for current in AMPLITUDES], "gain_mv_per_nc": gains,
            "change_pct": (max(gains) / min(gains) - 1) * 100}


def residual_draws(fit, sigmas, count=DRAWS, seed=SEED):
    """Balanced record over mismatch draws, in % of four pulse charges, at the corner's gain."""
    generator = np.random.default_rng(seed)
    found = {}
    for label, current in (("15u", 15e-6), ("150u", 150e-6)):
        pairs, _ = model.record_pairs(current, 0.0)
        per_coulomb = model.gain(fit, current)
        pulse = model.PAIRS * current * model.PHASE
        values = []
        for _ in range(count):
            mismatch = model.Mismatch(
                capacitor=generator.normal(0, sigmas["capacitor"]),
                follower_gain=generator.normal(0, sigmas["follower_gain"]),
                follower_offset=generator.normal(0, sigmas["follower_offset"]),
                settling=generator.normal(0, sigmas[f"settling_{label}"]))
            seen = model.reading(fit, pairs, current, mismatch) / per_coulomb
            values.append((seen - model.net_charge(pairs, fit)) / pulse * 100)
        found[label] = values
    return found


def steady_pairs(fit, imbalance, current=150e-6, count=STEADY_PAIRS):
    """Records of a long train of pairs, the electrode carrying its wall voltage from one to the next."""
    wall = 0.0
    readings, walls = [], []
    per_coulomb = model.gain(fit, current)
    for _ in range(count // model.PAIRS):
        pairs, wall = model.record_pairs(current, imbalance, wall)
        readings.append((model.reading(fit, pairs, current) / per_coulomb - model.net_charge(pairs, fit))
                        / (model.PAIRS * current * model.PHASE) * 100)
        walls.append(wall)
    return {"imbalance_pct": imbalance * 100, "error_pct": readings, "wall_v": walls}


def summary(values):
    values = np.asarray(values, dtype=float)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


# --- recorded results ---------------------------------------------------------

def document(fits_folder, spread_folder, sigmas, results, budget_check, label=""):
    lines = [
        "# Nakim model records",
        "",
        f"This file is generated by nakim/longrecords.py (make model-records) from the model fits of "
        f"{'the run ' + label if label else fits_folder} and the block spread run in {spread_folder}. Every figure here comes from the "
        "model, not from a transistor run. Edit the generator, not this file.",
        "",
        "## 1 Linearity",
        "",
        "The table below gives the largest deviation from a fitted straight line, in % of the reading at "
        "the largest imbalance of the span, at each corner's fit.",
        "",
        "| corner | amplitude (uA) | -1 to +1 % | -5 to +5 % |",
        "|---|---|---|---|",
    ]
    for corner, found in results["linearity"].items():
        for amplitude, one, five in zip(found["amplitude_ua"], found["deviation_1pct"], found["deviation_5pct"]):
            lines.append(f"| {corner} | {amplitude:.0f} | {one:.4g} | {five:.4g} |")
    lines += ["", "## 2 Gain against amplitude", "",
              "The table below gives the reading per nC of imbalance from +1 % and -1 % records at ten amplitudes.",
              "", "| corner | " + " | ".join(f"{value * 1e6:.1f} uA" for value in AMPLITUDES) + " | change (%) |",
              "|---" * (len(AMPLITUDES) + 2) + "|"]
    for corner, found in results["gain"].items():
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2f}" for value in found["gain_mv_per_nc"])
                     + f" | {found['change_pct']:.3g} |")
    lines += ["", "## 3 Balanced residual over mismatch", "",
              f"Capacitor, follower gain and follower offset mismatch were drawn {DRAWS} times (seed {SEED}) "
              f"from the spread of {sigmas['samples']} samples of the block fits at typical: sigma of CB/CA "
              f"{sigmas['capacitor']:.3g}, of the follower gain difference {sigmas['follower_gain']:.3g}, of the "
              f"follower offset difference {sigmas['follower_offset'] * 1e3:.3g} mV. The copy is one device for "
              "both phases, so its ratio adds no phase-to-phase term. The residual is given below in % of four pulse "
              "charges, at the typical fit's own gain. The settling share of the anodic phase less that of the "
              f"cathodic one was drawn too, with the sigma of the same samples: {sigmas['settling_15u'] * 1e6:.3g} "
              f"ppm at 15 uA and {sigmas['settling_150u'] * 1e6:.3g} ppm at 150 uA. Each instance of the block "
              "decks draws its own devices, so only the difference of the two phases of one edges transient is "
              "drawn, not their common share, which moves with that instance's copy ratio. Capacitor and follower "
              "mismatch cancel over the alternated order, so the spread of the draws is the settling's. "
              "Mismatch of the accumulator's switch charge is not carried by the model.", "",
              "| amplitude | mean | sigma | mean - 3 sigma | mean + 3 sigma |", "|---|---|---|---|---|"]
    for label, values in results["residual"].items():
        mean, sigma, low, high = summary(values)
        lines.append(f"| {label}A | {mean:.3g} | {sigma:.3g} | {low:.3g} | {high:.3g} |")
    lines += ["", "## 4 A thousand pairs", "",
              f"The electrode was run through {STEADY_PAIRS} pairs at 150 uA from rest, with its wall voltage "
              "carried from record to record, at the typical fit. The table below gives the record's error "
              "(reading turned into charge at the fit's gain, less the electrode's net charge) in the first "
              "and the last record, in % of four pulse charges, and the wall voltage at the end.", "",
              "| imbalance (%) | first record | last record | wall voltage at the end (V) |", "|---|---|---|---|"]
    for found in results["steady"]:
        lines.append(f"| {found['imbalance_pct']:g} | {found['error_pct'][0]:.3g} | {found['error_pct'][-1]:.3g} "
                     f"| {found['wall_v'][-1]:.3g} |")
    lines += ["", "## 5 Error budget against the transistors", "",
              "make budget-check ran the model bench with its readout residue fitted (benches/model_readout.sp) "
              "and two balanced transistor records (benches/model_balanced.sp, 150 uA and then 15 uA) at each "
              "corner, from the schematic with the drawn cells extracted. The table below gives the budget's "
              "shares and the transistor record's error in % of four pulse charges, both turned into charge at "
              "the gain of the ideal equation; other terms is the total less the two named shares. The "
              "budget holds the transistors when its total is within a factor of 2 of them.", "",
              "| corner | amplitude | settling | readout | other terms | total | transistors | ratio | "
              "within a factor of 2 |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in budget_check.items():
        for label in ("15u", "150u"):
            settling, readout, total = (values[f"budget_{label}_{term}_pct"] for term in ("settling", "readout", "total"))
            ratio = values[f"ratio_{label}"]
            lines.append(f"| {corner} | {label}A | {settling:.3g} | {readout:.3g} | {total - settling - readout:.3g} "
                         f"| {total:.3g} | {values[f'transistors_{label}_pct']:.3g} | {ratio:.3g} "
                         f"| {'yes' if 0.5 <= ratio <= 2 else 'no'} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (5, 6):
        raise RecordError("usage: python3 -m nakim.longrecords FITS SPREAD BUDGET OUT DOC [LABEL]")
    fits_folder, spread_folder, budget_folder, out, doc = arguments[:5]
    label = arguments[5] if len(arguments) == 6 else ""
    fits = corner_fits(fits_folder)
    sigmas = spread(spread_folder)
    budget_check = budgets(budget_folder)
    typical = fits["typical"]
    results = {
        "linearity": {corner: linearity(fit) for corner, fit in fits.items()},
        "gain": {corner: gain_steps(fit) for corner, fit in fits.items()},
        "residual": residual_draws(typical, sigmas),
        "steady": [steady_pairs(typical, value) for value in (0.0, 0.01)],
    }
    os.makedirs(out, exist_ok=True)
    files = {
        "linearity.json": {"amplitude_ua": [value * 1e6 for value in CURRENTS],
                           "imbalance_pct": [value * 100 for value in IMBALANCES],
                           "reading_mv": results["linearity"]["typical"]["reading_mv"]},
        "gain.json": {"amplitude_ua": results["gain"]["typical"]["amplitude_ua"],
                      "gain_mv_per_nc": results["gain"]["typical"]["gain_mv_per_nc"]},
        "residual.json": results["residual"],
        "records.json": {**results, "sigmas": sigmas, "budget_check": budget_check},
    }
    for name, content in files.items():
        with open(os.path.join(out, name), "w") as handle:
            json.dump(content, handle)
    with open(doc, "w") as handle:
        handle.write(document(fits_folder, spread_folder, sigmas, results, budget_check, label))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, model.ModelError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
