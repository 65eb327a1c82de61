"""Datasheet plots from the model sweep, the transistor points and two records."""

import argparse
import csv
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FixedLocator, NullLocator
from PIL import Image

from cumulus import measure, model

CORNERS = {
    "typical": ("typical (tt, 25 C)", "black", 25.0),
    "slow_cold": ("slow_cold (ss, -20 C)", "tab:blue", -20.0),
    "fast_hot": ("fast_hot (ff, 85 C)", "tab:red", 85.0),
    "slow_hot": ("slow_hot (ss, 85 C)", "tab:purple", 85.0),
    "fast_cold": ("fast_cold (ff, -20 C)", "tab:cyan", -20.0),
}
TEMPERATURE_CORNER = "typical"

TABLE_COLUMNS = (
    "corner", "temp_c", "amplitude_v", "rload_ohm", "pce_pct", "vcr", "vout_v", "reverse_pct", "error",
)
TEXT_COLUMNS = ("corner", "error")
KEY_COLUMNS = ("corner", "temp_c", "amplitude_v", "rload_ohm")

# specification limits
PCE_MIN_PCT = 75.0
VCR_MIN = {3.3: 0.88, 2.2: 0.80}
REVERSE_MAX_PCT = 5.0
VOUT_MAX_V = 3.0
VOUT_MIN_V = 1.7
STARTUP_MAX_US = 10.0

HIGH_V, LOW_V = 3.3, 2.2
AMPLITUDE_LOADS_OHM = (1000.0, 2000.0)
TEMPERATURE_CASES = {HIGH_V: (1000.0, 2000.0), LOW_V: (2000.0, 5000.0)}
LOAD_TICKS_KOHM = (1, 1.5, 2, 3, 5, 7, 10)

WIDTH_IN = 9.0
DPI = 100
STYLE = {
    "font.size": 10,
    "axes.titlesize": 10,
    "axes.labelsize": 10,
    "legend.fontsize": 9,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "lines.linewidth": 1.6,
    "lines.markersize": 6,
}
LIMIT_STYLE = {"color": "0.35", "linewidth": 1.0, "linestyle": "--", "zorder": 1.8}
MARK_COLOR = "0.55"
FAILED_HEIGHT = 0.04

P_COLOR, N_COLOR, OUT_COLOR = "tab:blue", "tab:orange", "black"


class PlotError(Exception):
    pass


# inputs

