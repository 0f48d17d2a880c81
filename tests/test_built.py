import copy
import json
import math
import re
import shutil

import klayout.db as db
import pytest

from jolif import int1, kit, netlist, rules, sizing
from jolif.layout.built import (
    CELLS, BuiltError, Part, check, compare_drawn, compare_netlist, int1_parts, load, main, measure, mixer_parts,
    opamp1_parts, subcircuits,
)
from jolif.gmid import NFET, PFET
from jolif.layout import layers as lay
from jolif.layout.opamp1 import draw_opamp1
from jolif.geometry import MIM_MODEL
from jolif.layout.primitives import draw_mim_m3_1, draw_nfet_g5v0d10v5, draw_pfet_g5v0d10v5, draw_res_xhigh_po, put

STEP = 0.005
TAGS = {width: tag for tag, width in rules.XHIGH_PO_W_NM.items()}


# drawn cases

def draw(path, items, cell="cell"):
    """A top cell with one device cell placed for each item, 100 um apart."""
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    top = layout.create_cell(cell)
    devices = []
    for index, (kind, *sizes) in enumerate(items):
        name = f"device{index}"
        if kind == "nfet":
            device = draw_nfet_g5v0d10v5(layout, name, *sizes)
        elif kind == "pfet":
            device = draw_pfet_g5v0d10v5(layout, name, *sizes)
        elif kind == "resistor":
            device = draw_res_xhigh_po(layout, name, *sizes)
        else:
            device = draw_mim_m3_1(layout, name, *sizes)
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(index * 100000, 0)))
        devices.append(device.cell)
    layout.write(str(path))
    return layout, devices


def part(kind, *sizes, name="x"):
    if kind in ("nfet", "pfet"):
        w, l, nf = sizes
        return Part(name, NFET if kind == "nfet" else PFET, round(w * 1000), round(l * 1000), nf)
    if kind == "resistor":
        w, l, bends = sizes
        return Part(name, f"sky130_fd_pr__res_xhigh_po_{TAGS[round(w * 1000)]}", round(w * 1000), round(l * 1000),
                    bends=bends)
    w, l = sizes
    return Part(name, MIM_MODEL, round(w * 1000), round(l * 1000))


def faults_of(tmp_path, drawn_items, record_items):
    path = tmp_path / "cell.gds"
    draw(path, drawn_items)
    found, unknown = measure(path, "cell")
    return unknown + compare_drawn(found, [part(*item, name=f"x{index}") for index, item in enumerate(record_items)])


SMALL = [("nfet", 2.0, 0.6, 2), ("pfet", 3.0, 1.0, 1), ("resistor", 2.85, 20.0, 1), ("resistor", 2.85, 10.0, 0),
         ("mim", 5.0, 4.0)]


def test_small_cell_matches_its_record(tmp_path):
    assert faults_of(tmp_path, SMALL, SMALL) == []


def test_small_cell_measures_as_drawn(tmp_path):
    path = tmp_path / "cell.gds"
    draw(path, SMALL)
    found, unknown = measure(path, "cell")
    assert unknown == []
    assert sorted(item.key for item in found) == sorted([
        ("nfet", 2000, 600, 2), ("pfet", 3000, 1000, 1), ("resistor", 2850, 20000), ("resistor", 2850, 10000),
        ("mim", 4000, 5000)])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("index, changed", [
    (0, lambda sign: ("nfet", 2.0 + 2 * sign * STEP, 0.6, 2)),
    (0, lambda sign: ("nfet", 2.0, 0.6 + sign * STEP, 2)),
    (1, lambda sign: ("pfet", 3.0 + sign * STEP, 1.0, 1)),
    (1, lambda sign: ("pfet", 3.0, 1.0 + sign * STEP, 1)),
    (3, lambda sign: ("resistor", 2.85, 10.0 + sign * STEP, 0)),
    (2, lambda sign: ("resistor", 2.85, 20.0 + 2 * sign * STEP, 1)),
    (4, lambda sign: ("mim", 5.0 + sign * STEP, 4.0)),
    (4, lambda sign: ("mim", 5.0, 4.0 + sign * STEP)),
], ids=["nfet_finger_w", "nfet_l", "pfet_w", "pfet_l", "straight_body_l", "bent_body_leg", "mim_w", "mim_l"])
def test_one_grid_step_off_in_the_layout_fails(tmp_path, index, changed, sign):
    drawn = list(SMALL)
    drawn[index] = changed(sign)
    faults = faults_of(tmp_path, drawn, SMALL)
    assert any(f"of x{index} is drawn 0 times for 1" in fault for fault in faults), faults
    assert any("is drawn 1 times for 0" in fault for fault in faults), faults


