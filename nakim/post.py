# ------------------------------------------------------------------------------
# post.py  figures of the whole-chain benches from their tables
# ------------------------------------------------------------------------------
"""Run after a deck as `python3 -m nakim.post BENCH`, in the project root.

Each deck writes one wrdata table of its transient into its run folder
($SIGNOFF_DIR), and this prints the bench's figures as `name = value`.
"""

import os
import sys

from nakim import measure

# Column names as ngspice's wrdata writes them, and the names used here
COLUMNS = {"time": "time", "v(valid)": "valid", "v(outp)": "outp", "v(outn)": "outn",
           "i(vel)": "iel", "v(cath)": "cath", "v(anod)": "anod"}


# --- inputs -------------------------------------------------------------------

def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


# The chain bench adds the copy output and the reset level
PARK = {"v(xmeter.icpy)": "icpy", "v(xmeter.vrst)": "vrst"}


def run(folder, name, count, vddd, extra=None):
    """The records of a deck's one transient, and the table they came from."""
    columns = {**COLUMNS, **(extra or {})}
    table = measure.read_table(os.path.join(folder, f"{name}.txt"), list(columns))
    table = {columns[column]: values for column, values in table.items()}
    return measure.records(table, vddd, count), table


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_record(name, one):
    show(f"reading_{name}_mv", one.reading * 1e3)
    show(f"net_{name}_nc", one.net_charge * 1e9)


# --- benches ------------------------------------------------------------------

def chain(folder, vdd, vddd):
    (positive, negative), table = run(folder, "chain", 2, vddd, PARK)
    show("valid_count", measure.strobe_count(table, vddd))
    show("park_error_mv", measure.worst_park_error(table, vddd) * 1e3)
    show_record("pos", positive)
    show_record("neg", negative)
    show("gain_mv_per_nc", measure.gain_mv_per_nc(positive, negative))
    show("cm_error_mv", measure.worst_common_mode_error([positive, negative], vdd) * 1e3)


def scale(folder, vdd, vddd):
    (low_pos, low_neg, high_pos, high_neg), _ = run(folder, "scale", 4, vddd)
    low = measure.gain_mv_per_nc(low_pos, low_neg)
    high = measure.gain_mv_per_nc(high_pos, high_neg)
    show("gain_15u_mv_per_nc", low)
    show("gain_150u_mv_per_nc", high)
    show("gain_change_pct", measure.change_pct(low, high))


LINEARITY = ["m100", "m050", "zero", "p050", "p100"]


def linearity(folder, vdd, vddd):
    found, _ = run(folder, "linearity", len(LINEARITY), vddd)
    for name, one in zip(LINEARITY, found):
        show_record(name, one)
    charges = [one.net_charge for one in found]
    readings = [one.reading for one in found]
    show("deviation_pct", measure.straight_line_deviation_pct(charges, readings, LINEARITY.index("p100")))


def residual(folder, vdd, vddd):
    (balanced, calibration), _ = run(folder, "residual", 2, vddd)
    show_record("balanced", balanced)
    show_record("calibration", calibration)
    show("residual_pct", measure.residual_pct(balanced, calibration))


BENCHES = {"chain": chain, "scale": scale, "linearity": linearity, "residual": residual}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m nakim.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[arguments[0]](folder, supply("vdd"), supply("vddd"))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
