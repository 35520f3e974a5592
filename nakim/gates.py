# ------------------------------------------------------------------------------
# gates.py  switch-gate instants and break-before-make gaps
# ------------------------------------------------------------------------------
"""Open and close instants of transmission-gate lines from their gate waveforms.

A line is an NMOS gate and its PMOS complement.  It starts to close at the
earlier of its NMOS gate rising past 10 % of VDD and its PMOS gate falling
past 90 %, and it is open only once both are beyond those levels again.
"""

import numpy as np

from nakim.measure import MeasureError, falling_edges, rising_edges

LOW = 0.1            # NMOS gate threshold, share of VDD
HIGH = 0.9           # PMOS gate threshold, share of VDD
POWERED = 0.99       # edges count once VDD is within 1 % of its final level
PAIRED = 1e-6        # the two gates of one edge, and the two lines of a hand-over, lie this close


def powered(time, vdd):
    """First instant at which VDD is within 1 % of its last value."""
    reached = np.nonzero(vdd >= POWERED * vdd[-1])[0]
    if vdd[-1] <= 0 or len(reached) == 0:
        raise MeasureError("VDD never rises")
    return time[reached[0]]


def pair(name, first, second, pick):
    """Edges of the two gates of a line, paired in order, merged by pick."""
    if len(first) != len(second):
        raise MeasureError(f"{name}: {len(first)} edges of the NMOS gate against {len(second)} of the PMOS gate")
    if np.any(np.abs(first - second) > PAIRED):
        raise MeasureError(f"{name}: the NMOS and PMOS gates switch more than {PAIRED * 1e6:g} us apart")
    return pick(first, second)


def line_instants(name, time, nmos, pmos, vdd, start):
    """Close and open instants of a line after start (s)."""
    low = nmos - LOW * vdd
    high = pmos - HIGH * vdd
    late = time >= start
    time, low, high = time[late], low[late], high[late]
    closes = pair(name, rising_edges(time, low, 0), falling_edges(time, high, 0), np.minimum)
    opens = pair(name, falling_edges(time, low, 0), rising_edges(time, high, 0), np.maximum)
    return closes, opens


def handover(opening, closing, label):
    """Time from the line that opens to the line that closes next (s)."""
    if abs(closing - opening) > PAIRED:
        raise MeasureError(f"{label}: the two lines switch {abs(closing - opening) * 1e6:.3g} us apart")
    return closing - opening


def first_pair_gaps(table):
    """Gaps of the four hand-overs of the first pair (s), in time order.

    Park opens before route A closes at the cathodic start, route A opens
    before park closes at its end, and the same with route B for the anodic
    phase.  A negative gap is an overlap.
    """
    time, vdd = table["time"], table["vdd"]
    start = powered(time, vdd)
    route_a = line_instants("route A", time, table["rta"], table["rtab"], vdd, start)
    route_b = line_instants("route B", time, table["rtb"], table["rtbb"], vdd, start)
    park = line_instants("park", time, table["park"], table["parkb"], vdd, start)
    (a_closes, a_opens), (b_closes, b_opens), (p_closes, p_opens) = route_a, route_b, park
    if len(a_closes) < 1 or len(a_opens) < 1 or len(b_closes) < 1 or len(b_opens) < 1:
        raise MeasureError("a route never closes and opens")
    if len(p_opens) < 2 or len(p_closes) < 2:
        raise MeasureError("park does not open and close twice")
    if not p_opens[0] < a_opens[0] < p_opens[1] < b_opens[0]:
        raise MeasureError("the phases are out of order: park, route A, park, route B expected")
    return [handover(p_opens[0], a_closes[0], "cathodic start"),
            handover(a_opens[0], p_closes[0], "cathodic end"),
            handover(p_opens[1], b_closes[0], "anodic start"),
            handover(b_opens[0], p_closes[1], "anodic end")]