def test_one_finger_more_at_the_same_width_fails(tmp_path):
    faults = faults_of(tmp_path, [("nfet", 2.0, 0.5, 1)], [("nfet", 2.0, 0.5, 2)])
    assert any("nfet w=2 l=0.5 nf=2 of x0 is drawn 0 times" in fault for fault in faults), faults


def test_other_resistor_width_fails(tmp_path):
    faults = faults_of(tmp_path, [("resistor", 1.41, 20.0, 1)], [("resistor", 2.85, 20.0, 1)])
    assert any("w=2.85" in fault and "of x0" in fault for fault in faults), faults


def test_nfet_drawn_for_a_pfet_fails(tmp_path):
    faults = faults_of(tmp_path, [("nfet", 3.0, 1.0, 1)], [("pfet", 3.0, 1.0, 1)])
    assert any("pfet w=3 l=1 nf=1 of x0 is drawn 0 times" in fault for fault in faults), faults


def test_missing_device_fails(tmp_path):
    faults = faults_of(tmp_path, SMALL[:-1], SMALL)
    assert faults == ["MiM unit 4 x 5 um of x4 is drawn 0 times for 1 in the record"]


def test_extra_device_fails(tmp_path):
    faults = faults_of(tmp_path, SMALL + [("nfet", 2.0, 0.6, 2)], SMALL)
    assert len(faults) == 1 and faults[0].startswith("nfet w=2 l=0.6 nf=2 is drawn 2 times for 1 in the record"), faults


@pytest.mark.parametrize("order", [0, 1])
def test_swapped_places_match_in_either_order(tmp_path, order):
    pair = [("nfet", 2.0, 0.5, 2), ("nfet", 4.0, 0.5, 2)]
    drawn = pair if order == 0 else pair[::-1]
    assert faults_of(tmp_path, drawn, pair) == []


@pytest.mark.parametrize("order", [0, 1])
def test_one_of_two_alike_devices_off_fails_in_either_order(tmp_path, order):
    record = [("nfet", 2.0, 0.5, 2), ("nfet", 2.0, 0.5, 2)]
    drawn = [("nfet", 2.0, 0.5, 2), ("nfet", 2.01, 0.5, 2)]
    faults = faults_of(tmp_path, drawn if order == 0 else drawn[::-1], record)
    assert any("nfet w=2 l=0.5 nf=2 of x0, x1 is drawn 1 times for 2" in fault for fault in faults), faults


# layouts that cannot be classified

def unclassified(tmp_path, items, change):
    path = tmp_path / "cell.gds"
    layout, cells = draw(path, items)
    change(layout, cells[0])
    layout.write(str(path))
    return measure(path, "cell")[1]


def test_diffusion_under_both_implants_fails(tmp_path):
    def change(layout, cell):
        box = cell.bbox_per_layer(layout.layer(*lay.DIFF))
        put(cell, lay.PSDM, box.left, box.bottom, box.right, box.top)
    faults = unclassified(tmp_path, [("nfet", 2.0, 0.5, 2)], change)
    assert faults and "cannot classify" in faults[0] and "nsdm and psdm" in faults[0], faults


