import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cumulus import measure

FREQ = 13.56e6
PERIOD = 1 / FREQ
OMEGA = 2 * np.pi * FREQ
AMPLITUDE = 3.3
TSTOP = 24 * PERIOD
TSTART = 13.5 * PERIOD
PHASE = 0.3
CLAMP = 0.1
VDDC = 1.5
VOUT = 2.9
LOAD_CURRENT = 2.9e-3
PCE = 80.0
PEAK_CURRENT = 20e-3
RLOAD = 1000.0
CLOAD = 4.7e-9
RSOURCE = 500.0
TAU = CLOAD * RLOAD * RSOURCE / (RLOAD + RSOURCE)

# switch shape, in radians after the switch's own terminal falls through 0 V
FORWARD = (0.15 * np.pi, 0.85 * np.pi)
LOBE = 0.1 * np.pi
GATE = (0.05 * np.pi, 0.8 * np.pi)
RAMP = 0.02 * np.pi

ROOT = Path(__file__).resolve().parents[1]


def time_grid(start, stop, points=400, seed=7):
    rng = np.random.default_rng(seed)
    count = int((stop - start) / PERIOD * points * 1.2) + 10
    steps = PERIOD / points * rng.uniform(0.4, 1.6, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-3 * PERIOD / points], stop)


def terminal(difference):
    return (difference + np.sqrt(difference**2 + CLAMP**2) - CLAMP) / 2


def half_sine(phase, first, last):
    inside = (phase >= first) & (phase <= last)
    return np.where(inside, np.sin(np.pi * (phase - first) / (last - first)), 0.0)


def switch_current(phase, early, late, peak=PEAK_CURRENT):
    first, last = FORWARD
    return peak * (
        half_sine(phase, first, last)
        - early * half_sine(phase, first - LOBE, first)
        - late * half_sine(phase, last, last + LOBE)
    )


def gate_voltage(phase):
    on, off = GATE
    return VDDC * np.clip(np.minimum((phase - on) / RAMP, (off - phase) / RAMP), 0.0, 1.0)


# current left at the nominal gate fall, in percent of the peak
NOMINAL_OPEN = 100 * np.sin(np.pi * (GATE[1] - RAMP / 2 - FORWARD[0]) / (FORWARD[1] - FORWARD[0]))


def expected_reverse(early, late):
    first, last = FORWARD
    return 100 * (early + late) * LOBE / (last - first)


def lobes(cycle, usual, odd):
    """Early and late lobe heights of each sample, from its switch cycle number."""
    early = np.full(cycle.shape, float(usual[0]))
    late = np.full(cycle.shape, float(usual[1]))
    for number, (odd_early, odd_late) in (odd or {}).items():
        early[cycle == number] = odd_early
        late[cycle == number] = odd_late
    return early, late


def steady_columns(amplitude=AMPLITUDE, split=(1.5, 0.5), reverse_p=(0.1, 0.2),
                   reverse_n=(0.1, 0.2), odd_p=None, odd_n=None, tstop=TSTOP):
    time = time_grid(TSTART, tstop)
    angle = OMEGA * time + PHASE
    difference = amplitude * np.sin(angle)
    v_acp = terminal(difference)
    v_acn = terminal(-difference)
    cycle_p = np.floor((angle - np.pi) / (2 * np.pi))
    cycle_n = np.floor(angle / (2 * np.pi))

    # input conductances set for the nominal PCE
    mean_square = np.mean(terminal(amplitude * np.sin(np.linspace(0, 2 * np.pi, 200001))) ** 2)
    conductance = VOUT * LOAD_CURRENT / (PCE / 100) / (2 * mean_square)
    phase_n = np.mod(angle, 2 * np.pi)
    phase_p = np.mod(angle - np.pi, 2 * np.pi)
    return {
        "time": time,
        "v_acp": v_acp,
        "v_acn": v_acn,
        "i_acp": split[0] * conductance * v_acp,
        "i_acn": split[1] * conductance * v_acn,
        "i_pgp": switch_current(phase_p, *lobes(cycle_p, reverse_p, odd_p)),
        "i_pgn": switch_current(phase_n, *lobes(cycle_n, reverse_n, odd_n)),
        "v_vout": VOUT + 0.01 * np.sin(2 * angle),
        "i_load": np.full_like(time, LOAD_CURRENT),
        "v_vddc": np.full_like(time, VDDC),
        "i_vddc": np.full_like(time, 0.5e-3),
        "i_bias": np.full_like(time, 10e-6),
        "v_ngp": gate_voltage(phase_p),
        "v_ngn": gate_voltage(phase_n),
        "v_unused": np.zeros_like(time),
    }


