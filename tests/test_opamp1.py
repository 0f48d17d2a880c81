import json
import math

import numpy as np
import pytest

from jolif import design, kit, mixer, opamp1, sizing, spec
from jolif import netlist

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]

# agreement of the measured loop with the tool's figures; a factor of 2 in gain or frequency
# and a pole or zero left out each fall outside
GAIN_DB = 3.0
UNITY = 0.3
MARGIN_DEG = 15.0
NOISE_DB = 1.0
NOISE_CHECK_HZ = 200e3

# opamp 1's share of the power budget at 3.3 V, scaled with the corner's supply
POWER_SHARE_MW = 1.25


# loop-gain arithmetic

def test_middlebrook_recovers_a_known_loop():
    generator = np.random.default_rng(20261220)
    gain = generator.normal(size=16) + 1j * generator.normal(size=16)
    ratio = generator.uniform(0.01, 3, 16) * np.exp(1j * generator.uniform(-1, 1, 16))

    # Tv = T (1 + Zr/Zf) + Zr/Zf and Ti = T (1 + Zf/Zr) + Zf/Zr for impedances on each side of the break
    voltage = gain * (1 + ratio) + ratio
    current = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(opamp1.middlebrook(voltage, current), gain, rtol=1e-12)


def single_pole(frequency, dc, pole, extra=None):
    gain = dc / (1 + 1j * frequency / pole)
    if extra is not None:
        gain = gain / (1 + 1j * frequency / extra)
    return gain


def test_crossing_against_hand():
    frequency = np.logspace(3, 9, 601)

    # 60 dB and a pole at 10 kHz cross at 10 MHz with 90 degrees; a second pole there takes 45 off
    unity, margin = opamp1.crossing(frequency, single_pole(frequency, 1000.0, 1e4))
    assert unity == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)
    unity, margin = opamp1.crossing(frequency, single_pole(frequency, 1000.0, 1e4, extra=7.86e6))
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 7.86e6)), abs=0.1)


def test_crossing_after_a_rising_start():
    # an integrator's loop gain rises with its feedback factor before it falls
    frequency = np.logspace(3, 9, 601)
    gain = single_pole(frequency, 1000.0, 1e4) * (1j * frequency / 1e5) / (1 + 1j * frequency / 1e5)
    unity, margin = opamp1.crossing(frequency, gain)
    assert unity == pytest.approx(1e7, rel=2e-2)


@pytest.mark.parametrize("dc", [0.99, 1e-3])
def test_crossing_refuses_a_loop_below_unity(dc):
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(opamp1.OpampError, match="below 0 dB"):
        opamp1.crossing(frequency, single_pole(frequency, dc, 1e4))


def test_crossing_refuses_a_loop_that_never_falls():
    frequency = np.logspace(3, 5, 61)
    with pytest.raises(opamp1.OpampError, match="never falls"):
        opamp1.crossing(frequency, single_pole(frequency, 1000.0, 1e9))


