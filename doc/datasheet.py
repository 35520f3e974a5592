# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables and curves from a sign-off run
# ------------------------------------------------------------------------------
"""Usage: python3 doc/datasheet.py [RUN] --label LABEL [options]

RUN is the folder of a `signoff run signoff/nakim.toml` (default
build/signoff/nakim) and LABEL names that run in every table and plot.  The
generated parts of doc/datasheet.md lie between its BEGIN and END markers,
and the rest of the file is left as it is.  Any missing or unreadable input
ends the run with exit status 1 before a file is written.
"""

import argparse
import csv
import io
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "doc/datasheet.py"

DRAWN = ("copy", "integrator", "capbank")
AMPLITUDES = ("15u", "150u")

# Command benches, judged on no netlist, and the view each gives
COMMAND_VIEWS = {"model": "model against extracted core", "logic": "RTL in Icarus", "flow": "routed netlist"}

# Benches that --without-model leaves out: the model and the parts built with it
NOT_BUILT = ("model", "logic", "flow")

# Linearity records by their figure names, with the imbalance each was run at (%)
LINEARITY = (("m100", -1.0), ("m050", -0.5), ("zero", 0.0), ("p050", 0.5), ("p100", 1.0))

# Picture size, pixels at 100 dpi
WIDTH, HEIGHT, DPI = 640, 400, 100
CORNER_COLORS = {"typical": "black", "slow": "tab:blue", "fast": "tab:red"}


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


# ==============================================================================
# Reading the run
# ==============================================================================

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def figure_log(folder):
    """The log that holds a run's figures: post.log after a deck, command.log of a command bench."""
    post = os.path.join(folder, "post.log")
    command = os.path.join(folder, "command.log")
    return command if not os.path.exists(post) and os.path.exists(command) else post


def read_post_log(path):
    """{name: [values]} of a post.log, whose every line is `name = value`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error

    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{number}: not a `name = value` line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match.group(1)} is not finite")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def deck_prints(folder):
    """{name: [values]} that a deck prints itself: the `name = number` lines of its run.log.

    Every other line of that log is ngspice's own, so it is passed over; a
    figure that signoff read from the log is checked against values.csv.
    """
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        return {}
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def run_figures(folder):
    """The figures of one run: its figure log, with what its deck printed."""
    figures = read_post_log(figure_log(folder))
    for name, values in deck_prints(folder).items():
        figures.setdefault(name, values)
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def single(figures, name, path):
    values = figure_of(figures, name, path)
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


def read_values(path):
    """[(row, where, value, unit)] of a run's values.csv."""
    try:
        with open(path, newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error

    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header}, expected row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        values.append((fields[0], fields[1], value, fields[3]))
    return values


def configuration(path):
    """Corners and rows of a configuration with its includes, in order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error

    found = {"corner": [], "spec": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, values in configuration(os.path.join(ROOT, name)).items():
            found[key].extend(values)
    for key in found:
        found[key].extend(data.get(key, []))
    return found


def view_of(bench_folder):
    """The view of a bench: which drawn cells its netlist holds as extracted."""
    bench = os.path.basename(bench_folder)
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    runs = sorted(os.listdir(bench_folder))
    if not runs:
        raise DatasheetError(f"{bench_folder}: no runs")
    path = os.path.join(bench_folder, runs[0], "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    return view_text(re.findall(r"^\* (\w+), extracted by Magic$", text, re.MULTILINE))


def view_text(extracted):
    drawn = [name for name in DRAWN if name in extracted]
    if not drawn:
        return "schematic"
    if len(drawn) == len(DRAWN):
        return "extracted core"
    return "extracted " + " and ".join(drawn)


# ==============================================================================
# Results table
# ==============================================================================

def number(value):
    return f"{value:.3g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and low == high:
        text = f"{low:g}"
    elif low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


def corner_folders(bench_folder, corner, row):
    """The run folders of a row at one corner, in the order of its sweep."""
    if "samples" in row:
        folders = [f"{corner}_sample_{index}" for index in range(1, row["samples"] + 1)]
    elif "at" in row:
        (parameter, values), = row["at"].items()
        folders = [f"{corner}_{parameter}_{value}" for value in values]
    else:
        folders = [corner]
    return [os.path.join(bench_folder, folder) for folder in folders]


def row_figures(run, row, corner):
    """Every value of a row's figure at one corner, from the figure log of each run."""
    bench, name = row["figure"].split(".", 1)
    bench_folder = os.path.join(run, "spec", bench)
    values = []
    for folder in corner_folders(bench_folder, corner, row):
        values.extend(figure_of(run_figures(folder), name, folder))
    return values


