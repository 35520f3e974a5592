# ------------------------------------------------------------------------------
# test_cells.py  hv devices of every cell inside the models' valid range
# ------------------------------------------------------------------------------

import glob
import os

import pytest

from nakim import ranges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_cells_are_found():
    assert len(CELLS) >= 10
    assert sum(len(ranges.devices(path)) for path in CELLS) >= 100


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_cell_devices_in_range(path):
    assert ranges.out_of_range(path) == []


def test_checker_known_answer():
    faults = ranges.out_of_range(os.path.join(CASES, "out_of_range.sp"))
    flagged = sorted(fault.split()[1].rstrip(":") for fault in faults)
    # XN3 breaks both limits; the edge values and two fingers of 10 um pass
    assert flagged == ["XN3", "XN3", "XN4", "XP2", "XP3"]


def test_unreadable_size_fails(tmp_path):
    path = tmp_path / "unreadable.sp"
    path.write_text("XN1 A B VSS VSS sg13_hv_nmos w={wide} l=1u\n")
    assert len(ranges.out_of_range(str(path))) == 1
