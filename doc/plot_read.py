#!/usr/bin/env python3
"""Plot a read of a stored 1 and a stored 0 from an access bench run."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from phomap import access, stimulus
from phomap.core_bench import WAVES, node
from phomap.macro_bench import read_waves

HERE = pathlib.Path(__file__).resolve().parent


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: doc/plot_read.py RUN_FOLDER LABEL (an access run folder holding core/waves.txt; the label names the corner and whether the core is extracted)")
    folder, label = pathlib.Path(sys.argv[1]), sys.argv[2]
    waves = read_waves(folder / "core" / WAVES, access.SAVES)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)

    # one panel a read, from 1 ns before the rising edge
    for axis, cycle, title in ((axes[0], access.READ_ONE, "stored 1"), (axes[1], access.READ_ZERO, "stored 0")):
        start = stimulus.rising_edge(cycle) - 1
        times = [time for time in waves["time"] if start <= time <= start + 12]
        first = waves["time"].index(times[0])
        span = slice(first, first + len(times))
        shifted = [time - start - 1 for time in times]
        for name, text in ((node(f"rwl{access.ROW}"), "RWL"), (node("rbl"), "RBL"), (node("refbl"), "REFBL"),
                           (node("iso"), "ISO"), ("v(q0)", "Q")):
            axis.plot(shifted, waves[name][span], label=text, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the rising CLK edge (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Read of the core, {label}", fontsize=9)
    figure.tight_layout()
    path = HERE / "read.png"
    figure.savefig(path, dpi=110)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