def spread(values):
    """Mean, sample sigma, and mean less and plus three sigma."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples, at least 2 needed for a sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def close(first, second):
    return math.isclose(first, second, rel_tol=2e-5, abs_tol=1e-12)


def agree(ours, theirs, label):
    """Fails unless two lists hold the same values, repeats aside."""
    missing = [value for value in ours if not any(close(value, other) for other in theirs)]
    extra = [value for value in theirs if not any(close(value, other) for other in ours)]
    if missing or extra:
        raise DatasheetError(f"{label}: post.log gives {ours}, values.csv {theirs}")


def csv_values(values, row, corner):
    return [value for name, where, value, _ in values
            if name == row and (where == corner or where.startswith(corner + " ")
                                or where.startswith(corner + ","))]


def cell_text(row, figures):
    if "samples" in row:
        mean, sigma, low, high = spread(figures)
        return (f"mean {mean:.3g}, sigma {sigma:.3g}, mean and three sigma from {low:.3g} to {high:.3g} "
                f"({len(figures)} samples)")
    return ", ".join(number(value) for value in figures)


def results(run, config, values, without_model=False):
    """One line a row: name, limit, unit, figure a corner, view, bench."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    for row in config["spec"]:
        bench = row["figure"].split(".", 1)[0]
        bench_folder = os.path.join(run, "spec", bench)
        row_corners = row.get("corners", corners)
        if without_model and bench in NOT_BUILT and not os.path.isdir(bench_folder):
            cells = ["not in this run" if corner == row_corners[0] else "" for corner in corners]
            lines.append([row["name"], limit_text(row), row["unit"], *cells, COMMAND_VIEWS[bench], bench])
            continue
        if not os.path.isdir(bench_folder):
            raise DatasheetError(f"{bench_folder}: no such bench folder (row {row['name']})")

        cells = []
        for corner in corners:
            if corner not in row_corners:
                cells.append("")
                continue
            figures = row_figures(run, row, corner)
            theirs = csv_values(values, row["name"], corner)
            ours = list(spread(figures)[2:]) if "samples" in row else figures
            agree(ours, theirs, f"row {row['name']} at {corner}")
            cells.append(cell_text(row, figures))
        lines.append([row["name"], limit_text(row), row["unit"], *cells, view_of(bench_folder), bench])
    return corners, lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78, break_on_hyphens=False)


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


# ==============================================================================
# Model
# ==============================================================================

def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def numbers(data, key, path, count=None):
    if key not in data:
        raise DatasheetError(f"{path}: no key {key}")
    values = data[key]
    if not isinstance(values, list) or not all(isinstance(value, (int, float)) for value in values):
        raise DatasheetError(f"{path}: {key} is not a list of numbers")
    if count is not None and len(values) != count:
        raise DatasheetError(f"{path}: {key} holds {len(values)} values, {count} expected")
    return [float(value) for value in values]


def scalar(data, key, path):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: no number under {key}")
    return float(value)


