import pytest

from jolif.rules import RuleError, check_all, check_device

VMAX = 3.6

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTORS = [f"sky130_fd_pr__res_xhigh_po_{suffix}" for suffix in ("0p35", "0p69", "1p41", "2p85", "5p73")]

# every model at its minimum size
MINIMUM = {
    NFET: {"w": 0.42, "l": 0.5, "nf": 1},
    PFET: {"w": 0.42, "l": 0.5, "nf": 1},
    MIM: {"w": 2.0, "l": 2.0},
} | {model: {"l": 0.5} for model in RESISTORS}

# (parameter, value off the grid, value one grid step under the minimum)
SIZES = {
    NFET: [("l", 0.5025, 0.495), ("w", 0.4225, 0.415)],
    PFET: [("l", 0.5025, 0.495), ("w", 0.4225, 0.415)],
    MIM: [("l", 2.0025, 1.995), ("w", 2.0025, 1.995)],
} | {model: [("l", 0.5025, 0.495)] for model in RESISTORS}

SIZE_CASES = [(model, key, off, under) for model, rows in SIZES.items() for key, off, under in rows]


def refusal(model, params, vmax=VMAX, name="X1"):
    with pytest.raises(RuleError) as caught:
        check_device(name, model, params, vmax)
    message = str(caught.value)
    assert name in message and model in message
    return message


@pytest.mark.parametrize("model", MINIMUM)
def test_minimum_passes(model):
    check_device("X1", model, MINIMUM[model], VMAX)


@pytest.mark.parametrize("model, key, off, under", SIZE_CASES)
def test_off_grid(model, key, off, under):
    message = refusal(model, MINIMUM[model] | {key: off})
    assert "off the 5 nm grid" in message


@pytest.mark.parametrize("model, key, off, under", SIZE_CASES)
def test_under_minimum(model, key, off, under):
    message = refusal(model, MINIMUM[model] | {key: under})
    assert "below the minimum" in message


@pytest.mark.parametrize("model", MINIMUM)
def test_rating_exactly_met(model):
    check_device("X1", model, MINIMUM[model], 5.0)


@pytest.mark.parametrize("model", MINIMUM)
def test_rating_exceeded(model):
    message = refusal(model, MINIMUM[model], vmax=5.01)
    assert "rated 5 V" in message


def test_finger_width_at_minimum():
    check_device("M1", NFET, {"w": 0.84, "l": 0.5, "nf": 2}, VMAX)


def test_finger_width_under_minimum():
    message = refusal(NFET, {"w": 0.83, "l": 0.5, "nf": 2}, name="M1")
    assert "w/nf = 0.415 um is below the minimum 0.42 um" in message


def test_finger_width_off_grid():
    message = refusal(PFET, {"w": 0.845, "l": 0.5, "nf": 2}, name="M1")
    assert "w/nf" in message and "off the 5 nm grid" in message


def test_float_sum_on_grid():
    check_device("M1", NFET, {"w": 0.1 + 0.2 + 0.3, "l": 0.5, "nf": 1}, VMAX)


@pytest.mark.parametrize("fingers", [0, 1.5, True, "2"])
def test_bad_finger_count(fingers):
    message = refusal(NFET, {"w": 0.84, "l": 0.5, "nf": fingers})
    assert "nf" in message


def test_resistor_width_must_match_model():
    check_device("R1", RESISTORS[0], {"l": 10.0, "w": 0.35}, VMAX)
    message = refusal(RESISTORS[0], {"l": 10.0, "w": 0.69}, name="R1")
    assert "model width 0.35 um" in message


def test_unknown_model():
    message = refusal("nokit_fet", {"w": 1.0, "l": 1.0, "nf": 1})
    assert "unknown model" in message


@pytest.mark.parametrize("model, key", [(NFET, "nf"), (NFET, "l"), (PFET, "w"), (MIM, "w"), (RESISTORS[2], "l")])
def test_missing_parameter(model, key):
    params = {k: v for k, v in MINIMUM[model].items() if k != key}
    message = refusal(model, params)
    assert f"parameter {key} is missing" in message


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), float("inf")])
def test_non_numeric_parameter(value):
    message = refusal(MIM, {"w": 2.0, "l": value})
    assert "not a number" in message


def test_parameters_not_a_mapping():
    refusal(MIM, [2.0, 2.0])


@pytest.mark.parametrize("vmax", ["3.6", None, 0.0, -1.0])
def test_bad_vmax(vmax):
    with pytest.raises(RuleError, match="highest corner supply"):
        check_device("X1", MIM, MINIMUM[MIM], vmax)


def test_device_reports_every_fault():
    message = refusal(NFET, {"w": 0.415, "l": 0.5025, "nf": 1}, vmax=5.5, name="M1")
    assert len(message.splitlines()) == 3


def test_check_all_passes():
    check_all([(f"X{i}", model, params) for i, (model, params) in enumerate(MINIMUM.items())], VMAX)


@pytest.mark.parametrize("reverse", [False, True])
def test_check_all_reports_both_devices(reverse):
    devices = [
        ("M1", NFET, {"w": 0.42, "l": 0.5025, "nf": 1}),
        ("R1", RESISTORS[0], {"l": 0.495}),
        ("C1", MIM, MINIMUM[MIM]),
    ]
    if reverse:
        devices.reverse()
    with pytest.raises(RuleError) as caught:
        check_all(devices, VMAX)
    lines = str(caught.value).splitlines()
    assert len(lines) == 2
    assert any(line.startswith("M1 ") and "l = 0.5025 um is off the 5 nm grid" in line for line in lines)
    assert any(line.startswith("R1 ") and "l = 0.495 um is below the minimum 0.5 um" in line for line in lines)


def test_check_all_empty():
    with pytest.raises(RuleError, match="no devices"):
        check_all([], VMAX)


def test_check_all_malformed_entry():
    with pytest.raises(RuleError, match="not \\(name, model, params\\)"):
        check_all([("M1", NFET)], VMAX)
