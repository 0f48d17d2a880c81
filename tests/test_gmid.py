import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from jolif import gmid, kit, ngspice

from signs import SIGNS

CASES = kit.ROOT / "tests" / "cases" / "gmid"
GENERATOR = CASES / "generate.py"

# the corner the hand-made case tables name, spelt out so that they do not follow the limits file
CASE_CORNER = kit.Corner("tt", "tt", 3.3, 27.0)


# a small synthetic table, worked by hand
#
# lengths 1 and 4 um, |vds| 0.2 and 1 V, vsb 0 and 0.4 V, four gate steps of 0.1 V.
# gm/ID along the gate is 10, 20, 15, 5: it peaks at the second step, so the branch a
# lookup uses runs 20, 15, 5 (at l = 4 um, |vds| = 1 V, vsb = 0.4 V it peaks at 18).
# The current is 1e-9, 1e-8, 4e-8, 1.6e-7 A/um along the gate, times (1 + |vds|) / l;
# vth is 0.5 + 0.25 vsb.

SMALL_GM_ID = [10.0, 20.0, 15.0, 5.0]
SMALL_ID = [1e-9, 1e-8, 4e-8, 1.6e-7]


def small_table(device=gmid.NFET, corner=CASE_CORNER, version=gmid.FORMAT) -> gmid.Table:
    l = np.array([1.0, 4.0])
    vds = np.array([0.2, 1.0])
    vsb = np.array([0.0, 0.4])
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    shape = (2, 2, 2, 4)
    current = np.empty(shape)
    gm_id = np.empty(shape)
    vth = np.empty(shape)
    for il in range(2):
        for iv in range(2):
            for ib in range(2):
                current[il, iv, ib] = np.array(SMALL_ID) * (1 + vds[iv]) / l[il]
                gm_id[il, iv, ib] = SMALL_GM_ID
                vth[il, iv, ib] = 0.5 + 0.25 * vsb[ib]
    gm_id[1, 1, 1, 1] = 18.0
    gm = current * gm_id
    gds = gm / 100.0
    cgg = np.full(shape, 2e-15)
    data = {"id": current, "isub": current * 1e-6, "gm": gm, "gds": gds, "gm_id": gm_id, "gm_gds": gm / gds,
            "ft": gm / (2 * math.pi * cgg), "cgg": cgg, "cgs": cgg * 0.7, "cgd": cgg * 0.1, "vth": vth}
    record = {"format": version, "device": device, "corner": dataclasses.asdict(corner), "width_um": 10.0}
    return gmid.Table(record, l, vds, vsb, vgs, data)


def test_grid_point_gives_the_stored_values():
    table = small_table()

    # gm/ID = 15 is the third gate step exactly
    found = table.point(1.0, 0.2, 0.0, gm_id=15.0)
    assert found["vgs"] == pytest.approx(0.2)
    assert found["id"] == pytest.approx(4e-8 * 1.2)
    assert found["gm_id"] == pytest.approx(15.0)
    assert found["vth"] == pytest.approx(0.5)
    assert found["vov"] == pytest.approx(-0.3)

    # at l = 4 um, |vds| = 1 V, vsb = 0.4 V
    found = table.point(4.0, 1.0, 0.4, gm_id=15.0)
    assert found["id"] == pytest.approx(4e-8 * 2.0 / 4)
    assert found["vth"] == pytest.approx(0.6)


def test_between_gate_steps():
    table = small_table()

    # gm/ID = 10 lies half way from 15 to 5: vgs half way, the current the geometric mean
    found = table.point(1.0, 0.2, 0.0, gm_id=10.0)
    assert found["vgs"] == pytest.approx(0.25)
    assert found["id"] == pytest.approx(math.sqrt(4e-8 * 1.6e-7) * 1.2)

    # a quarter of the way from 20 to 15
    found = table.point(1.0, 0.2, 0.0, gm_id=18.75)
    assert found["vgs"] == pytest.approx(0.125)
    assert found["id"] == pytest.approx(1e-8 ** 0.75 * 4e-8 ** 0.25 * 1.2)