def model_corner(run, corner):
    """The model's figures at one corner."""
    path = os.path.join(run, "spec", "model", corner, "model.json")
    data = read_json(path)
    transfer = data.get("transfer")
    if not isinstance(transfer, dict):
        raise DatasheetError(f"{path}: no transfer")
    imbalance = numbers(transfer, "imbalance_pct", path)
    reading = numbers(transfer, "reading_mv", path, len(imbalance))

    budget = {}
    for amplitude in AMPLITUDES:
        terms = data.get("budget", {}).get(amplitude)
        if not isinstance(terms, dict) or not terms:
            raise DatasheetError(f"{path}: no budget at {amplitude}")
        budget[amplitude] = {term: scalar(terms, term, path) for term in terms}
    if list(budget["15u"]) != list(budget["150u"]):
        raise DatasheetError(f"{path}: the budgets at 15u and 150u name different terms")

    noise = {amplitude: scalar(data.get("noise_sigma_pct"), amplitude, path) for amplitude in AMPLITUDES}
    return {"gain": scalar(data, "gain_mv_per_nc", path), "agreement": scalar(data, "agreement_pct", path),
            "transfer": (imbalance, reading), "budget": budget, "noise": noise,
            "snr": scalar(data, "snr_0p01pct", path)}


def model_records(folder):
    """The model's long records: linearity, gain against amplitude and residual draws."""
    path = os.path.join(folder, "linearity.json")
    data = read_json(path)
    amplitudes = numbers(data, "amplitude_ua", path)
    imbalance = numbers(data, "imbalance_pct", path)
    rows = data.get("reading_mv")
    if not isinstance(rows, list) or len(rows) != len(amplitudes):
        raise DatasheetError(f"{path}: reading_mv needs one list an amplitude")
    readings = [numbers({"reading_mv": one}, "reading_mv", path, len(imbalance)) for one in rows]
    linearity = (amplitudes, imbalance, readings)

    path = os.path.join(folder, "gain.json")
    data = read_json(path)
    gain = (numbers(data, "amplitude_ua", path, 10), numbers(data, "gain_mv_per_nc", path, 10))

    path = os.path.join(folder, "residual.json")
    data = read_json(path)
    residual = {amplitude: numbers(data, amplitude, path, 1000) for amplitude in AMPLITUDES}
    return {"linearity": linearity, "gain": gain, "residual": residual}


TOTAL = "total"


def budget_terms(budget):
    return [term for term in budget["15u"] if term != TOTAL]


def budget_lines(budget):
    """One row a term, then the model with every term at once, or the sum where it gives none."""
    lines = [[term, f"{budget['15u'][term]:+.2g}", f"{budget['150u'][term]:+.2g}"] for term in budget_terms(budget)]
    if TOTAL in budget["15u"]:
        lines.append(["every term at once", f"{budget['15u'][TOTAL]:+.2g}", f"{budget['150u'][TOTAL]:+.2g}"])
    else:
        lines.append(["sum", f"{sum(budget['15u'].values()):+.2g}", f"{sum(budget['150u'].values()):+.2g}"])
    return lines


# ==============================================================================
# Drawn core
# ==============================================================================

# Runs in a Python that has klayout.db, and prints each top cell with its box in um
BOX_SCRIPT = """
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    print(top.name, box.left, box.bottom, box.right, box.top)
"""


def parse_boxes(text):
    """{cell: (width, height)} in um from the lines of BOX_SCRIPT."""
    boxes = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 5:
            raise DatasheetError(f"box line {line!r}: 5 fields expected")
        try:
            left, bottom, right, top = (float(field) for field in fields[1:])
        except ValueError:
            raise DatasheetError(f"box line {line!r}: not a number") from None
        if right <= left or top <= bottom:
            raise DatasheetError(f"box line {line!r}: empty box")
        boxes[fields[0]] = (right - left, top - bottom)
    if not boxes:
        raise DatasheetError("no cell boxes")
    return boxes


