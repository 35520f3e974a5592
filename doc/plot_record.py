# ------------------------------------------------------------------------------
# plot_record.py  plot of one whole-chain record for the README
# ------------------------------------------------------------------------------
"""Usage: python3 doc/plot_record.py TABLE PNG

TABLE is the wrdata table of a chain run that also saved v(xmeter.ca),
v(xmeter.cb) and v(snkd).  The plot shows the first record after reset.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nakim import measure

COLUMNS = ["time", "v(cath)", "v(anod)", "v(xmeter.ca)", "v(xmeter.cb)", "v(snkd)", "v(outp)", "v(outn)", "v(valid)"]
RECORD = 8.2e-3


def main(table_path, png_path):
    table = measure.read_table(table_path, COLUMNS)
    time = table["time"]
    shown = time <= RECORD
    ms = time[shown] * 1e3

    figure, (capacitors, drain, output) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))

    capacitors.plot(ms, table["v(xmeter.ca)"][shown], label="CA")
    capacitors.plot(ms, table["v(xmeter.cb)"][shown], label="CB")
    for pair, order in enumerate((0, 1, 1, 0)):
        capacitors.text(0.85 + 2 * pair, 1.25, f"order {order}", fontsize=8)
    capacitors.set_ylabel("V")
    capacitors.set_ylim(1.1, 3.3)
    capacitors.legend(loc="lower right", fontsize=8)

    drain.plot(ms, table["v(snkd)"][shown], color="tab:gray", label="SNKD")
    drain.plot(ms, table["v(cath)"][shown], color="tab:red", label="CATH")
    drain.plot(ms, table["v(anod)"][shown], color="tab:blue", label="ANOD")
    drain.set_ylabel("V")
    drain.legend(loc="upper right", fontsize=8, ncol=3)

    output.plot(ms, (table["v(outp)"] - table["v(outn)"])[shown] * 1e3, color="black", label="OUTP - OUTN")
    output.plot(ms, table["v(valid)"][shown] * 200, color="tab:green", label="VALID")
    output.set_ylabel("mV")
    output.set_xlabel("time (ms)")
    output.legend(loc="upper left", fontsize=8)

    figure.suptitle("Record at +1 % imbalance, 150 uA, typical (copy, integrator and bank extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
