# ------------------------------------------------------------------------------
# runs.py  run folders of signoff sim and their rows
# ------------------------------------------------------------------------------
"""Figures, failures and row verdicts of the runs under a `signoff sim --out` folder.

A folder holds spec/values.csv, spec/table.md and spec/BENCH/RUN/ with each
run's run.log and, for a bench with a post script, post.log.  RUN is the
corner's name, then `_sample_N` or `_PARAMETER_VALUE` where there are any.
"""

import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

from nakim.ranges import value as spice_value


class RunError(Exception):
    """A run folder or configuration that cannot be read."""


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*\w*error\b\s*:|timestep too small|simulation\(s\) aborted|undefined parameter",
                     re.IGNORECASE)


# --- configuration ------------------------------------------------------------

def configuration(path):
    """Corners, benches and rows of a configuration with its includes, in order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from error
    found = {"corner": [], "bench": [], "spec": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, values in configuration(name).items():
            found[key].extend(values)
    for key in found:
        found[key].extend(data.get(key, []))
    return found


def rows_of(config):
    return {row["name"]: row for row in config["spec"]}


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise RunError(f"row {row['name']} has no limit")


def judge(row, value):
    """met or missed, as signoff judges a single value against a row's limits.

    A value that meets a lone maximum only by being negative (larger than the
    limit in magnitude) is missed.
    """
    if not math.isfinite(value):
        return "missed"
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise RunError(f"row {row['name']} has no limit")
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    if low is None and value < -high:
        return "missed"
    return "met"


# --- runs ---------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    corner: str
    variant: str                                  # "", "sample 3" or "icopy=15n"
    folder: str
    figures: list = field(default_factory=list)   # (name, value), in printed order
    failure: str = ""                             # empty for a run that printed its figures

    @property
    def where(self):
        return f"{self.corner} {self.variant}".strip()

    @property
    def order(self):
        """Sort key: samples by number, swept values by value."""
        name, _, value = self.variant.replace(" ", "=").partition("=")
        try:
            return name, spice_value(value), ""
        except ValueError:
            return name, 0.0, value

    @property
    def sample(self):
        return int(self.variant.split()[1]) if self.variant.startswith("sample ") else None

    def figure(self, name):
        for found, value in self.figures:
            if found == name:
                return value
        raise RunError(f"{self.bench} at {self.where}: no figure {name}")


def printed(path):
    """(name, value) of every `name = number` line of a log, and its first failure line."""
    figures = []
    failure = ""
    with open(path, errors="replace") as handle:
        for line in handle:
            if not failure and FAILURE.search(line):
                failure = line.strip()
            match = FIGURE.match(line)
            if match:
                # ngspice's own log holds "name = text" lines that are no
                # figures; signoff reads only numbers too, and a figure that
                # a row needs and never came fails in figure() above.
                try:
                    figures.append((match.group(1), float(match.group(2))))
                except ValueError:
                    continue
    return figures, failure


def split_name(name, corners):
    """Corner and variant of a run folder's name."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            sample = re.fullmatch(r"sample_(\d+)", rest)
            if sample:
                return corner, f"sample {sample.group(1)}"
            parameter, _, value = rest.partition("_")
            if not value:
                break
            return corner, f"{parameter}={value}"
    raise RunError(f"run folder {name} names no corner of the configuration")


def read_run(folder, bench, corners):
    corner, variant = split_name(os.path.basename(folder), corners)
    run = Run(bench, corner, variant, folder)
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        run.failure = "no run.log: the simulation never ran"
        return run
    run.figures, run.failure = printed(log)
    post = os.path.join(folder, "post.log")
    if os.path.isfile(post):
        more, failure = printed(post)
        run.figures += more
        run.failure = run.failure or failure
    elif os.path.isfile(post + ".cmd"):
        run.failure = run.failure or "the post script left no post.log"
    for name, value in run.figures:
        if not math.isfinite(value):
            run.failure = run.failure or f"{name} is not finite"
    if not run.figures and not run.failure:
        run.failure = "printed no figure"
    return run


def read_values(path):
    """{(row, where): [values]} of a values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RunError(f"{path}: not a values table")
    values = {}
    for line in lines[1:]:
        try:
            values.setdefault((line[0], line[1]), []).append(float(line[2]))
        except (IndexError, ValueError) as error:
            raise RunError(f"{path}: unparsed line {','.join(line)}") from error
    return values


def signoff_limit(row):
    """A row's limit as signoff writes it in table.md."""
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def read_verdicts(path, config):
    """{row: signoff's own summary} of a table.md, whose first column is each row's about."""
    by_line = {}
    for row in config["spec"]:
        by_line.setdefault((row.get("about", row["name"]), signoff_limit(row)), []).append(row["name"])
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("| Row |"):
        raise RunError(f"{path}: not a row table")
    verdicts = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or (cells[0], cells[1]) not in by_line:
            raise RunError(f"{path}: unparsed line {line}")

        # rows with the same words and limit come in the order of the configuration
        names = [name for name in by_line[(cells[0], cells[1])] if name not in verdicts]
        if not names:
            raise RunError(f"{path}: more lines than rows for {cells[0]}")
        verdicts[names[0]] = {"limit": cells[1], "worst": cells[2], "where": cells[4], "status": cells[7]}
    return verdicts


@dataclass
class Folder:
    path: str
    runs: list
    values: dict
    verdicts: dict


