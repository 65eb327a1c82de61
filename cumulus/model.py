"""Cycle-level model of the cumulus rectifier on its tank."""

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from cumulus.measure import positive

FREQ = 13.56e6
PERIOD = 1 / FREQ
OMEGA = 2 * math.pi * FREQ
COIL_H = 250e-9
COIL_OHM = 1.78
TANK_F = 551e-12

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_C = 273.15

# A half cycle in 0.02 ns steps, so that the 0.5 ns gate ramps take some 30 steps.
STEPS = 1844

# temperature law of the SPICE junction diode, silicon defaults
DIODE_EG = 1.11
DIODE_XTI = 3.0

# Share of the peak switch current that marks the start of forward conduction,
# as the steady bench's measurement takes it.
FORWARD_THRESHOLD = 0.02

ITERATIONS = 30

LIST_KEYS = (
    "trip_v", "ontime_ns", "gate_rise_ns", "gate_fall_ns", "switch_ron_ohm",
    "pair_ron_ohm", "channel_idle_uw", "channel_pulse_pj", "bias_uw",
)
FLOAT_KEYS = (
    "temp_c", "trip_sigma_v", "switch_vth_v", "diode_is_a", "diode_n", "diode_r_ohm",
    "terminal_pf", "switch_cds_pf",
)


class ModelError(Exception):
    pass


# block parameters

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where} is {value}, not a finite number")
    return float(value)


def _numbers(value, where, length=None):
    if not isinstance(value, list):
        raise ModelError(f"{where} is {value!r}, not a list")
    if length is not None and len(value) != length:
        raise ModelError(f"{where} has {len(value)} entries, not {length}")
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


@dataclass
class Blocks:
    corner: str
    temp_c: float
    vddc_v: np.ndarray
    slew_v_per_ns: np.ndarray
    trip_v: np.ndarray
    trip_sigma_v: float
    delay_ns: np.ndarray
    ontime_ns: np.ndarray
    gate_rise_ns: np.ndarray
    gate_fall_ns: np.ndarray
    switch_vth_v: float
    switch_ron_ohm: np.ndarray
    pair_ron_ohm: np.ndarray
    diode_is_a: float
    diode_n: float
    diode_r_ohm: float
    channel_idle_uw: np.ndarray
    channel_pulse_pj: np.ndarray
    bias_uw: np.ndarray
    terminal_pf: float
    switch_cds_pf: float

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror or error}") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{path} is not valid JSON: {error}") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="blocks"):
        if not isinstance(data, dict):
            raise ModelError(f"{source} does not hold a JSON object")
        keys = ("corner", "vddc_v", "slew_v_per_ns", "delay_ns") + LIST_KEYS + FLOAT_KEYS
        missing = [key for key in keys if key not in data]
        if missing:
            raise ModelError(f"{source} has no key {', '.join(missing)}")
        if not isinstance(data["corner"], str):
            raise ModelError(f"{source}: corner is {data['corner']!r}, not a string")

        vddc = _numbers(data["vddc_v"], f"{source}: vddc_v")
        if len(vddc) < 1:
            raise ModelError(f"{source}: vddc_v is empty")
        if np.any(np.diff(vddc) <= 0):
            raise ModelError(f"{source}: vddc_v does not rise")
        slews = _numbers(data["slew_v_per_ns"], f"{source}: slew_v_per_ns", 2)
        if slews[0] <= 0 or slews[1] <= slews[0]:
            raise ModelError(f"{source}: slew_v_per_ns is not two rising positive slews")
        if not isinstance(data["delay_ns"], list) or len(data["delay_ns"]) != len(vddc):
            raise ModelError(f"{source}: delay_ns does not have one row for each vddc_v")
        delay = np.array([
            _numbers(row, f"{source}: delay_ns[{index}]", 2)
            for index, row in enumerate(data["delay_ns"])
        ])

        values = {name: _numbers(data[name], f"{source}: {name}", len(vddc)) for name in LIST_KEYS}
        values.update({name: _number(data[name], f"{source}: {name}") for name in FLOAT_KEYS})

        # physical ranges
        positive = ("switch_ron_ohm", "pair_ron_ohm", "ontime_ns", "diode_is_a", "diode_n")
        not_negative = (
            "gate_rise_ns", "gate_fall_ns", "channel_idle_uw", "channel_pulse_pj", "bias_uw",
            "diode_r_ohm", "terminal_pf", "switch_cds_pf", "trip_sigma_v",
        )
        for name in positive:
            if np.any(np.asarray(values[name]) <= 0):
                raise ModelError(f"{source}: {name} must be positive")
        for name in not_negative:
            if np.any(np.asarray(values[name]) < 0):
                raise ModelError(f"{source}: {name} must not be negative")
        if np.any(delay < 0):
            raise ModelError(f"{source}: delay_ns must not be negative")
        if values["switch_vth_v"] < 0 or values["switch_vth_v"] >= vddc[0]:
            raise ModelError(f"{source}: switch_vth_v must lie between 0 and the lowest vddc_v")

        return cls(corner=data["corner"], vddc_v=vddc, slew_v_per_ns=slews, delay_ns=delay, **values)

    def at(self, name, vddc):
        return float(np.interp(vddc, self.vddc_v, getattr(self, name)))

    def delay_at(self, vddc, slew):
        """Delay in ns, linear in VDDC and in the terminal's slope at its zero crossing.

        Both tables are held at their ends.
        """
        low = np.interp(vddc, self.vddc_v, self.delay_ns[:, 0])
        high = np.interp(vddc, self.vddc_v, self.delay_ns[:, 1])
        share = (slew - self.slew_v_per_ns[0]) / (self.slew_v_per_ns[1] - self.slew_v_per_ns[0])
        share = min(max(share, 0.0), 1.0)
        return float(low + share * (high - low))