def startup_columns(tau, tstop):
    time = time_grid(0.0, tstop, points=200)
    angle = OMEGA * time + PHASE
    difference = 2.2 * np.sin(angle)
    return {
        "time": time,
        "v_acp": terminal(difference),
        "v_acn": terminal(-difference),
        "v_vout": 1.9 * (1 - np.exp(-time / tau)),
        "v_vddc": np.full_like(time, VDDC),
        "v_ngp": gate_voltage(np.mod(angle - np.pi, 2 * np.pi)),
        "v_ngn": gate_voltage(np.mod(angle, 2 * np.pi)),
    }


def write_record(path, columns, order=None):
    names = list(order or columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def run(capsys, *args):
    code = measure.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def run_steady(capsys, path, amplitude=AMPLITUDE, tstop=TSTOP):
    return run(capsys, "steady", path, "--freq", FREQ, "--amplitude", amplitude, "--tstop", tstop,
               "--rload", RLOAD, "--cload", CLOAD, "--rsource", RSOURCE)


def expect_failure(capsys, path, words, tstop=TSTOP, amplitude=AMPLITUDE):
    code, figures, error = run_steady(capsys, path, amplitude=amplitude, tstop=tstop)
    assert code == 2
    assert figures == {}
    assert error.startswith("measure: ")
    assert len(error.strip().splitlines()) == 1
    assert words in error


# nominal record

def test_nominal_figures(tmp_path, capsys):
    columns = steady_columns()
    order = list(columns)[::-1]
    code, figures, error = run_steady(capsys, write_record(tmp_path / "steady.dat", columns, order))
    assert code == 0, error
    assert error == ""

    assert figures["pce_pct"] == pytest.approx(PCE, abs=0.5)
    assert figures["pout_mw"] == pytest.approx(VOUT * LOAD_CURRENT * 1e3, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["vcr"] == pytest.approx(VOUT / AMPLITUDE, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(VOUT, rel=1e-4)
    assert abs(figures["drift_mv"]) < 0.1
    assert abs(figures["settle_mv"]) < 0.1
    assert figures["control_mw"] == pytest.approx(VDDC * 0.5 + VOUT * 0.01, rel=1e-3)
    assert figures["missed_pulses"] == 0

    assert figures["reverse_pct"] == pytest.approx(expected_reverse(0.1, 0.2), rel=0.01)
    assert figures["reverse_early_pct"] == pytest.approx(expected_reverse(0.1, 0), rel=0.01)
    assert figures["reverse_late_pct"] == pytest.approx(expected_reverse(0, 0.2), rel=0.01)

    close = (GATE[0] + RAMP / 2) / OMEGA * 1e9
    assert figures["close_ns"] == pytest.approx(close, abs=0.05)
    assert figures["open_current_pct"] == pytest.approx(NOMINAL_OPEN, abs=0.1)
    assert figures["open_current_best_pct"] == pytest.approx(NOMINAL_OPEN, abs=0.1)
    assert "window_ns" not in figures and "off_margin_ns" not in figures

    assert figures["both_on_ns"] == 0
    assert figures["switch_vds_max_v"] == pytest.approx(terminal(AMPLITUDE), rel=1e-3)
    assert figures["pair_vgd_max_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["vds_max_v"] == figures["switch_vds_max_v"]
    assert figures["vgd_max_v"] == figures["pair_vgd_max_v"]


def test_pce_catches_scale_and_sign(tmp_path, capsys):
    doubled = steady_columns()
    doubled["i_load"] = 2 * doubled["i_load"]
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "doubled.dat", doubled))
    assert figures["pce_pct"] == pytest.approx(2 * PCE, abs=0.5)

    swapped = steady_columns()
    swapped["i_acn"] = -swapped["i_acn"]
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "swapped.dat", swapped))
    assert figures["pce_pct"] == pytest.approx(2 * PCE, abs=0.5)

    reversed_load = steady_columns()
    reversed_load["i_load"] = -reversed_load["i_load"]
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "load.dat", reversed_load))
    assert figures["pce_pct"] == pytest.approx(-PCE, abs=0.5)