def test_nfet_outside_hvi_fails(tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*lay.HVI)).clear()
    faults = unclassified(tmp_path, [("nfet", 2.0, 0.5, 2)], change)
    assert faults and "not inside hvi" in faults[0], faults


def test_gate_that_does_not_cross_fails(tmp_path):
    def change(layout, cell):
        box = cell.bbox_per_layer(layout.layer(*lay.DIFF))
        put(cell, lay.POLY, box.right - 100, box.bottom + 100, box.right + 200, box.bottom + 300)
    faults = unclassified(tmp_path, [("nfet", 2.0, 0.5, 2)], change)
    assert faults and "does not cross" in faults[0], faults


def test_unequal_fingers_fail(tmp_path):
    def change(layout, cell):
        box = cell.bbox_per_layer(layout.layer(*lay.DIFF))
        put(cell, lay.POLY, 290 + 500, box.bottom - 130, 290 + 500 + 5, box.top)
    faults = unclassified(tmp_path, [("nfet", 2.0, 0.5, 2)], change)
    assert faults and "fingers differ (1 x 0.5, 1 x 0.505 um)" in faults[0], faults


def test_resistor_body_of_two_widths_fails(tmp_path):
    def change(layout, cell):
        box = cell.bbox_per_layer(layout.layer(*lay.POLY_RES))
        put(cell, lay.POLY_RES, box.left, box.bottom, box.right + 1000, box.bottom + 4000)
    faults = unclassified(tmp_path, [("resistor", 2.85, 10.0, 0)], change)
    assert faults and "not a strip of one width" in faults[0], faults


def test_capacitor_plate_not_a_rectangle_fails(tmp_path):
    def change(layout, cell):
        put(cell, lay.CAPM, 5000, 0, 6000, 1000)
    faults = unclassified(tmp_path, [("mim", 5.0, 4.0)], change)
    assert faults and "not a rectangle" in faults[0], faults


def test_missing_layout_fails(tmp_path):
    with pytest.raises(BuiltError, match="no layout file"):
        measure(tmp_path / "absent.gds", "cell")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("not a layout\n")
    with pytest.raises(BuiltError, match="cannot read"):
        measure(path, "cell")


def test_layout_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.gds"
    draw(path, SMALL, cell="other")
    with pytest.raises(BuiltError, match="has no cell cell"):
        measure(path, "cell")


# netlist lines

def line(text):
    return subcircuits(f".subckt cell a b\n{text}\n.ends cell\n", "case")["cell"]


MOS_LINE = "xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=2 ad=0.29 as=0.58"


def test_line_as_recorded_passes():
    assert compare_netlist(line(MOS_LINE), [part("nfet", 2.0, 0.5, 2, name="xm1")], "cell") == []


@pytest.mark.parametrize("changed, message", [
    ("w=2.005", "w = 2.005 um in the netlist, 2 um"), ("w=1.995", "w = 1.995 um in the netlist, 2 um"),
    ("l=0.505", "l = 0.505 um in the netlist, 0.5 um"), ("l=0.495", "l = 0.495 um in the netlist, 0.5 um"), ("nf=3", "nf = 3 in the netlist, 2"),
    ("nf=1", "nf = 1 in the netlist, 2"), ("w=2 m=2", "m = 2 in the netlist, 1"),
])
def test_one_step_off_in_the_netlist_fails(changed, message):
    key = changed.split("=")[0]
    text = re.sub(rf"\b{key}=\S+", changed, MOS_LINE)
    faults = compare_netlist(line(text), [part("nfet", 2.0, 0.5, 2, name="xm1")], "cell")
    assert faults == [f"xm1 of cell has {message} in the record"]