def with_offset(blocks, shift_v):
    """Blocks whose comparators trip shift_v higher, as a mismatched input pair would.

    The spread of the trip level (trip_sigma_v) moves the closing time by about
    shift_v over the terminal's slew, which is what the mismatch samples see.
    """
    return dataclasses.replace(blocks, trip_v=blocks.trip_v + shift_v)


def between(colder, warmer, temp_c):
    """Blocks at temp_c, linear between block results taken at two temperatures.

    The diode's saturation current moves by decades over the range, so it is
    interpolated on a log scale.
    """
    if not colder.temp_c < warmer.temp_c:
        raise ModelError(f"blocks at {colder.temp_c} and {warmer.temp_c} C do not bracket a range")
    if colder.vddc_v.shape != warmer.vddc_v.shape or np.any(colder.vddc_v != warmer.vddc_v):
        raise ModelError("blocks at two temperatures are taken at different VDDC")
    if np.any(colder.slew_v_per_ns != warmer.slew_v_per_ns):
        raise ModelError("blocks at two temperatures are taken at different slews")

    share = (temp_c - colder.temp_c) / (warmer.temp_c - colder.temp_c)
    values = {}
    for entry in dataclasses.fields(Blocks):
        name = entry.name
        if name in ("corner", "vddc_v", "slew_v_per_ns"):
            continue
        low, high = getattr(colder, name), getattr(warmer, name)
        if name == "diode_is_a":
            values[name] = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
        else:
            values[name] = low + share * (high - low)
    values["temp_c"] = float(temp_c)
    return dataclasses.replace(colder, **values)


# operating point

def resistance_scale(temp_c, reference_c):
    """Channel and junction resistance at temp_c against reference_c.

    The resistances follow the lattice-scattering mobility law, mu ~ T^-3/2 in
    kelvin, so R ~ T^3/2. The threshold's own drift with temperature is left
    out, so block results taken at the temperature itself are the better figure.
    """
    return ((temp_c + ZERO_C) / (reference_c + ZERO_C)) ** 1.5


