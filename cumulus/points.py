"""Transistor sweep points: the runs of `signoff sim` gathered into one CSV file."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cumulus.bench import measure_arguments
from cumulus.blocks import ROOT, error_line, figures_in

SETTINGS = ("corner", "process", "temp_c", "amplitude_v", "rload_ohm", "code", "netlist")
NOTES = ("rerun", "error")
FIGURES = {
    "steady": (
        "pce_pct", "vcr", "vout_v", "reverse_pct", "reverse_early_pct", "reverse_late_pct",
        "open_current_pct", "open_current_best_pct", "close_ns", "control_mw", "missed_pulses",
        "both_on_ns", "switch_vds_max_v", "pair_vgd_max_v", "settle_mv", "drift_mv",
    ),
    "channel": ("ontime_ns", "close_ns", "gate_rise_ns", "ac_low_v", "charge_pc", "pulses"),
}
PARAMETER = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$")
HEADER = re.compile(r"\*\s*run at (\w+),")
FOLDER_SETTING = re.compile(r"_(?:code|rload|temp|vdd)_")
STEADY_STEP = re.compile(r"^tran 0\.25n (\$&t_stop) 0 0\.25n uic$", re.M)
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)


class PointError(Exception):
    pass


def settings_of(run):
    """Corner, process, temperature, amplitude, load and code of one run folder."""
    deck = run / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise PointError(f"cannot read {deck}: {error.strerror or error}") from None

    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise PointError(f"{deck} has no '* run at' title")
    parameters, temp = {}, None
    for line in lines:
        match = PARAMETER.match(line.strip())
        if match:
            parameters[match.group(1)] = match.group(2)
        elif line.startswith(".temp "):
            temp = line.split()[1]
    if temp is None or "vdd" not in parameters:
        raise PointError(f"{deck} sets no temperature or vdd")

    return {
        "corner": FOLDER_SETTING.split(run.name)[0],
        "process": header.group(1),
        "temp_c": number(temp, deck),
        "amplitude_v": number(parameters["vdd"], deck),
        "rload_ohm": number(parameters.get("rload"), deck),
        "code": number(parameters.get("code"), deck),
        "netlist": netlist_of(run),
    }


def number(text, deck):
    if text is None:
        return ""
    try:
        return f"{float(text):g}"
    except ValueError:
        raise PointError(f"{deck} sets {text!r} where a number belongs") from None


def netlist_of(run):
    """How the run's channel was netlisted, from the cells file's own labels."""
    try:
        text = (run / "cells.spice").read_text()
    except OSError:
        return "unknown"
    return "extracted channel" if re.search(r"^\* channel, extracted", text, re.M) else "schematic"


def first_error(path):
    try:
        return error_line(path.read_text())
    except OSError:
        return None


def last_words(path):
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        return None
    return lines[-1] if lines else None


def point(run, bench):
    """One row: the run's settings, then its figures or the reason it has none."""
    row = settings_of(run)
    names = FIGURES[bench]
    figures = {}

    # figures come from the measurement where there is one, else from the deck
    log = run / "run.log"
    post = run / "post.log"
    error = first_error(log)
    if not log.exists():
        error = "no run.log: the simulation did not start"
    elif error is None:
        source = post if post.exists() else log
        figures = figures_in(source.read_text())
        missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
        if missing:
            reason = last_words(post) if post.exists() else None
            error = f"no {', '.join(missing)}" + (f": {reason}" if reason else "")

    for name in names:
        row[name] = "" if error else f"{figures[name]:.6g}"
    row["rerun"] = ""
    row["error"] = " ".join(error.split()) if error else ""
    return row


def order(row):
    return (row["corner"], float(row["amplitude_v"]), float(row["temp_c"]),
            float(row["rload_ohm"] or 0), float(row["code"] or 0))


def finer_deck(text, step_ns):
    """The steady deck with its 0.25 ns maximum step made finer."""
    if not 0 < step_ns < 0.25:
        raise PointError(f"a rerun must take a step finer than 0.25 ns, not {step_ns:g} ns")
    text, count = STEADY_STEP.subn(rf"tran {step_ns:g}n \1 0 {step_ns:g}n uic", text)
    if count != 1:
        raise PointError(f"the steady deck has {count} transient lines at a 0.25 ns step, not one")
    return text


def rerun(run, step_ns):
    """Simulate a stopped steady run again at a finer step, with its own models and
    cells, and measure it as the bench does. The copy sits outside spec/ so that
    no later gathering takes it for a run of its own."""
    out = run.resolve().parents[2]
    folder = out / "rerun" / f"{run.name}.step_{step_ns:g}ns"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(run, folder, ignore=shutil.ignore_patterns("*.dat", "*.log", "*.cmd"))
    deck = folder / "run.sp"
    deck.write_text(finer_deck(deck.read_text(), step_ns))

    # the start-up file that signoff wrote for the run loads the kit's compiled models
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), PDK="ihp-sg13g2")
    simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                               capture_output=True, text=True)
    (folder / "run.log").write_text(simulated.stdout + "\n" + simulated.stderr)
    if simulated.returncode == 0 and error_line(simulated.stdout + "\n" + simulated.stderr) is None:
        settings = settings_of(run)
        arguments = measure_arguments(folder, float(settings["amplitude_v"]), float(settings["rload_ohm"]))
        measured = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(measured.stdout + measured.stderr)
    return folder


def with_rerun(run, bench, step_ns):
    """The run's row, or for a steady run that stopped on its time step, the row
    of its rerun at step_ns with the first stop kept in the rerun column."""
    row = point(run, bench)
    if bench != "steady" or step_ns is None or not TIMESTEP.search(row["error"]):
        return row
    again = point(rerun(run, step_ns), bench)
    again.update({name: row[name] for name in SETTINGS})
    again["rerun"] = f"stopped at the bench's 0.25 ns step ({row['error']}); rerun at {step_ns:g} ns"
    return again


def runs_in(folder, bench):
    runs = sorted(path.parent for path in (folder / "spec" / bench).glob("*/run.sp"))
    if not runs:
        raise PointError(f"{folder} holds no runs of bench {bench}")
    return runs


def write(rows, bench, path, sources):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = list(SETTINGS) + list(FIGURES[bench]) + list(NOTES)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make sweep (cumulus/points.py) from the {bench} runs of "
                     f"`signoff sim` in {', '.join(sources)}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cumulus.points")
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim")
    parser.add_argument("--bench", choices=sorted(FIGURES), default="steady")
    parser.add_argument("--expect", type=int, help="number of runs the folders must hold")
    parser.add_argument("--rerun-step", type=float, metavar="NS",
                        help="rerun a steady run that stopped on its time step at this finer step")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        runs = [run for folder in arguments.folders for run in runs_in(folder, arguments.bench)]
        if arguments.expect is not None and len(runs) != arguments.expect:
            raise PointError(f"{len(runs)} runs of bench {arguments.bench}, not {arguments.expect}")
        rows = [with_rerun(run, arguments.bench, arguments.rerun_step) for run in runs]
    except PointError as error:
        print(f"points: {error}", file=sys.stderr)
        return 1
    rows.sort(key=order)

    write(rows, arguments.bench, arguments.out, [folder.name for folder in arguments.folders])
    stopped = sum(1 for row in rows if row["error"])
    rerun_count = sum(1 for row in rows if row["rerun"])
    print(f"{len(rows)} points, {rerun_count} rerun at a finer step, {stopped} without figures, in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
