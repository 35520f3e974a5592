#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# table.py  crossing runs into doc/crossings.md
# ------------------------------------------------------------------------------
"""python3 crossings/table.py RUNS HEADROOM OUTPUT --benches ... --corners ...

Exits 1 after writing the file when a run crashed, printed nothing or left a
row without a value, and 2 without writing it when a run folder is missing
or cannot be read.
"""

import argparse
import datetime
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from runs import (FAILED, Folder, RunError, write_document, check_agreement, configuration, corner_table,  # noqa: E402
                  number, read_folder, rows_of, run_table, table, verdicts_of)

from nakim import records  # noqa: E402
from nakim.measure import MeasureError, Record  # noqa: E402

CONFIG = "crossings/crossings.toml"
HEADROOM_CORNER = "ss_passives_low"


# --- inputs -------------------------------------------------------------------

def vddd_of(config, corner):
    for found in config["corner"]:
        if found["name"] == corner:
            return found.get("params", {}).get("vddd", 1.2)
    raise RunError(f"no corner {corner}")


def record_of(run):
    """The single record of a run's printed figures."""
    return Record(run.figure("reading_mv") * 1e-3, 0.0, 1, run.figure("net_nc") * 1e-9,
                  run.figure("pulse_nc") * 1e-9)


def failures(folder, config):
    """(bench, where, reason) of every run that failed or left a row without a value."""
    found = []
    for run in folder.runs:
        if run.failure:
            found.append((run.bench, run.where, run.failure))
            continue
        for row, _, status in verdicts_of(run, folder, config):
            if status in FAILED and status != "missed":
                found.append((run.bench, run.where, f"row {row['name']}: {status}"))
    return found


# --- headroom -------------------------------------------------------------------

def chain_reference(main, config, samples):
    """Gain (V/C) and copy ratio of the chain's +1 % record at the headroom corner.

    The ratio is weighed with the median capacitance of the samples' spare
    bank, since the chain bench has none.
    """
    chain = [run for run in main.runs if run.bench == "chain" and run.corner == HEADROOM_CORNER]
    if not chain or chain[0].failure:
        return None, None, f"the chain run at {HEADROOM_CORNER} gave no gain"
    gain = chain[0].figure("gain_mv_per_nc") * 1e6
    capacitances = [run.figure("capacitance_pf") * 1e-12 for run in samples if not run.failure]
    if not capacitances:
        return gain, None, "no sample weighed the capacitors"
    try:
        table_ = records.table_of(chain[0].folder, "chain", {**records.COLUMNS, **records.LEVELS})
        ratio = records.copy_ratio(table_, vddd_of(config, HEADROOM_CORNER), statistics.median(capacitances))
    except MeasureError as error:
        return gain, None, f"the chain run's copy ratio: {error}"
    return gain, ratio, ""


HEADROOM_COLUMNS = [("capacitor_min_v", "lowest CA or CB (V)"), ("ca_min_v", "lowest CA (V)"),
                    ("cb_min_v", "lowest CB (V)"), ("follower_min_v", "lowest FA or FB (V)"),
                    ("output_min_v", "lowest output (V)"), ("output_max_v", "highest output (V)"),
                    ("reading_mv", "reading (mV)"), ("net_nc", "net charge (nC)"),
                    ("copy_ratio_permille", "copy ratio (1/1000)")]


