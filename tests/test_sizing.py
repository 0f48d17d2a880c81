import copy
import json
import math

import pytest

from jolif import kit, mixer, rules, sizing


def fake_mixer(resistances):
    return {"estimates": [{"corner": name, "r0": value - 500.0, "ron": 500.0} for name, value in resistances.items()]}


# DAC resistance equal to the input's, next stage at four times it, 3 pF integrator capacitor
SURROUNDINGS = {"c1": 3e-12, "rdac": 25e3, "r2": 100e3, "series": 25e3, "load": 1e-12, "duty": 0.5,
                "dac_amplitude": 1.5625, "refp": 2.0, "refn": 0.0}


def test_peak_current_against_hand():
    # DAC pulse: (2/pi)(1.5625 V / 2) / 25 kohm / 0.5 = 39.79 uA; input peak 0.625 V / 25 kohm = 25 uA;
    # next stage 0.56 V / 100 kohm = 5.6 uA
    found = sizing.peak_current(kit.corner("tt"), fake_mixer({"tt": 25e3}), SURROUNDINGS, 1.25)
    assert found == pytest.approx(39.789e-6 + 25e-6 + 5.6e-6, rel=1e-4)


def test_peak_current_with_the_output_capacitance():
    # 1 pF and 0.5 pF beside the 3 pF integrator capacitor add half of the virtual-ground current
    found = sizing.peak_current(kit.corner("tt"), fake_mixer({"tt": 25e3}), SURROUNDINGS, 1.25, 1.5e-12)
    assert found == pytest.approx((39.789e-6 + 25e-6) * 1.5 + 5.6e-6, rel=1e-4)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_peak_current_takes_the_lowest_resistance(order):
    resistances = {"tt": 23.6e3, "ss_hot": 27.4e3, "ff_cold": 19.9e3}
    corners = [kit.corner(name) for name in order]
    found = sizing.worst_peak(corners, fake_mixer(resistances), SURROUNDINGS, 1.25)
    assert found == sizing.peak_current(kit.corner("ff_cold"), fake_mixer(resistances), SURROUNDINGS, 1.25)


def test_noise_gm_against_hand():
    # signal (2/pi 1.5625)^2 / 2 = 0.4947 V^2; half the share, 10^-9.4 / 2 over 4 x 200 kHz, gives
    # 1.231e-16 V^2/Hz; 2 x 4kT (2/3)(1 + 4/14) at 125 C over that is 3.0620e-4 S
    assert sizing.noise_gm(SURROUNDINGS, 200e3, 125.0) == pytest.approx(3.0620e-4, rel=1e-3)


def test_noise_gm_with_a_smaller_dac_resistance():
    # Rdac at 0.9 Rin raises the noise gain from 2 to 1 + 1/0.9, so the gm by (2.111 / 2)^2
    smaller = dict(SURROUNDINGS, rdac=22.5e3)
    assert sizing.noise_gm(smaller, 200e3, 125.0) == pytest.approx(3.0620e-4 * (1 + 1 / 0.9) ** 2 / 4, rel=1e-3)


@pytest.fixture(scope="module")
def sized(sized_design):
    return sized_design["opamp"]


def test_sizes_on_the_grid_and_the_kit_rules(sized):
    sizing.check(sized)
    for name, size in sized["devices"].items():
        finger = size["w"] / size["nf"]
        assert abs(finger * 200 - round(finger * 200)) < 1e-6, name
        assert finger <= sizing.FINGER_W_MAX_UM + 1e-9, name


def test_output_branches_carry_the_peak_with_headroom(sized):
    assert sized["output_bias"] * (1 - sizing.HEADROOM) == pytest.approx(sized["peak_current"], rel=1e-9)


def test_pair_meets_its_noise_gm_at_every_corner(sized):
    assert sized["pair_gm_least"] >= sized["pair_gm_noise"] * (1 - 1e-3)


def test_undersized_device_is_refused(sized):
    changed = copy.deepcopy(sized)
    changed["devices"]["xmz1"]["w"] = 0.415
    with pytest.raises(rules.RuleError):
        sizing.check(changed)


def test_every_device_is_netlisted(sized):
    names = [item["name"] for item in sizing.netlist_devices(sized)]
    assert sorted(names) == sorted([item.name for item in sizing.DEVICES + sizing.NULLING] + ["xcc1", "xcc2"])
