"""Datasheet plots"""

import pathlib
import statistics

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Keep every plot small enough to sit in the repository: 120 dpi on a 7 by 3 inch figure stays
# well under 100 kB even with the 27,000 points of a retention run.
DPI = 120
SIZE = (7.0, 3.0)
TEMPERATURE_COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple")


def _finish(figure, path, stamp):
    """Write the figure with its run stamp along the bottom edge."""
    figure.text(0.01, 0.01, stamp, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = pathlib.Path(path)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def _style(axis):
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)


def read_plot(panels, path, title, stamp):
    """Plot the read of a stored 1 and a stored 0.

    panels is a list of (title, times in ns from the rising CLK edge, {trace name: volts}).
    """
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (name, times, traces) in zip(axes[0], panels):
        for label, values in traces.items():
            axis.plot(times, values, label=label, linewidth=1)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("time from the rising CLK edge (ns)", fontsize=7)
        _style(axis)
    axes[0][0].set_ylabel("V", fontsize=7)
    axes[0][-1].legend(fontsize=6, loc="lower right")
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)


def access_plot(points, limits, path, title, stamp):
    """Plot access time against corner, one series for each temperature.

    points is a list of (corner, temperature label, ns) in corner order; limits a list of (label, ns).
    """
    corners = list(dict.fromkeys(corner for corner, _, _ in points))
    temperatures = list(dict.fromkeys(temperature for _, temperature, _ in points))
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.6 / max(len(temperatures), 1)

    # one bar group a corner
    for index, temperature in enumerate(temperatures):
        positions, heights = [], []
        for corner, other, value in points:
            if other == temperature:
                positions.append(corners.index(corner) + (index - (len(temperatures) - 1) / 2) * width)
                heights.append(value)
        color = TEMPERATURE_COLORS[index % len(TEMPERATURE_COLORS)]
        axis.bar(positions, heights, width * 0.9, label=temperature, color=color)
        for position, height in zip(positions, heights):
            axis.annotate(f"{height:.2f}", (position, height), ha="center", va="bottom", fontsize=6)

    for label, value in limits:
        axis.axhline(value, color="0.2", linestyle="--", linewidth=0.8)
        axis.text(0.99, value, label, transform=axis.get_yaxis_transform(), ha="right", va="bottom", fontsize=6)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.8, len(corners) - 0.2)
    axis.set_ylabel("access time (ns)", fontsize=7)
    axis.set_ylim(0, max([value for _, _, value in points] + [value for _, value in limits]) * 1.15)
    axis.legend(fontsize=6, loc="upper left")
    _style(axis)
    axis.set_title(title, fontsize=8)
    return _finish(figure, path, stamp)


def retention_plot(panels, trip, path, title, stamp):
    """Plot the storage node over the direct holds, with the trip level.

    panels is a list of (title, times in us, storage node against VSS in volts).
    """
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (name, times, levels) in zip(axes[0], panels):
        axis.plot(times, levels, linewidth=0.6, color="tab:blue", label="SN")
        axis.axhline(trip, color="tab:red", linestyle="--", linewidth=0.8, label=f"trip level {trip:.3f} V")
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("time from the write (us)", fontsize=7)
        _style(axis)
    axes[0][0].set_ylabel("SN - VSS (V)", fontsize=7)
    axes[0][-1].legend(fontsize=6, loc="center right")
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)


