#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py  mismatch and interface runs into doc/mismatch.md
# ------------------------------------------------------------------------------
"""python3 crossings/mismatch.py RATIO RESIDUAL RECORDS OUTPUT

Exits 1 after writing the file when a run failed or the offset record misses
its bound, and 2 without writing it when a run folder is missing or cannot
be read.
"""

import argparse
import datetime
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from runs import RunError, configuration, number, read_folder, rows_of, table, write_document  # noqa: E402

from nakim import records  # noqa: E402
from nakim.measure import MeasureError, records as records_of  # noqa: E402

CONFIG = "crossings/crossings.toml"
OFFSET_LIMIT = 0.02     # % of four pulse charges, finding R1 of the design review
HOT = ["fast", "ff_hot_low"]


def only(folder, bench, corner):
    found = [run for run in folder.runs if run.bench == bench and run.corner == corner]
    if len(found) != 1:
        raise RunError(f"{folder.path}: {len(found)} runs of {bench} at {corner}")
    return found[0]


def vddd_of(config, corner):
    for found in config["corner"]:
        if found["name"] == corner:
            return found.get("params", {}).get("vddd", 1.2)
    raise RunError(f"no corner {corner}")


def single_record(run, vddd, columns=records.COLUMNS):
    table_ = records.table_of(run.folder, run.bench, columns)
    return records_of(table_, vddd, 1)[0], table_


# --- copy ratio against current -------------------------------------------------

def ratio_section(folder, config):
    runs = [run for run in folder.runs if run.bench == "ratio_spread"]
    lines = []
    changes = []
    failed = []
    for run in runs:
        if run.failure:
            failed.append((run.bench, run.where, run.failure))
            lines.append([run.variant or run.where, "none", "none", "none", run.failure])
            continue
        change = run.figure("ratio_change_pct")
        changes.append(change)
        lines.append([run.variant, number(run.figure("ratio_15u")), number(run.figure("ratio_150u")),
                      number(change), ""])
    rows = rows_of(config)
    text = ["## 1 Copy ratio against current", ""]
    text.append(f"Bench ratio_spread sweeps the sink drain from 1.0 to 3.5 V at 15 uA and then at 150 uA on one "
                "stage of the ratio bench (sink, extracted copy and their amplifiers), so both currents see the "
                f"same mismatch draw. It ran over a fixed-seed mismatch run of {len(runs)} samples at typical. The "
                "ratio is read at a drain of 2.25 V, and its change is the ratio at 15 uA over the ratio at "
                "150 uA, less one. The reading per nC follows the copy ratio, so the change moves the "
                "gain_flatness figure by as much.")
    if len(changes) >= 2:
        mean, sigma = records.spread(changes)
        share = records.flatness_share_pct(mean, sigma)
        gain_flatness = rows.get("gain_flatness", {}).get("max")
        text += ["", "The spread of the change over the samples is given below.", "",
                 table(["figure", "value"], [["mean (%)", number(mean)], ["sigma (%)", number(sigma)],
                                             ["three sigma (%)", number(3 * sigma)],
                                             ["mean plus three sigma, away from zero (%)", number(share)],
                                             ["share of the gain_flatness limit (%)",
                                              number(share / gain_flatness * 100) if gain_flatness else "none"]]),
                 "", f"The implied gain_flatness share is {share:.3g} % of the {gain_flatness:g} % row, against "
                 "the 2 % that the architecture's budget gives the copy ratio's change with current."]
    else:
        text += ["", "Fewer than two samples gave a figure, so no spread was taken."]
        failed.append(("ratio_spread", "typical", "fewer than two samples"))
    verdict = folder.verdicts.get("copy_ratio_change")
    if verdict:
        text += ["", f"signoff's verdict on row copy_ratio_change ({verdict['limit']} %, three sigma about the "
                     f"mean): {verdict['status']}, worst {verdict['worst']}."]
    text += ["", "The samples are given below.", "",
             table(["sample", "ratio at 15 uA", "ratio at 150 uA", "change (%)", "failure"], lines), ""]
    return text, failed


# --- balanced record at 70 C ------------------------------------------------------

def residual_section(folder, config):
    row = rows_of(config)["residual_15u"]
    lines = []
    failed = []
    for corner in HOT:
        run = only(folder, "residual", corner)
        if run.failure:
            failed.append((run.bench, run.where, run.failure))
            lines.append([corner, "none", "none", "none", run.failure])
            continue
        residual = run.figure("residual_pct")
        inside = row["min"] <= residual <= row["max"]
        lines.append([corner, number(run.figure("reading_balanced_mv")), number(run.figure("net_balanced_nc")),
                      number(residual), "inside" if inside else "outside"])
    text = ["## 2 Balanced record at 70 C", ""]
    text.append("The residual bench (a balanced four-pair record at 15 uA, no mismatch) ran at the fast corner "
                "and at ff_hot_low, where the copy's internal node leaks most between phases. The residual is "
                f"read at the nominal gain in percent of four pulse charges, against the specification's "
                f"{row['min']:g} to {row['max']:g} % (row residual_15u, which is judged at typical over "
                "mismatch). The figures are given below.")
    text += ["", table(["corner", "reading (mV)", "net charge (nC)", "residual (%)", "against the row's limit"],
                       lines), ""]
    return text, failed


# --- offset and late gate -----------------------------------------------------------

