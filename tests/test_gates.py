# ------------------------------------------------------------------------------
# test_gates.py  known answers for the break-before-make gaps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from nakim import gates, measure, post

VDD = 3.3
EDGE = 1e-9

# Hand-over instants of the first pair: cathodic start and end, anodic start and end
HANDOVERS = (101.01e-6, 625.01e-6, 651.01e-6, 1175.01e-6)


def closing(instant, pmos=False):
    """Corners of a gate that crosses its threshold at instant as its line closes."""
    if pmos:
        return [(instant - 0.1 * EDGE, VDD), (instant + 0.9 * EDGE, 0.0)]
    return [(instant - 0.1 * EDGE, 0.0), (instant + 0.9 * EDGE, VDD)]


def opening(instant, pmos=False):
    if pmos:
        return [(instant - 0.9 * EDGE, 0.0), (instant + 0.1 * EDGE, VDD)]
    return [(instant - 0.9 * EDGE, VDD), (instant + 0.1 * EDGE, 0.0)]


def gate_table(gaps=(4e-9, 4e-9, 4e-9, 4e-9), skew=0.0, drop=None):
    """Gate waveforms of route A, route B and park over the first pair.

    Each hand-over opens one line at its instant and closes the next one gap
    later.  The PMOS gates switch skew earlier than the NMOS gates.  drop
    names a gate whose edges are left out.
    """
    start, end = 1e-6, 1.2e-3
    cathodic_start, cathodic_end, anodic_start, anodic_end = HANDOVERS
    edges = {name: [] for name in ("rta", "rtab", "rtb", "rtbb", "park", "parkb")}

    def close(line, instant):
        edges[line] += closing(instant)
        edges[line + "b"] += closing(instant - skew, pmos=True)

    def open_(line, instant):
        edges[line] += opening(instant)
        edges[line + "b"] += opening(instant - skew, pmos=True)

    open_("park", cathodic_start)
    close("rta", cathodic_start + gaps[0])
    open_("rta", cathodic_end)
    close("park", cathodic_end + gaps[1])
    open_("park", anodic_start)
    close("rtb", anodic_start + gaps[2])
    open_("rtb", anodic_end)
    close("park", anodic_end + gaps[3])

    initial = {"rta": 0.0, "rtab": VDD, "rtb": 0.0, "rtbb": VDD, "park": VDD, "parkb": 0.0}
    corners = sorted({corner for line in edges.values() for corner, _ in line} | {start, end})
    time = np.array(sorted(set(np.linspace(0, end, 241)) | set(corners)))
    table = {"time": time, "vdd": np.interp(time, [0, 5e-6], [0, VDD])}
    for name, line in edges.items():
        if name == drop:
            line = []
        points = [(0.0, initial[name])] + line + [(end, line[-1][1] if line else initial[name])]
        table[name] = np.interp(time, *zip(*points))
    return table


NAMES = {"time": "time", "v(xmeter.rta)": "rta", "v(xmeter.rtab)": "rtab", "v(xmeter.rtb)": "rtb",
         "v(xmeter.rtbb)": "rtbb", "v(xmeter.park)": "park", "v(xmeter.parkb)": "parkb", "v(vdd)": "vdd"}


def write_gates(path, table, columns=NAMES, digits=15):
    """The table as wrdata writes it with numdgt set to digits."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns.values())):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def gap_ns(tmp_path, monkeypatch, capsys, table, columns=NAMES):
    write_gates(tmp_path / "nonoverlap.txt", table, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    status = post.main(["nonoverlap"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, float(figures["gap_ns"]) if status == 0 else None


# --- known answers ------------------------------------------------------------

def test_gap_at_the_last_handover(tmp_path, monkeypatch, capsys):
    status, gap = gap_ns(tmp_path, monkeypatch, capsys, gate_table((4e-9, 4e-9, 4e-9, 1.5e-9)))
    assert status == 0
    assert gap == pytest.approx(1.5, abs=0.01)


def test_each_handover_in_order():
    gaps = gates.first_pair_gaps(gate_table((2e-9, 3e-9, 4e-9, 5e-9)))
    assert np.array(gaps) == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9], abs=1e-12)


def test_overlap_reads_negative(tmp_path, monkeypatch, capsys):
    status, gap = gap_ns(tmp_path, monkeypatch, capsys, gate_table((-0.5e-9, 4e-9, 4e-9, 4e-9)))
    assert status == 0
    assert gap == pytest.approx(-0.5, abs=0.01)


def test_smaller_gap_in_both_orders():
    first = gates.first_pair_gaps(gate_table((2e-9, 4e-9, 3e-9, 4e-9)))
    second = gates.first_pair_gaps(gate_table((3e-9, 4e-9, 2e-9, 4e-9)))
    assert min(first) == pytest.approx(2e-9, abs=1e-12)
    assert min(second) == pytest.approx(2e-9, abs=1e-12)


def test_earlier_gate_closes_the_line():
    # PMOS gates 0.5 ns ahead: every line closes and opens 0.5 ns earlier,
    # so a closing line's PMOS edge and an opening line's NMOS edge set the gap
    gaps = gates.first_pair_gaps(gate_table(skew=0.5e-9))
    assert np.array(gaps) == pytest.approx([3.5e-9] * 4, abs=1e-12)
    gaps = gates.first_pair_gaps(gate_table(skew=-0.5e-9))
    assert np.array(gaps) == pytest.approx([3.5e-9] * 4, abs=1e-12)


def test_nine_digits_are_too_coarse(tmp_path):
    # wrdata's default rounds 1.175 ms to 10 ps, which is why the deck sets numdgt
    write_gates(tmp_path / "coarse.txt", gate_table((4e-9, 4e-9, 4e-9, 1.503e-9)), digits=8)
    table = measure.read_table(tmp_path / "coarse.txt", list(NAMES))
    coarse = gates.first_pair_gaps({NAMES[name]: values for name, values in table.items()})[3]
    assert abs(coarse - 1.503e-9) > 1e-12


# --- missing input ------------------------------------------------------------

def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    columns = {name: short for name, short in NAMES.items() if short != "parkb"}
    status, _ = gap_ns(tmp_path, monkeypatch, capsys, gate_table(), columns)
    assert status == 1


@pytest.mark.parametrize("gate", ["rtab", "park", "rtb"])
def test_missing_edge_fails(gate):
    with pytest.raises(measure.MeasureError):
        gates.first_pair_gaps(gate_table(drop=gate))


def test_handover_far_apart_fails():
    with pytest.raises(measure.MeasureError):
        gates.first_pair_gaps(gate_table((4e-9, 4e-9, 4e-9, 2e-6)))


def test_supply_that_never_rises_fails():
    table = gate_table()
    table["vdd"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        gates.first_pair_gaps(table)
