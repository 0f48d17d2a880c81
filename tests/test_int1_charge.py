import json
import os
import shutil
import subprocess
import sys

import pytest

from jolif import charge_errors, int1_charge, kit, ngspice, sizing, spec
from jolif.mixer import MixerError

from signs import SIGNS

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
SCHEMATIC = kit.ROOT / "build" / "spice" / "ifsdm_int1.spice"
FIXTURES = kit.ROOT / "tests" / "fixtures" / "int1_charge"
SCRIPT = kit.ROOT / "benches" / "int1_charge.py"
CORNERS = ["tt", "ss_hot", "ff_cold"]


# the bench reads the cell netlist and sizes of the session's build, which CI's own build reuses
@pytest.fixture(scope="module")
def inputs(built):
    sizes = {name: json.loads((kit.ROOT / "build" / name / "sizing.json").read_text()) for name in ("mixer", "opamp1")}
    return spec.load(DESIGN), sizes["mixer"], sizes["opamp1"]


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(kit.model_header(kit.corner("tt")))
    return path


def bench_deck(inputs, header, gaps=None):
    return int1_charge.deck(*inputs, kit.corner("tt"), gaps, header, SCHEMATIC)


@pytest.fixture(scope="module")
def held_run(inputs, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    ngspice.run(bench_deck(inputs, header), folder, name="run")
    return folder


@pytest.fixture(scope="module")
def schematic_capacitances(built):
    return int1_charge.capacitances(SCHEMATIC.read_text(), kit.corner("tt"))


def copy(folder, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(folder, target)
    return target


def extracted(corner):
    return json.loads((FIXTURES / f"{corner}.json").read_text())


# reading a run

def test_held_run_reads(held_run, schematic_capacitances):
    found = int1_charge.read(held_run, True, schematic_capacitances)
    assert found["signs"] == [-1.0, -1.0, 1.0, 1.0]
    for side in ("n", "p"):
        assert all(abs(step - 1) < int1_charge.DAC_LIMIT for step in found["steps"][side])


def test_missing_record_fails(held_run, schematic_capacitances, tmp_path):
    folder = copy(held_run, tmp_path)
    (folder / "charge.raw").unlink()
    with pytest.raises(MixerError):
        int1_charge.read(folder, True, schematic_capacitances)


def test_truncated_record_fails(held_run, schematic_capacitances, tmp_path):
    folder = copy(held_run, tmp_path)
    text = (folder / "charge.raw").read_text()
    (folder / "charge.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MixerError):
        int1_charge.read(folder, True, schematic_capacitances)


def test_garbled_record_fails(held_run, schematic_capacitances, tmp_path):
    folder = copy(held_run, tmp_path)
    text = (folder / "charge.raw").read_text()
    (folder / "charge.raw").write_text(text.replace("e-0", "x-0", 5))
    with pytest.raises(MixerError):
        int1_charge.read(folder, True, schematic_capacitances)


def test_deck_without_the_supply_fails(held_run, schematic_capacitances, tmp_path):
    folder = copy(held_run, tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("supply=", "supplied="))
    with pytest.raises(MixerError, match="supply"):
        int1_charge.read(folder, True, schematic_capacitances)


def test_held_record_read_as_commutated_fails(held_run, schematic_capacitances):
    with pytest.raises(MixerError, match="lop and lon"):
        int1_charge.read(held_run, False, schematic_capacitances)


def test_doubled_capacitance_fails(held_run, schematic_capacitances):
    doubled = {side: {**values, "own": 2 * values["own"]} for side, values in schematic_capacitances.items()}
    with pytest.raises(MixerError, match="DAC pulse"):
        int1_charge.read(held_run, True, doubled)


# a half-driven DAC: up never asserted, and refn tied to vcm
FAULTS = {
    "up_never_asserted": ("eup up 0 upu 0 {supply}", "eup up 0 upu 0 0", r"v\(up\)"),
    "refn_at_vcm": ("vrefn refn 0 0", "vrefn refn 0 {vcmref}", "DAC pulse"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_half_driven_dac_fails(inputs, header, schematic_capacitances, tmp_path, fault):
    old, new, reason = FAULTS[fault]
    deck = bench_deck(inputs, header)
    assert old in deck
    ngspice.run(deck.replace(old, new), tmp_path, name="run")
    with pytest.raises(MixerError, match=reason):
        int1_charge.read(tmp_path, True, schematic_capacitances)


# capacitance from a netlist

@SIGNS
def test_schematic_capacitance_is_the_sizing(schematic_capacitances, sign):
    sized = json.loads((kit.ROOT / "build" / "int1" / "sizing.json").read_text())["c1"]
    for side in ("n", "p"):
        assert schematic_capacitances[side]["units"] == sized["units"]
        assert (schematic_capacitances[side]["own"] == pytest.approx(sign * sized["capacitance"], rel=1e-6, abs=0)) \
            == (sign == 1)
        assert schematic_capacitances[side]["other"] == 0.0


NETLIST = """\
.subckt ifsdm_int1 outp outn vss
C1 outn sump 3.7e-13
C2 sumn outp 3.6e-13
C3 sumn outn 1.8e-14
X1 sump outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outp sumn sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
.ends ifsdm_int1
"""


@SIGNS
def test_wiring_counts_in_either_node_order(sign):
    corner = kit.corner("tt")
    found = int1_charge.capacitances(NETLIST, corner)
    unit = sizing.mim_capacitance(corner, 10, 10)
    assert (found["p"]["own"] == pytest.approx(sign * (unit + 3.7e-13), rel=1e-6, abs=0)) == (sign == 1)
    assert (found["n"]["own"] == pytest.approx(sign * (2 * unit + 3.6e-13), rel=1e-6, abs=0)) == (sign == 1)
    assert (found["n"]["other"] == pytest.approx(sign * 1.8e-14, rel=1e-6, abs=0)) == (sign == 1)
    assert (found["p"]["units"], found["n"]["units"]) == (1, 2)


@pytest.mark.parametrize("old, new", [
    ("3.7e-13", "3.7x-13"), (".ends ifsdm_int1", ""), ("X1 sump outn", "X1 sump vss"), ("l=10 w=10 m=2", "w=10 m=2"),
])
def test_garbled_netlist_fails(old, new):
    with pytest.raises(MixerError):
        int1_charge.capacitances(NETLIST.replace(old, new), kit.corner("tt"))


# the comparison on the extracted figures

@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("case", list(charge_errors.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_expression_scaled_by_two_fails(corner, case, factor):
    found = extracted(corner)["cases"][case]
    scaled = {name: factor * found["expression"][name] for name in ("rising", "falling")}
    assert charge_errors.compare(scaled, found["extracted"])
    assert int1_charge.ratio(scaled, found["extracted"]) > charge_errors.TOLERANCE


@pytest.mark.parametrize("case", list(charge_errors.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_transitions_fail(corner, case):
    found = extracted(corner)["cases"][case]
    swapped = {"rising": found["expression"]["falling"], "falling": found["expression"]["rising"]}
    assert charge_errors.compare(swapped, found["extracted"])
    assert int1_charge.ratio(swapped, found["extracted"]) > charge_errors.TOLERANCE


MISSED = pytest.mark.xfail(strict=True, reason="the extracted cell's errors read up to 2.3 times the expressions")


@pytest.mark.parametrize("corner, case", [
    pytest.param("tt", "overlap_rising", marks=MISSED), pytest.param("tt", "overlap_falling", marks=MISSED),
    pytest.param("ss_hot", "overlap_rising", marks=MISSED), ("ss_hot", "overlap_falling"),
    pytest.param("ff_cold", "overlap_rising", marks=MISSED), ("ff_cold", "overlap_falling"),
])
def test_extracted_agrees_with_the_expressions(corner, case):
    found = extracted(corner)["cases"][case]
    assert charge_errors.compare(found["expression"], found["extracted"]) == []


@pytest.mark.parametrize("share, agrees", [(1 - 1e-6, True), (1 + 1e-6, False)])
@pytest.mark.parametrize("order", [("rising", "falling"), ("falling", "rising")])
def test_ratio_just_past_the_tolerance(share, agrees, order):
    # the worse transition decides, whichever it is
    measured = {"rising": -0.01, "falling": -0.002}
    worse, better = order
    expected = {better: measured[better] * 1.01,
                worse: measured[worse] + share * (charge_errors.TOLERANCE * abs(measured[worse]) + charge_errors.FLOOR)}
    found = int1_charge.ratio(expected, measured)
    assert (found <= charge_errors.TOLERANCE) == agrees
    assert (charge_errors.compare(expected, measured) == []) == agrees


def test_ratio_refuses_a_missing_figure():
    with pytest.raises(MixerError):
        int1_charge.ratio({"rising": float("nan"), "falling": 0.0}, {"rising": 0.0, "falling": 0.0})


def test_expressions_of_a_missing_corner_fail(tmp_path):
    path = tmp_path / "charge_errors.json"
    path.write_text(json.dumps({"corners": {"tt": {"settings": {}}}}))
    with pytest.raises(MixerError):
        int1_charge.expressions(path, "tt")
    with pytest.raises(MixerError):
        int1_charge.expressions(tmp_path / "missing.json", "tt")


# the script

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_script_without_its_environment_fails(tmp_path, missing):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    environment.pop(missing)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=kit.ROOT)
    assert done.returncode != 0
    assert f"{missing} is not set" in done.stderr
    assert "worst_ratio" not in done.stdout


def test_script_with_a_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=kit.ROOT)
    assert done.returncode != 0
    assert "worst_ratio" not in done.stdout
