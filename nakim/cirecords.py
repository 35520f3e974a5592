# ------------------------------------------------------------------------------
# cirecords.py  four-pair records of one sign-off run
# ------------------------------------------------------------------------------
"""Counts the whole-chain records that `signoff run` simulates: `python3 -m
nakim.cirecords signoff/nakim.toml`, from the project root.

A deck's records follow its first flag every 8 ms, and a record counts once
its VALID strobe, 7.4 ms after its first flag, lies inside the transient.  A
bench runs at the corners of the rows that read it, once a sample where a row
asks for a mismatch run, and a planted fault runs its row's bench again at
every corner.  A command bench runs the decks that RECORD_DECKS names.
"""

import math
import os
import re
import sys
import tomllib

# Timing of benches/stimulator.inc
FIRST_FLAG = 601e-6
RECORD     = 8e-3
VALID_LAG  = 7.4e-3

# Record decks that a command bench runs itself
RECORD_DECKS = {"model": ["benches/model_record.sp", "benches/model_edges.sp"]}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CountError(Exception):
    """A configuration or deck whose records cannot be counted."""


# --- decks --------------------------------------------------------------------

def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise CountError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def evaluate(text, params):
    """A number, or a braced expression of numbers and known parameters."""
    if not text.startswith("{"):
        return spice_number(text)
    if not text.endswith("}"):
        raise CountError(f"'{text}' is not an expression")

    def term(found):
        word = found.group(0)
        if word.lower() in params:
            return repr(params[word.lower()])
        return repr(spice_number(word))

    expression = re.sub(r"[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*|[a-z_]\w*", term, text[1:-1], flags=re.IGNORECASE)
    if not re.fullmatch(r"[-+*/() 0-9.e]*", expression):
        raise CountError(f"'{text}' is not an expression of numbers")
    return float(eval(expression, {"__builtins__": {}}))


def parameters(*texts):
    params = {}
    for text in texts:
        for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, flags=re.MULTILINE | re.IGNORECASE):
            try:
                params[name.lower()] = evaluate(value, params)
            except CountError:
                continue
    return params


def deck_records(text, stimulator=""):
    """Records in a deck: none unless it runs on the bench stimulator."""
    if "stimulator.inc" not in text:
        return 0
    stops = re.findall(r"^\s*\.?tran\s+\S+\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(stops) != 1:
        raise CountError(f"{len(stops)} tran lines, one expected")
    stop = evaluate(stops[0], parameters(stimulator, text))
    return max(0, math.floor((stop - FIRST_FLAG - VALID_LAG) / RECORD + 1e-9) + 1)


# --- configuration --------------------------------------------------------------

def load(path, root="."):
    """A configuration with its included file merged, lists added up.

    Paths, the included file's too, are relative to the project root.
    """
    try:
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CountError(f"{path}: {error}") from error
    merged = load(config["include"], root) if "include" in config else {}
    for key, value in config.items():
        if isinstance(value, list):
            merged[key] = merged.get(key, []) + value
        else:
            merged[key] = value
    return merged


def bench_records(bench, root):
    if "deck" in bench:
        paths = [bench["deck"]]
    else:
        paths = RECORD_DECKS.get(bench["name"], [])
    total = 0
    try:
        with open(os.path.join(root, "benches", "stimulator.inc")) as handle:
            stimulator = handle.read()
        for path in paths:
            with open(os.path.join(root, path)) as handle:
                total += deck_records(handle.read(), stimulator)
    except OSError as error:
        raise CountError(f"{error.filename}: {error.strerror}") from error
    return total


def count(config, root="."):
    """Records a bench, and in all, over the spec check and the faults."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise CountError("no corner")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = {}
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise CountError(f"row {row['name']} reads bench {bench}, which is not configured")
        rows[row["name"]] = row

    runs = {}
    for row in rows.values():
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", corners):
            key = (bench, corner)
            runs[key] = max(runs.get(key, 1), row.get("samples", 1))
    found = {}
    for (bench, _), samples in runs.items():
        found[bench] = found.get(bench, 0) + samples * bench_records(benches[bench], root)

    for fault in config.get("fault", []):
        kind, _, row = fault["fails"].partition(":")
        if kind != "spec" or row not in rows:
            raise CountError(f"fault {fault['name']} fails '{fault['fails']}', not a row of the configuration")
        bench = rows[row]["figure"].split(".")[0]
        key = f"fault {fault['name']}"
        found[key] = len(corners) * bench_records(benches[bench], root)
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m nakim.cirecords CONFIG", file=sys.stderr)
        return 2
    try:
        found = count(load(arguments[0]))
    except CountError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, records in found.items():
        if records:
            print(f"{name:<32} {records}")
    print(f"records = {sum(found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