def headroom_section(head, main, config):
    samples = [run for run in head.runs if run.bench == "headroom"]
    gain, reference_ratio, note = chain_reference(main, config, samples)
    lines = []
    ratios = {}
    for run in samples:
        if run.failure:
            lines.append([run.variant or run.where] + ["none"] * (len(HEADROOM_COLUMNS) + 2) + [run.failure])
            continue
        record = record_of(run)
        ratio = run.figure("copy_ratio_permille") * 1e-3
        ratios[run.variant] = ratio
        plain = records.corrected_error_pct(record, gain) if gain else None
        scaled = records.corrected_error_pct(record, gain, ratio, reference_ratio) if reference_ratio else None
        unmet = [f"{row['name']} {status}" for row, _, status in verdicts_of(run, head, config) if status != "met"]
        lines.append([run.variant] + [number(run.figure(name)) for name, _ in HEADROOM_COLUMNS]
                     + [number(plain) or "none", number(scaled) or "none", ", ".join(unmet) or "all met"])

    text = ["## 4 Case C2: headroom at ss_passives_low", ""]
    text.append(f"One record at 150 uA with +5 % imbalance was run at {HEADROOM_CORNER} over a fixed-seed "
                f"mismatch run of {len(samples)} samples (bench headroom, extracted copy, integrator and "
                "capacitor bank). The lowest levels are taken from the record's first flag to the end of the "
                "run. The follower's sink has its source on VSS, so the lowest follower output is also the "
                "sink's lowest drain-source voltage. The copy ratio is the charge into CA and CB (their falls "
                "over each phase times the capacitance of a spare bank ramped in the same run) over the "
                "electrode charge, so it leaves out about 0.3 % of wire and switch load.")
    text.append("")
    if gain:
        text.append(f"The errors are in percent of four pulse charges. The first uses the gain of the chain "
                    f"bench at {HEADROOM_CORNER} in the same run ({gain * 1e-6:.4g} mV/nC). The second scales "
                    "that gain by the sample's copy ratio over the ratio of the chain's +1 % record"
                    + (f" ({reference_ratio * 1e3:.5g}/1000)" if reference_ratio else "")
                    + ", which removes the copy's mismatch and leaves the loss of range.")
    if note:
        text.append(f"Note: {note}.")
    text += ["", "The samples are given below.", ""]
    text.append(table(["sample"] + [label for _, label in HEADROOM_COLUMNS]
                      + ["error at chain gain (%)", "error at ratio-scaled gain (%)", "rows not met"], lines))
    text.append("")
    if ratios:
        largest = records.largest(ratios)
        run = next(run for run in samples if run.variant == largest)
        text += [f"The largest copy ratio is that of {largest}. Its figures and rows are given below.", "",
                 run_table(run, head, config), ""]
    good = [run for run in samples if not run.failure]
    if len(good) >= 3:
        ratio_values = [run.figure("copy_ratio_permille") for run in good]
        mean, sigma = records.spread(ratio_values)
        high = mean + 3 * sigma
        lines = [[label, number(records.level_at(ratio_values, [run.figure(name) for run in good], high))]
                 for name, label in (("capacitor_min_v", "lowest CA or CB (V)"),
                                     ("follower_min_v", "lowest FA or FB (V)"),
                                     ("output_min_v", "lowest output (V)"))]
        text += [f"The copy ratio over the samples is {mean:.5g}/1000 with a sigma of {sigma / mean * 100:.3g} %. "
                 f"The levels at its mean plus three sigma ({high:.5g}/1000), taken from the straight line "
                 "through the samples, are given below. They are an estimate beyond the samples drawn.", "",
                 table(["level", "at three sigma"], lines), ""]
    verdicts = [[name, verdict["limit"], verdict["worst"], verdict["where"], verdict["status"]]
                for name, verdict in head.verdicts.items()]
    if verdicts:
        text += ["signoff's own verdict on the headroom rows is given below.", "",
                 table(["row", "limit", "worst", "where", "status"], verdicts), ""]
    return text


# --- document -------------------------------------------------------------------