def offset_plot(samples, limit, path, title, stamp):
    """Plot the offset samples: a histogram of the total and the latch against the cell.

    samples is a list of dicts with latch_mv, cell_mv and total_mv; limit is the sigma limit in mV.
    """
    totals = [sample["total_mv"] for sample in samples]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.hist(totals, bins=max(5, min(15, len(totals) // 2)), color="tab:blue", edgecolor="white")
    sigma = statistics.stdev(totals) if len(totals) > 1 else 0.0
    for sign in (-1, 1):
        left.axvline(sign * limit, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"limit ±{limit:g} mV" if sign > 0 else None)
        left.axvline(sign * sigma, color="0.3", linestyle=":", linewidth=0.8,
                     label=f"sigma ±{sigma:.2f} mV" if sign > 0 else None)
    left.legend(fontsize=6, loc="upper left")
    left.set_xlabel("total offset (mV)", fontsize=7)
    left.set_ylabel("samples", fontsize=7)
    _style(left)

    right.scatter([sample["latch_mv"] for sample in samples], [sample["cell_mv"] for sample in samples],
                  s=10, color="tab:blue")
    right.axhline(0, color="0.5", linewidth=0.6)
    right.axvline(0, color="0.5", linewidth=0.6)
    right.set_xlabel("latch offset (mV)", fontsize=7)
    right.set_ylabel("cell and replica (mV)", fontsize=7)
    _style(right)
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)


def power_plot(power, limit, path, title, stamp, current=None):
    """Plot the typical power against its limit, and the supply current when it is given.

    current is (times in ns, supply current in uA, [(start, stop) of each refresh cycle]).
    """
    panels = 2 if current else 1
    widths = (1, 3) if current else (1,)
    figure, axes = plt.subplots(1, panels, figsize=SIZE, squeeze=False, gridspec_kw={"width_ratios": widths})
    bar = axes[0][0]
    bar.bar([0], [power], 0.5, color="tab:blue")
    bar.annotate(f"{power:.1f} uW", (0, power), ha="center", va="bottom", fontsize=6)
    bar.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    bar.annotate(f"limit {limit:g} uW", (0.4, limit), ha="right", va="bottom", fontsize=6)
    bar.set_xlim(-0.6, 0.6)
    bar.set_ylim(0, max(power, limit) * 1.2)
    bar.set_xticks([0], ["typ"])
    bar.set_ylabel("power (uW)", fontsize=7)
    _style(bar)

    if current:
        times, amps, refreshes = current
        trace = axes[0][1]
        trace.plot(times, amps, linewidth=0.6, color="tab:blue")
        for start, stop in refreshes:
            trace.axvspan(start, stop, color="tab:orange", alpha=0.2, linewidth=0)
        trace.set_xlabel("time (ns); refresh cycles shaded", fontsize=7)
        trace.set_ylabel("supply current (uA)", fontsize=7)
        _style(trace)
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)


def model_plot(panels, path, title, stamp):
    """Plot the model against the transistors, one panel a quantity.

    panels is a list of (quantity label, [(place, transistors, model)]).
    """
    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, squeeze=False)
    for axis, (name, points) in zip(axes[0], panels):
        places = [place for place, _, _ in points]
        positions = range(len(places))
        axis.bar([position - 0.2 for position in positions], [value for _, value, _ in points], 0.4,
                 label="transistors", color="tab:blue")
        axis.bar([position + 0.2 for position in positions], [value for _, _, value in points], 0.4,
                 label="model", color="tab:orange")
        for position, (_, measured, modelled) in zip(positions, points):
            error = 100 * (modelled - measured) / measured
            axis.annotate(f"{error:+.1f}%", (position, max(measured, modelled)), ha="center", va="bottom", fontsize=6)
        axis.set_xticks(list(positions), places, rotation=45, ha="right", fontsize=6)
        axis.set_ylabel(name, fontsize=7)
        _style(axis)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)


def dummy_plot(curves, path, title, stamp):
    """Plot the dummy's and the live inputs' capacitance to the bitline against its level.

    curves is a list of (corner label, mV below VDD, dummy fF, live fF).
    """
    figure, axis = plt.subplots(figsize=SIZE)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (label, levels, dummy, live) in enumerate(curves):
        color = colors[index % len(colors)]
        axis.plot(levels, dummy, color=color, linewidth=1, marker=".", label=f"{label}, dummy")
        axis.plot(levels, live, color=color, linewidth=1, linestyle="--", label=f"{label}, live")
    axis.set_xlabel("RBL below VDD (mV)", fontsize=7)
    axis.set_ylabel("capacitance to RBL (fF)", fontsize=7)
    axis.legend(fontsize=5, ncol=2, loc="best")
    _style(axis)
    figure.suptitle(title, fontsize=8)
    return _finish(figure, path, stamp)
