import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cumulus import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCKS = CASES / "model_blocks.json"
AMPLITUDE = 3.3
RLOAD = 1000.0


def blocks_with(**changes):
    data = json.loads(BLOCKS.read_text())
    size = len(data["vddc_v"])
    for name, value in changes.items():
        if name == "delay_ns":
            data[name] = [[value, value]] * size
        elif isinstance(data[name], list):
            data[name] = [value] * size
        else:
            data[name] = value
    return model.Blocks.from_dict(data)


def ideal_blocks(ontime_ns):
    return blocks_with(
        trip_v=0.0, delay_ns=0.0, ontime_ns=ontime_ns, gate_rise_ns=0.0, gate_fall_ns=0.0,
        switch_vth_v=0.0, switch_ron_ohm=0.2, pair_ron_ohm=0.2,
        diode_is_a=1e-15, diode_n=1.0, diode_r_ohm=0.0,
        channel_idle_uw=0.0, channel_pulse_pj=0.0, bias_uw=0.0, terminal_pf=0.0, switch_cds_pf=0.0,
    )


def current_zero(result):
    """Time from the gate's close to the switch current's first zero after its peak."""
    half = result.waveform
    current = half.records["switch_n"]
    top = int(np.argmax(current))
    after = top + np.nonzero(current[top:] <= 0)[0][0]
    before = after - 1
    share = current[before] / (current[before] - current[after])
    zero = half.time[before] + share * (half.time[after] - half.time[before])
    return 1e9 * (zero - half.close)


@pytest.fixture(scope="module")
def typical():
    return model.solve(model.Blocks.load(BLOCKS), AMPLITUDE, RLOAD)


@pytest.fixture(scope="module")
def ideal():
    # The on-time is walked onto the current zero, which moves a little with it.
    # It starts long, because a pulse that ends early cuts the current to zero itself.
    ontime = 5.0
    for _ in range(3):
        result = model.solve(ideal_blocks(ontime), AMPLITUDE, RLOAD)
        ontime = current_zero(result)
    return result


# ideal rectifier

def test_ideal_input_resistance_is_half_the_load(ideal):
    resistance = AMPLITUDE ** 2 / (2 * 1e-3 * ideal.pin_mw)
    assert resistance == pytest.approx(RLOAD / 2, rel=0.03)


def test_ideal_output_reaches_the_amplitude(ideal):
    assert ideal.vcr > 0.98
    assert ideal.pce_pct > 99.0
    assert abs(ideal.close_ns) < 0.05


def test_opening_at_the_current_zero(ideal):
    assert abs(ideal.open_current_pct) < 2.0
    assert ideal.reverse_pct < 0.1


# energy balance

def test_tank_delivers_the_input_power(typical):
    records = typical.waveform.records
    time = typical.waveform.time
    source = model.mean(time, records["emf"] * records["coil"])
    coil = model.COIL_OHM * model.mean(time, records["coil"] ** 2)
    assert source - coil == pytest.approx(1e-3 * typical.pin_mw, rel=2e-3)


def test_input_is_output_plus_losses(typical):
    losses = typical.losses_mw
    assert set(losses) == {"switch", "pair", "diode", "control"}
    assert typical.pin_mw == pytest.approx(typical.pout_mw + sum(losses.values()), rel=1e-6)


def test_each_loss(typical):
    half = typical.waveform
    records, time = half.records, half.time
    blocks = model.Blocks.load(BLOCKS)
    vout = typical.vout_v
    pair = blocks.at("pair_ron_ohm", vout) * model.mean(
        time, records["pair_n"] ** 2 + records["pair_p"] ** 2)
    terminal_n, terminal_p = records["terminal"], records["terminal_p"]
    switch = -model.mean(time, records["switch_n"] * terminal_n + records["switch_p"] * terminal_p)
    diode = -model.mean(time, records["diode_n"] * terminal_n + records["diode_p"] * terminal_p)
    idle = 2 * blocks.at("channel_idle_uw", vout) + blocks.at("bias_uw", vout)
    control = 1e-3 * idle + 1e-9 * 2 * blocks.at("channel_pulse_pj", vout) * model.FREQ

    losses = typical.losses_mw
    assert losses["pair"] == pytest.approx(1e3 * pair, rel=1e-9)
    assert losses["switch"] == pytest.approx(1e3 * switch, rel=1e-9)
    assert losses["diode"] == pytest.approx(1e3 * diode, rel=1e-6, abs=1e-9)
    assert losses["control"] == pytest.approx(control, rel=1e-9)
    assert typical.control_mw == losses["control"]
    for name in ("switch", "pair", "control"):
        assert losses[name] > 0