def test_between_lengths_drain_and_bulk_voltages():
    table = small_table()

    # l = 2 um is half way between 1 and 4 in log length: the current halves against l = 1 um
    assert table.lookup("id", 2.0, 0.2, 0.0, gm_id=15.0) == pytest.approx(4e-8 * 1.2 / 2)

    # |vds| = 0.6 V is half way: the geometric mean of 1.2 and 2
    assert table.lookup("id", 1.0, 0.6, 0.0, gm_id=15.0) == pytest.approx(4e-8 * math.sqrt(1.2 * 2.0))

    # vsb = 0.1 V is a quarter of the way: vth goes linearly
    assert table.lookup("vth", 1.0, 0.2, 0.1, gm_id=15.0) == pytest.approx(0.525)

    # all three at once, and between gate steps
    expected = math.sqrt(4e-8 * 1.6e-7) * math.sqrt(1.2 * 2.0) / 2
    assert table.lookup("id", 2.0, 0.6, 0.1, gm_id=10.0) == pytest.approx(expected)


def test_by_overdrive():
    table = small_table()

    # vth = 0.5 V at vsb = 0: overdrive -0.35 V is half way between the second and third steps
    found = table.point(1.0, 0.2, 0.0, vov=-0.35)
    assert found["vgs"] == pytest.approx(0.15)
    assert found["id"] == pytest.approx(math.sqrt(1e-8 * 4e-8) * 1.2)
    assert found["gm_id"] == pytest.approx(17.5)


def test_by_current_density():
    table = small_table()

    # 2.4e-8 A/um is the geometric mean of the second and third steps at |vds| = 0.2 V
    found = table.point(1.0, 0.2, 0.0, id_per_um=math.sqrt(1e-8 * 4e-8) * 1.2)
    assert found["vgs"] == pytest.approx(0.15)
    assert found["gm_id"] == pytest.approx(17.5)

    # a grid step exactly, and at l = 2 um the density of the third step at l = 1 um
    assert table.lookup("gm_id", 1.0, 0.2, 0.0, id_per_um=4e-8 * 1.2) == pytest.approx(15.0)
    assert table.lookup("vgs", 2.0, 0.2, 0.0, id_per_um=4e-8 * 1.2) == pytest.approx(0.25)

    # the ends of the sweep
    table.point(1.0, 0.2, 0.0, id_per_um=1e-9 * 1.2)
    table.point(1.0, 0.2, 0.0, id_per_um=1.6e-7 * 1.2)
    for outside in (0.999e-9 * 1.2, 1.601e-7 * 1.2, 0.0):
        with pytest.raises(gmid.GmidError):
            table.point(1.0, 0.2, 0.0, id_per_um=outside)


def test_ratios_of_the_logarithmic_quantities_hold():
    table = small_table()
    found = table.point(2.0, 0.6, 0.1, gm_id=12.0)
    assert found["gm_gds"] == pytest.approx(found["gm"] / found["gds"], rel=1e-12)
    assert found["ft"] == pytest.approx(found["gm"] / (2 * math.pi * found["cgg"]), rel=1e-12)


@pytest.mark.parametrize("name, inside, outside", [
    ("l", 1.0, 0.999),
    ("l", 4.0, 4.001),
    ("vds", 0.2, 0.1999),
    ("vds", 1.0, 1.0001),
    ("vsb", 0.0, -0.0001),
    ("vsb", 0.4, 0.4001),
])
def test_grid_edges(name, inside, outside):
    table = small_table()
    where = {"l": 1.0, "vds": 0.2, "vsb": 0.0}
    table.point(**dict(where, **{name: inside}), gm_id=12.0)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.point(**dict(where, **{name: outside}), gm_id=12.0)


def test_gm_id_edges():
    table = small_table()

    # the branch peaks at 20 and ends at 5
    assert table.lookup("id", 1.0, 0.2, 0.0, gm_id=20.0) == pytest.approx(1e-8 * 1.2)
    with pytest.raises(gmid.GmidError, match="above the largest reached"):
        table.lookup("id", 1.0, 0.2, 0.0, gm_id=20.001)
    assert table.lookup("id", 1.0, 0.2, 0.0, gm_id=5.0) == pytest.approx(1.6e-7 * 1.2)
    with pytest.raises(gmid.GmidError, match="below the smallest reached"):
        table.lookup("id", 1.0, 0.2, 0.0, gm_id=4.999)

    # between grid points every curve around must reach it: the one at 4 um, 1 V, 0.4 V peaks at 18
    assert table.gm_id_max(2.0, 0.6, 0.1) == pytest.approx(18.0)
    table.lookup("id", 2.0, 0.6, 0.1, gm_id=18.0)
    with pytest.raises(gmid.GmidError, match="above the largest reached, 18"):
        table.lookup("id", 2.0, 0.6, 0.1, gm_id=18.001)

    # on the grid point that curve does not count
    table.lookup("id", 1.0, 1.0, 0.4, gm_id=19.0)


