# ------------------------------------------------------------------------------
# post.py  figures of the benches from their tables
# ------------------------------------------------------------------------------
"""Run after a deck as `python3 -m nakim.post BENCH`, in the project root.

Each deck writes wrdata tables into its run folder ($SIGNOFF_DIR), and this
prints the bench's figures as `name = value`.  A figure that cannot be taken
ends the run with an error, and then no figure is printed.
"""

import os
import sys

import numpy as np

from nakim import gates, loop, measure

# Column names as ngspice's wrdata writes them, and the names used here
COLUMNS = {"time": "time", "v(valid)": "valid", "v(outp)": "outp", "v(outn)": "outn",
           "i(vel)": "iel", "v(cath)": "cath", "v(anod)": "anod"}

# The chain bench adds the copy output, the capacitors and the transfer strobe
PARK = {"v(xmeter.icpy)": "icpy", "v(xmeter.vrst)": "vrst"}
CHAIN = {**PARK, "v(xmeter.ca)": "ca", "v(xmeter.cb)": "cb", "v(xmeter.trf)": "trf"}


# --- inputs -------------------------------------------------------------------

def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not a number") from error


def table_of(folder, name, columns):
    """A deck's table with its columns renamed."""
    table = measure.read_table(os.path.join(folder, f"{name}.txt"), list(columns))
    return {columns[column]: values for column, values in table.items()}


def run(folder, name, count, vddd, extra=None):
    """The records of a deck's one transient, and the table they came from."""
    table = table_of(folder, name, {**COLUMNS, **(extra or {})})
    return measure.records(table, vddd, count), table


FIGURES = []


def show(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    FIGURES.append(f"{name} = {value:.6g}")


def show_record(name, one):
    show(f"reading_{name}_mv", one.reading * 1e3)
    show(f"net_{name}_nc", one.net_charge * 1e9)


# --- whole-chain benches ------------------------------------------------------

# The chain bench's records in time order: imbalance and phase current
CHAIN_RECORDS = [("p100", 0.01, 150e-6), ("m100", -0.01, 150e-6), ("m050", -0.005, 150e-6),
                 ("zero", 0.0, 150e-6), ("p050", 0.005, 150e-6), ("p100_15u", 0.01, 15e-6),
                 ("m100_15u", -0.01, 15e-6)]
LINEARITY = ["m100", "m050", "zero", "p050", "p100"]


def chain(folder, vdd, vddd):
    """Every transfer row from the chain bench's seven records.

    The first record follows reset, so the reset and transfer rows read it.
    The gain at 150 uA comes from the +1 % and -1 % records, the line and the
    balanced error from the five records at 150 uA, and the flatness from
    the gain at 15 uA against it.
    """
    found, table = run(folder, "chain", len(CHAIN_RECORDS), vddd, CHAIN)
    for (name, imbalance, current), one in zip(CHAIN_RECORDS, found):
        measure.check_record(one, name, imbalance, current)
    named = {name: one for (name, _, _), one in zip(CHAIN_RECORDS, found)}
    first = found[0]
    show("valid_count", measure.strobe_count(table, vddd))
    show("park_error_mv", measure.worst_park_error(table, vddd) * 1e3)
    show("reset_error_mv", measure.reset_error(table, first) * 1e3)
    show("cm_transfer_error_mv", measure.worst_transfer_common_mode(table, first, vdd) * 1e3)
    show("cm_error_mv", measure.worst_common_mode_error(found, vdd) * 1e3)

    show_record("pos", named["p100"])
    show_record("neg", named["m100"])
    high = measure.gain_mv_per_nc(named["p100"], named["m100"])
    show("gain_mv_per_nc", high)

    line = [named[name] for name in LINEARITY]
    for name, one in zip(LINEARITY, line):
        show_record(name, one)
    charges = [one.net_charge for one in line]
    readings = [one.reading for one in line]
    show("deviation_pct", measure.straight_line_deviation_pct(charges, readings, LINEARITY.index("p100")))
    slope, _ = measure.straight_line(charges, readings)
    show("balanced_error_pct", measure.charge_error_pct(named["zero"], slope))

    low = measure.gain_mv_per_nc(named["p100_15u"], named["m100_15u"])
    show_record("pos_15u", named["p100_15u"])
    show_record("neg_15u", named["m100_15u"])
    show("gain_15u_mv_per_nc", low)
    show("gain_150u_mv_per_nc", high)
    show("gain_change_pct", measure.change_pct(low, high))


def residual(folder, vdd, vddd):
    (balanced,), _ = run(folder, "residual", 1, vddd)
    show_record("balanced", balanced)
    show("residual_pct", measure.residual_pct(balanced))


# --- block benches ------------------------------------------------------------

def nonoverlap(folder, vdd, vddd):
    table = table_of(folder, "nonoverlap", {
        "time": "time", "v(xmeter.rta)": "rta", "v(xmeter.rtab)": "rtab", "v(xmeter.rtb)": "rtb",
        "v(xmeter.rtbb)": "rtbb", "v(xmeter.park)": "park", "v(xmeter.parkb)": "parkb", "v(vdd)": "vdd"})
    gaps = np.array(gates.first_pair_gaps(table)) * 1e9
    show("gap_cathodic_start_ns", gaps[0])
    show("gap_cathodic_end_ns", gaps[1])
    show("gap_anodic_start_ns", gaps[2])
    show("gap_anodic_end_ns", gaps[3])
    show("gap_ns", gaps.min())


# The sink and copy loops are taken at SNKD 1.0 V, under their bare names, and
# at 3.5 V, under the suffix; the accumulator loops once.
CASCODES = ["sink_15u", "copy_15u", "sink_150u", "copy_150u"]
DRAIN_LEVELS = {"1v0": "", "3v5": "_3v5"}
ACCUMULATOR = ["acc_dm", "acc_cm", "acc_az"]
LOOPS = [name + suffix for suffix in DRAIN_LEVELS.values() for name in CASCODES] + ACCUMULATOR
SWINGS = ["low", "mid", "high"]


def operating_point_held(folder):
    """Fail a run whose operating point fell back to a transient one.

    ngspice then goes on from a half-settled state without an error, and the
    loop gains look plausible.
    """
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"run.log: {error.strerror}") from error
    if "Transient op started" in log:
        raise measure.MeasureError("the operating point failed and ngspice fell back to a transient one")