@pytest.mark.parametrize("text, message", [
    ("", "shape|empty|No data"), ("1 2 3 4 5\n", "shape"), ("1 2 3 4 5\n0.5 2 3 4 5\n", "not rising"),
    ("1 2 3 4 5\n2 2 nan 4 5\n", "shape"), ("1 2 3 4\n2 2 3 4\n", "shape"), ("1 2 x 4 5\n2 2 3 4 5\n", "could not|convert"),
])
def test_garbled_ac_file(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(opamp1.OpampError, match=message):
        opamp1.read_ac(path, 2)


def test_missing_ac_file(tmp_path):
    with pytest.raises(opamp1.OpampError):
        opamp1.read_ac(tmp_path / "ac.txt", 2)


@pytest.mark.parametrize("text", ["", "1e4 1e-8\n", "1e4 1e-8\n2e4 -1e-9\n", "1e4 1e-8\n2e4 nan\n"])
def test_garbled_noise_file(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(opamp1.OpampError):
        opamp1.read_noise(path)


def test_in_band_against_hand():
    # 15.7 nV/sqrt(Hz) white over 200 kHz, counted four times, against (2/pi 1.5625 V)^2 / 2
    frequency = np.linspace(0, 200e3, 101)
    density = np.full(101, 15.7e-9)
    expected = 10 * math.log10(4 * 15.7e-9 ** 2 * 200e3 / ((2 / math.pi * 1.5625) ** 2 / 2))
    surroundings = {"series": 25e3, "rdac": 25e3, "dac_amplitude": 1.5625}
    assert opamp1.in_band_db(frequency, density, surroundings) == pytest.approx(expected, abs=1e-6)


# the opamp in its integrator

@pytest.fixture(scope="module")
def checked(sized_design, tmp_path_factory):
    mixer_sizes, sizes = sized_design["mixer"], sized_design["opamp"]
    cell = netlist.opamp1_cell(sizes)
    folder = tmp_path_factory.mktemp("opamp1")
    found = {}
    for item in mixer_sizes["estimates"]:
        corner = kit.corner(item["corner"])
        resistance = item["r0"] + item["ron"]
        nulling = sizes["devices"]["xmz1"]
        ron = mixer.switch_law(corner, nulling["w"], 1, nulling["l"], sizing.VCM).ron
        measured = opamp1.loop(cell, corner, sizes, resistance, folder)
        predicted = opamp1.predict(sizes, corner, resistance, ron)
        frequency, density = opamp1.noise(cell, corner, sizes, resistance, folder, 12.5e3, NOISE_CHECK_HZ)
        found[corner.name] = {
            "measured": measured.__dict__, "predicted": predicted.__dict__,
            "noise_nv": density[-1] * 1e9, "noise_estimate_nv": opamp1.thermal_estimate(sizes, corner) * 1e9,
            "in_band_db": opamp1.in_band_db(frequency, density, sizes["loop"]),
            "power_mw": opamp1.power(cell, corner, sizes, resistance, folder) * 1e3,
        }
    path = kit.ROOT / "build" / "opamp1" / "checks.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=2) + "\n")
    return found


def listed_miss(name):
    return pytest.mark.xfail(reason=f"listed miss miss:test:{name}", raises=AssertionError, strict=True)


@pytest.mark.parametrize("name", CORNERS)
def test_dc_gain_against_the_tool(checked, name):
    figures = checked[name]
    assert abs(figures["measured"]["dc_gain_db"] - figures["predicted"]["dc_gain_db"]) <= GAIN_DB, figures


@pytest.mark.parametrize("name", CORNERS)
def test_unity_gain_frequency_against_the_tool(checked, name):
    figures = checked[name]
    assert abs(figures["measured"]["unity_hz"] / figures["predicted"]["unity_hz"] - 1) <= UNITY, figures


@pytest.mark.parametrize("name", ["tt", "ss_hot", pytest.param("ff_cold", marks=listed_miss("opamp1_margin_ff_cold"))])
def test_phase_margin_against_the_tool(checked, name):
    figures = checked[name]
    assert abs(figures["measured"]["phase_margin_deg"] - figures["predicted"]["phase_margin_deg"]) <= MARGIN_DEG, figures


@pytest.mark.parametrize("name", [pytest.param(name, marks=listed_miss("opamp1_noise_against_estimate"))
                                  for name in CORNERS])
def test_noise_against_the_tool(checked, name):
    figures = checked[name]
    assert abs(20 * math.log10(figures["noise_nv"] / figures["noise_estimate_nv"])) <= NOISE_DB, figures


@pytest.mark.parametrize("name", CORNERS)
def test_power_within_its_share(checked, name):
    assert checked[name]["power_mw"] <= POWER_SHARE_MW * kit.corner(name).vdd / 3.3, checked[name]


def test_power_not_printed(monkeypatch, tmp_path):
    monkeypatch.setattr(opamp1.ngspice, "run", lambda deck, folder, name: "no current here\n")
    with pytest.raises(opamp1.OpampError, match="not printed"):
        opamp1.power("", kit.corner("tt"), {"loop": {"c1": 3e-12, "rdac": 25e3, "r2": 100e3, "series": 25e3,
                                                      "load": 1e-12}}, 23.6e3, tmp_path)