def read_folder(path, config, benches, corners):
    """Every run of the benches at the corners, with the folder's values and verdicts.

    A bench or corner with no run folder comes back as a failed run, so that
    nothing asked for is left out unseen.
    """
    spec = os.path.join(path, "spec")
    if not os.path.isdir(spec):
        raise RunError(f"{path}: no spec folder, so signoff sim never wrote here")
    values = read_values(os.path.join(spec, "values.csv"))
    verdicts = read_verdicts(os.path.join(spec, "table.md"), config)
    every = [corner["name"] for corner in config["corner"]]
    runs = []
    for bench in benches:
        where = os.path.join(spec, bench)
        names = sorted(os.listdir(where)) if os.path.isdir(where) else []
        found = [read_run(os.path.join(where, name), bench, every) for name in names]
        for corner in corners:
            if not any(run.corner == corner for run in found):
                found.append(Run(bench, corner, "", os.path.join(where, corner), failure="no run folder"))
        runs += [run for run in found if run.corner in corners]
    runs.sort(key=lambda run: (corners.index(run.corner), benches.index(run.bench), run.order))
    return Folder(path, runs, values, verdicts)


def rows_for(run, config):
    """Rows of the configuration that signoff judges on this run."""
    found = []
    for row in config["spec"]:
        if bench_of(row) != run.bench:
            continue
        if bool(row.get("samples")) != (run.sample is not None):
            continue
        at = row.get("at", {})
        parameter = run.variant.split("=")[0] if "=" in run.variant else None
        if (parameter is None) != (not at) or (parameter is not None and parameter not in at):
            continue
        found.append(row)
    return found


def verdicts_of(run, folder, config):
    """(row, printed value or None, status) for each value of each row judged on a run.

    Each value printed under a row's figure is judged.  A run that failed has
    no value that signoff takes, and a printed value that signoff did not
    take is said so.
    """
    found = []
    for row in rows_for(run, config):
        name = row["figure"].split(".", 1)[1]
        printed_values = [value for figure, value in run.figures if figure == name]
        taken = folder.values.get((row["name"], run.where))
        if run.failure:
            found.append((row, None, "no value, the run failed"))
            continue
        if not printed_values:
            found.append((row, None, "no figure"))
            continue
        for value in printed_values:
            # signoff keeps only the statistic of such a row, under a where of its own
            if row.get("statistic"):
                status = f"judged as the {row['statistic']} of the samples"
            elif taken is None:
                status = "not taken by signoff"
            else:
                status = judge(row, value)
                if row.get("stretch"):
                    status += " (stretch)"
            found.append((row, value, status))
    return found


FAILED = ("missed", "no figure", "not taken by signoff", "no value, the run failed")


def check_agreement(folder, config):
    """Fail where a row's verdicts here disagree with signoff's own summary."""
    rows = rows_of(config)
    missed = {}
    for run in folder.runs:
        for row, _, status in verdicts_of(run, folder, config):
            missed[row["name"]] = missed.get(row["name"], False) or status in FAILED
    for name, verdict in folder.verdicts.items():
        if name not in missed or rows[name].get("statistic") or rows[name].get("stretch"):
            continue
        status = verdict["status"]
        if status.startswith("met") and missed[name]:
            raise RunError(f"row {name}: signoff says '{status}', but a run here misses it")
        if status.startswith("missed") and not missed[name]:
            raise RunError(f"row {name}: signoff says '{status}', but every run here meets it")


# --- text -----------------------------------------------------------------------

def number(value):
    return "" if value is None else f"{value:.6g}"


def table(header, lines):
    """A Markdown table."""
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def corner_table(config, names):
    lines = []
    for corner in config["corner"]:
        if corner["name"] not in names:
            continue
        params = corner.get("params", {})
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{params.get('vddd', ''):g}"
                      if "vddd" in params else "", f"{corner['temp']:g}", corner.get("res", "typical"),
                      corner.get("cap", "typical")])
    return table(["corner", "process", "VDD (V)", "VDDD (V)", "temperature (C)", "rhigh", "MIM"], lines)


def run_table(run, folder, config):
    """Every figure a run printed, with the rows that judge it, and the rows left without a value."""
    rows_by_figure = {}
    statuses = {}
    missing = []
    for row, value, status in verdicts_of(run, folder, config):
        if value is None:
            missing.append((row, status))
            continue
        rows = rows_by_figure.setdefault(row["figure"].split(".", 1)[1], [])
        if row not in rows:
            rows.append(row)
        statuses.setdefault(row["name"], []).append(status)

    # the k-th value printed under a name carries each row's k-th verdict
    lines = []
    seen = {}
    for name, value in run.figures:
        index = seen.get(name, 0)
        seen[name] = index + 1
        rows = rows_by_figure.get(name, [])
        if not rows:
            lines.append([name, number(value), "", "", ""])
        for row in rows:
            lines.append([name, number(value), row["name"], limit_of(row), statuses[row["name"]][index]])
    for row, status in missing:
        lines.append([row["figure"].split(".", 1)[1], "none", row["name"], limit_of(row), status])
    return table(["figure", "value", "row", "limit", "status"], lines)


def limit_of(row):
    return f"{limit_text(row)} {row.get('unit', '')}".strip()


def write_document(path, text, failed):
    """Writes a generated document, then names each failed run; 1 if any failed."""
    with open(path, "w") as handle:
        handle.write(text)
    for bench, where, reason in failed:
        print(f"failed: {bench} at {where}: {reason}", file=sys.stderr)
    return 1 if failed else 0
