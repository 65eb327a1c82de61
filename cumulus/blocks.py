"""Block simulations of the model bench at one corner."""

import ast
import json
import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

VDDC = [1.8, 2.4, 3.0]
SLEWS = [0.07, 0.13]
DIODE_CURRENTS = [1e-4, 1e-3, 1e-2]
DIODE_FIGURES = ["drop_100u_v", "drop_1m_v", "drop_10m_v"]
THRESHOLD_DENSITY = 1e-6
BOLTZMANN_OVER_Q = 8.617333262e-5

MISMATCH_PARAMETERS = "sg13g2_moshv_mismatch.lib"
MISMATCH_MODELS = "sg13g2_moshv_mod_mismatch.lib"

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"simulation interrupted due to error", re.IGNORECASE),
    re.compile(r"fatal error", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BlockError(Exception):
    pass


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp_c: float


def context_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    context = Context(
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
        corner=os.environ["SIGNOFF_CORNER"],
        temp_c=float(os.environ["SIGNOFF_TEMP"]),
    )
    for path in (context.header, context.netlist):
        if not path.is_file():
            raise BlockError(f"no such file: {path}")
    return context


# SPICE text

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def devices(subcircuit_text):
    """Kit MOS instances of a subcircuit: name -> (kind, w, l, m), w the total width."""
    found = {}
    for line in subcircuit_text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        found[fields[0].lower()] = (
            model.removeprefix("sg13_hv_"),
            spice_number(values["w"]),
            spice_number(values["l"]),
            spice_number(values.get("m", "1")),
        )
    return found


def set_parameters(deck_text, values):
    """Write values into the deck's own .param lines, each name exactly once."""
    lines = deck_text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){name}=\S+")
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise BlockError(f"parameter {name} is on {len(hits)} .param lines of the deck, not one")
        lines[hits[0]] = pattern.sub(f"{name}={value:.10g}", lines[hits[0]], count=1)
    return "\n".join(lines) + "\n"


# ngspice runs

def run_deck(name, tag, values, context, log):
    deck = (DECKS / f"{name}.sp").read_text()
    title, body = deck.split("\n", 1)
    body = set_parameters(body, values)
    folder = context.folder / "blocks" / f"{name}_{tag}" if tag else context.folder / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    text = f"{title}\n.include {context.header}\n.include {context.netlist}\n{body}"
    (folder / "run.sp").write_text(text)
    return run_ngspice(folder, folder.name, log)


def run_ngspice(folder, name, log):
    """Run folder/run.sp, log its CPU time under name, and return its figures and log."""
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    where = folder / "run.log"
    where.write_text(result.stdout + "\n" + result.stderr)
    log.append((name, cpu_seconds() - before))

    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}; see {where}")
    check_output(result.stdout + "\n" + result.stderr, name, where)
    return figures_in(result.stdout), where


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def error_line(text):
    """The first ngspice error, failed measure or error echoed by a deck, or None."""
    for line in text.splitlines():
        # the kit's resistor model reports its own operating limits, which are no error
        if "OSDI(debug)" in line:
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            return line.strip()
    return None


def check_output(text, name, where):
    line = error_line(text)
    if line is not None:
        raise BlockError(f"{name}: {line}; see {where}")


def figures_of(name, tag, values, context, log, *names):
    figures, where = run_deck(name, tag, values, context, log)
    found = []
    for figure in names:
        value = figures.get(figure)
        if value is None:
            raise BlockError(f"{where.parent.name}: no figure {figure}; see {where}")
        if not math.isfinite(value):
            raise BlockError(f"{where.parent.name}: {figure} is {value}; see {where}")
        found.append(value)
    return found if len(found) > 1 else found[0]


# trip level spread

