import importlib.util
import random
import subprocess
import sys

import klayout.db as db
import pytest

from jolif import kit
from jolif.layout.guard_rings import GuardRingError, check, find_devices, holes, innermost, main, read
from jolif.layout import layers as lay
from jolif.layout.mixer import draw_mixer
from jolif.layout.primitives import RING

GENERATOR = kit.ROOT / "tests" / "cases" / "guard_rings" / "generate.py"

TWO_FINGERS = {"switch": {"w": 10.0, "l": 0.5, "nf": 2}, "resistor": {"w": 1.41, "l": 35.0, "bends": 1}}
ONE_FINGER = {"switch": {"w": 4.0, "l": 0.6, "nf": 1}, "resistor": {"w": 0.35, "l": 12.0, "bends": 0}}
EIGHT_FINGERS = {"switch": {"w": 40.0, "l": 0.5, "nf": 8}, "resistor": {"w": 5.73, "l": 100.0, "bends": 2}}

# case, devices it holds
PASSING = {
    "nfet_ring": 1,
    "nfet_ring_boxes": 1,
    "nfet_touching_ring": 1,
    "shared_ring": 2,
    "ring_of_four": 4,
    "ring_of_five": 5,
    "nested_left": 2,
    "nested_right": 2,
    "pfet_ring": 1,
}

# case, type found, reason given
FAILING = {
    "nfet_ring_gap": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_ring_nick": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_ring_implant_gap": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_ring_corners": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_through_ring": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_no_ring": ("nfet", "no closed p+ tap ring encloses it"),
    "nfet_ntap_ring": ("nfet", "only an n+ tap ring encloses it"),
    "nfet_ring_crossing_well": ("nfet", "not on the substrate"),
    "nfet_no_implant": ("unknown", "not covered by exactly one of nsdm and psdm"),
    "pfet_ptap_ring": ("pfet", "only a p+ tap ring encloses it"),
    "pfet_ring_outside_well": ("pfet", "not inside its own n-well"),
    "pfet_no_well": ("unknown", "p+ diffusion not inside one n-well"),
}


def generator():
    loader = importlib.util.spec_from_file_location("guard_ring_cases", GENERATOR)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return generator().write(tmp_path_factory.mktemp("guard_rings"))


def run(case_paths, name, *options):
    return check(case_paths[name], name, *options)


def by_x(results):
    return {result.device.center[0]: result for result in results}


# drawn cases

def test_every_case_says_it_was_generated(cases):
    for name, path in cases.items():
        layout = db.Layout()
        layout.read(str(path))
        texts = [shape.text.string for shape in layout.cell(name).shapes(layout.find_layer(*lay.TEXT)).each()]
        assert texts == [generator().NOTE], name


@pytest.mark.parametrize("name", sorted(PASSING))
def test_ringed_devices_pass(cases, name):
    results = run(cases, name)
    assert len(results) == PASSING[name]
    assert all(result.passed for result in results)
    assert all(result.ring is not None and result.reason == "" for result in results)


@pytest.mark.parametrize("name", sorted(FAILING))
def test_unringed_device_fails(cases, name):
    kind, reason = FAILING[name]
    results = run(cases, name)
    assert len(results) == 1
    assert results[0].device.kind == kind
    assert not results[0].passed
    assert reason in results[0].reason


@pytest.mark.parametrize("name", sorted(FAILING))
def test_command_names_failing_device(cases, name, capsys):
    assert main([str(cases[name]), name]) == 1
    out, err = capsys.readouterr()
    assert f"FAIL  {FAILING[name][0]} at (" in out
    assert "lack their ring" in err


def test_pfet_ring_type_and_well(cases):
    result = run(cases, "pfet_ring")[0]
    assert result.device.kind == "pfet"
    assert result.tap == "n+"
    assert result.device.well is not None


def test_nfet_ring_box_is_the_ring(cases):
    result = run(cases, "nfet_ring_boxes")[0]
    assert result.tap == "p+"
    assert result.ring == db.Box(-400 - RING, -400 - RING, 1000 + 400 + RING, 700 + 400 + RING)


def test_shared_ring_fails_one_ring_each(cases):
    results = by_x(run(cases, "shared_ring", (), None, True))
    assert sorted(results) == [0.5, 3.5]
    assert not results[0.5].passed and not results[3.5].passed
    assert "shares its p+ tap ring with nfet at (3.500, 0.350) um" in results[0.5].reason
    assert "shares its p+ tap ring with nfet at (0.500, 0.350) um" in results[3.5].reason


