import csv
import math

import numpy as np
import pytest

from cumulus import model, plots

MODEL_HEADER = (
    "corner", "temp_c", "amplitude_v", "rload_ohm", "pce_pct", "vcr", "vout_v", "reverse_pct",
    "reverse_early_pct", "reverse_late_pct", "open_current_pct", "close_ns", "pin_mw", "pout_mw",
    "control_mw", "error",
)
TRANSISTOR_HEADER = (
    "corner", "process", "temp_c", "amplitude_v", "rload_ohm", "netlist", "pce_pct", "vcr", "vout_v",
    "reverse_pct", "reverse_early_pct", "reverse_late_pct", "open_current_pct",
    "open_current_best_pct", "close_ns", "control_mw", "missed_pulses", "both_on_ns",
    "switch_vds_max_v", "pair_vgd_max_v", "settle_mv", "drift_mv", "error",
)
TEMPERATURES = {"typical": 25, "slow_cold": -20, "fast_hot": 85}
NAMES = ("sweep_load.png", "sweep_amplitude.png", "sweep_temperature.png", "steady_cycle.png",
         "startup.png")


def figures(amplitude, rload, temp):
    vcr = 0.9 + 0.01 * math.log10(rload / 1000) - 0.0002 * (temp - 25)
    return {"pce_pct": 86 - 0.02 * (temp - 25), "vcr": vcr, "vout_v": vcr * amplitude,
            "reverse_pct": 0.5 + 0.1 * amplitude}


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# synthetic\n")
        writer = csv.DictWriter(handle, header, restval="")
        writer.writeheader()
        writer.writerows(rows)
    return path


def model_rows():
    rows = []
    for corner, temp in TEMPERATURES.items():
        for amplitude in (2.2, 2.7, 3.3):
            for rload in (1000, 2000, 5000):
                rows.append({"corner": corner, "temp_c": temp, "amplitude_v": amplitude,
                             "rload_ohm": rload, **figures(amplitude, rload, temp)})
    for amplitude, rload in ((3.3, 1000), (3.3, 2000), (2.2, 2000), (2.2, 5000)):
        for temp in (-20, 85):
            rows.append({"corner": "typical", "temp_c": temp, "amplitude_v": amplitude,
                         "rload_ohm": rload, **figures(amplitude, rload, temp)})
    rows.append({"corner": "fast_hot", "temp_c": 85, "amplitude_v": 3.3, "rload_ohm": 10000,
                 "error": "no periodic steady state at 3.3 V and 10000 ohm"})
    return rows


def transistor_rows():
    rows = [
        {"corner": corner, "temp_c": temp, "amplitude_v": 3.3, "rload_ohm": 1000,
         **figures(3.3, 1000, temp)}
        for corner, temp in TEMPERATURES.items()
    ]
    rows.append({"corner": "typical", "temp_c": 55, "amplitude_v": 2.2, "rload_ohm": 2000,
                 **figures(2.2, 2000, 55)})
    rows.append({"corner": "slow_cold", "temp_c": -20, "amplitude_v": 2.2, "rload_ohm": 2000,
                 "error": "record is truncated"})
    return rows


def write_record(path, columns):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][k]:.9e}" for name in columns) for k in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def steady_record(path):
    time = np.arange(0, 2 * model.PERIOD, 0.25e-9)
    phase = model.OMEGA * time
    swing = 1.65 * np.sin(phase)
    current = 0.02 * np.maximum(np.sin(phase), 0)
    columns = {
        "time": time, "v_acp": 1.5 + swing, "v_acn": 1.5 - swing,
        "i_acp": 0.01 * np.cos(phase), "i_acn": -0.01 * np.cos(phase),
        "i_pgp": np.roll(current, len(time) // 2), "i_pgn": current,
        "v_vout": np.full_like(time, 2.95), "i_load": np.full_like(time, 2.95e-3),
        "v_vddc": np.full_like(time, 2.95), "i_vddc": np.full_like(time, 1e-4),
        "i_bias": np.full_like(time, 1e-5),
        "v_ngp": 2.95 * (np.sin(phase) < -0.5), "v_ngn": 2.95 * (np.sin(phase) > 0.5),
    }
    return write_record(path, columns)


def startup_record(path):
    time = np.arange(0, 1.5e-6, 0.25e-9)
    phase = model.OMEGA * time
    vout = 2.0 * (1 - np.exp(-time / 0.15e-6))
    columns = {
        "time": time, "v_acp": vout / 2 + 1.1 * np.sin(phase), "v_acn": vout / 2 - 1.1 * np.sin(phase),
        "v_vout": vout, "v_vddc": vout,
        "v_ngp": vout * (np.sin(phase) < -0.5), "v_ngn": vout * (np.sin(phase) > 0.5),
    }
    return write_record(path, columns)


@pytest.fixture
def inputs(tmp_path):
    return {
        "--model": write_table(tmp_path / "model.csv", MODEL_HEADER, model_rows()),
        "--transistor": write_table(tmp_path / "transistor.csv", TRANSISTOR_HEADER, transistor_rows()),
        "--steady": steady_record(tmp_path / "steady.dat"),
        "--startup": startup_record(tmp_path / "startup.dat"),
        "--out": tmp_path / "plots",
    }


def arguments(inputs):
    return [text for option, path in inputs.items() for text in (option, str(path))]


def test_every_plot_is_written(inputs):
    assert plots.main(arguments(inputs)) == 0
    for name in NAMES:
        path = inputs["--out"] / name
        assert path.read_bytes().startswith(b"\x89PNG")
        assert path.stat().st_size < 150_000


def test_failed_transistor_row_is_kept(inputs):
    table = plots.read_table(inputs["--transistor"])
    assert len(table["corner"]) == len(transistor_rows())
    stopped = table["error"] != ""
    assert stopped.sum() == 1
    assert np.isnan(table["pce_pct"][stopped]).all()


def test_missing_column_fails(inputs, capsys):
    header = tuple(name for name in TRANSISTOR_HEADER if name != "vcr")
    rows = [{name: value for name, value in row.items() if name != "vcr"} for row in transistor_rows()]
    write_table(inputs["--transistor"], header, rows)
    assert plots.main(arguments(inputs)) == 2
    assert "has no column vcr" in capsys.readouterr().err


def test_missing_record_fails(inputs, capsys):
    inputs["--startup"].unlink()
    assert plots.main(arguments(inputs)) == 2
    assert "cannot read" in capsys.readouterr().err


def test_record_without_a_column_fails(inputs, capsys):
    text = inputs["--steady"].read_text().replace("i_pgn", "i_other", 1)
    inputs["--steady"].write_text(text)
    assert plots.main(arguments(inputs)) == 2
    assert "has no column i_pgn" in capsys.readouterr().err


def test_unknown_corner_fails(inputs, capsys):
    rows = transistor_rows() + [{"corner": "nominal", "temp_c": 25, "amplitude_v": 3.3, "rload_ohm": 1000}]
    write_table(inputs["--transistor"], TRANSISTOR_HEADER, rows)
    assert plots.main(arguments(inputs)) == 2
    assert "corner nominal" in capsys.readouterr().err

