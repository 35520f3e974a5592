# ------------------------------------------------------------------------------
# pair.py  figures of two balanced records in one run
# ------------------------------------------------------------------------------
"""Run after benches/record_pair.sp as `python3 -m nakim.pair record_pair`."""

import sys

from nakim import measure
from nakim.post import dispatch, run, show


def difference_pct(first, second):
    """Residual of the second record less that of the first, in percent of four pulse charges."""
    return measure.residual_pct(second) - measure.residual_pct(first)


def record_pair(folder, vdd, vddd):
    (first, second), _ = run(folder, "record_pair", 2, vddd)
    for name, one in (("first", first), ("second", second)):
        show(f"reading_{name}_mv", one.reading * 1e3)
        show(f"residual_{name}_pct", measure.residual_pct(one))
    show("pair_difference_pct", difference_pct(first, second))
    show("valid_count", sum(one.strobes for one in (first, second)))


BENCHES = {"record_pair": record_pair}


def main(arguments):
    return dispatch(arguments, BENCHES, "nakim.pair")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