@pytest.mark.parametrize("name, count, more", [("ring_of_four", 4, ""), ("ring_of_five", 5, " and 1 more")])
def test_crowded_ring_names_three_and_counts_the_rest(cases, name, count, more):
    results = run(cases, name, (), None, True)
    assert len(results) == count
    for result in results:
        assert not result.passed
        assert result.reason.count("nfet at (") == 3
        assert result.reason.endswith("um in " + name + more)


@pytest.mark.parametrize("name, own, shared", [("nested_left", 0.5, 3.5), ("nested_right", 3.5, 0.5)])
def test_nested_rings_one_ring_each(cases, name, own, shared):
    results = by_x(run(cases, name, (), None, True))
    assert results[own].passed
    assert results[own].ring.width() < results[shared].ring.width()
    assert not results[shared].passed
    assert f"nfet at ({own:.3f}, 0.350) um" in results[shared].reason


@pytest.mark.parametrize("name", ["nested_left", "nested_right"])
def test_innermost_ring_in_either_order(cases, name):
    layout, cell = read(cases[name], name)
    tap = db.Region(cell.begin_shapes_rec(layout.find_layer(*lay.TAP)))
    candidates = holes(tap)
    assert len(candidates) == 2
    for device in find_devices(layout, cell):
        forward = innermost(device, candidates)
        backward = innermost(device, candidates[::-1])
        assert forward[0] == backward[0]
        assert forward[0].area() == min(hole.area() for hole, ring in candidates
                                        if hole.bbox().contains(device.diffusion.bbox().center()))


def test_ring_around_one_of_two_names_the_other(cases, capsys):
    assert main([str(cases["one_ringed"]), "one_ringed"]) == 1
    out, err = capsys.readouterr()
    failing = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(failing) == 1
    assert "in bare_switch" in failing[0]
    assert "1 of 2 devices in one_ringed lack their ring" in err


def test_subcell_selection(cases):
    ringed = run(cases, "one_ringed", ["ringed_switch"])
    assert [result.device.cells for result in ringed] == [("ringed_switch",)]
    assert ringed[0].passed
    bare = run(cases, "one_ringed", ["bare_switch"])
    assert [result.device.cells for result in bare] == [("bare_switch",)]
    assert not bare[0].passed
    both = run(cases, "one_ringed", ["ringed_switch", "bare_switch"])
    assert [result.passed for result in sorted(both, key=lambda result: result.device.center)] == [True, False]


def test_input_pair_selected_from_its_parent(cases, capsys):
    pair = run(cases, "pair_in_parent", ["input_pair"])
    assert len(pair) == 2 and all(result.passed for result in pair)
    assert all(result.device.cells == ("input_pair",) for result in pair)
    assert not any(result.passed for result in run(cases, "pair_in_parent", ["input_pair"], None, True))
    everything = run(cases, "pair_in_parent")
    assert [result.device.cells for result in everything if not result.passed] == [("pair_in_parent",)]
    assert main([str(cases["pair_in_parent"]), "pair_in_parent", "--subcell", "input_pair"]) == 0
    capsys.readouterr()


def test_type_selection(cases):
    nfets = run(cases, "nfet_and_bare_pfet", (), "nfet")
    assert [(result.device.kind, result.passed) for result in nfets] == [("nfet", True)]
    pfets = run(cases, "nfet_and_bare_pfet", (), "pfet")
    assert [(result.device.kind, result.passed) for result in pfets] == [("pfet", False)]
    everything = run(cases, "nfet_and_bare_pfet")
    assert sorted((result.device.kind, result.passed) for result in everything) == [("nfet", True), ("pfet", False)]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_unknown_type_stays_in_type_selection(cases, kind):
    results = run(cases, "nfet_no_implant", (), kind)
    assert [(result.device.kind, result.passed) for result in results] == [("unknown", False)]


def test_subcell_and_type_together(cases):
    with pytest.raises(GuardRingError, match="no pfet device in one_ringed drawn in ringed_switch"):
        run(cases, "one_ringed", ["ringed_switch"], "pfet")


# inputs that must fail

def test_cell_without_device_fails(cases, capsys):
    with pytest.raises(GuardRingError, match="no MOS device in no_device"):
        run(cases, "no_device")
    assert main([str(cases["no_device"]), "no_device"]) == 2
    assert "no MOS device" in capsys.readouterr().err


def test_cell_without_diffusion_fails(cases):
    with pytest.raises(GuardRingError, match="no MOS device in tap_only"):
        run(cases, "tap_only")


def test_type_without_device_fails(cases):
    with pytest.raises(GuardRingError, match="no pfet device in nfet_ring"):
        run(cases, "nfet_ring", (), "pfet")