def diode_saturation(saturation, emission, temp_c, reference_c):
    """Saturation current at temp_c by the SPICE junction diode's temperature law.

    Is(T) = Is(T0) (T/T0)^(XTI/n) exp((T/T0 - 1) EG / (n Vt(T))), with the
    silicon defaults EG of 1.11 eV and XTI of 3.
    """
    kelvin, reference = temp_c + ZERO_C, reference_c + ZERO_C
    thermal = BOLTZMANN_OVER_Q * kelvin
    ratio = kelvin / reference
    return saturation * ratio ** (DIODE_XTI / emission) * math.exp(
        (ratio - 1) * DIODE_EG / (emission * thermal)
    )


@dataclass
class Point:
    """Block parameters at one VDDC and temperature, in SI units."""
    vddc: float
    switch_ohm: float
    pair_ohm: float
    switch_vth: float
    trip: float
    ontime: float
    rise: float
    fall: float
    diode_is: float
    diode_nvt: float
    diode_ohm: float
    terminal_f: float
    switch_cds: float
    control_w: float
    blocks: Blocks = field(repr=False)

    def delay(self, slew):
        """Delay for a terminal that falls at slew (V/s) through the trip level.

        The delay table is taken on a sine-shaped terminal and indexed by its
        slope at the zero crossing. The sine VDDC - A sin(wt) with this slope at
        the trip level has A^2 = (slew/w)^2 + (VDDC - trip)^2, and its slope at
        zero is w sqrt(A^2 - VDDC^2).
        """
        square = (slew / OMEGA) ** 2 + (self.vddc - self.trip) ** 2 - self.vddc ** 2
        at_zero = OMEGA * math.sqrt(max(square, 0.0))
        return 1e-9 * self.blocks.delay_at(self.vddc, at_zero * 1e-9)


def point_at(blocks, vddc, temp_c):
    scale = resistance_scale(temp_c, blocks.temp_c)
    control = (
        1e-6 * (2 * blocks.at("channel_idle_uw", vddc) + blocks.at("bias_uw", vddc))
        + 1e-12 * 2 * blocks.at("channel_pulse_pj", vddc) * FREQ
    )
    return Point(
        vddc=vddc,
        switch_ohm=scale * blocks.at("switch_ron_ohm", vddc),
        pair_ohm=scale * blocks.at("pair_ron_ohm", vddc),
        switch_vth=blocks.switch_vth_v,
        trip=blocks.at("trip_v", vddc),
        ontime=1e-9 * blocks.at("ontime_ns", vddc),
        rise=1e-9 * blocks.at("gate_rise_ns", vddc),
        fall=1e-9 * blocks.at("gate_fall_ns", vddc),
        diode_is=diode_saturation(blocks.diode_is_a, blocks.diode_n, temp_c, blocks.temp_c),
        diode_nvt=blocks.diode_n * BOLTZMANN_OVER_Q * (temp_c + ZERO_C),
        diode_ohm=scale * blocks.diode_r_ohm,
        terminal_f=1e-12 * blocks.terminal_pf,
        switch_cds=1e-12 * blocks.switch_cds_pf,
        control_w=control,
        blocks=blocks,
    )


# rectifier branch

class Branch:
    """One conduction path: a PMOS of the pair to VOUT and the low terminal's switch.

    With u the voltage across the low terminal's switch (PGND above AC), w the
    voltage across its diode and d the diode current,
        u = w + R_d d,   i = g u + d,   v = VOUT + R_p i + u,
    where v is the tank voltage across this path and g the channel conductance.
    The diode is what an off switch shows with its terminal below ground: in the
    kit's model that current flows through the channel to PGND, not through the
    body junction, so it counts as switch current. The PMOS and the switch channel conduct both ways, so a closed switch with v
    below VOUT drives current back out of the output. Given v, w is found by Newton.
    """

    def __init__(self, point, vout):
        self.point = point
        self.vout = vout
        self.w = 0.0

    def terms(self, w, g):
        point = self.point
        exponential = point.diode_is * math.exp(min(w / point.diode_nvt, 80.0))
        d = exponential - point.diode_is
        slope = exponential / point.diode_nvt
        u = w + point.diode_ohm * d
        i = g * u + d
        du = 1 + point.diode_ohm * slope
        di = g * du + slope
        dv = point.pair_ohm * di + du
        return i, u, d, di, du, dv

    def solve(self, v, g):
        """Path current i, switch voltage u, junction current d, di/dv and du/dv."""
        target = v - self.vout
        w = self.w
        for _ in range(100):
            i, u, d, di, du, dv = self.terms(w, g)
            step = -(u + self.point.pair_ohm * i - target) / dv
            # Junction voltage is limited per step, as SPICE does, to keep the
            # exponential from overshooting.
            if w + step > 0.3 and step > 0.05:
                step = 0.05
            w += step
            if abs(step) < 1e-12:
                break
        else:
            raise ModelError(f"rectifier branch does not converge at {v:.6g} V")
        self.w = w
        i, u, d, di, du, dv = self.terms(w, g)
        return i, u, d, di / dv, du / dv


