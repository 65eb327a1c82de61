"""Model bench: block simulations, the model, and one transistor steady run at the corner."""

import re
import shlex
import subprocess
import sys
import tomllib
from string import Template

import numpy as np

from cumulus import blocks
from cumulus.blocks import BlockError
from cumulus.model import Blocks, ModelError, solve, with_offset

ROOT = blocks.ROOT
AMPLITUDE = 3.3
RLOAD = 1000.0
CONFIGURATION = ROOT / "signoff" / "cumulus.toml"
STEADY_DECK = ROOT / "benches" / "steady.sp"
RECTIFIER = ROOT / "spice" / "cumulus_rectifier.sp"


def replace_line(text, pattern, replacement, where):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
    if len(hits) != 1:
        raise BlockError(f"{where} has {len(hits)} lines matching {pattern}, not one")
    lines[hits[0]:hits[0] + 1] = replacement
    return "\n".join(lines) + "\n"


def steady_deck(context):
    """benches/steady.sp with the corner's header and cells, at 3.3 V and 1 kohm.

    The rectifier's own channel include is taken out, so that both channels
    run on the extracted channel of the bench's netlist.
    """
    rectifier = replace_line(RECTIFIER.read_text(), r"\.include\s+channel\.sp", [], RECTIFIER.name)
    title, body = STEADY_DECK.read_text().split("\n", 1)
    body = replace_line(body, r"\.include\s+\.\./spice/cumulus_rectifier\.sp", rectifier.splitlines(),
                        STEADY_DECK.name)
    return (f"{title}\n.include {context.header}\n"
            f"* the run's amplitude and load, after the header's vdd so that they win\n"
            f".param vdd={AMPLITUDE:g} rload={RLOAD:g}\n"
            f".include {context.netlist}\n{body}")


def measure_arguments(folder, amplitude=AMPLITUDE, rload=RLOAD):
    """The steady bench's post line, with this run's record, amplitude and load."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    posts = [bench.get("post") for bench in configuration.get("bench", []) if bench.get("name") == "steady"]
    if len(posts) != 1 or not posts[0]:
        raise BlockError(f"{CONFIGURATION.name} has no single steady bench with a post line")
    line = Template(posts[0]).substitute(SIGNOFF_DIR=folder, SIGNOFF_VDD=f"{amplitude:g}", SIGNOFF_RLOAD=f"{rload:g}")
    words = shlex.split(line)
    if words[:4] != ["python3", "-m", "cumulus.measure", "steady"]:
        raise BlockError(f"unexpected steady post line: {posts[0]}")
    return [sys.executable] + words[1:]


def run_steady(context, log):
    folder = context.folder / "steady"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(steady_deck(context))

    blocks.run_ngspice(folder, "steady", log)

    before = blocks.cpu_seconds()
    measured = subprocess.run(measure_arguments(folder), cwd=ROOT, capture_output=True, text=True)
    log.append(("steady measurement", blocks.cpu_seconds() - before))
    (folder / "measure.log").write_text(measured.stderr)
    if measured.returncode != 0:
        notes = " ".join(measured.stderr.split())
        raise BlockError(f"steady: the measurement failed: {notes}; see {folder / 'measure.log'}")

    figures = blocks.figures_in(measured.stdout)
    for name in ("pce_pct", "vcr", "vout_v", "control_mw", "reverse_pct", "open_current_pct", "close_ns"):
        if name not in figures or not np.isfinite(figures[name]):
            raise BlockError(f"steady: the measurement gave no {name}; see {folder / 'measure.log'}")
    return figures


def block_figures(results):
    top = results["vddc_v"].index(3.0)
    fast = int(np.argmax(results["slew_v_per_ns"]))
    return [
        ("trip_v", results["trip_v"][top]),
        ("trip_sigma_v", results["trip_sigma_v"]),
        ("delay_ns", results["delay_ns"][top][fast]),
        ("ontime_ns", results["ontime_ns"][top]),
        ("switch_ron_ohm", results["switch_ron_ohm"][top]),
        ("pair_ron_ohm", results["pair_ron_ohm"][top]),
    ]


def main():
    try:
        context = blocks.context_from_environment()
    except BlockError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    log = []
    try:
        results = blocks.simulate(context, log)
        path = context.folder / "blocks.json"
        blocks.write(results, path)
        steady = run_steady(context, log)
    except (BlockError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        write_log(context.folder, log)

    try:
        blocks_at_corner = Blocks.load(path)
        model = solve(blocks_at_corner, AMPLITUDE, RLOAD)

        # mismatch: the comparators' trip level moved by three sigma either way
        spread = 3 * blocks_at_corner.trip_sigma_v
        shifted = [solve(with_offset(blocks_at_corner, sign * spread), AMPLITUDE, RLOAD) for sign in (1, -1)]
    except ModelError as error:
        print(f"model bench: the model failed: {error}", file=sys.stderr)
        return 1

    figures = [
        ("pce_model_pct", model.pce_pct),
        ("pce_transistor_pct", steady["pce_pct"]),
        ("pce_error_pts", abs(model.pce_pct - steady["pce_pct"])),
        ("vcr_model", model.vcr),
        ("vcr_transistor", steady["vcr"]),
        ("reverse_model_pct", model.reverse_pct),
        ("reverse_transistor_pct", steady["reverse_pct"]),
        ("reverse_model_3sigma_pct", max(result.reverse_pct for result in shifted)),
        ("open_current_model_pct", model.open_current_pct),
        ("open_current_transistor_pct", steady["open_current_pct"]),
        ("close_model_ns", model.close_ns),
        ("close_transistor_ns", steady["close_ns"]),
        ("control_model_mw", model.control_mw),
        ("control_transistor_mw", steady["control_mw"]),
    ] + block_figures(results)
    bad = [name for name, value in figures if not np.isfinite(value)]
    if bad:
        print(f"model bench: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def write_log(folder, log):
    lines = [f"{name}: {seconds:.1f} CPU s" for name, seconds in log]
    block_runs = [seconds for name, seconds in log if not name.startswith("steady")]
    steady = sum(seconds for name, seconds in log if name.startswith("steady"))
    lines.append(f"blocks: {sum(block_runs):.1f} CPU s in {len(block_runs)} runs, steady: {steady:.1f} CPU s")
    (folder / "bench.log").write_text("\n".join(lines) + "\n")


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    sys.exit(main())