def read_table(path, needed=TABLE_COLUMNS):
    """Columns of a sweep CSV as arrays, empty figures as NaN."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file") from None

    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    reader = csv.DictReader(lines[comments:])
    names = reader.fieldnames or []
    missing = [name for name in needed if name not in names]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in needed}
    for row in reader:
        number = comments + reader.line_num
        if None in row.values() or None in row:
            raise PlotError(f"{path} line {number} does not have as many fields as the header")
        for name in needed:
            text = row[name].strip()
            if name in TEXT_COLUMNS:
                columns[name].append(text)
                continue
            if not text and name in KEY_COLUMNS:
                raise PlotError(f"{path} line {number} has no {name}")
            try:
                columns[name].append(float(text) if text else np.nan)
            except ValueError:
                raise PlotError(f"{path} line {number} column {name}: '{text}' is not a number") from None
        if not columns["corner"][-1]:
            raise PlotError(f"{path} line {number} has no corner")
        if columns["corner"][-1] not in CORNERS:
            raise PlotError(
                f"{path} line {number}: corner {columns['corner'][-1]} is not one of {', '.join(CORNERS)}"
            )
    if not columns["corner"]:
        raise PlotError(f"{path} has no data rows")
    return {
        name: np.array(values, dtype=object if name in TEXT_COLUMNS else float)
        for name, values in columns.items()
    }


def read_record(path, needed):
    try:
        return measure.read_record(path, needed)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def where(table, corner=None, temp_c=None, amplitude_v=None, rload_ohm=None):
    mask = np.ones(len(table["corner"]), dtype=bool)
    if corner is not None:
        mask &= table["corner"] == corner
    for name, value in (("temp_c", temp_c), ("amplitude_v", amplitude_v), ("rload_ohm", rload_ohm)):
        if value is not None:
            mask &= np.isclose(table[name], value, rtol=0, atol=1e-6)
    return mask


def own_temperature(table, corner):
    return where(table, corner=corner, temp_c=CORNERS[corner][2])


def check_model(table, path):
    wanted = [(where(table, amplitude_v=amplitude), f"at {amplitude:g} V") for amplitude in (HIGH_V, LOW_V)]
    wanted += [(where(table, rload_ohm=rload), f"at {rload:g} ohm") for rload in AMPLITUDE_LOADS_OHM]
    wanted.append((
        where(table, corner=TEMPERATURE_CORNER) & ~own_temperature(table, TEMPERATURE_CORNER),
        f"of {TEMPERATURE_CORNER} away from {CORNERS[TEMPERATURE_CORNER][2]:g} C",
    ))
    for mask, what in wanted:
        if not np.any(mask):
            raise PlotError(f"{path} has no rows {what}")


# drawing

class Legend:
    """Corner colours in the top row, the marks that this figure uses below them."""

    def __init__(self, corners):
        self.corners = [
            Line2D([], [], color=color, label=label)
            for corner, (label, color, _) in CORNERS.items()
            if corner in corners
        ]
        self.marks = {}

    def mark(self, label, **style):
        style.setdefault("color", MARK_COLOR)
        self.marks.setdefault(label, Line2D([], [], label=label, **style))

    def draw(self, figure):
        marks = list(self.marks.values())
        columns = max(len(self.corners), len(marks))
        blank = Line2D([], [], linestyle="none", label="")
        rows = [row + [blank] * (columns - len(row)) for row in (self.corners, marks)]

        # The legend fills its columns first, so the two rows are interleaved.
        handles = [handle for pair in zip(*rows) for handle in pair]
        figure.legend(handles=handles, loc="outside upper center", ncol=columns, frameon=False)


def model_line(axis, legend, table, mask, x_name, y_name, color, x_scale=1.0, **style):
    order = np.argsort(table[x_name][mask])
    x = table[x_name][mask][order] * x_scale
    y = table[y_name][mask][order]
    axis.plot(x, y, color=color, **style)
    legend.mark("model")
    unsolved = ~np.isfinite(y)
    if np.any(unsolved):
        axis.plot(x[unsolved], np.full(np.sum(unsolved), FAILED_HEIGHT), linestyle="none",
                  marker="v", markerfacecolor="none", color=color, transform=axis.get_xaxis_transform())
        legend.mark("model unsolved", linestyle="none", marker="v", markerfacecolor="none")


def transistor_points(axis, legend, table, mask, x_name, y_name, color, x_scale=1.0, filled=True):
    x = table[x_name][mask] * x_scale
    y = table[y_name][mask]
    finished = np.isfinite(y)
    if np.any(finished):
        axis.plot(x[finished], y[finished], linestyle="none", marker="o", color=color,
                  markerfacecolor=color if filled else "white", zorder=3)
        legend.mark("transistors", linestyle="none", marker="o")
    if np.any(~finished):
        axis.plot(x[~finished], np.full(np.sum(~finished), FAILED_HEIGHT), linestyle="none",
                  marker="x", markeredgewidth=1.6, color=color, transform=axis.get_xaxis_transform(),
                  zorder=3)
        legend.mark("run stopped", linestyle="none", marker="x", markeredgewidth=1.6)


def corner_curves(axis, legend, tables, selection, x_name, y_name, x_scale=1.0):
    """Model line and transistor points of every corner at its own temperature."""
    model_table, transistor_table = tables
    for corner, (_, color, _) in CORNERS.items():
        mask = own_temperature(model_table, corner) & where(model_table, **selection)
        if np.any(mask):
            model_line(axis, legend, model_table, mask, x_name, y_name, color, x_scale)
        mask = own_temperature(transistor_table, corner) & where(transistor_table, **selection)
        if np.any(mask):
            transistor_points(axis, legend, transistor_table, mask, x_name, y_name, color, x_scale)


def limit(axis, legend, value, start=None, end=None):
    if start is None:
        axis.axhline(value, **LIMIT_STYLE)
    else:
        axis.plot([start, end], [value, value], **LIMIT_STYLE)
    legend.mark("specification limit", **LIMIT_STYLE)


def new_figure(rows, columns, height_in, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, layout="constrained",
                        squeeze=False, **options)


def save(figure, out, name):
    """PNG with a 256-colour palette, a third of the size of matplotlib's own RGBA file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    path = os.path.join(out, name)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MAXCOVERAGE)
    image.save(path, optimize=True)
    return path


def load_axis(axis):
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(FixedLocator(LOAD_TICKS_KOHM))
    axis.xaxis.set_minor_locator(NullLocator())
    axis.xaxis.set_major_formatter(lambda value, _: f"{value:g}")
    axis.set_xlim(0.93, 10.7)


# sweep plots

QUANTITIES = {
    "pce_pct": "PCE (%)",
    "vcr": "VCR",
    "vout_v": "VOUT (V)",
    "reverse_pct": "Reverse charge (%)",
}


def quantity_limits(axis, legend, name, amplitude=None):
    if name == "pce_pct":
        limit(axis, legend, PCE_MIN_PCT)
    elif name == "vcr" and amplitude in VCR_MIN:
        limit(axis, legend, VCR_MIN[amplitude])
    elif name == "vout_v":
        limit(axis, legend, VOUT_MAX_V)
    elif name == "reverse_pct":
        limit(axis, legend, REVERSE_MAX_PCT)
        axis.set_ylim(bottom=0)