def stability(folder, vdd, vddd):
    operating_point_held(folder)
    swing = [measure.read_complex_table(os.path.join(folder, f"ota_{name}.txt"), "frequency", ["gain"])["gain"][0]
             for name in SWINGS]
    show("ota_gain_db", loop.worst_gain_db(swing))
    table = measure.read_complex_table(os.path.join(folder, "stability.txt"), "frequency",
                                       [f"lg_{name}" for name in LOOPS])
    margins = {name: loop.margin(table["frequency"], table[f"lg_{name}"]) for name in LOOPS}

    # each drain level's own figures, then the worst margin of the two
    for name in CASCODES:
        for level, suffix in DRAIN_LEVELS.items():
            found = margins[name + suffix]
            show(f"dcgain_{name}_{level}_db", found.dc_gain_db)
            show(f"ugf_{name}_{level}_khz", found.unity_hz * 1e-3)
            show(f"pm_{name}_{level}_deg", found.phase_margin_deg)
        show(f"pm_{name}_deg", min(margins[name + suffix].phase_margin_deg for suffix in DRAIN_LEVELS.values()))

    for name in ACCUMULATOR:
        found = margins[name]
        show(f"dcgain_{name}_db", found.dc_gain_db)
        show(f"ugf_{name}_khz", found.unity_hz * 1e-3)
        show(f"pm_{name}_deg", found.phase_margin_deg)


RAMPS = 3


def startup(folder, vdd, vddd):
    columns = {"time": "time", "i(vdd1)": "isupply"}
    for index in range(1, RAMPS + 1):
        columns[f"v(vdd{index})"] = f"vdd{index}"
        columns[f"i(vias{index})"] = f"iout{index}"
    table = table_of(folder, "startup", columns)
    time = table["time"]
    show("iref_ua", table["iout1"][-1] * 1e6)
    show("isupply_ua", -table["isupply"][-1] * 1e6)

    # one t_start_us for each ramp, 1 us, 10 us and 1 ms
    for index in range(1, RAMPS + 1):
        end = measure.ramp_end(time, table[f"vdd{index}"])
        show("t_start_us", measure.settle_time(time, table[f"iout{index}"], end) * 1e6)


