# ------------------------------------------------------------------------------
# modelbench.py  block fits, model record and agreement at one corner
# ------------------------------------------------------------------------------
"""The `model` command bench: `python3 -m nakim.modelbench`, from the project root.

signoff runs it once for each corner with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and the corner's values set.  It simulates the blocks in
benches/model_blocks.sp, model_hold.sp, model_switch.sp and, once for each
current, model_edges.sp, fits the model's terms, simulates the +1 % record
at 150 uA in benches/model_record.sp, and prints the agreement, the noise
estimate and the error budget.  Every figure is also written to model.json
in the run folder.

With --blocks it stops after the fits.  With --budget (make budget-check)
it fits the readout residue too, from benches/model_readout.sp once for
each current, and sets the budget beside the balanced transistor records
of benches/model_balanced.sp.  The sign-off run leaves the readout deck
out: it is a whole record at each current, which CI's count of records
has no room for, so there the readout term is not fitted and the budget
is printed without it.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np

from nakim import measure, model, post, records

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
CELLS = os.path.join(ROOT, "cells")

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
TWO_PI = 2 * math.pi
WEIGH_FREQUENCY = 10e3
DECKS = ("model_blocks.sp", "model_hold.sp", "model_switch.sp", "model_edges.sp", "model_record.sp",
         "model_readout.sp", "model_balanced.sp")
CURRENTS = (("15u", 15e-6), ("150u", 150e-6))
# The sign-off run fits every term but the readout residue
SIGNOFF_TERMS = tuple(term for term in model.TERMS if term != "readout")


class BenchError(Exception):
    """A simulation that failed or a table that the fits cannot use."""


# --- environment --------------------------------------------------------------

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


# --- run folder ---------------------------------------------------------------

def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", f"{name}.osdi")
        if not os.path.isfile(path):
            raise BenchError(f"no {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def capacitor_sizes(netlist_text):
    """.param lines with the sizes of the accumulator's CSA and CIP."""
    body = re.search(r"^\.subckt accumulator .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if body is None:
        raise BenchError("the netlist has no accumulator")
    sizes = {}
    for device, prefix in (("XCSA", "cs"), ("XCIP", "ci")):
        line = re.search(rf"^{device}\s.*$", body.group(0), re.M | re.I)
        if line is None:
            raise BenchError(f"the accumulator has no {device}")
        for key in ("w", "l"):
            found = re.search(rf"\b{key}=([0-9.eE+-]+u?)", line.group(0))
            if found is None:
                raise BenchError(f"{device} has no {key}=")
            sizes[f"{prefix}_{key}"] = found.group(1)
    return ".param " + " ".join(f"{key}={value}" for key, value in sorted(sizes.items())) + "\n"


def stdcell(name, library):
    """One subcircuit of the kit's standard-cell netlist."""
    with open(library) as handle:
        text = handle.read()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if found is None:
        raise BenchError(f"{library} has no {name}")
    return found.group(0) + "\n"


def top_cell(netlist_text, pdk_root):
    """The top cell and the sequencer's view, with $ROOT made absolute."""
    with open(os.path.join(CELLS, "sequencer.sp")) as handle:
        sequencer = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(CELLS, "meter.sp")) as handle:
        meter = handle.read()
    meter = re.sub(r"^\.include \$ROOT/cells/sequencer\.sp\s*$", "", meter, flags=re.M)
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    extra = ""
    for cell in sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", sequencer, re.M))):
        if not re.search(rf"^\.subckt {cell}\b", netlist_text, re.M | re.I):
            extra += stdcell(cell, library)
    return extra + sequencer + meter


FRONT_END = ("sink", "rcamp", "copy", "copywell", "integrator", "capbank")


def readout_cell(top_text):
    """The top cell as `readout`, without its front end and with CA and CB as ports.

    Instances of the front-end cells go, and so does every wire load left
    on a node that no remaining instance touches.
    """
    body = re.search(r"^\.subckt meter (.*?)$(.*?)^\.ends", top_text, re.M | re.S | re.I)
    if body is None:
        raise BenchError("the top cell has no .subckt meter")
    ports = body.group(1).split()
    for port in ("SNKD", "SNKG", "CLK"):
        if port not in ports:
            raise BenchError(f"the top cell has no port {port}")
    ports = [port for port in ports if port not in ("SNKD", "SNKG")]
    ports[ports.index("CLK"):ports.index("CLK")] = ["CA", "CB"]

    kept, loads, removed = [], [], set()
    for line in body.group(2).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].lower() in FRONT_END:
            removed.add(words[-1].lower())
            continue
        (loads if words and words[0][0] in "Cc" else kept).append(line)
    if removed != set(FRONT_END):
        raise BenchError(f"the top cell has no {', '.join(sorted(set(FRONT_END) - removed))}")
    used = {word.upper() for line in kept for word in line.split()[1:] if not line.startswith("*")}
    kept += [line for line in loads if line.split()[1].upper() in used]
    rest = top_text[body.end():].split("\n", 1)
    return (top_text[:body.start()] + f".subckt readout {' '.join(ports)}" + "\n".join(kept)
            + "\n.ends readout\n" + (rest[1] if len(rest) > 1 else ""))


