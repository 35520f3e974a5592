# ------------------------------------------------------------------------------
# records.py  figures of the crossing, mismatch and interface records
# ------------------------------------------------------------------------------
"""Run after a deck as `python3 -m nakim.records BENCH`, in the project root.

The decks write wrdata tables into their run folder ($SIGNOFF_DIR), and this
prints the figures as `name = value`.  The table generators in crossings/ use
the same functions to compare records of different runs.
"""

import math
import sys

import numpy as np

from nakim.measure import (NOMINAL_GAIN, PAIRS, MeasureError, charge_error_pct, falling_edges, integrate,
                           records, rising_edges, value_at)
from nakim.post import dispatch, show, table_of

# Column names as ngspice's wrdata writes them, and the names used here
COLUMNS = {"time": "time", "v(valid)": "valid", "v(outp)": "outp", "v(outn)": "outn",
           "i(vel)": "iel", "v(cath)": "cath", "v(anod)": "anod"}
LEVELS = {"v(xmeter.ca)": "ca", "v(xmeter.cb)": "cb"}
HEADROOM = {**COLUMNS, **LEVELS, "v(xmeter.fa)": "fa", "v(xmeter.fb)": "fb",
            "v(probe_ca)": "probe", "i(vprobe_sense)": "iprobe"}
OFFSET = {**COLUMNS, "v(xmeter.sump)": "sump", "v(xmeter.sump_offset)": "inp"}
RATIO = {"v-sweep": "drain", "i(vsd)": "sink", "i(vcp)": "copy"}

HOLD         = 40e-6             # a phase's capacitor step is read this long after its flag falls
LEAD         = 1e-6              # and this long before its flag rises
PROBE        = (200e-6, 400e-6)  # inside the ramp of the spare bank
MIDDLE_DRAIN = 2.25              # the ratio is read in the middle of the drain sweep (V)


# --- levels -------------------------------------------------------------------

def lowest(time, signal, start):
    """Lowest level of signal from start to the end of the run."""
    after = signal[time >= start]
    if len(after) == 0:
        raise MeasureError(f"nothing after {start:g} s")
    return float(after.min())


def highest(time, signal, start):
    return -lowest(time, -signal, start)


# --- copy ratio -----------------------------------------------------------------

def phase_windows(table, vddd, count=PAIRS):
    """(start, stop) of every phase of the first count pairs, cathodic and anodic.

    A window opens LEAD before its flag rises and closes HOLD after the flag
    falls, after the route has opened on the next clock edge.
    """
    time = table["time"]
    windows = []
    for flag in ("cath", "anod"):
        rises = rising_edges(time, table[flag], vddd / 2)
        falls = falling_edges(time, table[flag], vddd / 2)
        if len(rises) < count:
            raise MeasureError(f"{len(rises)} {flag} phases, {count} needed")
        for rise in rises[:count]:
            after = falls[falls > rise]
            if len(after) == 0:
                raise MeasureError(f"the {flag} flag at {rise:g} s never falls")
            windows.append((rise - LEAD, after[0] + HOLD))
    return sorted(windows)


def capacitance(time, voltage, current, start, stop):
    """Charge into a capacitor over its voltage step between start and stop (F)."""
    step = value_at(time, voltage, stop) - value_at(time, voltage, start)
    if abs(step) < 0.1:
        raise MeasureError(f"the capacitor moves by {step:.3g} V, too little to weigh it")
    found = integrate(time, current, start, stop) / step
    if found <= 0:
        raise MeasureError("the capacitor takes charge against its voltage step")
    return found


def copy_ratio(table, vddd, capacitor, count=PAIRS):
    """Charge into CA and CB over the electrode charge, over every phase of a record.

    Each phase's charge is the capacitor value times the fall of CA and CB
    across its window.  The one not routed holds, so both are summed and no
    choice is made.
    """
    time = table["time"]
    into = 0.0
    electrode = 0.0
    for start, stop in phase_windows(table, vddd, count):
        for plate in ("ca", "cb"):
            into += capacitor * (value_at(time, table[plate], start) - value_at(time, table[plate], stop))
        electrode += abs(integrate(time, table["iel"], start, stop))
    if electrode == 0:
        raise MeasureError("no electrode charge")
    if into <= 0:
        raise MeasureError("the capacitors gained charge over the record")
    return into / electrode


# --- copy ratio against current -------------------------------------------------

def ratio_at(drain, sink, copy, level=MIDDLE_DRAIN):
    """Copy-to-sink ratio at one drain level of a DC sweep."""
    if not drain[0] <= level <= drain[-1]:
        raise MeasureError(f"the sweep does not reach {level} V")
    ratio = copy / sink
    if np.any(sink <= 0) or np.any(copy <= 0):
        raise MeasureError("a sink or copy current is not positive")
    return float(np.interp(level, drain, ratio))


def ratio_change_pct(ratio_low, ratio_high):
    """Ratio at 15 uA over the ratio at 150 uA, less one, in percent, signed."""
    if not (ratio_low > 0 and ratio_high > 0):
        raise MeasureError("a ratio is not positive")
    return (ratio_low / ratio_high - 1) * 100