def evaluate(expression, names):
    tree = ast.parse(expression, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Call,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise BlockError(f"unexpected term in the kit's mismatch expression: {expression}")
        if isinstance(node, ast.Name) and node.id not in names and node.id != "sqrt":
            raise BlockError(f"unknown name {node.id} in the kit's mismatch expression: {expression}")
    return eval(compile(tree, "<kit>", "eval"), {"__builtins__": {}, "sqrt": math.sqrt}, names)


def mismatch_laws(models):
    """The kit's one-sigma laws for delvto, factuo, w and l of each sg13_hv device.

    Returns {kind: {parameter: sigma expression}} read from the agauss calls of
    the mismatch model file, and the coefficients those expressions name.
    """
    coefficients = {}
    for line in (models / MISMATCH_PARAMETERS).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            coefficients[match.group(1)] = spice_number(match.group(2))

    text = (models / MISMATCH_MODELS).read_text()
    laws = {}
    for kind in ("nmos", "pmos"):
        block = subcircuit(text, f"sg13_hv_{kind}")
        forms = {}
        for parameter, arguments in re.findall(r"\b(delvto|factuo|w|l)='agauss\((.*?)\)'", block):
            parts = [part.strip() for part in split_arguments(arguments)]
            if len(parts) != 3 or parts[2].replace(" ", "") != "(mm_ok!=1?0:1)":
                raise BlockError(f"unexpected agauss form for {kind} {parameter}: {arguments}")
            forms.setdefault(parameter, set()).add(parts[1])
        for parameter in ("delvto", "factuo", "w", "l"):
            if len(forms.get(parameter, ())) != 1:
                raise BlockError(f"the kit gives {len(forms.get(parameter, ()))} sigma laws for {kind} {parameter}")
        laws[kind] = {parameter: forms[parameter].pop() for parameter in forms}
    return laws, coefficients


def split_arguments(text):
    parts, depth, current = [], 0, ""
    for character in text:
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
            continue
        depth += (character == "(") - (character == ")")
        current += character
    parts.append(current)
    return parts


def trip_sigma(point, sizes, laws, coefficients):
    """One-sigma spread of the trip level from device mismatch.

    The comparator trips where MN2 (gate on vg, source on the terminal) sinks
    the current I2 of MP2, while the diode MN1 sets vg from the current I1 of
    MP1. Both copies come from pb, which the diode MPD sets from the tail MNB,
    a copy of the bias mirror's diode MN1. Linearising both nodes at the trip
    point gives

        dv = k (g1 dVth1 - r1 db1 + r1 e1) - k dVth2 + r2 db2 - r2 e2

    with G1 = gm1 + gds1 + gds(MP1) the conductance at vg, g1 = gm1/G1,
    r1 = I1/G1, k = gm2/G2, r2 = I2/G2 and G2 = gm2 + gmb2 + gds2, the
    terminal being MN2's source. e1 and e2 are the relative errors of I1 and
    I2: gm/I times dVth plus db for MP1 and MP2 alone, and the same shift of pb
    in both copies from MPD (dVth, or I/gm times db) or from the tail current
    (dVth times gm/I, or db, of MNB and of the mirror's diode, which matches
    MNB in size and current). Each device's dVth and db are independent, with
    the kit's sigma laws at its own w, l and m, and db takes factuo and the
    relative w and l spreads together. The second stage's pull-down also
    follows vg, which moves the level by under 1% and is left out.
    """
    def sigmas(device):
        kind, width, length, multiplier = sizes[device]
        names = dict(coefficients, w=width, l=length, m=multiplier)
        law = laws[kind]
        threshold = evaluate(law["delvto"], names)
        current = math.hypot(evaluate(law["factuo"], names),
                             evaluate(law["w"], names) / width,
                             evaluate(law["l"], names) / length)
        return threshold, current

    def over(device):
        return point[f"gm_{device}"] / point[f"ids_{device}"]

    vg_conductance = point["gm_xmn1"] + point["gds_xmn1"] + point["gds_xmp1"]
    source_conductance = point["gm_xmn2"] + point["gmb_xmn2"] + point["gds_xmn2"]
    k = point["gm_xmn2"] / source_conductance
    r1 = point["ids_xmn1"] / vg_conductance
    r2 = point["ids_xmn2"] / source_conductance
    both = k * r1 * over("xmp1") - r2 * over("xmp2")
    tail = (both * over("xmnb") / over("xmpd"), both / over("xmpd"))
    weights = {
        "xmn1": (k * point["gm_xmn1"] / vg_conductance, k * r1),
        "xmn2": (k, r2),
        "xmp1": (k * r1 * over("xmp1"), k * r1),
        "xmp2": (r2 * over("xmp2"), r2),
        "xmpd": (both, both / over("xmpd")),
        "xmnb": tail,
        "reference": tail,
    }
    missing = [device for device in weights if sizes.get(device) is None]
    if missing:
        raise BlockError(f"no device {', '.join(missing)} for the trip level's spread")
    total = 0.0
    for device, (threshold_weight, current_weight) in weights.items():
        threshold, current = sigmas(device)
        total += (threshold_weight * threshold) ** 2 + (current_weight * current) ** 2
    return math.sqrt(total)


# diode fit

def fit_diode(currents, drops, temp_c):
    """Is, n and R through three points of V = I R + n Vt ln(I/Is + 1)."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    currents = np.asarray(currents, dtype=float)
    drops = np.asarray(drops, dtype=float)

    # start from the large-signal form, V = I R + n Vt ln I - n Vt ln Is
    matrix = np.column_stack([currents, np.log(currents), -np.ones_like(currents)])
    resistance, slope, offset = np.linalg.solve(matrix, drops)
    start = [resistance, slope, offset / slope]

    def residual(unknowns):
        resistance, slope, log_saturation = unknowns
        return currents * resistance + slope * np.log1p(currents * np.exp(-log_saturation)) - drops

    solution, _, status, message = fsolve(residual, start, full_output=True, xtol=1e-12)
    if status != 1 or np.max(np.abs(residual(solution))) > 1e-6:
        raise BlockError(f"the diode fit does not converge: {message}")
    resistance, slope, log_saturation = solution
    if resistance < 0 or slope <= 0:
        raise BlockError(f"the diode fit gives R {resistance:.4g} ohm and n Vt {slope:.4g} V")
    return math.exp(log_saturation), slope / thermal, resistance


# decks

SMALL_SIGNAL = ["gm_xmn1", "gds_xmn1", "ids_xmn1", "gm_xmn2", "gmb_xmn2", "gds_xmn2", "ids_xmn2",
                "gm_xmp1", "gds_xmp1", "ids_xmp1", "gm_xmp2", "ids_xmp2", "gm_xmpd", "ids_xmpd",
                "gm_xmnb", "ids_xmnb"]


def comparator_blocks(context, log):
    netlist_text = context.netlist.read_text()
    sizes = devices(subcircuit(netlist_text, "cg_comparator"))
    sizes["reference"] = devices(subcircuit(netlist_text, "bias_mirror")).get("xmn1")
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    laws, coefficients = mismatch_laws(models)

    trips, sigmas, bias = [], [], []
    for vddc in VDDC:
        trip, power, *point = figures_of("comparator", f"{vddc:g}", {"vddc": vddc}, context, log,
                                         "trip_v", "bias_uw", *SMALL_SIGNAL)
        trips.append(trip)
        bias.append(power)
        sigmas.append(trip_sigma(dict(zip(SMALL_SIGNAL, point)), sizes, laws, coefficients))

    # one figure for the grid: the widest spread
    return {"trip_v": trips, "trip_sigma_v": max(sigmas), "bias_uw": bias}


def channel_blocks(context, log, trips):
    results = {name: [] for name in ("delay_ns", "ontime_ns", "gate_rise_ns", "gate_fall_ns",
                                     "channel_idle_uw", "channel_pulse_pj")}
    for vddc, trip in zip(VDDC, trips):
        rows = []
        for slew in SLEWS:
            rows.append(figures_of("channel", f"{vddc:g}_{slew:g}", {"vddc": vddc, "slew": slew * 1e9, "trip": trip},
                                   context, log, "delay_ns", "ontime_ns", "gate_rise_ns", "gate_fall_ns",
                                   "idle_uw", "pulse_pj"))
        rows = np.array(rows)
        results["delay_ns"].append(list(rows[:, 0]))

        # the pulse and the supply hardly move with the slew, so both runs count
        ontime, rise, fall, idle, pulse = rows[:, 1:].mean(axis=0)
        results["ontime_ns"].append(ontime)
        results["gate_rise_ns"].append(rise)
        results["gate_fall_ns"].append(fall)
        results["channel_idle_uw"].append(idle)
        results["channel_pulse_pj"].append(pulse)
    return results


def resistance_blocks(context, log):
    switch_ron, pair_ron = [], []
    for vddc in VDDC:
        switch, pair = figures_of("resistance", f"{vddc:g}", {"vddc": vddc}, context, log,
                                  "switch_ron_ohm", "pair_ron_ohm")
        switch_ron.append(switch)
        pair_ron.append(pair)
    return {"switch_ron_ohm": switch_ron, "pair_ron_ohm": pair_ron}


def switch_blocks(context, log):
    sizes = devices(subcircuit(context.netlist.read_text(), "nmos_switch"))
    width_um = 1e6 * sum(width * multiplier for kind, width, _, multiplier in sizes.values() if kind == "nmos")
    vth, *drops = figures_of("switch", "", {"reference": THRESHOLD_DENSITY * width_um}, context, log,
                             "switch_vth_v", *DIODE_FIGURES)
    saturation, emission, series = fit_diode(DIODE_CURRENTS, drops, context.temp_c)
    return {"switch_vth_v": vth, "diode_is_a": saturation, "diode_n": emission, "diode_r_ohm": series}


def terminal_block(context, log):
    terminal, switch = figures_of("terminal", "", {"vddc": VDDC[-1]}, context, log, "terminal_pf", "switch_cds_pf")
    return {"terminal_pf": terminal, "switch_cds_pf": switch}


KEYS = ["corner", "temp_c", "vddc_v", "slew_v_per_ns", "trip_v", "trip_sigma_v", "delay_ns", "ontime_ns",
        "gate_rise_ns", "gate_fall_ns", "switch_vth_v", "switch_ron_ohm", "pair_ron_ohm", "diode_is_a",
        "diode_n", "diode_r_ohm", "channel_idle_uw", "channel_pulse_pj", "bias_uw", "terminal_pf", "switch_cds_pf"]


def simulate(context, log):
    results = {"corner": context.corner, "temp_c": context.temp_c, "vddc_v": VDDC, "slew_v_per_ns": SLEWS}
    results.update(comparator_blocks(context, log))
    results.update(channel_blocks(context, log, results["trip_v"]))
    results.update(resistance_blocks(context, log))
    results.update(switch_blocks(context, log))
    results.update(terminal_block(context, log))
    return {key: results[key] for key in KEYS}


def plain(value):
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def write(results, path):
    path.write_text(json.dumps(plain(results), indent=2) + "\n")