def sweep_load(model_table, transistor_table, out):
    names = ("pce_pct", "vcr", "vout_v", "reverse_pct")
    figure, axes = new_figure(len(names), 2, 10.5, sharex=True)
    legend = Legend(set(model_table["corner"]) | set(transistor_table["corner"]))
    for column, amplitude in enumerate((HIGH_V, LOW_V)):
        for row, name in enumerate(names):
            axis = axes[row, column]
            corner_curves(axis, legend, (model_table, transistor_table), {"amplitude_v": amplitude},
                          "rload_ohm", name, 1e-3)
            quantity_limits(axis, legend, name, amplitude)
            load_axis(axis)
            if column == 0:
                axis.set_ylabel(QUANTITIES[name])
        axes[0, column].set_title(f"{amplitude:g} V peak")
        axes[-1, column].set_xlabel("Load (kohm)")
    legend.draw(figure)
    return save(figure, out, "sweep_load.png")


def sweep_amplitude(model_table, transistor_table, out):
    names = ("pce_pct", "vcr", "vout_v")
    figure, axes = new_figure(len(names), 2, 8.0, sharex=True)
    legend = Legend(set(model_table["corner"]) | set(transistor_table["corner"]))
    for column, rload in enumerate(AMPLITUDE_LOADS_OHM):
        for row, name in enumerate(names):
            axis = axes[row, column]
            corner_curves(axis, legend, (model_table, transistor_table), {"rload_ohm": rload},
                          "amplitude_v", name)
            if name == "pce_pct":
                limit(axis, legend, PCE_MIN_PCT)
            elif name == "vout_v":
                limit(axis, legend, VOUT_MAX_V)
                limit(axis, legend, VOUT_MIN_V)
            else:
                # The VCR limits hold at their own amplitude, so each is drawn only there.
                for amplitude, value in VCR_MIN.items():
                    inward = 1 if amplitude < 2.75 else -1
                    limit(axis, legend, value, amplitude - 0.08 * inward, amplitude + 0.16 * inward)
            axis.set_xlim(2.12, 3.38)
            if column == 0:
                axis.set_ylabel(QUANTITIES[name])
        axes[0, column].set_title(f"{rload / 1e3:g} kohm")
        axes[-1, column].set_xlabel("Amplitude, peak differential (V)")
    legend.draw(figure)
    return save(figure, out, "sweep_amplitude.png")


def sweep_temperature(model_table, transistor_table, out):
    names = ("pce_pct", "vcr")
    figure, axes = new_figure(len(names), 2, 6.5, sharex=True)
    legend = Legend(set(transistor_table["corner"]) | {TEMPERATURE_CORNER})
    model_color = CORNERS[TEMPERATURE_CORNER][1]
    for column, (amplitude, loads) in enumerate(TEMPERATURE_CASES.items()):
        for row, name in enumerate(names):
            axis = axes[row, column]
            for load, filled, line_style in zip(loads, (True, False), ("-", ":")):
                mask = where(model_table, corner=TEMPERATURE_CORNER, amplitude_v=amplitude, rload_ohm=load)
                model_line(axis, legend, model_table, mask, "temp_c", name, model_color,
                           linestyle=line_style)
                for corner in CORNERS:
                    mask = where(transistor_table, corner=corner, amplitude_v=amplitude, rload_ohm=load)
                    if np.any(mask):
                        transistor_points(axis, legend, transistor_table, mask, "temp_c", name,
                                          CORNERS[corner][1], filled=filled)
            quantity_limits(axis, legend, name, amplitude)
            axis.set_xlim(-25, 90)
            if column == 0:
                axis.set_ylabel(QUANTITIES[name])
        low, high = (f"{load / 1e3:g} kohm" for load in loads)
        axes[0, column].set_title(f"{amplitude:g} V peak\n{low} solid and filled, {high} dotted and open")
        axes[-1, column].set_xlabel("Temperature (C)")
    legend.draw(figure)
    return save(figure, out, "sweep_temperature.png")


# records

def last_period(record, names):
    time = record["time"]
    end = time[-1]
    start = end - model.PERIOD
    if start < time[0]:
        raise PlotError(f"steady record spans {1e9 * (end - time[0]):.4g} ns, less than one period")
    times, values = measure.clip(time, np.array([record[name] for name in names]), start, end)
    return 1e9 * (times - start), dict(zip(names, values))