# reverse charge

def test_reverse_follows_sign_of_current(tmp_path, capsys):
    _, nominal, _ = run_steady(capsys, write_record(tmp_path / "nominal.dat", steady_columns()))

    more = steady_columns(reverse_n=(0.1, 0.4))
    _, larger, _ = run_steady(capsys, write_record(tmp_path / "more.dat", more))
    assert larger["reverse_pct"] > nominal["reverse_pct"]
    assert larger["reverse_pct"] == pytest.approx(expected_reverse(0.1, 0.4), rel=0.01)

    flipped = steady_columns()
    flipped["i_pgn"] = -flipped["i_pgn"]
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "flipped.dat", flipped))
    assert figures["reverse_pct"] > 100 * nominal["reverse_pct"]


def test_worst_switch_in_either_order(tmp_path, capsys):
    worse, better = (0.1, 0.2), (0.05, 0.05)
    p_worse = steady_columns(reverse_p=worse, reverse_n=better)
    n_worse = steady_columns(reverse_p=better, reverse_n=worse)
    _, first, _ = run_steady(capsys, write_record(tmp_path / "p.dat", p_worse))
    _, second, _ = run_steady(capsys, write_record(tmp_path / "n.dat", n_worse))
    for name in ("reverse_pct", "reverse_early_pct", "reverse_late_pct"):
        assert first[name] == pytest.approx(second[name], rel=1e-3)
    assert first["reverse_pct"] == pytest.approx(expected_reverse(*worse), rel=0.01)


# 30% of the forward charge with a third of it early, 20% mostly early, and 0.3%
BAD = (0.7, 1.4)
SECOND = (1.0, 0.4)
GOOD = (0.007, 0.014)


def odd_cycles(*cycles):
    odd = {"odd_p": {}, "odd_n": {}}
    for side, number, lobe in cycles:
        odd[f"odd_{side}"][number] = lobe
    return odd


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("cycle", [15, 23])
def test_one_bad_cycle_among_good(tmp_path, capsys, side, cycle):
    columns = steady_columns(reverse_p=GOOD, reverse_n=GOOD, **odd_cycles((side, cycle, BAD)))
    code, figures, error = run_steady(capsys, write_record(tmp_path / "bad.dat", columns))
    assert code == 0, error
    assert figures["reverse_pct"] == pytest.approx(30, rel=0.01)
    assert figures["reverse_early_pct"] == pytest.approx(10, rel=0.01)
    assert figures["reverse_late_pct"] == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("worse, better", [
    (("p", 15), ("p", 23)),
    (("p", 23), ("p", 15)),
    (("n", 16), ("n", 22)),
    (("p", 19), ("n", 19)),
    (("n", 19), ("p", 19)),
])
def test_worst_cycle_in_either_order(tmp_path, capsys, worse, better):
    odd = odd_cycles((*worse, BAD), (*better, SECOND))
    columns = steady_columns(reverse_p=GOOD, reverse_n=GOOD, **odd)
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "two.dat", columns))
    assert figures["reverse_pct"] == pytest.approx(30, rel=0.01)
    assert figures["reverse_early_pct"] == pytest.approx(10, rel=0.01)
    assert figures["reverse_late_pct"] == pytest.approx(20, rel=0.01)


