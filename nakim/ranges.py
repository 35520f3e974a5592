# ------------------------------------------------------------------------------
# ranges.py  valid geometry of the kit's hv MOS models
# ------------------------------------------------------------------------------
"""Devices of a SPICE file that lie outside the sg13_hv models' valid range.

The models hold from L = 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um, and for
W from 0.3 to 10 um a finger (w/ng).
"""

import re

LENGTH = {"sg13_hv_nmos": (0.45e-6, 10e-6), "sg13_hv_pmos": (0.40e-6, 10e-6)}
FINGER = (0.3e-6, 10e-6)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.IGNORECASE)
MARGIN = 1e-9       # rounding of the written values


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a plain number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def devices(path):
    """(line number, instance, model, parameters) of every hv MOS in a file."""
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split("$")[0].split()
            if not words or words[0][0] in "*.+":
                continue
            for model in LENGTH:
                if model in (word.lower() for word in words):
                    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
                    found.append((number, words[0], model, parameters))
    return found


def out_of_range(path):
    """A line of text for each device outside the valid range."""
    faults = []
    for number, name, model, parameters in devices(path):
        try:
            width = value(parameters["w"])
            length = value(parameters["l"])
            fingers = value(parameters.get("ng", "1"))
        except (KeyError, ValueError) as error:
            faults.append(f"{path}:{number} {name}: unreadable size ({error})")
            continue
        shortest, longest = LENGTH[model]
        if not shortest * (1 - MARGIN) <= length <= longest * (1 + MARGIN):
            faults.append(f"{path}:{number} {name}: l = {length * 1e6:g} um")
        finger = width / fingers
        if not FINGER[0] * (1 - MARGIN) <= finger <= FINGER[1] * (1 + MARGIN):
            faults.append(f"{path}:{number} {name}: w/ng = {finger * 1e6:g} um")
    return faults