def cell_boxes(folder, python):
    """Width and height of each drawn cell's GDS in folder."""
    paths = [os.path.join(folder, f"{name}.gds") for name in DRAWN]
    for path in paths:
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file (make layout writes it)")
    done = subprocess.run([python, "-c", BOX_SCRIPT, *paths], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{python} could not read the GDS: {done.stderr.strip()}")
    boxes = parse_boxes(done.stdout)
    for name in DRAWN:
        if name not in boxes:
            raise DatasheetError(f"{folder}: no top cell {name}")
    return {name: boxes[name] for name in DRAWN}


def core_area(boxes):
    return sum(width * height for width, height in boxes.values())


def area_lines(boxes):
    lines = [[name, f"{width:.1f}", f"{height:.1f}", f"{width * height:.0f}"]
             for name, (width, height) in boxes.items()]
    lines.append(["total", "", "", f"{core_area(boxes):.0f}"])
    return lines


# ==============================================================================
# Generated sections of the document
# ==============================================================================

def begin_marker(key, label):
    return (f"<!-- BEGIN {key}: generated by {GENERATOR} from the run {label}; "
            f"edit the generator, not this part -->")


def replace_sections(text, sections, label):
    """The document with the body of each BEGIN KEY ... END KEY pair replaced."""
    for key, body in sections.items():
        pattern = re.compile(rf"^<!-- BEGIN {key}:.*?-->\n.*?^<!-- END {key} -->$", re.MULTILINE | re.DOTALL)
        found = pattern.findall(text)
        if len(found) != 1:
            raise DatasheetError(f"the document holds {len(found)} marked sections {key}, one expected")
        block = f"{begin_marker(key, label)}\n{body.strip()}\n<!-- END {key} -->"
        text = pattern.sub(lambda match: block, text)
    return text


def results_section(label, corners, lines, chain):
    header = ["row", "limit", "unit", *corners, "view", "bench"]
    intro = paragraph(f"""
The table below gives every row of the sign-off configuration with its figure at each corner. Every figure
comes from the run {label}, through the bench named in the last column. The view says which blocks
that bench simulates from their extracted layout. "extracted core" holds the copy, the integrator switches and
the capacitor bank as extracted, "extracted copy" holds the copy alone as extracted, and every other block is
a schematic. A row with several figures at a corner lists them in the order of its sweep. The figures of
residual_15u are in % of four pulse charges, as a record's reading in percent is (section 4).""")
    closing = paragraph(f"""
At typical the +1 % record at 150 uA reads {number(chain['reading_pos_mv'])} mV, the -1 % record reads
{number(chain['reading_neg_mv'])} mV, and the gain is {number(chain['gain_mv_per_nc'])} mV/nC.""")
    return f"{intro}\n\n{markdown_table(header, lines)}\n\n{closing}\n"


def budget_section(label, budget):
    intro = paragraph(f"""
The table below gives the error terms of the model at typical from the run {label}, each as a signed share
of the record's four pulse charges in percent, for a balanced record at 15 uA and at 150 uA. A term that the
alternated order cancels reads zero. The two sides match at a corner, so the mismatch terms read zero
there as well; the model's records draw them over mismatch (doc/model_records.md, section 3). The
settling of the sink and copy loops at the phase edges is fitted from a transient of one balanced pair at
each corner. The accumulator's readout residue is fitted only by make budget-check, whose run sets the
budget beside balanced transistor records (doc/model_records.md, section 5), so it is not in this table.
The figures are the model's, not the transistors'.""")
    table = markdown_table(["term", "15 uA (%)", "150 uA (%)"], budget_lines(budget))
    return f"{intro}\n\n{table}\n\n![Error budget from the model](datasheet/budget.png)\n"


def noise_section(label, models):
    lines = [[corner, f"{model['noise']['15u']:.3g}", f"{model['noise']['150u']:.3g}", f"{model['snr']:.3g}"]
             for corner, model in models.items()]
    intro = paragraph(f"""
The noise figures below are estimates from ngspice .noise analyses of the blocks, which the model adds up
over a record (run {label}). They are not measured in transient, because ngspice devices are silent there.
The last column is a 0.01 % imbalance at 150 uA over that noise.""")
    table = markdown_table(["corner", "sigma at 15 uA (% of four pulse charges)",
                            "sigma at 150 uA (% of four pulse charges)",
                            "0.01 % at 150 uA over noise"], lines)
    return f"{intro}\n\n{table}\n"


def missing_model_section(part):
    return paragraph(f"""
The {part} was not generated, because the generator was run with --without-model on a run that holds no
model bench.""") + "\n"


def area_section(layout, boxes):
    intro = paragraph(f"""
The table below gives the bounding box of each drawn cell as layout/core.py writes it ({layout}). The cells
are drawn apart, so the total of {core_area(boxes) / 1e6:.3f} mm2 is the sum of the three boxes.""")
    table = markdown_table(["cell", "width (um)", "height (um)", "area (um2)"], area_lines(boxes))
    return f"{intro}\n\n{table}\n"


# ==============================================================================
# Curves
# ==============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(plt, panels=1):
    shape, axes = plt.subplots(1, panels, figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    return shape, axes


def save(plt, shape, path, note):
    """The figure as a PNG of 256 colors, to keep the file small, with its note."""
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    shape.savefig(buffer, dpi=DPI, format="png")
    plt.close(shape)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", note)
    image.save(path, optimize=True, pnginfo=info)


def finish(plt, shape, path, caption, note):
    lines = textwrap.wrap(caption, width=120)
    shape.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom")
    shape.tight_layout(rect=(0, 0.01 + 0.035 * len(lines), 1, 1))
    save(plt, shape, path, note)


def plot_transfer(path, label, note, view, bench, models, linearity):
    plt = pyplot()
    shape, axes = figure(plt, 2 if linearity else 1)
    corners_axes = axes[0] if linearity else axes
    for corner, points in bench.items():
        color = CORNER_COLORS.get(corner, "tab:gray")
        corners_axes.plot([x for x, _ in points], [y for _, y in points], "o", color=color, label=corner)
        if models:
            imbalance, reading = models[corner]["transfer"]
            corners_axes.plot(imbalance, reading, "-", color=color, linewidth=0.8)
    corners_axes.set_title("150 uA, points transistors, lines model", fontsize=8)
    corners_axes.set_xlabel("imbalance (%)")
    corners_axes.set_ylabel("reading (mV)")
    corners_axes.legend(fontsize=7)
    corners_axes.grid(alpha=0.3)

    if linearity:
        amplitudes, imbalance, readings = linearity
        for amplitude, reading in zip(amplitudes, readings):
            axes[1].plot(imbalance, reading, "-", label=f"{amplitude:g} uA")
        axes[1].legend(fontsize=7)
        axes[1].set_title("model, by amplitude", fontsize=8)
        axes[1].set_xlabel("imbalance (%)")
        axes[1].grid(alpha=0.3)
    shape.suptitle("Transfer of a four-pair record", fontsize=10)
    lines = "Lines: model." if models else "No model in this run."
    finish(plt, shape, path, f"Run {label}. Points: chain bench, {view}. {lines}", note)


def plot_gain(path, label, note, view, bench, model_gain):
    plt = pyplot()
    shape, axes = figure(plt)
    for corner, gains in bench.items():
        axes.plot([15, 150], gains, "o", color=CORNER_COLORS.get(corner, "tab:gray"), label=corner)
    if model_gain:
        axes.plot(*model_gain, "-", color="tab:green", label="model")
    axes.set_xscale("log")
    axes.set_xticks([15, 30, 50, 100, 150], ["15", "30", "50", "100", "150"])
    axes.minorticks_off()
    axes.set_xlabel("phase current (uA)")
    axes.set_ylabel("gain (mV/nC)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.set_title("Gain against stimulus amplitude", fontsize=10)
    lines = "Line: model." if model_gain else "No model in this run."
    finish(plt, shape, path, f"Run {label}. Points: chain bench, {view}. {lines}", note)


def plot_budget(path, label, note, budget):
    plt = pyplot()
    shape, axes = figure(plt)
    terms = budget_terms(budget)
    places = range(len(terms))
    axes.barh([place - 0.2 for place in places], [budget["15u"][term] for term in terms], 0.4, label="15 uA")
    axes.barh([place + 0.2 for place in places], [budget["150u"][term] for term in terms], 0.4, label="150 uA")
    axes.set_yticks(list(places), terms, fontsize=7)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("share of four pulse charges (%)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="x")
    axes.set_title("Error budget of a balanced record at typical", fontsize=10)
    finish(plt, shape, path, f"Run {label}. Model.", note)


def plot_residual(path, label, note, view, samples, draws, limit):
    plt = pyplot()
    shape, axes = figure(plt)
    if draws:
        axes.hist(draws["15u"], bins=40, alpha=0.6, label="model, 15 uA, 1000 draws")
        axes.hist(draws["150u"], bins=40, histtype="step", color="tab:orange", label="model, 150 uA, 1000 draws")
        axes.set_ylabel("draws")
    else:
        axes.set_yticks([])
    axes.plot(samples, [0] * len(samples), "|", color="black", markersize=18,
              label=f"residual bench, 15 uA, {len(samples)} samples")
    # The limit is drawn only when it falls near the spread, which it would otherwise squash
    shown = samples + (draws["15u"] + draws["150u"] if draws else [])
    span = max(shown) - min(shown)
    low, high = min(shown) - 0.1 * span, max(shown) + 0.1 * span
    edges = [edge for edge in (-limit, limit) if min(shown) - 2 * span <= edge <= max(shown) + 2 * span]
    for edge in edges:
        axes.axvline(edge, color="tab:red", linewidth=0.8)
        low, high = min(low, edge - 0.05 * span), max(high, edge + 0.05 * span)
    axes.set_xlim(low, high)
    axes.set_xlabel("residual of a balanced record (% of pulse charge)")
    axes.legend(fontsize=7)
    axes.set_title("Residual over mismatch at typical", fontsize=10)
    histograms = "Histograms: model." if draws else "No model in this run."
    bounds = "Red lines: the limit." if edges else f"The limit ({-limit:g} to {limit:g}) is off the scale."
    finish(plt, shape, path, f"Run {label}. Ticks: residual bench, {view}. {histograms} {bounds}", note)


def with_caption(source, path, caption, note, width=None):
    """A PNG drawn elsewhere, scaled to width pixels, with a caption line below."""
    plt = pyplot()
    image = plt.imread(source)
    height, native = image.shape[:2]
    width = width or native
    shown = round(height * width / native)
    band = 22
    shape = plt.figure(figsize=(width / DPI, (shown + band) / DPI), dpi=DPI)
    axes = shape.add_axes((0, band / (shown + band), 1, shown / (shown + band)))
    axes.imshow(image, interpolation="antialiased")
    axes.axis("off")
    shape.text(0.01, 0.3 * band / (shown + band), caption, fontsize=7, ha="left", va="bottom")
    save(plt, shape, path, note)


def run_tool(command, what, env=None):
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    if done.returncode != 0:
        raise DatasheetError(f"{what} failed: {done.stderr.strip()[-600:]}")


# ==============================================================================
# Main
# ==============================================================================

def bench_post(run, bench, corner):
    path = figure_log(os.path.join(run, "spec", bench, corner))
    return read_post_log(path), path


def gather(arguments):
    """Every input, read and checked before anything is written."""
    run = arguments.run
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: no such run folder")
    config = configuration(arguments.config)
    corners = [corner["name"] for corner in config["corner"]]
    values = read_values(os.path.join(run, "spec", "values.csv"))
    data = {"config": config, "values": values}
    data["corners"], data["results"] = results(run, config, values, arguments.without_model)

    figures, path = bench_post(run, "chain", "typical")
    data["chain"] = {name: single(figures, name, path)
                     for name in ("reading_pos_mv", "reading_neg_mv", "gain_mv_per_nc")}

    data["linearity"] = {}
    data["scale"] = {}
    for corner in corners:
        figures, path = bench_post(run, "chain", corner)
        data["linearity"][corner] = [(imbalance, single(figures, f"reading_{name}_mv", path))
                                     for name, imbalance in LINEARITY]
        data["scale"][corner] = [single(figures, f"gain_{amplitude}_mv_per_nc", path) for amplitude in AMPLITUDES]

    residual_row = next(row for row in config["spec"] if row["name"] == "residual_15u")
    data["residual"] = row_figures(run, residual_row, "typical")
    data["residual_limit"] = residual_row["max"]

    data["views"] = {bench: view_of(os.path.join(run, "spec", bench)) for bench in ("residual", "chain")}
    data["chain_table"] = os.path.join(run, "spec", "chain", "typical", "chain.txt")
    if not os.path.isfile(data["chain_table"]):
        raise DatasheetError(f"{data['chain_table']}: no such file")

    if arguments.without_model:
        data["models"], data["records"] = None, None
    else:
        data["models"] = {corner: model_corner(run, corner) for corner in corners}
        data["records"] = model_records(arguments.model)

    data["boxes"] = cell_boxes(arguments.layout, arguments.klayout_python)
    return data


def write_curves(arguments, data, label, note):
    folder = arguments.curves
    os.makedirs(folder, exist_ok=True)
    models, records = data["models"], data["records"]
    views = data["views"]

    plot_transfer(os.path.join(folder, "transfer.png"), label, note, views["chain"], data["linearity"],
                  models, records["linearity"] if records else None)
    plot_gain(os.path.join(folder, "gain.png"), label, note, views["chain"], data["scale"],
              records["gain"] if records else None)
    if models:
        plot_budget(os.path.join(folder, "budget.png"), label, note, models["typical"]["budget"])
    plot_residual(os.path.join(folder, "residual.png"), label, note, views["residual"], data["residual"],
                  records["residual"] if records else None, data["residual_limit"])

    with tempfile.TemporaryDirectory() as scratch:
        drawn = os.path.join(scratch, "record.png")
        run_tool([sys.executable, "doc/plot_record.py", data["chain_table"], drawn], "doc/plot_record.py",
                 env={**os.environ, "PYTHONPATH": ROOT})
        with_caption(drawn, os.path.join(folder, "record.png"),
                     f"Run {label}. Chain bench at typical, {views['chain']}.", note)

        drawn = os.path.join(scratch, "layout.png")
        run_tool([arguments.klayout_python, "layout/plot.py", arguments.layout, drawn], "layout/plot.py")
        with_caption(drawn, os.path.join(folder, "layout.png"),
                     f"Drawn layout from layout/core.py, each cell at its own scale. "
                     f"Run {label} simulates these cells as extracted.",
                     note, width=WIDTH)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and curves from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/nakim")
    parser.add_argument("--label", required=True, help="name of the run, e.g. 'clean-clone CI on d6ef563'")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "nakim.toml"))
    parser.add_argument("--model", default="build/model", help="folder of the model's long records")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn cells' GDS")
    parser.add_argument("--document", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--curves", default=os.path.join(ROOT, "doc", "datasheet"))
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE") or "python3")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model, logic and flow benches (development only)")
    arguments = parser.parse_args(argv)
    label = arguments.label.strip()
    if not label:
        parser.error("the run label is empty")

    try:
        data = gather(arguments)
        with open(arguments.document) as handle:
            document = handle.read()

        models = data["models"]
        sections = {"results": results_section(label, data["corners"], data["results"],
                                               data["chain"]),
                    "budget": budget_section(label, models["typical"]["budget"]) if models
                    else missing_model_section("error budget"),
                    "noise": noise_section(label, models) if models else missing_model_section("noise estimate"),
                    "area": area_section(arguments.layout, data["boxes"])}
        document = replace_sections(document, sections, label)

        note = f"generated by {GENERATOR} from the run {label}"
        write_curves(arguments, data, label, note)
        with open(arguments.document, "w") as handle:
            handle.write(document)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