def test_dead_cycle(tmp_path, capsys):
    columns = steady_columns()
    cycle = np.floor((OMEGA * columns["time"] + PHASE) / (2 * np.pi))
    columns["i_pgn"] = np.where(cycle == 18, 0.0, columns["i_pgn"])
    code, figures, error = run_steady(capsys, write_record(tmp_path / "cycle.dat", columns))
    assert code == 0
    assert figures["reverse_pct"] == 100
    assert figures["missed_pulses"] == 0
    assert "reverse_early_pct" not in figures
    assert "switch N" in error and "1 of 10" in error
    assert figures["open_current_pct"] == pytest.approx(NOMINAL_OPEN, abs=0.1)


def test_dead_switch(tmp_path, capsys):
    columns = steady_columns()
    columns["i_pgp"] = np.zeros_like(columns["time"])
    columns["v_ngp"] = np.zeros_like(columns["time"])
    code, figures, error = run_steady(capsys, write_record(tmp_path / "dead.dat", columns))
    assert code == 0
    assert figures["reverse_pct"] == 100
    assert figures["missed_pulses"] == 10
    assert "reverse_early_pct" not in figures
    assert "switch P" in error


def test_dead_switch_reported_from_an_unsettled_record(tmp_path, capsys):
    columns = steady_columns(amplitude=1.02 * AMPLITUDE)
    columns["v_ngp"] = np.zeros_like(columns["time"])
    code, figures, error = run_steady(capsys, write_record(tmp_path / "dead.dat", columns))
    assert code == 0
    assert figures["missed_pulses"] == 10
    assert "pce_pct" not in figures and "reverse_pct" not in figures
    assert "amplitude" in error and "only the pulse figures" in error


# current at the opening

def cut_phase(share):
    """Phase at which the forward half sine has fallen to share of its peak."""
    first, last = FORWARD
    return last - (last - first) * np.arcsin(share) / np.pi


def cut_switch(columns, side, cuts):
    """Switch whose gate falls through VDDC/2 at the phase that cuts gives its cycle.

    The current keeps its shape until the gate is fully off and then drops to
    zero, so that no kink sits next to the sampled crossing.
    """
    angle = OMEGA * columns["time"] + PHASE
    shift = np.pi if side == "p" else 0.0
    phase = np.mod(angle - shift, 2 * np.pi)
    cycle = np.floor((angle - shift) / (2 * np.pi))
    cut = np.full(angle.shape, cuts.get("usual", GATE[1] - RAMP / 2))
    for number, value in cuts.items():
        if number != "usual":
            cut[cycle == number] = value

    on = GATE[0]
    columns[f"v_ng{side}"] = VDDC * np.clip(
        np.minimum((phase - on) / RAMP, (cut + RAMP / 2 - phase) / RAMP), 0.0, 1.0
    )
    columns[f"i_pg{side}"] = columns[f"i_pg{side}"] * np.clip((cut + RAMP - phase) / (RAMP / 2), 0.0, 1.0)
    return columns


def test_opening_at_half_peak(tmp_path, capsys):
    columns = steady_columns()
    for side in ("p", "n"):
        cut_switch(columns, side, {"usual": cut_phase(0.5)})
    code, figures, error = run_steady(capsys, write_record(tmp_path / "half.dat", columns))
    assert code == 0, error
    assert figures["open_current_pct"] == pytest.approx(50, abs=0.5)
    assert figures["open_current_best_pct"] == pytest.approx(50, abs=0.5)
    assert figures["missed_pulses"] == 0


def test_opening_after_reversal(tmp_path, capsys):
    late = 0.3
    columns = steady_columns(reverse_p=(0.1, late), reverse_n=(0.1, late))
    for side in ("p", "n"):
        cut_switch(columns, side, {"usual": FORWARD[1] + LOBE / 2})
    code, figures, error = run_steady(capsys, write_record(tmp_path / "reversed.dat", columns))
    assert code == 0, error
    assert figures["open_current_pct"] == pytest.approx(-100 * late, abs=0.5)
    assert figures["open_current_best_pct"] == pytest.approx(-100 * late, abs=0.5)