def spread(values):
    """Mean and sample standard deviation of the finite figures of a mismatch run."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    return float(values.mean()), float(values.std(ddof=1))


def flatness_share_pct(mean, sigma):
    """Move of the reading per nC between 15 and 150 uA that the ratio change implies.

    The reading per nC follows the copy ratio, so its change is the ratio's,
    taken at its mean plus three sigma away from zero.
    """
    return abs(mean) + 3 * sigma


def level_at(ratios, levels, ratio):
    """A node level at a copy ratio, from the straight line through the samples."""
    ratios = np.asarray(ratios, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(ratios) < 3 or len(ratios) != len(levels) or np.ptp(ratios) == 0:
        raise MeasureError("a straight line needs three or more samples of different ratio")
    slope, offset = np.polyfit(ratios, levels, 1)
    return float(slope * ratio + offset)


def largest(values):
    """Key of the largest of a {key: value} mapping, the first of equals."""
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=values.get)


# --- records against each other ---------------------------------------------------

def shift_pct(record, reference, gain):
    """Difference of two records' charge errors, in percent of four pulse charges.

    Both are read with the same gain (V/C), so a record that carries the same
    net charge moves by its change in reading alone.
    """
    return charge_error_pct(record, gain) - charge_error_pct(reference, gain)


def corrected_error_pct(record, gain, ratio=None, reference_ratio=None):
    """Charge error of a record with the gain scaled by its copy ratio over a reference.

    A sample of a mismatch run reads its own copy ratio's share high or low,
    which is a gain error, not a loss of range.
    """
    if ratio is not None:
        if not (reference_ratio and reference_ratio > 0 and ratio > 0):
            raise MeasureError("no reference copy ratio")
        gain = gain * ratio / reference_ratio
    return charge_error_pct(record, gain)


def release_us(table, vddd, count=PAIRS):
    """Largest time from a phase flag's fall until the electrode current is below half its phase level (us)."""
    time = table["time"]
    current = np.abs(table["iel"])
    worst = -math.inf
    for start, stop in phase_windows(table, vddd, count):
        fall = stop - HOLD
        middle = 0.5 * (start + LEAD + fall)
        level = value_at(time, current, middle)
        if level <= 0:
            raise MeasureError(f"no electrode current in the phase at {middle:g} s")
        ends = falling_edges(time, current, level / 2)
        ends = ends[ends > middle]
        if len(ends) == 0:
            raise MeasureError(f"the phase at {middle:g} s never ends")
        worst = max(worst, ends[0] - fall)
    return worst * 1e6


# --- benches --------------------------------------------------------------------

def show_record(one):
    show("reading_mv", one.reading * 1e3)
    show("net_nc", one.net_charge * 1e9)
    show("pulse_nc", one.pulse_charge * 1e9)


def headroom(folder, vdd, vddd):
    table = table_of(folder, "headroom", HEADROOM)
    time = table["time"]
    (one,) = records(table, vddd, 1)

    # levels from the first flag on, the power-up left out
    levels = {name: lowest(time, table[name], one.start) for name in ("ca", "cb", "fa", "fb")}
    show("ca_min_v", levels["ca"])
    show("cb_min_v", levels["cb"])
    show("capacitor_min_v", min(levels["ca"], levels["cb"]))
    show("fa_min_v", levels["fa"])
    show("fb_min_v", levels["fb"])
    show("follower_min_v", min(levels["fa"], levels["fb"]))
    show("output_min_v", min(lowest(time, table[name], one.start) for name in ("outp", "outn")))
    show("output_max_v", max(highest(time, table[name], one.start) for name in ("outp", "outn")))

    show_record(one)
    show("error_nominal_pct", charge_error_pct(one, NOMINAL_GAIN))
    capacitor = capacitance(time, table["probe"], table["iprobe"], *PROBE)
    show("capacitance_pf", capacitor * 1e12)
    show("copy_ratio_permille", copy_ratio(table, vddd, capacitor) * 1e3)


def offset(folder, vdd, vddd):
    table = table_of(folder, "offset", OFFSET)
    (one,) = records(table, vddd, 1)
    show_record(one)
    inside = table["time"] >= one.start
    show("offset_mv", float(np.mean(table["inp"][inside] - table["sump"][inside])) * 1e3)
    show("release_us", release_us(table, vddd))


def late_gate(folder, vdd, vddd):
    table = table_of(folder, "late_gate", COLUMNS)
    (one,) = records(table, vddd, 1)
    show_record(one)
    show("release_us", release_us(table, vddd))


def ratio_spread(folder, vdd, vddd):
    found = {}
    for current in ("15u", "150u"):
        table = table_of(folder, f"ratio_{current}", RATIO)
        found[current] = ratio_at(table["drain"], table["sink"], table["copy"])
    show("ratio_15u", found["15u"])
    show("ratio_150u", found["150u"])
    show("ratio_change_pct", ratio_change_pct(found["15u"], found["150u"]))


BENCHES = {"headroom": headroom, "offset": offset, "late_gate": late_gate, "ratio_spread": ratio_spread}


def main(arguments):
    return dispatch(arguments, BENCHES, "nakim.records")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
