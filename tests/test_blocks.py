import math
from pathlib import Path

import numpy as np
import pytest

from cumulus import bench, blocks
from cumulus.blocks import BlockError

THERMAL = blocks.BOLTZMANN_OVER_Q * (25 + 273.15)


def drops(saturation, emission, resistance):
    currents = np.array(blocks.DIODE_CURRENTS)
    return currents * resistance + emission * THERMAL * np.log1p(currents / saturation)


# diode fit

@pytest.mark.parametrize("saturation, emission, resistance", [
    (4.8e-10, 1.55, 39.5),
    (1e-14, 1.0, 2.0),
])
def test_diode_fit_returns_its_parameters(saturation, emission, resistance):
    fitted = blocks.fit_diode(blocks.DIODE_CURRENTS, drops(saturation, emission, resistance), 25.0)
    assert fitted[0] == pytest.approx(saturation, rel=1e-4)
    assert fitted[1] == pytest.approx(emission, rel=1e-6)
    assert fitted[2] == pytest.approx(resistance, rel=1e-6)


def test_diode_fit_refuses_falling_drops():
    with pytest.raises(BlockError):
        blocks.fit_diode(blocks.DIODE_CURRENTS, [0.6, 0.5, 0.4], 25.0)


# SPICE text

@pytest.mark.parametrize("text, value", [
    ("1.7u", 1.7e-6), ("0.45u", 0.45e-6), ("160u", 160e-6), ("2", 2.0), ("10meg", 1e7), ("3e-9", 3e-9),
])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(BlockError, match="not a SPICE number"):
        blocks.spice_number("u1.7")


def test_devices_of_a_subcircuit():
    text = (".subckt cell a b\nXMN1 a a 0 0 sg13_hv_nmos w=0.3u l=0.75u ng=1 m=1\n"
            "XMP2 b a 0 0 sg13_hv_pmos w=2u l=1u ng=1 m=2\nXC1 a 0 cap_cmim w=3u l=3u m=1\n.ends\n")
    found = blocks.devices(blocks.subcircuit(text, "cell"))
    assert found == {"xmn1": ("nmos", 0.3e-6, 0.75e-6, 1.0), "xmp2": ("pmos", 2e-6, 1e-6, 2.0)}


def test_missing_subcircuit_fails():
    with pytest.raises(BlockError, match="no subcircuit"):
        blocks.subcircuit(".subckt other a\n.ends\n", "cell")


def test_parameters_written_once():
    deck = ".param vddc=3.0 slew=0.13e9\n.param trip=0.3\n"
    written = blocks.set_parameters(deck, {"vddc": 2.4, "trip": 0.25})
    assert ".param vddc=2.4 slew=0.13e9" in written and ".param trip=0.25" in written
    with pytest.raises(BlockError, match="not one"):
        blocks.set_parameters(deck, {"rate": 1.0})


# ngspice output

@pytest.mark.parametrize("line", [
    "error: no gate pulse after the source crosses the trip level",
    "Error: measure  t_on  :  failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 12 : undefined parameter",
])
def test_errors_in_the_log_fail(line):
    with pytest.raises(BlockError):
        blocks.check_output(f"delay_ns = 2.0\n{line}\n", "channel", Path("run.log"))


def test_clean_log_passes():
    blocks.check_output("delay_ns = 2.0\nontime_ns = 9.4\n", "channel", Path("run.log"))


# trip level spread

SIZES = {
    "xmn1": ("nmos", 1e-6, 1e-6, 1), "xmn2": ("nmos", 1.7e-6, 0.5e-6, 1),
    "xmnb": ("nmos", 1e-6, 1e-6, 1), "reference": ("nmos", 1e-6, 1e-6, 1),
    "xmp1": ("pmos", 1e-6, 1e-6, 1), "xmp2": ("pmos", 1e-6, 1e-6, 1), "xmpd": ("pmos", 1e-6, 1e-6, 1),
}


def flat_point():
    """Every device at 10 uA and 10 uS, no output conductance and no body effect.

    Then each pair device moves the level one for one, and the shared pb and
    tail shifts cancel between the two copies.
    """
    point = {f"{kind}_{device}": 1e-5 for kind in ("gm", "ids")
             for device in ("xmn1", "xmn2", "xmp1", "xmp2", "xmpd", "xmnb")}
    point.update(gds_xmn1=0.0, gds_xmp1=0.0, gmb_xmn2=0.0, gds_xmn2=0.0)
    return point


@pytest.mark.parametrize("kind, expected", [
    ("nmos", math.hypot(0.007 / math.sqrt(1.7 * 0.5), 0.007)),
    ("pmos", math.hypot(0.007, 0.007)),
])
def test_trip_sigma_of_the_pair_and_mirror(kind, expected):
    zero = {"delvto": "0", "factuo": "0", "w": "0", "l": "0"}
    laws = {"nmos": dict(zero), "pmos": dict(zero)}
    laws[kind]["delvto"] = "a/sqrt(m*l*w*1e12)"
    sigma = blocks.trip_sigma(flat_point(), SIZES, laws, {"a": 0.007})
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_trip_sigma_needs_every_device():
    zero = {"delvto": "0", "factuo": "0", "w": "0", "l": "0"}
    sizes = {name: size for name, size in SIZES.items() if name != "xmpd"}
    with pytest.raises(BlockError, match="xmpd"):
        blocks.trip_sigma(flat_point(), sizes, {"nmos": zero, "pmos": zero}, {})


# steady deck of the model bench

def test_steady_deck_runs_the_extracted_channel(tmp_path):
    context = blocks.Context(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                             folder=tmp_path, corner="typical", temp_c=25.0)
    deck = bench.steady_deck(context)
    lines = [line.strip() for line in deck.splitlines()]
    assert f".include {context.header}" in lines and f".include {context.netlist}" in lines
    assert lines.index(f".include {context.header}") < lines.index(".param vdd=3.3 rload=1000")
    assert not any(line.startswith(".include") and "channel.sp" in line for line in lines)
    assert not any("cumulus_rectifier.sp" in line for line in lines)
    assert any(line.startswith(".subckt cumulus_rectifier") for line in lines)


def test_steady_measurement_takes_the_post_line(tmp_path):
    words = bench.measure_arguments(tmp_path)
    assert words[1:4] == ["-m", "cumulus.measure", "steady"]
    assert words[4] == f"{tmp_path}/steady.dat"
    assert words[words.index("--amplitude") + 1] == "3.3"
    assert words[words.index("--rload") + 1] == "1000"