def interface_sections(folder, config):
    vddd = vddd_of(config, "typical")
    failed = []
    chain = only(folder, "chain", "typical")
    offset = only(folder, "offset", "typical")
    late = only(folder, "late_gate", "typical")
    for run in (chain, offset, late):
        if run.failure:
            failed.append((run.bench, run.where, run.failure))

    text = ["## 3 Accumulator OTA offset", ""]
    text.append("A copy of the top cell with 10 mV in series with the accumulator OTA's non-inverting input "
                "(written by make mismatch into build/offset/meter.sp) ran the first record of the chain bench, "
                "+1 % at 150 uA, at typical. The design review of the architecture (finding R1) asks that it "
                f"read within {OFFSET_LIMIT:g} % of four pulse charges of the same record without the offset, "
                "which is the chain bench's first record in the same run. Both are read with the chain's gain.")
    passed = None
    if chain.failure or offset.failure:
        text += ["", "No comparison was made, because a run failed: "
                 + "; ".join(f"{run.bench}: {run.failure}" for run in (chain, offset) if run.failure) + "."]
    else:
        gain = chain.figure("gain_mv_per_nc") * 1e6
        reference, reference_table = single_record(chain, vddd, {**records.COLUMNS})
        shifted, _ = single_record(offset, vddd, records.OFFSET)
        shift = records.shift_pct(shifted, reference, gain)
        passed = abs(shift) <= OFFSET_LIMIT
        text += ["", "The two records are given below.", "",
                 table(["record", "reading (mV)", "net charge (nC)", "pulse charge (nC)", "OTA offset (mV)"],
                       [["chain, +1 %", number(reference.reading * 1e3), number(reference.net_charge * 1e9),
                         number(reference.pulse_charge * 1e9), "0"],
                        ["offset, +1 %", number(shifted.reading * 1e3), number(shifted.net_charge * 1e9),
                         number(shifted.pulse_charge * 1e9), number(offset.figure("offset_mv"))]]),
                 "", f"With the chain's gain of {gain * 1e-6:.4g} mV/nC the offset moves the record by "
                 f"{shift:.3g} % of four pulse charges, so the bound of {OFFSET_LIMIT:g} % is "
                 f"{'met' if passed else 'missed'}."]
        if not passed:
            failed.append(("offset", "typical", f"shift {shift:.3g} % against {OFFSET_LIMIT:g} %"))

    text += ["", "## 4 Sink gate released late", ""]
    text.append("The stimulator's DAC stand-in holds its current and its gate release for tlate after each flag "
                "falls. The late_gate bench sets tlate to 5 us and runs the same +1 % record at 150 uA at "
                "typical, against the chain bench's first record, where the interface rule (SNKG at VSS within "
                "1 us of the flag's fall) is obeyed. The error of each record is its reading turned into charge "
                "with the chain's gain, less its net electrode charge, in percent of four pulse charges. The "
                "release is the longest time from a flag's fall until the electrode current is under half its "
                "phase level. Note that the route stays closed until the first clock edge after the flag falls, about "
                "24 us later, so charge within that span is still integrated. This case shows the error that "
                "the rule prevents and is not judged.")
    if chain.failure or late.failure:
        text += ["", "No comparison was made, because a run failed: "
                 + "; ".join(f"{run.bench}: {run.failure}" for run in (chain, late) if run.failure) + "."]
    else:
        gain = chain.figure("gain_mv_per_nc") * 1e6
        reference, reference_table = single_record(chain, vddd)
        delayed, _ = single_record(late, vddd)
        lines = []
        for name, one, release in (("chain, rule obeyed", reference, records.release_us(reference_table, vddd)),
                                   ("late_gate, 5 us late", delayed, late.figure("release_us"))):
            lines.append([name, number(one.reading * 1e3), number(one.net_charge * 1e9), number(release),
                          number(records.corrected_error_pct(one, gain))])
        text += ["", "The two records are given below.", "",
                 table(["record", "reading (mV)", "net charge (nC)", "release (us)", "error (%)"], lines), "",
                 f"The late release moves the error by {records.shift_pct(delayed, reference, gain):.3g} % of "
                 "four pulse charges."]
    return text + [""], failed, passed


def document(ratio, residual, interface, config, today):
    text = ["# Nakim mismatch and interface records", ""]
    text.append(f"This file is generated by crossings/mismatch.py from the signoff sim runs in {ratio.path}, "
                f"{residual.path} and {interface.path}, and was made on {today}. Edit the generator or rerun "
                "`make mismatch`, not this file. The copy, the integrator and the capacitor bank are simulated "
                "from their extracted layouts and every other block from its schematic.")
    text.append("")
    failed = []
    for section in (ratio_section(ratio, config), residual_section(residual, config)):
        text += section[0]
        failed += section[1]
    more, failures, _ = interface_sections(interface, config)
    text += more
    failed += failures
    if failed:
        text += ["## 5 Failures", "", "The runs and checks that failed are listed below.", "",
                 table(["bench", "where", "reason"], failed), ""]
    return "\n".join(text).rstrip() + "\n", failed


def main(arguments):
    parser = argparse.ArgumentParser(prog="crossings/mismatch.py")
    parser.add_argument("ratio")
    parser.add_argument("residual")
    parser.add_argument("records")
    parser.add_argument("output")
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args(arguments)
    try:
        config = configuration(options.config)
        ratio = read_folder(options.ratio, config, ["ratio_spread"], ["typical"])
        residual = read_folder(options.residual, config, ["residual"], HOT)
        interface = read_folder(options.records, config, ["chain", "offset", "late_gate"], ["typical"])
        text, failed = document(ratio, residual, interface, config, datetime.date.today().isoformat())
    except (RunError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return write_document(options.output, text, failed)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
