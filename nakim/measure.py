# ------------------------------------------------------------------------------
# measure.py  waveform measurements of the benches
# ------------------------------------------------------------------------------
"""Readings, charges and figures taken from ngspice wrdata tables."""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A table or a waveform that cannot give the figure asked for."""


# --- tables -------------------------------------------------------------------

def load(path):
    """Header names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return [name.lower() for name in header], data


def read_table(path, columns):
    """Real columns of a wrdata table, the first of them its increasing scale."""
    names, data = load(path)
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column} (has {' '.join(names)})")
        table[column] = data[:, names.index(column.lower())]
    scale = table[columns[0]]
    if len(scale) < 2 or np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {columns[0]} does not increase")
    return table


def read_complex_table(path, scale, columns):
    """The real scale and complex columns of a wrdata table of an AC analysis.

    wrdata writes a complex vector as two columns under the same name, its
    real part first.
    """
    names, data = load(path)
    if scale.lower() not in names:
        raise MeasureError(f"{path}: no column {scale}")
    table = {scale: data[:, names.index(scale.lower())]}
    for column in columns:
        where = [index for index, name in enumerate(names) if name == column.lower()]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}: no complex column {column}")
        table[column] = data[:, where[0]] + 1j * data[:, where[1]]
    if np.any(np.diff(table[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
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
    start: float = 0.0    # first cathodic flag (s)
    valid: float = 0.0    # rise of the record's VALID strobe (s)


PAIRS = 4
LEAD = 1e-6         # charge window before the first cathodic flag
CLOCK = 50e-6       # charge window after the last anodic flag
SETTLED = 0.5e-6    # levels are read this long before the edge that ends them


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
        start = cathodic[first] - LEAD
        stop = anodic_end[first + PAIRS - 1] + CLOCK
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
        found.append(Record(outp - outn, 0.5 * (outp + outn), len(strobes), net, pulse,
                            cathodic[first], strobes[0]))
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
    before = starts - SETTLED
    before = before[before > time[0]]
    if len(before) == 0:
        raise MeasureError("no phase starts after the run's first point")
    gap = np.interp(before, time, table["icpy"]) - np.interp(before, time, table["vrst"])
    return float(np.max(np.abs(gap)))


def worst_transfer_common_mode(table, first, vdd):
    """Largest distance of the output common mode from VDD/2 before each transfer of a record (V).

    TRF is at VDD levels, and the level is read just before each of its
    falls, when the charge of the transfer has settled on the outputs.
    Exactly four transfers lie between the record's start and its VALID.
    """
    time = table["time"]
    ends = falling_edges(time, table["trf"], vdd / 2)
    ends = ends[(ends > first.start) & (ends < first.valid)]
    if len(ends) != PAIRS:
        raise MeasureError(f"{len(ends)} transfers in the first record, {PAIRS} expected")
    common = 0.5 * (np.interp(ends - SETTLED, time, table["outp"]) + np.interp(ends - SETTLED, time, table["outn"]))
    return float(np.max(np.abs(common - vdd / 2)))


def reset_error(table, first):
    """Largest distance of CA and CB from VRST just before a record's first flag (V)."""
    instant = first.start - SETTLED
    vrst = value_at(table["time"], table["vrst"], instant)
    return max(abs(value_at(table["time"], table[plate], instant) - vrst) for plate in ("ca", "cb"))


def strobe_count(table, vddd):
    return len(rising_edges(table["time"], table["valid"], vddd / 2))


# --- figures of the whole chain -----------------------------------------------

def gain_mv_per_nc(positive, negative):
    """Reading per nC of net imbalance from two records of opposite sign."""
    charge = positive.net_charge - negative.net_charge
    if abs(charge) < 1e-15:
        raise MeasureError("the two records carry the same net charge")
    return (positive.reading - negative.reading) / charge * 1e-6


PHASE = 500e-6


def check_record(record, name, imbalance, current):
    """Fail a record whose pulse or imbalance is not the one the deck sets.

    The pulse charge must be within 10 % of the phase current times 500 us,
    and the net charge must carry the imbalance's sign, so that a deck whose
    records moved cannot give figures under the wrong names.
    """
    expected = current * PHASE
    if abs(record.pulse_charge / expected - 1) > 0.1:
        raise MeasureError(f"record {name}: pulse charge {record.pulse_charge:.4g} C, {expected:.4g} C expected")
    if imbalance != 0 and np.sign(record.net_charge) != np.sign(imbalance):
        raise MeasureError(f"record {name}: net charge {record.net_charge:.4g} C against an imbalance of {imbalance:g}")


def worst_common_mode_error(records, vdd):
    """Largest distance of a record's output common mode from VDD/2 (V)."""
    if not records:
        raise MeasureError("no record")
    return max(abs(one.common_mode - vdd / 2) for one in records)


def straight_line(charges, readings):
    """Slope and offset of the least-squares line through the records."""
    charges = np.asarray(charges, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if len(charges) < 3 or len(charges) != len(readings):
        raise MeasureError("a straight-line fit needs three or more records")
    slope, offset = np.polyfit(charges, readings, 1)
    return float(slope), float(offset)


def straight_line_deviation_pct(charges, readings, full_scale_index):
    """Largest distance from the least-squares line, as a share of the reading at full scale."""
    slope, offset = straight_line(charges, readings)
    charges = np.asarray(charges, dtype=float)
    scale = abs(slope * charges[full_scale_index])
    if scale == 0:
        raise MeasureError("the full-scale record reads zero")
    return float(np.max(np.abs(np.asarray(readings) - (slope * charges + offset))) / scale * 100)


def change_pct(first, second):
    """Relative change from second to first, in percent, always positive."""
    if second == 0 or not (math.isfinite(first) and math.isfinite(second)):
        raise MeasureError("no reference value")
    return abs(first / second - 1) * 100


def charge_error_pct(record, gain_per_coulomb):
    """A record's reading turned into charge, less its net charge, in percent of four pulse charges."""
    if gain_per_coulomb == 0 or not math.isfinite(gain_per_coulomb):
        raise MeasureError("no gain to convert the reading")
    if record.pulse_charge <= 0:
        raise MeasureError("the record has no cathodic pulse")
    error = record.reading / gain_per_coulomb - record.net_charge
    return error / (PAIRS * record.pulse_charge) * 100


# The design gain of the architecture, 167 mV/nC
NOMINAL_GAIN = 0.167 / 1e-9


def residual_pct(balanced, gain_per_coulomb=NOMINAL_GAIN):
    """Error of a balanced record in percent of four pulse charges, at the nominal gain.

    The user trims the stimulator with the same nominal gain, so this is the
    error left at the electrode.  A gain error of x % moves the figure by
    x % of itself.
    """
    return charge_error_pct(balanced, gain_per_coulomb)


# --- block benches ------------------------------------------------------------

START_FLOOR = 0.2e-6   # a final current below this never started (A)
START_BAND = 0.02      # settled within 2 % of the final current
START_HOLD = 50e-6     # the final current must hold this long before the run ends
START_FLAT = 0.002     # and move by less than 0.2 % of itself over that span


def settle_time(time, current, ramp_end):
    """Time from ramp_end until current stays within 2 % of its final value (s).

    The final value is the last point.  A current under 0.2 uA there never
    started, and one that still moves over the last 50 us has no final
    value; both fail.  A current settled before the ramp ends reads zero.
    """
    final = current[-1]
    if final < START_FLOOR:
        raise MeasureError(f"final current {final * 1e6:.3g} uA: the reference never started")
    tail = current[time >= time[-1] - START_HOLD]
    if time[-1] - time[0] < START_HOLD or len(tail) < 2:
        raise MeasureError("the run is shorter than the settling hold")
    if (tail.max() - tail.min()) > START_FLAT * final:
        raise MeasureError(f"the current still moves by {(tail.max() - tail.min()) / final * 100:.2g} % at the end of the run")
    error = np.abs(current / final - 1) - START_BAND
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    instant = time[last] + error[last] / (error[last] - error[last + 1]) * (time[last + 1] - time[last])
    return max(0.0, float(instant - ramp_end))


def ramp_end(time, supply):
    """First instant at which a supply ramp reaches its final level."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    reached = np.nonzero(supply >= final * (1 - 1e-6))[0]
    return float(time[reached[0]])


def drift_pct(ratio):
    """Span of a ratio over a sweep, (max - min) / mean, in percent."""
    ratio = np.asarray(ratio, dtype=float)
    if len(ratio) < 3 or not np.all(np.isfinite(ratio)):
        raise MeasureError("a drift needs three or more finite points")
    mean = ratio.mean()
    if mean <= 0 or np.any(ratio <= 0):
        raise MeasureError("the ratio changes sign over the sweep")
    return float((ratio.max() - ratio.min()) / mean * 100)


def largest_difference(pairs):
    """Largest of first - second over the run, over every (first, second) pair of waveforms (V)."""
    if not pairs:
        raise MeasureError("no device")
    return max(float(np.max(first - second)) for first, second in pairs)