def steady_cycle(record, out):
    names = measure.STEADY_COLUMNS[1:]
    time_ns, signals = last_period(record, names)
    amplitude = float(np.max(np.abs(signals["v_acp"] - signals["v_acn"])))
    vout = float(measure.average(time_ns, signals["v_vout"]))
    load_current = float(measure.average(time_ns, signals["i_load"]))
    title = f"One steady cycle at {amplitude:.2f} V peak"
    if load_current > 0:
        title += f" and {vout / load_current / 1e3:.2g} kohm"
    title += f", VOUT {vout:.3f} V"

    figure, axes = new_figure(3, 1, 7.5, sharex=True)
    top, middle, bottom = axes[:, 0]
    top.plot(time_ns, signals["v_acp"], color=P_COLOR, label="AC_P")
    top.plot(time_ns, signals["v_acn"], color=N_COLOR, label="AC_N")
    top.plot(time_ns, signals["v_vout"], color=OUT_COLOR, label="VOUT")
    top.set_ylabel("Terminals (V)")
    top.set_title(title)

    middle.plot(time_ns, signals["v_ngp"], color=P_COLOR, label="switch P gate")
    middle.plot(time_ns, signals["v_ngn"], color=N_COLOR, label="switch N gate")
    middle.set_ylabel("Switch gates (V)")

    bottom.plot(time_ns, 1e3 * signals["i_pgp"], color=P_COLOR, label="switch P (PGND_P)")
    bottom.plot(time_ns, 1e3 * signals["i_pgn"], color=N_COLOR, label="switch N (PGND_N)")
    bottom.axhline(0, color="0.6", linewidth=0.8, zorder=1.8)
    bottom.set_ylabel("Switch currents,\nforward (mA)")
    bottom.set_xlabel("Time in the cycle (ns)")
    bottom.set_xlim(0, time_ns[-1])

    for axis in axes[:, 0]:
        axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)
    return save(figure, out, "steady_cycle.png")


def startup(record, out):
    time = record["time"]
    try:
        figures, _ = measure.startup(record, model.FREQ, time[-1])
    except measure.MeasureError as error:
        raise PlotError(f"start-up record: {error}") from None
    figures = dict(figures)
    vfinal, t90 = figures["vfinal_v"], figures["t90_us"]

    figure, axes = new_figure(1, 1, 4.5)
    axis = axes[0, 0]
    time_us = 1e6 * time
    # faint terminals, with legend entries that can still be read
    for name, label, color in (("v_acp", "AC_P", P_COLOR), ("v_acn", "AC_N", N_COLOR)):
        axis.plot(time_us, record[name], color=color, linewidth=0.4, alpha=0.25)
        axis.plot([], [], color=color, alpha=0.5, label=label)
    axis.plot(time_us, record["v_vout"], color=OUT_COLOR, linewidth=2.4, label="VOUT")
    axis.plot(time_us, record["v_vddc"], color="tab:green", linewidth=1.0, label="VDDC")

    axis.axhline(0.9 * vfinal, color="0.3", linewidth=0.8, linestyle=":", zorder=1.8)
    axis.plot([t90], [0.9 * vfinal], linestyle="none", marker="o", markersize=7,
              markerfacecolor="white", color=OUT_COLOR, zorder=4,
              label=f"90% of {vfinal:.3f} V\nat {t90:.2f} us")
    if STARTUP_MAX_US < time_us[-1]:
        axis.axvline(STARTUP_MAX_US, **LIMIT_STYLE, label=f"limit, {STARTUP_MAX_US:g} us")

    axis.set_xlim(0, time_us[-1])
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title(f"Start-up from 0 V at {figures['amplitude_v']:.2f} V peak")
    axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)
    return save(figure, out, "startup.png")


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PlotError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m cumulus.plots")
    parser.add_argument("--model", required=True)
    parser.add_argument("--transistor", required=True)
    parser.add_argument("--steady", required=True)
    parser.add_argument("--startup", required=True)
    parser.add_argument("--out", required=True)
    try:
        args = parser.parse_args(argv)
        model_table = read_table(args.model)
        check_model(model_table, args.model)
        transistor_table = read_table(args.transistor)
        steady_record = read_record(args.steady, measure.STEADY_COLUMNS)
        startup_record = read_record(args.startup, measure.STARTUP_COLUMNS)

        os.makedirs(args.out, exist_ok=True)
        with plt.style.context(STYLE):
            written = [
                sweep_load(model_table, transistor_table, args.out),
                sweep_amplitude(model_table, transistor_table, args.out),
                sweep_temperature(model_table, transistor_table, args.out),
                steady_cycle(steady_record, args.out),
                startup(startup_record, args.out),
            ]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"plots: cannot write into {args.out}: {error.strerror or error}", file=sys.stderr)
        return 2

    for path in written:
        print(f"plots: {path}, {os.path.getsize(path) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