def ratio(folder, vdd, vddd):
    table = table_of(folder, "ratio", {"v-sweep": "drain", "i(vsd1)": "isink15", "i(vcp1)": "icopy15",
                                       "i(vsd2)": "isink150", "i(vcp2)": "icopy150"})
    for current in ("15", "150"):
        copy_ratio = table[f"icopy{current}"] / table[f"isink{current}"]
        show(f"drift_{current}u_pct", measure.drift_pct(copy_ratio))
        show(f"ratio_{current}u", float(np.interp(2.25, table["drain"], copy_ratio)))
        show(f"isink_{current}u_a", float(np.interp(2.25, table["drain"], table[f"isink{current}"])))


# Drain, gate and source of each device on the SNKD path: the two protection
# cascodes and the sink's own cascode
SNKD_DEVICES = {"MPU": ("snkd", "vg2", "nq"), "MPL": ("nq", "vpl", "np"), "MCS": ("np", "gs", "vxs")}


def overvoltage(folder, vdd, vddd):
    """Largest drain-source and drain-gate voltage on the SNKD path.

    The run starts with the electrode already at its steady state while the
    supply ramps, which no real reversal does, so the figures are taken from
    the end of the first cathodic phase on.  That span holds the anodic
    reversal of the pair and the cathodic reversal of the next.
    """
    table = table_of(folder, "overvoltage", {
        "time": "time", "v(snkd)": "snkd", "v(cath)": "cath", "v(xsink.nq)": "nq", "v(xsink.np)": "np",
        "v(xsink.vg2)": "vg2", "v(xsink.vpl)": "vpl", "v(xsink.gs)": "gs", "v(vxs)": "vxs"})
    ends = measure.falling_edges(table["time"], table["cath"], vddd / 2)
    if len(ends) == 0:
        raise measure.MeasureError("the cathodic phase never ends")
    span = table["time"] >= ends[0]
    wave = {name: values[span] for name, values in table.items()}
    devices = SNKD_DEVICES.values()
    show("vds_max_v", measure.largest_difference([(wave[drain], wave[source]) for drain, _, source in devices]))
    show("vdg_max_v", measure.largest_difference([(wave[drain], wave[gate]) for drain, gate, _ in devices]))


PULSE_15U = 15e-6 * 500e-6


def clamp_offset(folder, vdd, vddd):
    """Charge drawn from the electrode rail by the two parked stages.

    A rail source's current is negative while it delivers charge, so the
    charge drawn is the negative of its integral.
    """
    table = table_of(folder, "clamp_offset", {"time": "time", "i(vrl1)": "without", "i(vrl2)": "with"})
    time = table["time"]
    charge = {name: -measure.integrate(time, table[name], time[0], time[-1]) for name in ("without", "with")}
    show("q_without_c", charge["without"])
    show("q_with_c", charge["with"])
    show("clamp_offset_charge_pct", (charge["with"] - charge["without"]) / PULSE_15U * 100)
    show("parked_charge_pct", charge["without"] / PULSE_15U * 100)


def power(folder, vdd, vddd):
    """Mean power from VDD and VDDD over the first pair, from flag to flag."""
    table = table_of(folder, "power", {"time": "time", "v(vdd)": "vdd", "v(vddd)": "vddd",
                                       "i(vsupply)": "isupply", "i(vlogic)": "ilogic", "v(cath)": "cath"})
    time = table["time"]
    starts = measure.rising_edges(time, table["cath"], vddd / 2)
    if len(starts) < 2:
        raise measure.MeasureError(f"{len(starts)} cathodic flags, two needed to span a pair")
    drawn = -(table["vdd"] * table["isupply"] + table["vddd"] * table["ilogic"])
    energy = measure.integrate(time, drawn, starts[0], starts[1])
    show("supply_uw", energy / (starts[1] - starts[0]) * 1e6)