def prepare(folder, header, netlist, pdk_root):
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not os.path.isfile(source):
            raise BenchError(f"no {source}")
        target = os.path.join(folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)
    with open(netlist) as handle:
        text = handle.read()
    top = top_cell(text, pdk_root)
    files = {
        ".spiceinit": spiceinit(pdk_root),
        "sizes.spice": capacitor_sizes(text),
        "meter.spice": top,
        "readout.spice": readout_cell(top),
    }
    for name, content in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    for name in ("dac.inc", "stimulator.inc") + DECKS:
        shutil.copyfile(os.path.join(BENCHES, name), os.path.join(folder, name))


def simulate(folder, deck, outputs):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice {deck} ended with {done.returncode}; see {log}")
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice {deck}: {errors[0]}; see {log}")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise BenchError(f"ngspice {deck} wrote no {name}")


def simulate_at(folder, deck, output, include, line, label):
    """One deck run for one current: the line goes to the deck's include file,
    and the table and log are kept under the current's label."""
    with open(os.path.join(folder, include), "w") as handle:
        handle.write(line + "\n")
    simulate(folder, deck, [output])
    stem = output.replace(".txt", "")
    os.replace(os.path.join(folder, output), os.path.join(folder, f"{stem}_{label}.txt"))
    log = deck.replace(".sp", "")
    os.replace(os.path.join(folder, f"{log}.log"), os.path.join(folder, f"{log}_{label}.log"))


# --- fits ---------------------------------------------------------------------

def weighed(table, column):
    """Capacitance of a node driven by 1 A of AC current, from its voltage."""
    voltage = table[column]
    if len(voltage) != 1 or abs(voltage[0]) == 0:
        raise BenchError(f"no single AC point for {column}")
    return 1.0 / (TWO_PI * WEIGH_FREQUENCY * abs(voltage[0]))


def ratio_tables(table):
    for column in ("i(vsd1)", "i(vsd2)"):
        if np.any(table[column] <= 0):
            raise BenchError(f"{column}: the sink carries no current somewhere in the sweep")
    return table["i(vcp1)"] / table["i(vsd1)"], table["i(vcp2)"] / table["i(vsd2)"]


def noise_density(folder, name, frequency=None):
    data = measure.read_table(os.path.join(folder, name), ["frequency", "onoise_spectrum"])
    if frequency is not None and (len(data["frequency"]) != len(frequency)
                                  or np.any(np.abs(data["frequency"] / frequency - 1) > 1e-6)):
        raise BenchError(f"{name}: frequencies differ from the copy's")
    return data["frequency"], data["onoise_spectrum"]


def switch_terms(table, capacitance, columns, current, duration):
    """Route and reset charge, and CA-to-CB coupling, from one network of the switch transient."""
    time = table["time"]
    plate, other = (table[column] for column in columns)
    before_reset = measure.value_at(time, plate, 19e-6)
    before = measure.value_at(time, plate, 39e-6)
    after = measure.value_at(time, plate, 590e-6)
    fall = before - after
    if fall <= 0:
        raise BenchError(f"{columns[0]} did not fall through the phase")
    other_fall = measure.value_at(time, other, 39e-6) - measure.value_at(time, other, 590e-6)
    return {
        "level": after,
        "route": capacitance * fall - current * duration,
        "reset": capacitance * (before_reset - before),
        "coupling": other_fall / fall,
    }


