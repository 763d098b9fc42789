# ---------------------------------------------------------------------------
# plot_curves.py : datasheet curves from the runs of plots.tcl
# ---------------------------------------------------------------------------
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

SIZE = (8.0, 5.0)
DPI = 100


# ----------------------------------------------------------------- reading
def read_rows(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, not {columns}")
            rows.append(fields)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def numbers(fields, path):
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# wrdata with wr_singlescale and wr_vecnames: a header of names, then rows.
def read_waves(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        if header[1:] != names:
            raise ValueError(f"{path}: columns {header}, expected time and {names}")
        waves = {name: [] for name in ["time"] + names}
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names) + 1:
                raise ValueError(f"{path}:{number}: {len(fields)} columns")
            for name, value in zip(["time"] + names, numbers(fields, path)):
                waves[name].append(value)
    if len(waves["time"]) < 10:
        raise ValueError(f"{path}: too few points")
    return waves


# First time after start at which wave crosses level in the given sense.
def crossing(times, values, level, rising, start=-math.inf):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"no {'rise' if rising else 'fall'} through {level} V after {start} s")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------- butterfly
def butterfly(data, doc):
    path = os.path.join(data, "butterfly.txt")
    rows = [numbers(fields, path) for fields in read_rows(path, 4)]
    squares = read_rows(os.path.join(data, "butterfly_squares.txt"), 4)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], color="tab:blue",
              label="Q, QB swept")
    axes.plot([row[3] for row in rows], [row[0] for row in rows], color="tab:orange",
              label="QB, Q swept")
    for lobe, x, y, side in squares:
        x, y, side = numbers([x, y, side], "butterfly_squares.txt")
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="black"))
        axes.annotate(f"{side * 1000:.0f} mV", (x + side / 2, y + side / 2),
                      ha="center", va="center")
    axes.set_xlabel("V(QB) (V)")
    axes.set_ylabel("V(Q) (V)")
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    save(figure, os.path.join(doc, "read_butterfly.png"))


# ----------------------------------------------------------------- read
def read_waveform(data, doc):
    names = ["v(clk)", "v(xdut.wl15_3)", "v(xdut.xslice0.dl)", "v(xdut.xslice0.dlb)",
             "v(xdut.sae)", "v(q0)"]
    waves = read_waves(os.path.join(data, "read_waveform.txt"), names)
    supply = max(waves["v(clk)"])
    edge = crossing(waves["time"], waves["v(clk)"], supply / 2, True, start=149e-9)
    times = [(time - edge) * 1e9 for time in waves["time"]]
    shown = [index for index, time in enumerate(times) if -1 <= time <= 6]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name, label in [("v(clk)", "CLK"), ("v(xdut.wl15_3)", "WL15_3"),
                        ("v(xdut.sae)", "SAE"), ("v(q0)", "Q0")]:
        upper.plot([times[i] for i in shown], [waves[name][i] for i in shown], label=label)
    for name, label in [("v(xdut.xslice0.dl)", "DL"), ("v(xdut.xslice0.dlb)", "DLB")]:
        lower.plot([times[i] for i in shown], [waves[name][i] for i in shown], label=label)
    upper.set_ylabel("Voltage (V)")
    lower.set_ylabel("Voltage (V)")
    lower.set_xlabel("Time after the CLK edge (ns)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="center right")
    save(figure, os.path.join(doc, "read_waveform.png"))


# ----------------------------------------------------------------- power-down
def pd_current(data, doc):
    path = os.path.join(data, "pd_current.txt")
    curves = {}
    for fields in read_rows(path, 5):
        temp, current = numbers(fields[1:3], path)
        if current <= 0:
            raise ValueError(f"{path}: current {current} uA is not positive")
        curves.setdefault(fields[0], []).append((temp, current * 1000))
    if set(curves) != {"ff", "tt"}:
        raise ValueError(f"{path}: corners {sorted(curves)}, expected ff and tt")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, points in sorted(curves.items()):
        points.sort()
        axes.semilogy([point[0] for point in points], [point[1] for point in points],
                      marker="o", label=f"{corner}, 1.98 V")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Supply current in power-down (nA)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    save(figure, os.path.join(doc, "pd_current_temp.png"))


# ----------------------------------------------------------------- wake
def wake(data, doc):
    names = ["v(clk)", "v(sleep)", "v(xdut.vvdd)", "v(xdut.vssa)", "v(ready)", "v(q0)"]
    waves = read_waves(os.path.join(data, "wake.txt"), names)
    supply = max(waves["v(clk)"])
    release = crossing(waves["time"], waves["v(sleep)"], supply / 2, False, start=900e-9)
    times = [(time - release) * 1e9 for time in waves["time"]]
    shown = [index for index, time in enumerate(times) if -10 <= time <= 80]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, label in [("v(sleep)", "SLEEP"), ("v(ready)", "READY"), ("v(q0)", "Q0")]:
        upper.plot([times[i] for i in shown], [waves[name][i] for i in shown], label=label)
    for name, label in [("v(xdut.vvdd)", "VVDD"), ("v(xdut.vssa)", "VSSA")]:
        lower.plot([times[i] for i in shown], [waves[name][i] for i in shown], label=label)
    upper.set_ylabel("Voltage (V)")
    lower.set_ylabel("Voltage (V)")
    lower.set_xlabel("Time after SLEEP falls (ns)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="center right")
    save(figure, os.path.join(doc, "wake.png"))


def main(data, doc):
    butterfly(data, doc)
    read_waveform(data, doc)
    pd_current(data, doc)
    wake(data, doc)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py DATA_FOLDER DOC_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_curves: {error}")