@pytest.mark.parametrize("low, high", [
    (("p", 15), ("p", 22)),
    (("p", 22), ("p", 15)),
    (("n", 16), ("n", 21)),
    (("n", 21), ("n", 16)),
    (("p", 19), ("n", 19)),
    (("n", 19), ("p", 19)),
])
def test_opening_extremes_in_either_order(tmp_path, capsys, low, high):
    columns = steady_columns(reverse_p=(0.1, 0.4), reverse_n=(0.1, 0.4))
    cuts = {"p": {"usual": cut_phase(0.3)}, "n": {"usual": cut_phase(0.3)}}
    cuts[low[0]][low[1]] = FORWARD[1] + LOBE / 2
    cuts[high[0]][high[1]] = cut_phase(0.7)
    for side in ("p", "n"):
        cut_switch(columns, side, cuts[side])
    code, figures, error = run_steady(capsys, write_record(tmp_path / "extremes.dat", columns))
    assert code == 0, error
    assert figures["open_current_pct"] == pytest.approx(-40, abs=0.5)
    assert figures["open_current_best_pct"] == pytest.approx(70, abs=0.5)


def test_extra_gate_pulse_counts(tmp_path, capsys):
    columns = steady_columns()
    time = columns["time"]
    glitch = (time > TSTOP - 2.3 * PERIOD) & (time < TSTOP - 2.3 * PERIOD + 1e-9)
    columns["v_ngn"] = np.where(glitch, VDDC, columns["v_ngn"])
    _, figures, _ = run_steady(capsys, write_record(tmp_path / "glitch.dat", columns))
    assert figures["missed_pulses"] == 1


# bad records

def test_truncated_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "short.dat", steady_columns(tstop=TSTOP - PERIOD))
    expect_failure(capsys, path, "truncated")


def test_late_start_fails(tmp_path, capsys):
    columns = steady_columns()
    keep = columns["time"] > TSTOP - 9 * PERIOD
    late = {name: values[keep] for name, values in columns.items()}
    expect_failure(capsys, write_record(tmp_path / "late.dat", late), "less than 10 cycles")


def test_non_numeric_field_fails(tmp_path, capsys):
    path = write_record(tmp_path / "text.dat", steady_columns())
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "1.2.3"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, path, "line 101")


def test_short_row_fails(tmp_path, capsys):
    path = write_record(tmp_path / "row.dat", steady_columns())
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, path, "line 201")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_field_fails(tmp_path, capsys, value):
    columns = steady_columns()
    columns["i_load"][300] = float(value)
    expect_failure(capsys, write_record(tmp_path / "finite.dat", columns), "i_load")


def test_missing_column_fails(tmp_path, capsys):
    columns = steady_columns()
    del columns["i_bias"]
    expect_failure(capsys, write_record(tmp_path / "column.dat", columns), "i_bias")


def test_time_not_increasing_fails(tmp_path, capsys):
    columns = steady_columns()
    columns["time"][500] = columns["time"][499]
    expect_failure(capsys, write_record(tmp_path / "time.dat", columns), "does not increase")


def test_missing_file_fails(tmp_path, capsys):
    expect_failure(capsys, tmp_path / "absent.dat", "cannot read")


def test_off_amplitude_fails(tmp_path, capsys):
    columns = steady_columns(amplitude=1.02 * AMPLITUDE)
    expect_failure(capsys, write_record(tmp_path / "amplitude.dat", columns), "amplitude")


def test_drifting_output_fails(tmp_path, capsys):
    columns = steady_columns()
    ramp = np.clip((columns["time"] - (TSTOP - 10 * PERIOD)) / (10 * PERIOD), 0, 1)
    columns["v_vout"] = columns["v_vout"] * (1 + 0.01 * ramp)
    expect_failure(capsys, write_record(tmp_path / "drift.dat", columns), "drifts")


def approach(distance, seed):
    """Output still `distance` below its settled VOUT at the last cycle, with solver noise."""
    columns = steady_columns()
    time = columns["time"]
    rng = np.random.default_rng(seed)
    last = TSTOP - PERIOD / 2
    columns["v_vout"] = (columns["v_vout"] - distance * np.exp(-(time - last) / TAU)
                         + rng.normal(0, 0.3e-3, len(time)))
    return columns