def test_overdrive_edges():
    table = small_table()
    table.point(1.0, 0.2, 0.0, vov=-0.5)
    table.point(1.0, 0.2, 0.0, vov=-0.2)
    for outside in (-0.5001, -0.1999):
        with pytest.raises(gmid.GmidError, match="overdrive"):
            table.point(1.0, 0.2, 0.0, vov=outside)


def test_lookup_asks_for_one_way_and_a_known_quantity():
    table = small_table()
    with pytest.raises(gmid.GmidError, match="one of them"):
        table.point(1.0, 0.2, 0.0)
    with pytest.raises(gmid.GmidError, match="one of them"):
        table.point(1.0, 0.2, 0.0, gm_id=12.0, vov=0.1)
    with pytest.raises(gmid.GmidError, match="one of them"):
        table.point(1.0, 0.2, 0.0, gm_id=12.0, id_per_um=1e-8)
    with pytest.raises(gmid.GmidError, match="no quantity"):
        table.lookup("gain", 1.0, 0.2, 0.0, gm_id=12.0)


# table files

def test_saved_table_reads_back(tmp_path):
    path = gmid.save(small_table(), tmp_path / "table.npz")
    table = gmid.read(path, gmid.NFET, CASE_CORNER)
    assert table.lookup("id", 2.0, 0.6, 0.1, gm_id=10.0) == pytest.approx(
        small_table().lookup("id", 2.0, 0.6, 0.1, gm_id=10.0))
    assert list(tmp_path.iterdir()) == [path]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("generate_gmid_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("gmid_cases")
    module.write(folder, small_table, CASE_CORNER)
    return folder


def test_case_table_reads(cases):
    # the failure cases below are this file, damaged or with another record
    table = gmid.read(cases / "nfet_tt.npz", gmid.NFET, CASE_CORNER)
    assert table.lookup("id", 1.0, 0.2, 0.0, gm_id=15.0) == pytest.approx(4e-8 * 1.2)


@pytest.mark.parametrize("name, message", [
    ("garbled.npz", "garbled or truncated"),
    ("not_a_table.npz", "garbled or truncated"),
    ("truncated.npz", "garbled or truncated"),
    ("wrong_version.npz", "format version"),
    ("pfet_tt.npz", "names device"),
    ("nfet_ss_hot.npz", "names corner"),
    ("nfet_tt_other_supply.npz", "names corner"),
])
def test_bad_table_file_is_refused(cases, name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read(cases / name, gmid.NFET, CASE_CORNER)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.read(tmp_path / "absent.npz", gmid.NFET, CASE_CORNER)
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.load(gmid.NFET, "tt", tmp_path)


def test_table_asked_for_another_device_or_corner_is_refused(cases):
    with pytest.raises(gmid.GmidError, match="names device"):
        gmid.read(cases / "nfet_tt.npz", gmid.PFET, CASE_CORNER)
    with pytest.raises(gmid.GmidError, match="names corner"):
        gmid.read(cases / "nfet_tt.npz", gmid.NFET, dataclasses.replace(CASE_CORNER, name="ss_hot"))


# the sweep's output

SWEEP_COLUMNS = ["@m.x1.mdev[id]", "@m.x1.mdev[gm]"]
SWEEP_VGS = np.array([0.0, 0.01, 0.02, 0.03])


@SIGNS
def test_sweep_file_reads(sign):
    data = gmid.read_sweep(CASES / "sweep_ok.txt", SWEEP_COLUMNS, SWEEP_VGS)
    assert data.shape == (4, 2)
    assert (data[3, 0] == pytest.approx(sign * 8e-9, rel=1e-6, abs=0)) == (sign == 1)


@pytest.mark.parametrize("name, message", [
    ("sweep_missing_row.txt", "read 3 of 4 gate steps"),
    ("sweep_short_row.txt", "does not hold 3 values"),
    ("sweep_wrong_header.txt", "header"),
    ("sweep_nan.txt", "not numbers"),
    ("sweep_empty.txt", "empty"),
    ("absent.txt", "wrote no sweep data"),
])
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_sweep(CASES / name, SWEEP_COLUMNS, SWEEP_VGS)


def test_sweep_lacking_a_row_fails(tmp_path, monkeypatch):
    real = ngspice.run

    def drop_a_row(deck, folder, name):
        output = real(deck, folder, name)
        path = Path(folder) / "sweep_3_1.txt"
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:100] + lines[101:]))
        return output

    monkeypatch.setattr(gmid.ngspice, "run", drop_a_row)
    with pytest.raises(gmid.GmidError, match=r"sweep_3_1.txt: read \d+ of \d+ gate steps"):
        gmid.sweep(gmid.NFET, kit.corners()[0], tmp_path)