def fit_blocks(folder, corner, temperature):
    def table(name, columns):
        return measure.read_table(os.path.join(folder, name), columns)

    levels = measure.load(os.path.join(folder, "levels.txt"))
    names, data = levels
    if data.shape[0] != 1:
        raise BenchError("levels.txt must hold one operating point")
    level = dict(zip(names, data[0]))
    drain = table("drain.txt", ["v-sweep", "i(vsd1)", "i(vcp1)", "i(vsd2)", "i(vcp2)"])
    ratio_15u, ratio_150u = ratio_tables(drain)
    capacitor = table("capacitor.txt", ["v-sweep", "i(vsd1)", "i(vcp1)", "i(vsd2)", "i(vcp2)"])
    output_15u, output_150u = ratio_tables(capacitor)
    follower = table("follower.txt", ["v-sweep", "v(fout1)"])
    hold = table("hold.txt", ["v-sweep", "i(vha)", "i(vhb)"])
    weigh = measure.read_complex_table(os.path.join(folder, "weigh.txt"), "frequency",
                                       ["v(caa)", "v(cbb)", "v(ncs)", "v(nci)"])
    frequency, copy_15u = noise_density(folder, "noise_15u.txt")
    _, copy_150u = noise_density(folder, "noise_150u.txt", frequency)
    _, sampled_noise = noise_density(folder, "noise_sampled.txt", frequency)
    ca, cb = weighed(weigh, "v(caa)"), weighed(weigh, "v(cbb)")

    switch = table("switch.txt", ["time", "v(ca1)", "v(cb1)", "v(ca2)", "v(cb2)"])
    high = switch_terms(switch, ca, ("v(ca1)", "v(cb1)"), 150e-9, 500.5e-6)
    low = switch_terms(switch, ca, ("v(ca2)", "v(cb2)"), 15e-9, 500.5e-6)

    # The current that holds a plate is what it leaks away
    leakage = 0.5 * (hold["i(vha)"] + hold["i(vhb)"])
    return model.Fit(
        corner=corner, temperature=temperature, vrst=float(level["v(vrst1)"]),
        drain=drain["v-sweep"], ratio_15u=ratio_15u, ratio_150u=ratio_150u,
        level=capacitor["v-sweep"], output_15u=output_15u, output_150u=output_150u,
        ca=ca, cb=cb, follower_in=follower["v-sweep"], follower_out=follower["v(fout1)"],
        cs=weighed(weigh, "v(ncs)"), ci=weighed(weigh, "v(nci)"),
        injection_level=np.array([high["level"], low["level"]]),
        injection=np.array([high["route"], low["route"]]),
        reset_charge=0.5 * (high["reset"] + low["reset"]),
        coupling=0.5 * (high["coupling"] + low["coupling"]),
        leakage_level=hold["v-sweep"], leakage=leakage,
        parked=float(level["i(vsd3)"]),
        noise_frequency=frequency, copy_noise_15u=copy_15u, copy_noise_150u=copy_150u,
        sampled_noise=sampled_noise,
    )


EDGES = {"time": "time", "i(vel)": "iel", "i(vcp)": "icp", "v(snkd)": "snkd", "v(level)": "level",
         "v(cath)": "cath", "v(anod)": "anod"}


def settling_shares(table, fit, current, vddd):
    """Settling share s of the cathodic and the anodic phase of the edges transient.

    s = Q_cp / (r(V) <h> Q) - 1, with Q_cp the copy's charge and Q the
    electrode's through the phase's window, V the mean SNKD while its flag
    is high and <h> the mean output factor over the copy output's ramp in
    that time.
    """
    time = table["time"]
    shares = []
    for flag in ("cath", "anod"):
        rises = measure.rising_edges(time, table[flag], vddd / 2)
        falls = measure.falling_edges(time, table[flag], vddd / 2)
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise BenchError(f"the edges transient needs one {flag} phase, it has {len(rises)}")
        rise, fall = rises[0], falls[0]
        start, stop = rise - records.LEAD, fall + records.HOLD
        electrode = abs(measure.integrate(time, table["iel"], start, stop))
        copied = abs(measure.integrate(time, table["icp"], start, stop))
        drain = measure.integrate(time, table["snkd"], rise, fall) / (fall - rise)
        inside = (time >= rise) & (time <= fall)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"the {flag} phase holds too few points")
        factor = [model.output_factor(fit, level, current) for level in table["level"][inside]]
        output = float(np.trapezoid(factor, time[inside]) / (time[inside][-1] - time[inside][0]))
        if electrode <= 0 or copied <= 0:
            raise BenchError(f"the {flag} phase carries no charge")
        expected = model.copy_ratio(fit, drain, current) * output * electrode
        shares.append(copied / expected - 1)
    return shares