@pytest.mark.parametrize("text, recorded, message", [
    ("xr a b vss sky130_fd_pr__res_xhigh_po_2p85 l=20.005", ("resistor", 2.85, 20.0, 1), "l = 20.005 um in the netlist, 20 um"),
    ("xr a b vss sky130_fd_pr__res_xhigh_po_2p85 l=19.995", ("resistor", 2.85, 20.0, 1), "l = 19.995 um in the netlist, 20 um"),
    ("xr a b sky130_fd_pr__cap_mim_m3_1 w=5.005 l=4", ("mim", 5.0, 4.0), "w = 5.005 um in the netlist, 5 um"),
    ("xr a b sky130_fd_pr__cap_mim_m3_1 w=5 l=3.995", ("mim", 5.0, 4.0), "l = 3.995 um in the netlist, 4 um"),
    ("xr a b sky130_fd_pr__cap_mim_m3_1 w=5 l=4 m=2", ("mim", 5.0, 4.0), "m = 2 in the netlist, 1"),
])
def test_passive_one_step_off_fails(text, recorded, message):
    faults = compare_netlist(line(text), [part(*recorded, name="xr")], "cell")
    assert faults == [f"xr of cell has {message} in the record"]


def test_other_model_fails():
    text = MOS_LINE.replace("nfet", "pfet")
    faults = compare_netlist(line(text), [part("nfet", 2.0, 0.5, 2, name="xm1")], "cell")
    assert faults == ["xm1 of cell is a sky130_fd_pr__pfet_g5v0d10v5 in the netlist, a "
                      "sky130_fd_pr__nfet_g5v0d10v5 in the record"]


def test_missing_and_extra_lines_fail():
    parts = [part("nfet", 2.0, 0.5, 2, name="xm1"), part("nfet", 2.0, 0.5, 2, name="xm2")]
    faults = compare_netlist(line(MOS_LINE.replace("xm1", "xm3") + "\n" + MOS_LINE), parts, "cell")
    assert faults == ["xm2 (sky130_fd_pr__nfet_g5v0d10v5) of cell is missing from the netlist",
                      "xm3 (sky130_fd_pr__nfet_g5v0d10v5) of cell is in the netlist but not in the record"]


@pytest.mark.parametrize("text, message", [
    (MOS_LINE.replace("w=2", "w=2u"), "w=2u, not a number"), (MOS_LINE.replace("w=2", "w=nan"), "w=nan"),
    (MOS_LINE.replace("w=2 ", ""), "has no w"), (MOS_LINE.replace("l=0.5", "l=x"), "l=x, not a number"),
])
def test_garbled_parameter_fails(text, message):
    with pytest.raises(BuiltError, match=message):
        compare_netlist(line(text), [part("nfet", 2.0, 0.5, 2, name="xm1")], "cell")