def test_output_meets_charge_balance(typical):
    records, time = typical.waveform.records, typical.waveform.time
    delivered = model.mean(time, records["pair_n"] + records["pair_p"])
    demand = typical.vout_v / RLOAD + 1e-3 * typical.control_mw / typical.vout_v
    assert delivered == pytest.approx(demand, rel=1e-4)


# switch timing

def test_longer_ontime_raises_reverse_charge(typical):
    longer = model.solve(blocks_with(ontime_ns=13.0), AMPLITUDE, RLOAD)
    assert longer.open_current_pct < 0
    assert longer.reverse_late_pct > typical.reverse_late_pct + 1.0
    assert longer.reverse_pct > typical.reverse_pct + 1.0


def test_earlier_close_raises_early_reverse(typical):
    earlier = model.solve(blocks_with(trip_v=0.6), AMPLITUDE, RLOAD)
    assert earlier.close_ns < typical.close_ns - 1.0
    assert earlier.reverse_early_pct > typical.reverse_early_pct + 0.1


def test_offset_spread_moves_the_closing(typical):
    blocks = model.Blocks.load(BLOCKS)
    higher = model.solve(model.with_offset(blocks, 0.1), AMPLITUDE, RLOAD)
    lower = model.solve(model.with_offset(blocks, -0.1), AMPLITUDE, RLOAD)
    assert higher.close_ns < typical.close_ns - 0.4
    assert lower.close_ns > typical.close_ns + 0.4
    assert model.with_offset(blocks, 0.0).trip_v.tolist() == blocks.trip_v.tolist()


def test_switch_capacitance_returns_its_charge(typical):
    """The terminal's swing moves about C dV through the switch each way."""
    none = model.solve(blocks_with(switch_cds_pf=0.0), AMPLITUDE, RLOAD)
    returned = 1e-12 * 0.13 * typical.vout_v
    records, time = typical.waveform.records, typical.waveform.time
    forward = np.trapezoid(np.maximum(records["switch_n"] + records["diode_n"], 0), time)
    assert typical.reverse_late_pct - none.reverse_late_pct == pytest.approx(100 * returned / forward, rel=0.2)
    assert typical.pce_pct == none.pce_pct


def test_early_opening_leaves_current_flowing():
    early = model.solve(blocks_with(ontime_ns=6.0), AMPLITUDE, RLOAD)
    assert early.open_current_pct > 20.0


# blocks file

@pytest.mark.parametrize("name, message", [
    ("model_truncated.json", "not valid JSON"),
    ("model_missing_key.json", "no key ontime_ns"),
    ("model_short_list.json", "switch_ron_ohm has 2 entries, not 3"),
    ("model_not_number.json", "not a number"),
    ("model_vddc_falling.json", "vddc_v does not rise"),
])
def test_bad_blocks_file_fails(name, message, capsys):
    with pytest.raises(model.ModelError, match=message):
        model.Blocks.load(CASES / name)
    assert model.main([str(CASES / name), "--amplitude", "3.3", "--rload", "1000"]) == 2
    assert capsys.readouterr().err.startswith("model: ")


def test_missing_blocks_file_fails(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json"), "--amplitude", "3.3", "--rload", "1000"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_command_line():
    run = subprocess.run(
        [sys.executable, "-m", "cumulus.model", str(BLOCKS), "--amplitude", "3.3", "--rload", "1000"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    for name in ("pce_model_pct", "vcr_model", "vout_model_v", "reverse_model_pct",
                 "open_current_model_pct", "loss_switch_model_mw", "loss_pair_model_mw",
                 "loss_diode_model_mw", "loss_control_model_mw"):
        assert name in names


def test_command_line_rejects_bad_arguments():
    run = subprocess.run(
        [sys.executable, "-m", "cumulus.model", str(CASES / "model_short_list.json"),
         "--amplitude", "3.3", "--rload", "1000"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 2
    assert run.stderr.startswith("model: ")
    run = subprocess.run(
        [sys.executable, "-m", "cumulus.model", str(BLOCKS), "--amplitude", "-1", "--rload", "1000"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 2
    assert run.stderr.startswith("model: ")