def fit_settling(folder, fit, vddd):
    """The fit with the settling shares of the edges runs at 15 and 150 uA."""
    cathodic, anodic = [], []
    for label, current in CURRENTS:
        table = post.table_of(folder, f"edges_{label}", EDGES)
        first, second = settling_shares(table, fit, current, vddd)
        cathodic.append(first)
        anodic.append(second)
    return replace(fit, settling_cathodic=np.array(cathodic), settling_anodic=np.array(anodic))


def plate_level(fit, current):
    """Level that one balanced pair leaves on both plates, VRST - Q_copy / C."""
    phase = model.Phase(current * model.PHASE, 2.25)
    return fit.vrst - model.copied_charge(fit, phase, current, fit.ca) / fit.ca


# --- record -------------------------------------------------------------------

def record_pairs(table, vddd):
    """The four pairs of the transistor record, with the charge of each phase from the electrode current.

    A phase's window runs from LEAD before its flag to 25 us after it
    falls, which holds the DAC's edges and ends before the next flag.
    """
    time = table["time"]
    windows = records.phase_windows(table, vddd, model.PAIRS)
    phases = []
    for start, stop in windows:
        charge = measure.integrate(time, table["iel"], start, stop - records.HOLD + 25e-6)
        phases.append(abs(charge))
    cathodic = phases[0::2]
    anodic = phases[1::2]
    levels, _ = model.drain_levels(150e-6, list(zip(cathodic, anodic)))
    return [model.Pair(model.Phase(c, dc), model.Phase(a, da))
            for c, a, (dc, da) in zip(cathodic, anodic, levels)]


def agreement_pct(predicted, simulated):
    if simulated == 0 or not math.isfinite(simulated):
        raise BenchError("the transistor record reads zero")
    return abs(predicted / simulated - 1) * 100


# --- figures ------------------------------------------------------------------

def figures(fit, simulated, pairs):
    predicted = model.reading(fit, pairs, 150e-6)
    found = {
        "agreement_pct": agreement_pct(predicted, simulated),
        "reading_mv": simulated * 1e3,
        "reading_model_mv": predicted * 1e3,
        "gain_model_mv_per_nc": model.gain(fit) * 1e-6,
        "ca_pf": fit.ca * 1e12,
        "cb_pf": fit.cb * 1e12,
        "accumulator_gain": fit.gain(),
        "follower_gain": model.follower_slope(fit),
        "copy_ratio_150u": model.copy_ratio(fit, 2.25, 150e-6),
        "coupling_pct": fit.coupling * 100,
    }
    budgets = {}
    for label, current in CURRENTS:
        budgets[label] = model.budget(fit, current, terms=SIGNOFF_TERMS)
        for term, share in budgets[label].items():
            found[f"budget_{label}_{term}_pct"] = share
        scale = model.gain(fit, current) * model.PAIRS * current * model.PHASE / fit.gain() / 100
        found[f"noise_{label}_pct"] = model.noise_sigma(fit, current) / fit.gain() / scale
        for source, variance in model.noise_variances(fit, current).items():
            found[f"noise_{label}_{source}_pct"] = math.sqrt(variance) / scale
    found["sampled_noise_kt_cs"] = sampled_over_thermal(fit)
    found["snr_0p01pct"] = model.snr(fit)
    return found, budgets


def sampled_over_thermal(fit):
    """Noise of FA - FB tracked on Cs, integrated over frequency, against the switches' 2 kT/Cs."""
    variance = model.weighted_variance(fit.noise_frequency, fit.sampled_noise, [0.0], [1.0], order=0)
    return variance / (2 * model.BOLTZMANN * (fit.temperature + 273.15) / fit.cs)


def fit_readout(folder, fit, vddd):
    """The fit with the readout residue of a record on held plates at 15 and 150 uA."""
    residue = []
    for label, current in CURRENTS:
        simulate_at(folder, "model_readout.sp", "readout.txt", "plate.spice",
                    f".param plate={plate_level(fit, current):.6f}", label)
        (record,), _ = post.run(folder, f"readout_{label}", 1, vddd)
        residue.append(record.reading)
    return replace(fit, readout=np.array(residue))