@pytest.mark.parametrize("distance", [2e-3, -2e-3])
def test_settling_output_judged_at_settled_value(tmp_path, capsys, distance):
    for seed in range(20):
        path = write_record(tmp_path / "approach.dat", approach(distance, seed))
        code, figures, error = run_steady(capsys, path)
        assert code == 0, error
        assert figures["vcr"] * figures["amplitude_v"] == pytest.approx(VOUT, abs=1e-3)
        assert 0.9 < figures["settle_mv"] / (1e3 * distance) < 1.5


@pytest.mark.parametrize("distance", [10e-3, -10e-3])
def test_unsettled_output_fails(tmp_path, capsys, distance):
    for seed in range(20):
        path = write_record(tmp_path / "approach.dat", approach(distance, seed))
        expect_failure(capsys, path, "from its settled value")


@pytest.mark.parametrize("error", [0.992, 1.008])
def test_amplitude_inside_acceptance_keeps_vout(tmp_path, capsys, error):
    columns = steady_columns(amplitude=error * AMPLITUDE)
    columns["v_vout"] = error * columns["v_vout"]
    code, figures, message = run_steady(capsys, write_record(tmp_path / "off.dat", columns))
    assert code == 0, message
    assert figures["amplitude_v"] == pytest.approx(error * AMPLITUDE, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(VOUT, abs=1e-3)


# device stress

def index_at(time, angle):
    return int(np.argmin(np.abs(OMEGA * time + PHASE - angle)))


@pytest.mark.parametrize("side", ["p", "n"])
def test_device_stress_extremes(tmp_path, capsys, side):
    own, other = ("v_acp", "v_acn") if side == "p" else ("v_acn", "v_acp")
    gate = "v_ng" + side
    shift = 0.0 if side == "p" else np.pi
    columns = steady_columns()
    time = columns["time"]

    # common-mode lift at the own terminal's peak, outside the window too
    lift = index_at(time, 2 * np.pi * 17 + np.pi / 2 + shift)
    before = int(np.argmin(np.abs(time - 13.75 * PERIOD)))
    columns[own][lift] += 0.45
    columns[other][lift] += 0.45
    columns[own][before] += 2.0
    columns[other][before] += 2.0
    switch_vds = columns[own][lift]

    # gate overshoot while the switch conducts
    overshoot = index_at(time, 2 * np.pi * 19 + 3 * np.pi / 2 + shift)
    columns[gate][overshoot] = 4.3
    switch_vgd = 4.3 - columns[own][overshoot]

    # terminal undershoot at the zero crossing, VOUT 1 V above the pair's own terminal
    undershoot = index_at(time, 2 * np.pi * 21 + shift)
    columns[own][undershoot] = -1.0
    columns[other][undershoot] = 0.0
    columns["v_vout"][undershoot] = VOUT

    code, figures, error = run_steady(capsys, write_record(tmp_path / "stress.dat", columns))
    assert code == 0, error
    assert figures["switch_vds_max_v"] == pytest.approx(switch_vds, abs=1e-5)
    assert figures["switch_vgd_max_v"] == pytest.approx(switch_vgd, abs=1e-5)
    assert figures["pair_vds_max_v"] == pytest.approx(VOUT + 1.0, abs=1e-5)
    assert figures["pair_vgd_max_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["vds_max_v"] == pytest.approx(VOUT + 1.0, abs=1e-5)
    assert figures["vgd_max_v"] == pytest.approx(switch_vgd, abs=1e-5)


# both gates on

PULSE_FLAT = 2e-9
PULSE_RAMP = 2e-9
PULSE_ON = PULSE_FLAT + 2 * PULSE_RAMP * (1 - 0.4 / VDDC)


def gate_pulses(time, centers):
    """Extra gate pulses to VDDC with linear edges, one around each center."""
    distance = np.min(np.abs(time[:, None] - np.asarray(centers)[None, :]), axis=1)
    return VDDC * np.clip((PULSE_FLAT / 2 + PULSE_RAMP - distance) / PULSE_RAMP, 0.0, 1.0)


def plateau_center(cycle, side):
    """Middle of the high part of a switch gate in the given cycle."""
    angle = 2 * np.pi * cycle + (np.pi if side == "p" else 0.0) + np.mean(GATE)
    return (angle - PHASE) / OMEGA


def test_both_on_steady(tmp_path, capsys):
    columns = steady_columns()
    time = columns["time"]
    # one overlap falls before the measured cycles
    extra_p = gate_pulses(time, [plateau_center(16, "n"), plateau_center(20, "n")])
    extra_n = gate_pulses(time, [plateau_center(13, "p"), plateau_center(22, "p")])
    assert plateau_center(13, "p") < TSTOP - 10 * PERIOD
    columns["v_ngp"] = np.maximum(columns["v_ngp"], extra_p)
    columns["v_ngn"] = np.maximum(columns["v_ngn"], extra_n)
    code, figures, error = run_steady(capsys, write_record(tmp_path / "both.dat", columns))
    assert code == 0, error
    assert figures["both_on_ns"] == pytest.approx(3 * PULSE_ON * 1e9, abs=0.02)


def test_both_on_startup(tmp_path, capsys):
    columns = startup_columns(1.5e-6, 15e-6)
    time = columns["time"]
    centers = [plateau_center(cycle, "n") for cycle in (2, 100, 200)]
    columns["v_ngp"] = np.maximum(columns["v_ngp"], gate_pulses(time, centers))
    path = write_record(tmp_path / "startup.dat", columns)
    code, figures, error = run(capsys, "startup", path, "--freq", FREQ, "--tstop", 15e-6)
    assert code == 0, error
    assert figures["both_on_ns"] == pytest.approx(3 * PULSE_ON * 1e9, abs=0.02)


def test_swapped_input_sign_fails(tmp_path, capsys):
    columns = steady_columns(split=(1.0, 1.0))
    columns["i_acp"] = -columns["i_acp"]
    columns["i_acn"] = -columns["i_acn"]
    expect_failure(capsys, write_record(tmp_path / "input.dat", columns), "input power")


# start-up

def test_startup_t90(tmp_path, capsys):
    tau = 1.5e-6
    path = write_record(tmp_path / "startup.dat", startup_columns(tau, 15e-6))
    code, figures, error = run(capsys, "startup", path, "--freq", FREQ, "--tstop", 15e-6)
    assert code == 0, error
    assert figures["t90_us"] == pytest.approx(tau * np.log(10) * 1e6, rel=0.01)
    assert figures["vfinal_v"] == pytest.approx(1.9, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(2.2, rel=1e-3)
    assert figures["missed_pulses"] == 0
    assert figures["both_on_ns"] == 0


def test_startup_unsettled_fails(tmp_path, capsys):
    path = write_record(tmp_path / "slow.dat", startup_columns(5e-6, 15e-6))
    code, figures, error = run(capsys, "startup", path, "--freq", FREQ, "--tstop", 15e-6)
    assert code == 2
    assert figures == {}
    assert error.startswith("measure: ") and "not settled" in error


# command line

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "cumulus.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def assert_refused(result):
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("measure: ")


def test_command_line(tmp_path):
    path = write_record(tmp_path / "steady.dat", steady_columns())
    arguments = ["steady", str(path), "--freq", "13.56e6", "--amplitude", "3.3", "--tstop", repr(TSTOP),
                 "--rload", "1000", "--cload", "4.7e-9", "--rsource", "500"]
    result = run_command(*arguments)
    assert result.returncode == 0, result.stderr
    assert "pce_pct = " in result.stdout
    assert "settle_mv = " in result.stdout

    for cut in range(6, len(arguments), 2):
        assert_refused(run_command(*arguments[:cut], *arguments[cut + 2:]))


# fixed records in tests/cases

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["startup_truncated.dat", "startup_garbled.dat"])
def test_fixed_bad_startup_records_fail(name):
    assert_refused(run_command("startup", str(CASES / name), "--freq", "13.56e6", "--tstop", "15e-6"))