@pytest.mark.parametrize("text, message", [
    ("+ w=1\n.subckt cell a\n.ends cell\n", "continuation"),
    (".subckt cell a\n.subckt inner b\n.ends inner\n.ends cell\n", "inside cell"),
    (".ends cell\n", "outside a subcircuit"),
    ("xm1 a b model\n", "outside a subcircuit"),
    (".subckt cell a\nxm1 a model\n", "has no .ends"),
    (".subckt cell a\n.ends cell\n.subckt cell a\n.ends cell\n", "defined twice"),
    (".subckt cell a\nxm1 a model\nxm1 b model\n.ends cell\n", "named twice"),
    (".subckt cell a\nxm1\n.ends cell\n", "no instance line"),
    (".subckt\n.ends\n", "without a name"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(BuiltError, match=message):
        subcircuits(text, "case")


def test_continued_line_is_read_whole():
    found = subcircuits(".subckt cell a\n* note\nxm1 d g s b model w=2\n+ l=0.5 nf=2\n.ends cell\n", "case")
    assert found["cell"]["xm1"].params == {"w": "2", "l": "0.5", "nf": "2"}


# sizing records

def mixer_record():
    return {"switch": {"w": 6.15, "l": 0.5, "nf": 2}, "resistor": {"tag": "2p85", "w": 2.85, "l": 39.4, "bends": 1}}


def opamp1_record():
    devices = {item.name: {"w": 2.0, "l": 1.0, "nf": 2} for item in sizing.DEVICES + sizing.NULLING}
    return {"devices": devices, "miller": {"w": 18.24, "l": 18.24, "c": 18.24 ** 2 * sizing.MIM_F_PER_UM2}}


def int1_record():
    devices = {role: {"w": 2.0, "l": 0.5, "nf": 1} for role in int1.ROLES}
    side = 11.295
    units = 32
    return {"devices": devices, "rdac": {"tag": "2p85", "w": 2.85, "l": 35.315, "bends": 1},
            "c1": {"side": side, "columns": 8, "rows": 8, "units": units, "dummies": 36,
                   "capacitance": units * sizing.mim_capacitance(kit.corner("tt"), side, side)}}


RECORDS = {"mixer": (mixer_record, mixer_parts), "opamp1": (opamp1_record, opamp1_parts),
           "int1": (int1_record, int1_parts)}


@pytest.mark.parametrize("name", list(RECORDS))
def test_records_give_their_parts(name):
    record, parts = RECORDS[name]
    found = parts(record())
    assert len({item.name for item in found}) == len(found)


@pytest.mark.parametrize("name, keys", [
    ("mixer", ("switch", "nf")), ("mixer", ("resistor", "bends")), ("mixer", ("resistor",)),
    ("opamp1", ("devices", "xm5", "w")), ("opamp1", ("miller", "c")), ("opamp1", ("miller",)),
    ("int1", ("devices", "driver_p", "l")), ("int1", ("c1", "side")), ("int1", ("rdac", "tag")),
])
def test_missing_record_key_fails(name, keys):
    record, parts = RECORDS[name]
    table = record()
    inner = table
    for key in keys[:-1]:
        inner = inner[key]
    del inner[keys[-1]]
    with pytest.raises(BuiltError, match=f"the {name} record has no {re.escape('.'.join(keys))}"):
        parts(table)


@pytest.mark.parametrize("name, keys, value", [
    ("mixer", ("switch", "w"), "6.15"), ("mixer", ("switch", "w"), -6.15), ("mixer", ("switch", "l"), math.nan),
    ("mixer", ("switch", "nf"), 2.0), ("mixer", ("switch", "nf"), True), ("mixer", ("switch", "nf"), 0),
    ("mixer", ("resistor", "tag"), "2p86"), ("mixer", ("resistor", "w"), 2.855), ("mixer", ("resistor", "bends"), -1),
    ("opamp1", ("miller", "c"), "665 fF"), ("int1", ("c1", "units"), 33), ("int1", ("c1", "dummies"), 35),
])
def test_garbled_record_value_fails(name, keys, value):
    record, parts = RECORDS[name]
    table = record()
    inner = table
    for key in keys[:-1]:
        inner = inner[key]
    inner[keys[-1]] = value
    with pytest.raises(BuiltError):
        parts(table)


@pytest.mark.parametrize("name, keys", [("opamp1", ("miller", "c")), ("int1", ("c1", "capacitance"))])
@pytest.mark.parametrize("share, good", [(0.5e-9, True), (2e-9, False), (-0.5e-9, True), (-2e-9, False)])
def test_recorded_capacitance_just_past_its_plates(name, keys, share, good):
    record, parts = RECORDS[name]
    table = record()
    table[keys[0]][keys[1]] *= 1 + share
    if good:
        parts(table)
    else:
        with pytest.raises(BuiltError, match="its plates give"):
            parts(table)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(BuiltError, match="no sizing record"):
        load(tmp_path / "sizing.json")


@pytest.mark.parametrize("text", ["{", "[1, 2]", "\xff"])
def test_garbled_record_file_fails(tmp_path, text):
    path = tmp_path / "sizing.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(BuiltError):
        load(path)


# the built cells

@pytest.fixture
def copied(built, tmp_path):
    """The build's records, netlists and layouts in a folder of the test's own."""
    for name in ("mixer", "opamp1", "int1"):
        (tmp_path / name).mkdir()
        shutil.copyfile(built / name / "sizing.json", tmp_path / name / "sizing.json")
    for folder, suffix in (("spice", "spice"), ("gds", "gds")):
        (tmp_path / folder).mkdir()
        for cell in CELLS:
            shutil.copyfile(built / folder / f"{cell}.{suffix}", tmp_path / folder / f"{cell}.{suffix}")
    return tmp_path


def failures(folder, cells=tuple(CELLS)):
    return [text for result in check(folder, cells) for text in result.lines() if not text.startswith("ok")]


def test_built_cells_match_their_records(built, capsys):
    assert failures(built) == []
    assert main([str(built)]) == 0
    assert "6 of 6 views match" in capsys.readouterr().out


def halved(record):
    """The record with the Miller capacitors at half their area, as a change after sizing would write them."""
    changed = copy.deepcopy(record)
    side = sizing.snap(record["miller"]["w"] / math.sqrt(2))
    changed["miller"].update(w=side, l=side)
    return changed


def test_miller_capacitor_halved_after_sizing_fails(copied):
    record = json.loads((copied / "opamp1" / "sizing.json").read_text())
    changed = halved(record)
    assert (changed["miller"]["w"] / record["miller"]["w"]) ** 2 == pytest.approx(0.5, abs=1e-3)
    (copied / "spice" / "ifsdm_opamp1.spice").write_text(netlist.opamp1_cell(changed))
    draw_opamp1(changed, str(copied / "gds" / "ifsdm_opamp1.gds"))
    found = failures(copied, ("ifsdm_opamp1",))
    side = f"{changed['miller']['w']:g}"
    assert f"FAIL  ifsdm_opamp1 netlist: xcc1 of ifsdm_opamp1 has w = {side} um in the netlist, " \
           f"{record['miller']['w']:g} um in the record" in found
    assert any(text.startswith("FAIL  ifsdm_opamp1 layout: MiM unit") and "of xcc1, xcc2 is drawn 0 times for 2" in text
               for text in found), found
    assert main([str(copied), "--cell", "ifsdm_opamp1"]) == 1


def test_miller_capacitor_halved_in_the_record_too_fails(copied):
    record = json.loads((copied / "opamp1" / "sizing.json").read_text())
    changed = halved(record)
    (copied / "opamp1" / "sizing.json").write_text(json.dumps(changed))
    (copied / "spice" / "ifsdm_opamp1.spice").write_text(netlist.opamp1_cell(changed))
    draw_opamp1(changed, str(copied / "gds" / "ifsdm_opamp1.gds"))
    found = failures(copied)
    assert any("miller.c is 665" in text and "plates give 332" in text for text in found), found
    assert not any(text.startswith("FAIL  ifsdm_mixer") for text in found)
    assert main([str(copied)]) == 2


@pytest.mark.parametrize("cell, old, new, message", [
    ("ifsdm_opamp1", r"(xm15 .* w=)(\S+)", lambda value: f"{float(value) + STEP:g}", "xm15 of ifsdm_opamp1 has w"),
    ("ifsdm_opamp1", r"(xm15 .* w=)(\S+)", lambda value: f"{float(value) - STEP:g}", "xm15 of ifsdm_opamp1 has w"),
    ("ifsdm_opamp1", r"(xm0 .* l=)(\S+)", lambda value: f"{float(value) + STEP:g}", "xm0 of ifsdm_opamp1 has l"),
    ("ifsdm_opamp1", r"(xm0 .* nf=)(\S+)", lambda value: f"{int(value) + 1}", "xm0 of ifsdm_opamp1 has nf"),
    ("ifsdm_opamp1", r"(xcc2 .* w=)(\S+)", lambda value: f"{float(value) - STEP:g}", "xcc2 of ifsdm_opamp1 has w"),
    ("ifsdm_int1", r"(xc1a .* m=)(\S+)", lambda value: f"{int(value) - 1}", "xc1a of ifsdm_int1 has m"),
    ("ifsdm_int1", r"(xrdp .* l=)(\S+)", lambda value: f"{float(value) + STEP:g}", "xrdp of ifsdm_int1 has l"),
    ("ifsdm_int1", r"(xm1 .* nf=)(\S+)", lambda value: f"{int(value) + 1}", "xm1 of ifsdm_mixer has nf"),
    ("ifsdm_int1", r"(xmz2 .* l=)(\S+)", lambda value: f"{float(value) + STEP:g}", "xmz2 of ifsdm_opamp1 has l"),
    ("ifsdm_mixer", r"(xrn .* l=)(\S+)", lambda value: f"{float(value) - STEP:g}", "xrn of ifsdm_mixer has l"),
], ids=["w_up", "w_down", "l", "nf", "mim_w", "mim_m", "dac_resistor_l", "mixer_in_int1", "opamp_in_int1",
        "mixer_resistor_l"])
def test_built_netlist_one_step_off_fails(copied, cell, old, new, message):
    path = copied / "spice" / f"{cell}.spice"
    text = path.read_text()
    pattern = re.compile(old, re.MULTILINE)
    assert pattern.search(text)
    path.write_text(pattern.sub(lambda match: match.group(1) + new(match.group(2)), text, count=1))
    found = failures(copied, (cell,))
    assert len(found) == 1 and f"{cell} netlist: {message}" in found[0], found


def test_built_netlist_with_two_sizes_swapped_fails(copied):
    path = copied / "spice" / "ifsdm_opamp1.spice"
    text = path.read_text()
    first, second = (re.search(rf"^{name} .*$", text, re.MULTILINE).group(0) for name in ("xm5", "xm7"))
    sizes = [re.search(r"w=\S+ l=\S+ nf=\S+", item).group(0) for item in (first, second)]
    text = text.replace(first, first.replace(sizes[0], sizes[1])).replace(second, second.replace(sizes[1], sizes[0]))
    path.write_text(text)
    found = failures(copied, ("ifsdm_opamp1",))
    assert any("xm5 of ifsdm_opamp1 has w" in item for item in found), found
    assert any("xm7 of ifsdm_opamp1 has w" in item for item in found), found


def test_built_netlist_missing_and_extra_device_fail(copied):
    path = copied / "spice" / "ifsdm_int1.spice"
    text = path.read_text()
    dropped = re.search(r"^xswn_vcm .*\n", text, re.MULTILINE).group(0)
    path.write_text(text.replace(dropped, "").replace(".ends ifsdm_int1", dropped.replace("xswn_vcm", "xswn_spare")
                                                       + ".ends ifsdm_int1"))
    found = failures(copied, ("ifsdm_int1",))
    assert any("xswn_vcm (sky130_fd_pr__nfet_g5v0d10v5) of ifsdm_int1 is missing" in item for item in found), found
    assert any("xswn_spare (sky130_fd_pr__nfet_g5v0d10v5) of ifsdm_int1 is in the netlist but not" in item
               for item in found), found


def test_built_netlist_without_a_subcircuit_fails(copied):
    path = copied / "spice" / "ifsdm_int1.spice"
    text = path.read_text()
    start, stop = text.index(".subckt ifsdm_mixer"), text.index(".ends ifsdm_mixer") + len(".ends ifsdm_mixer")
    path.write_text(text[:start] + text[stop:])
    assert any("has no subcircuit ifsdm_mixer" in item for item in failures(copied, ("ifsdm_int1",)))


def test_built_netlist_with_a_foreign_subcircuit_fails(copied):
    path = copied / "spice" / "ifsdm_mixer.spice"
    path.write_text(path.read_text() + ".subckt ifsdm_spare a\n.ends ifsdm_spare\n")
    assert any("subcircuit ifsdm_spare is not one of ifsdm_mixer" in item for item in failures(copied, ("ifsdm_mixer",)))


def edit_layout(folder, cell, change):
    path = folder / "gds" / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(cell))
    layout.write(str(path))


def instances_of(top, name):
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def test_built_layout_missing_a_device_fails(copied):
    edit_layout(copied, "ifsdm_opamp1", lambda layout, top: instances_of(top, "ifsdm_opamp1_xm15")[0].delete())
    found = failures(copied, ("ifsdm_opamp1",))
    assert len(found) == 1 and "of xm15 is drawn 0 times for 1 in the record" in found[0], found


def test_built_layout_with_an_extra_device_fails(copied):
    def change(layout, top):
        top.insert(db.CellInstArray(layout.cell("ifsdm_opamp1_cc").cell_index(), db.Trans(0, -100000)))
    edit_layout(copied, "ifsdm_opamp1", change)
    found = failures(copied, ("ifsdm_opamp1",))
    assert len(found) == 1 and "MiM unit 18.24 x 18.24 um is drawn 3 times for 2 in the record" in found[0], found


def test_built_layout_finger_one_step_wider_fails(copied):
    def change(layout, top):
        cell = layout.cell("ifsdm_opamp1_xm15")
        index = layout.layer(*lay.DIFF)
        box = cell.bbox_per_layer(index)
        cell.shapes(index).insert(db.Box(box.left, box.top, box.right, box.top + 5))
    edit_layout(copied, "ifsdm_opamp1", change)
    found = failures(copied, ("ifsdm_opamp1",))
    assert any("of xm15 is drawn 0 times for 1" in item for item in found), found
    assert any("nfet w=3.595 l=4 nf=1 is drawn 1 times for 0" in item for item in found), found


def test_built_layout_with_fingers_regrouped_fails(copied):
    record = json.loads((copied / "opamp1" / "sizing.json").read_text())
    size = record["devices"]["xm0"]

    def change(layout, top):
        regrouped = draw_pfet_g5v0d10v5(layout, "regrouped", size["w"], size["l"], size["nf"] // 2)
        instances_of(top, "ifsdm_opamp1_xm0")[0].cell_index = regrouped.cell.cell_index()
    edit_layout(copied, "ifsdm_opamp1", change)
    found = failures(copied, ("ifsdm_opamp1",))
    assert any(f"nf={size['nf']} of xm0 is drawn 0 times for 1" in item for item in found), found


def test_built_integrator_missing_a_capacitor_unit_fails(copied):
    edit_layout(copied, "ifsdm_int1", lambda layout, top: instances_of(layout.cell("ifsdm_int1_c1"), "ifsdm_int1_c1_unit")[0].delete())
    found = failures(copied, ("ifsdm_int1",))
    assert len(found) == 1 and "of xc1a (32 units), xc1b (32 units), xc1d (36 units) is drawn 99 times for 100" \
        in found[0], found


@pytest.mark.parametrize("removed, message", [
    ("opamp1/sizing.json", "no sizing record"), ("spice/ifsdm_opamp1.spice", "no netlist"),
    ("gds/ifsdm_opamp1.gds", "no layout file"),
])
def test_built_file_missing_fails(copied, removed, message):
    (copied / removed).unlink()
    found = failures(copied)
    assert any("cannot check" in item and message in item for item in found), found
    assert main([str(copied)]) == 2


def test_built_layout_garbled_fails(copied):
    (copied / "gds" / "ifsdm_mixer.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    found = failures(copied, ("ifsdm_mixer",))
    assert len(found) == 1 and found[0].startswith("FAIL  ifsdm_mixer layout: cannot check: cannot read"), found