def test_sweep_writing_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid.ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(gmid.GmidError, match="wrote no sweep data"):
        gmid.sweep(gmid.PFET, kit.corners()[0], tmp_path)


# the build's cache

def test_build_reuses_a_matching_table_and_remakes_another(tmp_path, monkeypatch):
    made = []

    def fake_sweep(device, corner, folder):
        made.append((device, corner.name))
        table = small_table(device, corner)
        table.record = gmid.record_for(device, corner)
        return table

    monkeypatch.setattr(gmid, "sweep", fake_sweep)
    every = {(device, item.name) for device in gmid.DEVICES for item in kit.corners()}

    first = gmid.build(tmp_path, workers=2)
    assert set(made) == every and len(made) == len(every)
    assert set(first.made) == every and not first.reused

    made.clear()
    second = gmid.build(tmp_path, workers=2)
    assert not made and set(second.reused) == every

    # one table made with another width, one garbled: both are made again, the rest kept
    corner = kit.corners()[0]
    stale = small_table(gmid.PFET, corner)
    stale.record = dict(gmid.record_for(gmid.PFET, corner), width_um=5.0)
    gmid.save(stale, gmid.table_path(gmid.PFET, corner.name, tmp_path))
    gmid.table_path(gmid.NFET, corner.name, tmp_path).write_bytes(b"not a table")
    made.clear()
    third = gmid.build(tmp_path, workers=2)
    assert sorted(made) == sorted([(gmid.PFET, corner.name), (gmid.NFET, corner.name)])
    assert len(third.reused) == len(every) - 2
    gmid.load(gmid.NFET, corner, tmp_path)


# the table check against ngspice, on the tables of the session's build

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", [item.name for item in kit.corners()])
def test_table_agrees_with_ngspice(built, device, corner, tmp_path):
    table = gmid.load(device, corner)
    rows = gmid.check(table, tmp_path)
    assert len(rows) == len(gmid.CHECK_POINTS)
    assert len({row.l for row in rows}) == len(rows)
    for row in rows:
        assert abs(row.id_error) <= gmid.TOLERANCE
        assert abs(row.gm_error) <= gmid.TOLERANCE


def test_typical_lookups(built):
    for device in gmid.DEVICES:
        for corner in kit.corners():
            table = gmid.load(device, corner)
            found = table.point(1.0, 0.6, 0.0, gm_id=12.0)
            assert found["gm_id"] == pytest.approx(12.0)
            assert found["id"] > 0 and found["gm_gds"] > 1 and found["ft"] > 0
            assert found["gm"] / found["id"] == pytest.approx(12.0, rel=0.01)
            assert found["vov"] == pytest.approx(found["vgs"] - found["vth"])

            # the density found there leads back to the same gm/ID
            assert table.lookup("gm_id", 1.0, 0.6, 0.0, id_per_um=found["id"]) == pytest.approx(12.0, rel=1e-3)


def test_check_catches_a_table_off_by_two_per_cent(built, tmp_path):
    table = gmid.load(gmid.PFET, kit.corners()[0])
    table.data["id"] = table.data["id"] * 1.02
    with pytest.raises(gmid.GmidError, match="disagrees with ngspice"):
        gmid.check(table, tmp_path)


def test_check_fails_when_ngspice_prints_nothing(built, tmp_path, monkeypatch):
    table = gmid.load(gmid.NFET, kit.corners()[0])
    monkeypatch.setattr(gmid.ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(gmid.GmidError, match="printed no id"):
        gmid.check(table, tmp_path)


def test_check_fails_when_ngspice_fails(built, tmp_path, monkeypatch):
    table = gmid.load(gmid.NFET, kit.corners()[0])

    def failing(deck, folder, name):
        raise ngspice.SimulationError("ngspice failed on the deck")

    monkeypatch.setattr(gmid.ngspice, "run", failing)
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.check(table, tmp_path)


def test_check_fails_when_ngspice_prints_half(built, tmp_path, monkeypatch):
    table = gmid.load(gmid.NFET, kit.corners()[0])
    monkeypatch.setattr(gmid.ngspice, "run", lambda deck, folder, name: "check_id = 1.0e-05\ncheck_gm = 1.2e-4\n")
    with pytest.raises(gmid.GmidError, match="printed no gds"):
        gmid.check(table, tmp_path)