def copy_alone(folder, vdd, vddd):
    table = table_of(folder, "copy_alone", {"v-sweep": "cap", "i(vcp)": "icpy"})
    show("icpy_drift_pct", measure.drift_pct(table["icpy"]))
    show("icpy_a", float(np.interp(2.0, table["cap"], table["icpy"])))


CLOCK_PERIOD = 50e-6

# Levels of the true control lines (1 for VDD) in the sequencer's reset, which
# the shifters also hold while VDDD is low, and in the first cathodic phase
CONTROLS = ["rta", "rtb", "park", "rst", "smpd", "smpx", "az", "ci", "trf", "ars"]
RESET_STATE = {"rta": 0, "rtb": 0, "park": 1, "rst": 1, "smpd": 0, "smpx": 0, "az": 1, "ci": 0, "trf": 0, "ars": 1}
FIRST_PHASE = {**RESET_STATE, "rta": 1, "park": 0, "rst": 0}


def state_error(table, span, state):
    """Largest distance of a control line or its complement from its level in state over span (V)."""
    if not np.any(span):
        raise measure.MeasureError("a window of the supply-order run holds no sample")
    worst = 0.0
    for name in CONTROLS:
        for column, level in ((name, state[name]), (f"{name}b", 1 - state[name])):
            target = table["vdd"][span] * level
            worst = max(worst, float(np.max(np.abs(table[column][span] - target))))
    return worst


def supply_order(folder, vdd, vddd):
    """Control lines with VDD up before VDDD, through reset into the first phase.

    While VDDD is below 90 % of its level the lines must hold the reset state,
    and so they must once it is up, until RSTN rises. From one clock after the
    first cathodic flag they must show the first phase.
    """
    columns = {"time": "time", "v(vdd)": "vdd", "v(vddd)": "vddd", "v(rstn)": "rstn", "v(cath)": "cath"}
    for name in CONTROLS:
        columns[f"v(xmeter.{name})"] = name
        columns[f"v(xmeter.{name}b)"] = f"{name}b"
    table = table_of(folder, "supply_order", columns)
    time = table["time"]

    powered = measure.rising_edges(time, table["vdd"], 0.9 * vdd)
    logic_up = measure.rising_edges(time, table["vddd"], 0.9 * vddd)
    releases = measure.rising_edges(time, table["rstn"], vddd / 2)
    flags = measure.rising_edges(time, table["cath"], vddd / 2)
    if len(powered) == 0 or len(logic_up) == 0:
        raise measure.MeasureError("VDD or VDDD never reaches 90 % of its level")
    if len(releases) == 0 or len(flags) == 0:
        raise measure.MeasureError("RSTN never rises or no cathodic flag comes")
    if not powered[0] < logic_up[0] < releases[0] < flags[0]:
        raise measure.MeasureError("the run does not raise VDD, VDDD, RSTN and the flag in that order")

    unpowered = (time >= powered[0]) & (time < logic_up[0])
    held = (time >= logic_up[0]) & (time < releases[0])
    phase = time >= flags[0] + CLOCK_PERIOD
    errors = [state_error(table, unpowered, RESET_STATE), state_error(table, held, RESET_STATE),
              state_error(table, phase, FIRST_PHASE)]
    show("unpowered_error_v", errors[0])
    show("held_error_v", errors[1])
    show("first_phase_error_v", errors[2])
    show("state_error_v", max(errors))


BENCHES = {"chain": chain, "residual": residual,
           "nonoverlap": nonoverlap, "stability": stability, "startup": startup, "ratio": ratio,
           "overvoltage": overvoltage, "clamp_offset": clamp_offset, "power": power,
           "copy_alone": copy_alone, "supply_order": supply_order}


def dispatch(arguments, benches, module):
    """Runs one bench's figures from the run folder and prints them, or an error."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m {module} {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    FIGURES.clear()
    try:
        benches[arguments[0]](folder, supply("vdd"), supply("vddd"))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(FIGURES))
    return 0


def main(arguments):
    return dispatch(arguments, BENCHES, "nakim.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