# switch gates

def gate_conductance(t, close, opening, point, minimum_ramp):
    """Channel conductance in proportion to the gate overdrive above the threshold.

    The gate is a linear ramp through VDDC/2 at close and back through it at
    opening, its full swing taking the 10 to 90 % time over 0.8.
    """
    if close is None:
        return 0.0
    rise = max(point.rise / 0.8, minimum_ramp)
    fall = max(point.fall / 0.8, minimum_ramp)
    up = (t - close) / rise + 0.5
    down = (opening - t) / fall + 0.5
    level = min(max(min(up, down), 0.0), 1.0)
    overdrive = (level * point.vddc - point.switch_vth) / (point.vddc - point.switch_vth)
    return max(overdrive, 0.0) / point.switch_ohm


# half cycle

@dataclass
class HalfCycle:
    time: np.ndarray
    records: dict
    close: float
    opening: float
    trip_time: float
    slew: float


def half_cycle(point, vout, emf, phase, coil0, previous=None):
    """Integrate from the rising zero crossing of the tank voltage over half a period.

    Switch N (AC_N low) fires in this half. Its comparator trips at the built-in
    offset while the terminal is still above ground, and the gate follows after the
    delay ("13.56 MHz Triple Mode Rectifier Circuit With Extended Coupling Range for
    Wirelessly Powered Implantable Medical Devices", Section II.A). Switch P's pulse
    of the half before is this half's pulse one half period earlier, and previous =
    (close, opening) gives it when it overruns into this half. The coil and the tank
    are integrated by the trapezoidal rule and the rectifier current implicitly at
    the end of each step.
    """
    step = PERIOD / 2 / STEPS
    minimum_ramp = 2 * step
    gain = 1 / (2 * (COIL_H / step + COIL_OHM / 2))
    keep = (COIL_H / step - COIL_OHM / 2) / (COIL_H / step + COIL_OHM / 2)

    branch_n, branch_p = Branch(point, vout), Branch(point, vout)
    previous_close, previous_opening = previous if previous else (None, None)

    time = np.arange(STEPS + 1) * step
    emf_values = emf * np.sin(OMEGA * time + phase)
    names = ("v", "coil", "emf", "in", "terminal", "terminal_p", "pair_n", "pair_p",
             "switch_n", "switch_p", "diode_n", "diode_p", "loss_switch", "loss_pair",
             "loss_diode")
    records = {name: np.zeros(STEPS + 1) for name in names}
    records["coil"][0] = coil0
    records["emf"][:] = emf_values
    records["terminal"][0] = records["terminal_p"][0] = vout

    def solve_step(k, g_n, g_p, v_start, coil_start, capacitance):
        alpha = keep * coil_start + gain * (emf_values[k] + emf_values[k + 1] - v_start)
        constant = capacitance * v_start / step + 0.5 * coil_start + 0.5 * alpha
        base = capacitance / step + 0.5 * gain
        v_next = v_start
        for _ in range(100):
            i_n, _, _, slope_n, _ = branch_n.solve(v_next, g_n)
            i_p, _, _, slope_p, _ = branch_p.solve(-v_next, g_p)
            change = -(base * v_next + i_n - i_p - constant) / (base + slope_n + slope_p)
            v_next += change
            if abs(change) < 1e-11:
                break
        else:
            raise ModelError(f"tank step does not converge at {1e9 * time[k + 1]:.4g} ns")
        return v_next, alpha - gain * v_next

    v, coil = 0.0, coil0
    close = opening = trip_time = slew = None
    swing = 1.0
    for k in range(STEPS):
        t_next = time[k + 1]

        # Each terminal's capacitance adds to the tank by the square of its share of the swing.
        capacitance = TANK_F + point.terminal_f * (swing ** 2 + (1 - swing) ** 2)
        g_n = gate_conductance(t_next, close, opening, point, minimum_ramp)
        g_p = gate_conductance(t_next, previous_close, previous_opening, point, minimum_ramp)
        saved = branch_n.w, branch_p.w
        v_next, coil_next = solve_step(k, g_n, g_p, v, coil, capacitance)
        i_n, u_n, d_n, _, share_n = branch_n.solve(v_next, g_n)

        # comparator trip on the falling terminal
        before, after = records["terminal"][k], -u_n
        if close is None and before > point.trip >= after:
            share = (before - point.trip) / (before - after)
            trip_time = time[k] + share * step
            slew = (coil + share * (coil_next - coil) - records["in"][k]) / capacitance
            close = trip_time + point.delay(slew)
            opening = close + point.ontime
            g_late = gate_conductance(t_next, close, opening, point, minimum_ramp)
            if g_late > 0:
                branch_n.w, branch_p.w = saved
                g_n = g_late
                v_next, coil_next = solve_step(k, g_n, g_p, v, coil, capacitance)
                i_n, u_n, d_n, _, share_n = branch_n.solve(v_next, g_n)

        i_p, u_p, d_p, _, share_p = branch_p.solve(-v_next, g_p)
        swing = share_n if v_next >= 0 else share_p
        v, coil = v_next, coil_next

        row = k + 1
        records["v"][row] = v
        records["coil"][row] = coil
        records["in"][row] = i_n - i_p
        records["terminal"][row] = -u_n
        records["terminal_p"][row] = -u_p
        records["pair_n"][row] = i_n
        records["pair_p"][row] = i_p
        records["switch_n"][row] = g_n * u_n
        records["switch_p"][row] = g_p * u_p
        records["diode_n"][row] = d_n
        records["diode_p"][row] = d_p
        records["loss_switch"][row] = g_n * u_n ** 2 + g_p * u_p ** 2
        records["loss_pair"][row] = point.pair_ohm * (i_n ** 2 + i_p ** 2)
        records["loss_diode"][row] = u_n * d_n + u_p * d_p

    # first sample from the last, mirrored
    records["in"][0] = -records["in"][-1]
    for name in ("loss_switch", "loss_pair", "loss_diode"):
        records[name][0] = records[name][-1]
    for own, other in (("pair_n", "pair_p"), ("switch_n", "switch_p"), ("diode_n", "diode_p")):
        records[own][0] = records[other][-1]
        records[other][0] = records[own][-1]

    return HalfCycle(time=time, records=records, close=close, opening=opening,
                     trip_time=trip_time, slew=slew)