def document(main, head, config, config_path, corners, benches, today):
    rows = rows_of(config)
    text = ["# Nakim meter at the crossings", ""]
    text.append(f"This file is generated by crossings/table.py from the signoff sim runs of {config_path} in "
                f"{main.path} and {head.path}, and was made on {today}. Edit the generator or rerun "
                "`make crossings`, not this file.")
    text += ["", "## 1 Crossings", ""]
    text.append("The meter was run at the crossings below, which lie inside the specification's supply range "
                "(3.0 to 3.6 V) and temperature range (0 to 70 C) away from the three sign-off corners, with "
                "the kit's passives set against the transistors in the last two. Every block's shortest bench "
                "and the whole-chain bench ran at each. The overvoltage bench ran at each of the standing "
                "imbalances of its rows. The copy, the integrator and the capacitor bank are simulated from "
                "their extracted layouts and every other block from its schematic.")
    text += ["", corner_table(config, corners), ""]
    text.append(f"The benches were {', '.join(benches)}.")

    text += ["", "## 2 Summary", ""]
    text.append("signoff's own verdict on each row over all the crossings is given below. The crossings are "
                "given in place of each row's own corners, so a row that the configuration holds at typical "
                "alone (function_typical among them) is judged here too.")
    text += ["", table(["row", "limit", "worst", "where", "status"],
                       [[name, verdict["limit"], verdict["worst"], verdict["where"], verdict["status"]]
                        for name, verdict in main.verdicts.items() if name in rows]), ""]
    failed = failures(main, config) + failures(head, config)
    missed = [(run.bench, run.where, row["name"], number(value))
              for folder in (main, head) for run in folder.runs
              for row, value, status in verdicts_of(run, folder, config) if status == "missed"]
    if missed:
        text += ["The rows missed in a run are listed below.", "",
                 table(["bench", "where", "row", "value"], missed), ""]
    else:
        text += ["No run missed a row.", ""]
    if failed:
        text += ["The runs that failed or left a row without a value are listed below.", "",
                 table(["bench", "where", "reason"], failed), ""]
    else:
        text += ["Every run printed its figures.", ""]

    text += ["## 3 Runs", ""]
    for number_, corner in enumerate(corners, start=1):
        text += [f"### 3.{number_} {corner}", ""]
        for run in main.runs:
            if run.corner != corner:
                continue
            title = f"{run.bench} {run.variant}".strip()
            text.append(f"The figures that {title} printed at {corner} are given below."
                        + (f" The run failed: {run.failure}." if run.failure else ""))
            text += ["", run_table(run, main, config), ""]

    text += headroom_section(head, main, config)
    return "\n".join(text).rstrip() + "\n", failed


def merged(folders):
    """One folder of the runs and verdicts of several signoff sim folders."""
    runs_ = [run for folder in folders for run in folder.runs]
    values = {key: value for folder in folders for key, value in folder.values.items()}
    verdicts = {key: value for folder in folders for key, value in folder.verdicts.items()}
    return Folder(" and ".join(folder.path for folder in folders), runs_, values, verdicts)


def read_runs(paths, config, benches, corners):
    """The runs of the benches, each from the folder that holds it.

    A bench that no folder holds is read from the first, where it comes back
    as failed runs.
    """
    folders = []
    for index, path in enumerate(paths):
        held = [bench for bench in benches if os.path.isdir(os.path.join(path, "spec", bench))
                or (index == 0 and not any(os.path.isdir(os.path.join(other, "spec", bench)) for other in paths))]
        folders.append(read_folder(path, config, held, corners))
    found = merged(folders)
    found.runs.sort(key=lambda run: (corners.index(run.corner), benches.index(run.bench), run.order))
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="crossings/table.py")
    parser.add_argument("output")
    parser.add_argument("--runs", nargs="+", required=True)
    parser.add_argument("--headroom", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args(arguments)
    benches = options.benches.split()
    corners = options.corners.split(",")
    try:
        config = configuration(options.config)
        main_runs = read_runs(options.runs, config, benches, corners)
        head_runs = read_folder(options.headroom, config, ["headroom"], [HEADROOM_CORNER])
        check_agreement(main_runs, config)
        check_agreement(head_runs, config)
        text, failed = document(main_runs, head_runs, config, options.config, corners, benches,
                                datetime.date.today().isoformat())
    except (RunError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return write_document(options.output, text, failed)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
