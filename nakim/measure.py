# ------------------------------------------------------------------------------
# measure.py  waveform measurements of the whole-chain benches
# ------------------------------------------------------------------------------
"""Readings, charges and figures taken from ngspice wrdata tables."""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A table or a waveform that cannot give the figure asked for."""


# --- tables -------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty table")
    names = [name.lower() for name in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column} (has {' '.join(header)})")
        table[column] = data[:, names.index(column.lower())]
    time = table[columns[0]]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


# --- edges and charges --------------------------------------------------------

def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def integrate(time, current, start, stop):
    """Charge of current between start and stop, trapezoidal on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s lies outside the run")
    return float(np.interp(instant, time, signal))


# --- records ------------------------------------------------------------------

@dataclass
class Record:
    reading: float        # OUTP - OUTN while VALID is high (V)
    common_mode: float    # (OUTP + OUTN) / 2 at the same instant (V)
    strobes: int          # VALID strobes within the record
    net_charge: float     # cathodic minus anodic charge over the record (C)
    pulse_charge: float   # charge of the record's first cathodic phase (C)


PAIRS = 4


def records(table, vddd, count):
    """The first count four-pair records of a run, which follow each other.

    The electrode current is positive from EL1 into RS, which is the anodic
    direction, so the cathodic charge is the negative of its integral.  A
    record's net imbalance is taken over the whole span from its first
    cathodic flag to its last anodic flag's fall plus one clock, so every
    edge and tail of the DAC is counted.  Its reading is taken in the middle
    of the VALID strobe that follows its last pair.
    """
    time = table["time"]
    threshold = vddd / 2
    valid = rising_edges(time, table["valid"], threshold)
    valid_end = falling_edges(time, table["valid"], threshold)
    cathodic = rising_edges(time, table["cath"], threshold)
    cathodic_end = falling_edges(time, table["cath"], threshold)
    anodic_end = falling_edges(time, table["anod"], threshold)
    pairs = count * PAIRS
    if len(cathodic) < pairs or len(cathodic_end) < pairs or len(anodic_end) < pairs:
        raise MeasureError(f"{len(cathodic)} cathodic and {len(anodic_end)} anodic phases, {pairs} needed")
    found = []
    for index in range(count):
        first = index * PAIRS
        start = cathodic[first] - 1e-6
        stop = anodic_end[first + PAIRS - 1] + 50e-6
        following = cathodic[first + PAIRS] if len(cathodic) > first + PAIRS else time[-1]
        strobes = valid[(valid > stop) & (valid < following)]
        if len(strobes) == 0:
            raise MeasureError(f"no VALID strobe after record {index + 1}")
        ends = valid_end[valid_end > strobes[0]]
        if len(ends) == 0:
            raise MeasureError(f"VALID of record {index + 1} never falls")
        middle = 0.5 * (strobes[0] + ends[0])
        outp = value_at(time, table["outp"], middle)
        outn = value_at(time, table["outn"], middle)
        net = -integrate(time, table["iel"], start, stop)
        pulse = -integrate(time, table["iel"], start, cathodic_end[first] + 25e-6)
        found.append(Record(outp - outn, 0.5 * (outp + outn), len(strobes), net, pulse))
    return found


def worst_park_error(table, vddd):
    """Largest distance of ICPY from VRST just before any phase flag rises (V).

    ICPY must be parked on VRST between phases, so every phase starts from
    the same node voltage.
    """
    time = table["time"]
    starts = np.concatenate([rising_edges(time, table[flag], vddd / 2) for flag in ("cath", "anod")])
    if len(starts) == 0:
        raise MeasureError("no phase flag")
    before = starts - 0.5e-6
    before = before[before > time[0]]
    if len(before) == 0:
        raise MeasureError("no phase starts after the run's first point")
    gap = np.interp(before, time, table["icpy"]) - np.interp(before, time, table["vrst"])
    return float(np.max(np.abs(gap)))


def strobe_count(table, vddd):
    return len(rising_edges(table["time"], table["valid"], vddd / 2))


# --- figures ------------------------------------------------------------------

def gain_mv_per_nc(positive, negative):
    """Reading per nC of net imbalance from two records of opposite sign."""
    charge = positive.net_charge - negative.net_charge
    if abs(charge) < 1e-15:
        raise MeasureError("the two records carry the same net charge")
    return (positive.reading - negative.reading) / charge * 1e-6


def worst_common_mode_error(records, vdd):
    """Largest distance of a record's output common mode from VDD/2 (V)."""
    if not records:
        raise MeasureError("no record")
    return max(abs(one.common_mode - vdd / 2) for one in records)


def straight_line_deviation_pct(charges, readings, full_scale_index):
    """Largest distance from the least-squares line, as a share of the reading at full scale."""
    charges = np.asarray(charges, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if len(charges) < 3 or len(charges) != len(readings):
        raise MeasureError("a straight-line fit needs three or more records")
    slope, offset = np.polyfit(charges, readings, 1)
    scale = abs(slope * charges[full_scale_index])
    if scale == 0:
        raise MeasureError("the full-scale record reads zero")
    return float(np.max(np.abs(readings - (slope * charges + offset))) / scale * 100)


def change_pct(first, second):
    """Relative change from second to first, in percent, always positive."""
    if second == 0 or not (math.isfinite(first) and math.isfinite(second)):
        raise MeasureError("no reference value")
    return abs(first / second - 1) * 100


def residual_pct(balanced, calibration, gain_per_coulomb=None):
    """Error of a balanced record in percent of four pulse charges.

    The gain comes from the calibration record against the balanced one, so
    the meter's own offset does not enter it.  The residual is the reading
    turned into charge, less the true net charge of the balanced record.
    """
    if gain_per_coulomb is None:
        charge = calibration.net_charge - balanced.net_charge
        if abs(charge) < 1e-15:
            raise MeasureError("the calibration record carries no net charge")
        gain_per_coulomb = (calibration.reading - balanced.reading) / charge
    if gain_per_coulomb == 0:
        raise MeasureError("zero gain")
    error = balanced.reading / gain_per_coulomb - balanced.net_charge
    return error / (4 * balanced.pulse_charge) * 100