def test_unknown_type_name_fails(cases):
    with pytest.raises(GuardRingError, match="nfet or pfet"):
        run(cases, "nfet_ring", (), "nokit_fet")


def test_missing_subcell_fails(cases, capsys):
    with pytest.raises(GuardRingError, match="no cell input_pair_absent under pair_in_parent"):
        run(cases, "pair_in_parent", ["input_pair", "input_pair_absent"])
    assert main([str(cases["pair_in_parent"]), "pair_in_parent", "--subcell", "input_pair_absent"]) == 2
    assert "no cell input_pair_absent" in capsys.readouterr().err


def test_subcell_outside_top_fails(cases):
    with pytest.raises(GuardRingError, match="no cell bare_switch under ringed_switch"):
        check(cases["one_ringed"], "ringed_switch", ["bare_switch"])


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds"), "ifsdm_mixer"]) == 2
    assert "no layout file" in capsys.readouterr().err


def test_folder_for_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="no layout file"):
        check(tmp_path, "ifsdm_mixer")


def test_missing_cell_fails(cases, capsys):
    assert main([str(cases["nfet_ring"]), "ifsdm_mixer"]) == 2
    assert "has no cell ifsdm_mixer" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert main([str(path), "ifsdm_mixer"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("ifsdm_mixer is not drawn here\n")
    with pytest.raises(GuardRingError, match="cannot read"):
        check(path, "ifsdm_mixer")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(GuardRingError, match="cannot read"):
        check(path, "ifsdm_mixer")


def test_truncated_file_fails(cases, tmp_path):
    whole = cases["one_ringed"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) - 200])
    with pytest.raises(GuardRingError, match="cannot read"):
        check(path, "one_ringed")


# mixer cell

@pytest.fixture(scope="module", params=[TWO_FINGERS, ONE_FINGER, EIGHT_FINGERS], ids=["two", "one", "eight"])
def mixer_gds(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("mixer") / "ifsdm_mixer.gds"
    draw_mixer(request.param, str(path))
    return path


def test_mixer_has_one_ring_per_switch(mixer_gds, capsys):
    results = check(mixer_gds, "ifsdm_mixer", each=True)
    assert len(results) == 4
    assert all(result.passed and result.device.kind == "nfet" for result in results)
    assert len({(result.ring.left, result.ring.bottom) for result in results}) == 4
    assert main([str(mixer_gds), "ifsdm_mixer", "--each"]) == 0
    assert "4 of 4 devices in ifsdm_mixer ringed" in capsys.readouterr().out


def test_mixer_switch_subcell_selects_all_four(mixer_gds):
    results = check(mixer_gds, "ifsdm_mixer", ["ifsdm_mixer_switch"], "nfet", True)
    assert len(results) == 4 and all(result.passed for result in results)


def test_mixer_without_ring_fails_every_switch(mixer_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(mixer_gds))
    layout.cell("ifsdm_mixer_switch").shapes(layout.find_layer(*lay.TAP)).clear()
    path = tmp_path / "no_ring.gds"
    layout.write(str(path))
    results = check(path, "ifsdm_mixer", each=True)
    assert len(results) == 4
    assert not any(result.passed for result in results)


@pytest.mark.parametrize("switch", range(4))
def test_mixer_one_gapped_ring_fails_that_switch(mixer_gds, tmp_path, switch):
    layout = db.Layout()
    layout.read(str(mixer_gds))
    top = layout.cell("ifsdm_mixer")
    top.flatten(True)
    tap = layout.find_layer(*lay.TAP)
    rings = sorted(db.Region(top.shapes(tap)).merged().each(), key=lambda ring: ring.bbox().left)
    ring = rings[switch].bbox()
    middle = ring.center().y // lay.GRID * lay.GRID
    gap = db.Box(ring.left - 10, middle, ring.left + RING + 10, middle + RING)
    cut = db.Region(top.shapes(tap)) - db.Region(gap)
    top.shapes(tap).clear()
    top.shapes(tap).insert(cut)
    path = tmp_path / "gapped.gds"
    layout.write(str(path))

    results = sorted(check(path, "ifsdm_mixer", each=True), key=lambda result: result.device.center)
    assert [result.passed for result in results] == [index != switch for index in range(4)]
    assert "no closed p+ tap ring" in results[switch].reason


def test_mixer_of_the_design_passes(sized_design, tmp_path):
    path = tmp_path / "ifsdm_mixer.gds"
    draw_mixer(sized_design["mixer"], str(path))
    done = subprocess.run([sys.executable, "-m", "jolif.layout.guard_rings", str(path), "ifsdm_mixer", "--each"],
                          cwd=kit.ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("ok    nfet at") == 4