def settled_half(point, vout, emf, phase, coil0):
    """Half cycle in which switch P's overrunning pulse is this half's own, mirrored."""
    half = half_cycle(point, vout, emf, phase, coil0)
    for _ in range(4):
        if half.close is None:
            break
        end = half.opening + max(point.fall / 0.8, PERIOD / STEPS) / 2
        if end <= PERIOD / 2:
            break
        previous = (half.close - PERIOD / 2, half.opening - PERIOD / 2)
        half = half_cycle(point, vout, emf, phase, coil0, previous)
    return half


def mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def peak(values):
    index = int(np.argmax(values))
    if 0 < index < len(values) - 1:
        left, middle, right = values[index - 1:index + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            return float(middle - (right - left) ** 2 / (8 * curvature))
    return float(values[index])


# periodic steady state

@dataclass
class Result:
    pce_pct: float
    vcr: float
    vout_v: float
    reverse_pct: float
    reverse_early_pct: float
    reverse_late_pct: float
    open_current_pct: float
    close_ns: float
    pin_mw: float
    pout_mw: float
    control_mw: float
    emf_v: float
    losses_mw: dict
    amplitude_v: float
    temp_c: float
    waveform: HalfCycle = field(repr=False)


def initial_guess(blocks, amplitude, rload, temp_c):
    """Operating point from the loaded tank, with the rectifier as a resistor.

    The output follows from the conduction angle theta of a peak rectifier with
    path resistance R, tan(theta) - theta = pi R / R_L, and VCR = cos(theta).
    A full-wave rectifier loads its tank like R_L / 2 when VOUT equals the
    amplitude ("A Single-Stage Three-Mode Reconfigurable Regulating Rectifier for
    Wireless Power Transfer", Section II.B), so like R_L / (2 VCR^2) in general.
    """
    vddc = 0.9 * amplitude
    scale = resistance_scale(temp_c, blocks.temp_c)
    path = scale * (blocks.at("switch_ron_ohm", vddc) + blocks.at("pair_ron_ohm", vddc))
    angle = optimize.brentq(lambda theta: math.tan(theta) - theta - math.pi * path / rload,
                            0.0, 1.5)
    vcr = math.cos(angle)
    resistance = rload / (2 * vcr ** 2)
    capacitance = TANK_F + 1e-12 * blocks.terminal_pf
    tank = resistance / (1 + 1j * OMEGA * capacitance * resistance)
    series = COIL_OHM + 1j * OMEGA * COIL_H
    gain = tank / (series + tank)
    emf = amplitude / abs(gain)
    phase = -float(np.angle(gain))
    coil0 = amplitude / abs(tank) * math.sin(-float(np.angle(tank)))
    return np.array([1e3 * coil0, phase, emf, vcr * amplitude])


def solve(blocks, amplitude, rload, temp_c=None):
    """Periodic steady state at one amplitude (peak differential), load and temperature."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"amplitude is {amplitude}, not a positive number")
    if not (math.isfinite(rload) and rload > 0):
        raise ModelError(f"rload is {rload}, not a positive number")
    temp_c = blocks.temp_c if temp_c is None else float(temp_c)

    def evaluate(unknowns):
        coil0, phase, emf, vout = 1e-3 * unknowns[0], unknowns[1], unknowns[2], unknowns[3]
        vout = max(vout, 0.05)
        point = point_at(blocks, vout, temp_c)
        half = settled_half(point, vout, emf, phase, coil0)
        records = half.records
        delivered = mean(half.time, records["pair_n"] + records["pair_p"])
        demand = vout / rload + point.control_w / vout
        residuals = np.array([
            1e3 * (records["coil"][-1] + coil0),
            records["v"][-1],
            peak(records["v"]) - amplitude,
            (delivered - demand) * rload,
        ])
        return residuals, half, point, vout

    # Newton with a finite-difference Jacobian, its steps limited in size
    unknowns = initial_guess(blocks, amplitude, rload, temp_c)
    tolerance = np.array([1e-4, 1e-5, 1e-5 * amplitude, 1e-5])
    largest = np.array([20.0, 0.2, 0.3 * unknowns[2], 0.2 * amplitude])
    perturbation = np.array([1e-3, 1e-5, 1e-5 * unknowns[2], 1e-5 * amplitude])
    error, half, point, vout = evaluate(unknowns)
    for _ in range(ITERATIONS):
        if np.all(np.abs(error) < tolerance):
            break
        jacobian = np.empty((4, 4))
        for column in range(4):
            moved = unknowns.copy()
            moved[column] += perturbation[column]
            jacobian[:, column] = (evaluate(moved)[0] - error) / perturbation[column]
        try:
            change = -np.linalg.solve(jacobian, error)
        except np.linalg.LinAlgError:
            raise ModelError(f"singular Jacobian at {amplitude:g} V and {rload:g} ohm") from None
        change *= min(1.0, float(np.min(largest / np.maximum(np.abs(change), 1e-30))))
        unknowns = unknowns + change
        error, half, point, vout = evaluate(unknowns)
    else:
        raise ModelError(
            f"no periodic steady state at {amplitude:g} V and {rload:g} ohm "
            f"(residuals {np.array2string(error, precision=3)})"
        )
    return figures(half, point, vout, unknowns[2], amplitude, rload, temp_c)


def figures(half, point, vout, emf, amplitude, rload, temp_c):
    time, records = half.time, half.records

    # power
    pin = mean(time, records["v"] * records["in"])
    pout = vout ** 2 / rload
    losses = {
        "switch": mean(time, records["loss_switch"]),
        "pair": mean(time, records["loss_pair"]),
        "diode": mean(time, records["loss_diode"]),
        "control": point.control_w,
    }

    # Switch N over its cycle, as its PGND pin carries it: this half, then
    # switch P's half mirrored, where terminal N stays at VOUT. The terminal's
    # swing drives current through the switch's own drain-to-PGND capacitance,
    # forward as it falls and back as it rises after the opening. It carries no
    # energy, but the bench's reverse charge counts it.
    displacement = -point.switch_cds * np.gradient(records["terminal"], time)
    current = np.concatenate([records["switch_n"] + records["diode_n"] + displacement,
                              records["switch_p"][1:] + records["diode_p"][1:]])
    cycle_time = np.concatenate([time, time[1:] + PERIOD / 2])
    forward = np.trapezoid(np.maximum(current, 0), cycle_time)
    reverse = np.maximum(-current, 0)
    top = float(np.max(current))
    starts = np.nonzero(current > FORWARD_THRESHOLD * top)[0] if top > 0 else []
    begin = starts[0] if len(starts) else len(current) - 1
    early = np.trapezoid(reverse[:begin + 1], cycle_time[:begin + 1])
    late = np.trapezoid(reverse[begin:], cycle_time[begin:])
    if forward > 0:
        early_pct, late_pct = 100 * early / forward, 100 * late / forward
    else:
        early_pct, late_pct = 100.0, 0.0

    # opening current and closing time
    open_pct = close_ns = float("nan")
    if half.close is not None:
        if top > 0:
            open_pct = 100 * float(np.interp(half.opening, cycle_time, current)) / top
        terminal = records["terminal"]
        falls = np.nonzero((terminal[:-1] > 0) & (terminal[1:] <= 0))[0]
        if len(falls):
            k = falls[0]
            crossing = time[k] + (time[1] - time[0]) * terminal[k] / (terminal[k] - terminal[k + 1])
            close_ns = 1e9 * (half.close - crossing)

    return Result(
        pce_pct=100 * pout / pin,
        vcr=vout / amplitude,
        vout_v=vout,
        reverse_pct=early_pct + late_pct,
        reverse_early_pct=early_pct,
        reverse_late_pct=late_pct,
        open_current_pct=open_pct,
        close_ns=close_ns,
        pin_mw=1e3 * pin,
        pout_mw=1e3 * pout,
        control_mw=1e3 * point.control_w,
        emf_v=emf,
        losses_mw={name: 1e3 * value for name, value in losses.items()},
        amplitude_v=amplitude,
        temp_c=temp_c,
        waveform=half,
    )


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ModelError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m cumulus.model")
    parser.add_argument("blocks")
    parser.add_argument("--amplitude", type=positive, required=True)
    parser.add_argument("--rload", type=positive, required=True)
    parser.add_argument("--temp", type=float, default=None)
    try:
        args = parser.parse_args(argv)
        result = solve(Blocks.load(args.blocks), args.amplitude, args.rload, args.temp)
        lines = [
            ("pce_model_pct", result.pce_pct),
            ("vcr_model", result.vcr),
            ("vout_model_v", result.vout_v),
            ("reverse_model_pct", result.reverse_pct),
            ("reverse_early_model_pct", result.reverse_early_pct),
            ("reverse_late_model_pct", result.reverse_late_pct),
            ("open_current_model_pct", result.open_current_pct),
            ("close_model_ns", result.close_ns),
            ("pin_model_mw", result.pin_mw),
            ("pout_model_mw", result.pout_mw),
            ("control_model_mw", result.control_mw),
            ("emf_model_v", result.emf_v),
        ]
        lines += [(f"loss_{name}_model_mw", value) for name, value in result.losses_mw.items()]
        for name, value in lines:
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