def budget_figures(fit, balanced):
    """The budget at 15 and 150 uA beside the balanced transistor records, in % of four pulse charges.

    A transistor record's reading is turned into charge at the gain of the
    ideal equation, as the budget's shares are, so the two compare term
    for term.  ratio is the budget's total over the transistors' figure.
    """
    found = {}
    for label, current in CURRENTS:
        record = balanced[label]
        if abs(record.pulse_charge / (current * model.PHASE) - 1) > 0.2:
            raise BenchError(f"the balanced record meant for {label}A carries "
                             f"{record.pulse_charge * 1e9:.4g} nC a pulse")
        for term, share in model.budget(fit, current).items():
            found[f"budget_{label}_{term}_pct"] = share
        transistors = measure.charge_error_pct(record, model.gain(fit, current, terms=()))
        found[f"transistors_{label}_pct"] = transistors
        if transistors == 0:
            raise BenchError(f"the balanced transistor record at {label}A reads exactly zero")
        found[f"ratio_{label}"] = found[f"budget_{label}_total_pct"] / transistors
    return found


def block_figures(fit):
    """Figures of the block fits alone, which the mismatch spread run prints."""
    level = fit.vrst - 0.75
    return {
        "ca_pf": fit.ca * 1e12,
        "cb_pf": fit.cb * 1e12,
        "accumulator_gain": fit.gain(),
        "follower_out_v": model.follower(fit, level, "A"),
        "follower_gain": model.follower_slope(fit),
        "copy_ratio_15u": model.copy_ratio(fit, 2.25, 15e-6),
        "copy_ratio_150u": model.copy_ratio(fit, 2.25, 150e-6),
        "coupling_pct": fit.coupling * 100,
        "settling_15u_cathodic_ppm": fit.settling_cathodic[0] * 1e6,
        "settling_15u_anodic_ppm": fit.settling_anodic[0] * 1e6,
        "settling_150u_cathodic_ppm": fit.settling_cathodic[1] * 1e6,
        "settling_150u_anodic_ppm": fit.settling_anodic[1] * 1e6,
    }


def write_json(folder, name, content):
    with open(os.path.join(folder, name), "w") as handle:
        json.dump(content, handle, indent=1)


def show(found):
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


MODES = {(): "record", ("--blocks",): "blocks", ("--budget",): "budget"}


def main(arguments):
    mode = MODES.get(tuple(arguments))
    if mode is None:
        raise BenchError(f"unknown arguments {arguments}")
    folder = setting("DIR")
    corner = setting("CORNER")
    temperature = post.supply("temp")
    vddd = post.supply("vddd")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    prepare(folder, setting("HEADER"), setting("NETLIST"), pdk_root)

    simulate(folder, "model_blocks.sp", ["levels.txt", "drain.txt", "capacitor.txt", "follower.txt",
                                         "weigh.txt", "noise_15u.txt", "noise_150u.txt", "noise_sampled.txt"])
    simulate(folder, "model_hold.sp", ["hold.txt"])
    simulate(folder, "model_switch.sp", ["switch.txt"])
    fit = fit_blocks(folder, corner, temperature)
    for label, current in CURRENTS:
        simulate_at(folder, "model_edges.sp", "edges.txt", "edges_current.spice",
                    f"Vamplitude  amplitude    0          {current:.6g}", label)
    fit = fit_settling(folder, fit, vddd)
    if mode == "budget":
        fit = fit_readout(folder, fit, vddd)
    write_json(folder, "fit.json", model.fit_to_dict(fit))
    if mode == "blocks":
        show(block_figures(fit))
        return
    if mode == "budget":
        simulate(folder, "model_balanced.sp", ["balanced.txt"])
        balanced, _ = post.run(folder, "balanced", 2, vddd)
        found = budget_figures(fit, dict(zip(("150u", "15u"), balanced)))
        write_json(folder, "budget.json", {"corner": corner, **found})
        show(found)
        return

    simulate(folder, "model_record.sp", ["record.txt"])
    (record,), table = post.run(folder, "record", 1, vddd)
    found, budgets = figures(fit, record.reading, record_pairs(table, vddd))

    imbalances = [-0.01, -0.005, 0.0, 0.005, 0.01]
    transfer = [model.reading(fit, model.record_pairs(150e-6, value)[0], 150e-6) * 1e3 for value in imbalances]
    write_json(folder, "model.json", {
        "corner": corner,
        "gain_mv_per_nc": found["gain_model_mv_per_nc"],
        "agreement_pct": found["agreement_pct"],
        "transfer": {"imbalance_pct": [value * 100 for value in imbalances], "reading_mv": transfer},
        "budget": budgets,
        "noise_sigma_pct": {"15u": found["noise_15u_pct"], "150u": found["noise_150u_pct"]},
        "snr_0p01pct": found["snr_0p01pct"],
    })
    show(found)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
