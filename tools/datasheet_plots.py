"""Datasheet plots from sign-off and record runs."""

import sys
from pathlib import Path

import numpy as np

from tools.figures import MeasureError, read_raw

# PLOT STYLE
WIDTH_IN = 5.0
HEIGHT_IN = 3.2
DPI = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# COLD-START SETTLING

def printed_t90(folder):
    """t90 in seconds as the lift figures printed it, or None where they printed none."""
    post = Path(folder, "post.log")
    if not post.is_file():
        raise MeasureError(f"{folder}: no post.log")
    found = None
    for line in post.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "t90_us":
            try:
                found = float(value) * 1e-6
            except ValueError as error:
                raise MeasureError(f"{folder}: t90_us is not a number") from error
    return found


def settle_traces(folders):
    """Corner, time, vout, pin and printed t90 of each lift run folder."""
    traces = []
    for folder in folders:
        raw = Path(folder, "lift.raw")
        if not raw.is_file():
            raise MeasureError(f"{folder}: no lift.raw")
        vectors = read_raw(raw)
        for name in ("vout", "pin"):
            if name not in vectors:
                raise MeasureError(f"{folder}: the run saved no {name}")
        corner = Path(folder).name.split("_iload")[0]
        traces.append((corner, vectors["time"], vectors["vout"], vectors["pin"], printed_t90(folder)))
    return traces


def plot_settle(folders, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, time, vout, pin, t90 in settle_traces(folders):
        label = f"{corner}, t90 {t90 * 1e6:.1f} us" if t90 is not None else f"{corner}, no t90"
        axes.plot(time * 1e6, vout * 1e3, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (mV)")
    axes.set_title("Cold start, Vin step to 200 mV, 100 nA", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


# LOAD SWEEP

def sweep_rows(folder):
    """Rows of the model's load sweep records: vin (V), iload (A), vout (V), pce (%)."""
    rows = []
    for path in sorted(Path(folder).glob("model_sweep_*.txt")):
        figures = {}
        for line in path.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in ("model_vout_mv", "model_pce_pct"):
                try:
                    figures[name] = float(value)
                except ValueError as error:
                    raise MeasureError(f"{path}: {name} is not a number") from error
        try:
            vin, load = (float(word) for word in path.stem.split("_")[2:4])
        except ValueError as error:
            raise MeasureError(f"{path}: the name gives no Vin and load") from error
        if set(figures) != {"model_vout_mv", "model_pce_pct"}:
            raise MeasureError(f"{path}: model_vout_mv or model_pce_pct missing")
        rows.append((vin, load, figures["model_vout_mv"] * 1e-3, figures["model_pce_pct"]))
    if not rows:
        raise MeasureError(f"{folder}: no model_sweep records")
    return rows


def plot_load(folder, out):
    plt = pyplot()
    rows = sweep_rows(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN * 1.6), dpi=DPI, sharex=True)
    for vin in sorted({row[0] for row in rows}):
        points = sorted((row[1], row[2], row[3]) for row in rows if row[0] == vin)
        load = np.array([point[0] for point in points])
        top.semilogx(load, [point[1] * 1e3 for point in points], marker=".", label=f"{vin * 1e3:.0f} mV")
        bottom.semilogx(load, [point[2] for point in points], marker=".")
    top.set_title("Model at tt, 20 pF load", fontsize=10)
    top.set_ylabel("vout (mV)")
    bottom.set_ylabel("PCE (%)")
    bottom.set_xlabel("load (A)")
    top.legend(fontsize=8, title="Vin", title_fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) < 3 or argv[0] not in ("settle", "load"):
        raise SystemExit("usage: datasheet_plots settle OUT.png LIFT_RUN_FOLDER... | load OUT.png RECORDS_FOLDER")
    if argv[0] == "settle":
        plot_settle(argv[2:], argv[1])
    else:
        plot_load(argv[2], argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
