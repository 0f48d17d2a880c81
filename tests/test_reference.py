import dataclasses
import json
import re

import pytest

from jolif import kit, ngspice, proxy, spec

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
PERIOD = 1 / 25.6e6


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sizes():
    return proxy.read_sizes(proxy.REFERENCE_SIZES)


@pytest.fixture(scope="module")
def kept():
    return proxy.REFERENCE_DECK.read_text()


# the kept deck

def test_generator_writes_the_kept_deck(inputs, sizes, kept):
    assert proxy.reference_deck(inputs, sizes) == kept


def test_deck_and_sizes_name_their_generator(sizes, kept):
    assert kept.splitlines()[0] == proxy.REFERENCE_TITLE
    assert "benches/reference/generate.py" in proxy.REFERENCE_TITLE
    assert sizes["written_by"] == "benches/reference/generate.py"
    assert (kit.ROOT / sizes["written_by"]).is_file()


def test_sizes_hold_the_record_and_the_combined_settings(sizes):
    assert (sizes["clocks"], sizes["startup"]) == (2048, 32)
    assert proxy.Settings(**sizes["settings"]) == proxy.REFERENCE == proxy.LEVERS["combined"]
    assert (proxy.REFERENCE.reltol, proxy.REFERENCE.step, proxy.REFERENCE.max_step, proxy.REFERENCE.solver,
            proxy.REFERENCE.noise) == (1e-3, 2e-9, 2e-9, "klu", "quarter")


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_one_file_serves_every_corner(inputs, sizes, kept, name):
    corner = kit.corner(name)
    made = proxy.deck(inputs, proxy.from_sizes(sizes), corner, 2048, 32, proxy.REFERENCE)
    assert proxy.with_models(kept, corner).split("\n", 1)[1] == made.split("\n", 1)[1]


def test_kept_deck_holds_the_planned_parts_and_seeded_noise(kept):
    proxy.check_counts(proxy.counts(kept))
    found = proxy.noise_sources(kept)
    assert found["seed"] == proxy.NOISE_SEED and sorted(found["sources"]) == ["vndac", "vnin", "vnop"]
    assert "\n.options seed=1 method=trap reltol=0.001 klu\n" in kept
    assert "\ntran 2e-09 8.12744141e-05 0 2e-09\n" in kept
    assert proxy.simulated_clocks(kept, PERIOD) == pytest.approx(2080.625, rel=1e-8)


def test_kept_deck_reads_as_a_deck_to_time():
    text = proxy.read_deck(proxy.REFERENCE_DECK)
    assert not proxy.MODEL_LINE.search(text)


# decks the command refuses

SMALL = """small deck
.options seed=1
vn a 0 dc 0 trrandom(2 10n 0 1m 0)
r1 a b 1k
c1 b 0 1p
.control
tran 1n 400n
rusage trantime tranpoints traniter accept rejected
.endc
.end
"""


def test_small_deck_reads(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text(SMALL)
    assert proxy.read_deck(path) == SMALL


def test_relative_include_is_made_absolute(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text(SMALL.replace("r1 a b 1k\n", ".include cells/r1.spice\n"))
    assert f".include {tmp_path / 'cells' / 'r1.spice'}\n" in proxy.read_deck(path)


@pytest.mark.parametrize("change, words", [
    (("small deck\n", ""), "title"),
    (("small deck\n", "* small deck\n"), "title"),
    (("small deck\n", ".options klu\n"), "title"),
    (("r1 a b 1k\n", ".lib /kit/sky130.lib.spice tt\nr1 a b 1k\n"), "model or corner"),
    (("r1 a b 1k\n", ".include /pdk/sky130A/libs.tech/combined/corners/tt.spice\nr1 a b 1k\n"), "model or corner"),
    (("r1 a b 1k\n", ".temp 27\nr1 a b 1k\n"), "model or corner"),
    (("r1 a b 1k\n", ".param vdd=3.3\nr1 a b 1k\n"), "model or corner"),
    (("tran 1n 400n\n", ""), "0 tran"),
    (("tran 1n 400n\n", "tran 1n 400n\ntran 1n 800n\n"), "2 tran"),
    (("rusage trantime tranpoints traniter accept rejected\n", ""), "rusage"),
    (("rusage trantime tranpoints traniter accept rejected\n", "rusage trantime accept\n"), "rusage"),
    ((".options seed=1\n", ""), "seed"),
    (("trrandom(2 10n 0 1m 0)", "trnoise(1m 10n 0 0)"), "trnoise"),
])
def test_deck_refused(tmp_path, change, words):
    path = tmp_path / "small.sp"
    path.write_text(SMALL.replace(*change))
    with pytest.raises(proxy.ProxyError, match=words):
        proxy.read_deck(path)


def test_missing_or_unreadable_deck_refused(tmp_path):
    with pytest.raises(proxy.ProxyError, match="cannot be read"):
        proxy.read_deck(tmp_path / "absent.sp")
    (tmp_path / "latin.sp").write_bytes(b"small deck\n* r\xe9sistance\n.end\n")
    with pytest.raises(proxy.ProxyError, match="cannot be read"):
        proxy.read_deck(tmp_path / "latin.sp")


def test_stop_time_read_in_clocks():
    assert proxy.simulated_clocks(SMALL, PERIOD) == pytest.approx(400e-9 / PERIOD)
    with pytest.raises(proxy.ProxyError, match="stop time"):
        proxy.simulated_clocks(SMALL.replace("tran 1n 400n", "tran 1n fast"), PERIOD)


# figures

def timing(cpu=10.0, points=1000, iterations=4000, accepted=900):
    return proxy.Timing(cpu - 1, cpu, cpu + 1, points, iterations, accepted, points - accepted, (1.0, 1.0, 1.0))


def test_figures_divide_by_clocks_and_points():
    found = proxy.figures(timing(), 8.0)
    assert found["points_per_clock"] == 125.0 and found["accepted_per_clock"] == 112.5
    assert found["iterations_per_point"] == 4.0 and found["cpu_s"] == 10.0


@pytest.mark.parametrize("points, iterations", [(0, 4000), (1000, 0)])
def test_figures_refuse_an_empty_run(points, iterations):
    with pytest.raises(proxy.ProxyError, match="time points"):
        proxy.figures(timing(points=points, iterations=iterations), 8.0)


# side by side runs

@pytest.fixture(scope="module")
def small_ratio(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ratio")
    (folder / "small.sp").write_text(SMALL)
    (folder / "longer.sp").write_text(SMALL.replace("tran 1n 400n", "tran 1n 800n"))
    return proxy.ratio(folder / "longer.sp", folder / "small.sp", kit.corner("tt"), PERIOD, folder / "runs")


def test_ratio_prints_three_figures_for_each_deck(small_ratio):
    assert small_ratio["corner"] == "tt" and small_ratio["ratio"] > 0
    for name, clocks in (("deck", 800e-9 / PERIOD), ("reference", 400e-9 / PERIOD)):
        found = small_ratio[name]
        assert found["clocks"] == pytest.approx(clocks, abs=1e-3)
        assert found["points_per_clock"] > 0 and found["iterations_per_point"] >= 1 and found["cpu_s"] > 0
    assert small_ratio["ratio"] == pytest.approx(small_ratio["deck"]["cpu_s"] / small_ratio["reference"]["cpu_s"],
                                                 rel=0.01)


@pytest.mark.parametrize("seconds", [0.004, 0.0])
def test_ratio_refuses_a_reference_too_short_to_divide_by(tmp_path, monkeypatch, seconds):
    (tmp_path / "small.sp").write_text(SMALL)
    timing = proxy.Timing(transient_s=seconds, cpu_s=seconds, wall_s=seconds, timepoints=10, iterations=20, accepted=9,
                          rejected=1, load=(0.0, 0.0, 0.0))
    monkeypatch.setattr(proxy, "side_by_side", lambda texts, folder, max_seconds: {name: timing for name in texts})
    with pytest.raises(proxy.ProxyError, match="too short a run"):
        proxy.ratio(tmp_path / "small.sp", tmp_path / "small.sp", kit.corner("tt"), PERIOD, tmp_path / "runs")


def test_ratio_refuses_a_run_that_fails(tmp_path):
    (tmp_path / "small.sp").write_text(SMALL)
    (tmp_path / "broken.sp").write_text(SMALL.replace("r1 a b 1k", "x1 a b ifsdm_absent"))
    with pytest.raises(ngspice.SimulationError, match="failed"):
        proxy.ratio(tmp_path / "broken.sp", tmp_path / "small.sp", kit.corner("tt"), PERIOD, tmp_path / "runs")


def test_ratio_refuses_a_run_past_its_time(tmp_path):
    (tmp_path / "small.sp").write_text(SMALL)
    (tmp_path / "endless.sp").write_text(SMALL.replace("tran 1n 400n", "tran 1p 1 0 1p"))
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        proxy.ratio(tmp_path / "endless.sp", tmp_path / "small.sp", kit.corner("tt"), PERIOD, tmp_path / "runs",
                    max_seconds=2)


def test_ratio_refuses_an_rusage_block_it_cannot_parse(tmp_path):
    (tmp_path / "small.sp").write_text(SMALL)
    (tmp_path / "short.sp").write_text(SMALL.replace("traniter accept rejected", "traniter"))
    with pytest.raises(proxy.ProxyError, match="lines of accepted"):
        proxy.ratio(tmp_path / "short.sp", tmp_path / "small.sp", kit.corner("tt"), PERIOD, tmp_path / "runs")


def test_command_refuses_a_corner_that_does_not_exist(tmp_path, capsys):
    (tmp_path / "small.sp").write_text(SMALL)
    code = proxy.main(["--corner", "tt_hot", "--ratio", str(tmp_path / "small.sp"), "--reference",
                       str(tmp_path / "small.sp"), "--build", str(tmp_path)])
    assert code == 2 and "no corner named tt_hot" in capsys.readouterr().err


def test_command_refuses_a_missing_reference(tmp_path, capsys):
    (tmp_path / "small.sp").write_text(SMALL)
    code = proxy.main(["--ratio", str(tmp_path / "small.sp"), "--reference", str(tmp_path / "absent.sp"),
                       "--build", str(tmp_path)])
    assert code == 2 and "cannot be read" in capsys.readouterr().err


def test_command_prints_the_ratio(tmp_path, capsys):
    (tmp_path / "small.sp").write_text(SMALL)
    code = proxy.main(["--ratio", str(tmp_path / "small.sp"), "--reference", str(tmp_path / "small.sp"),
                       "--build", str(tmp_path)])
    printed = json.loads(capsys.readouterr().out)
    assert code == 0 and set(printed) == {"corner", "ratio", "deck", "reference"}
    assert printed["deck"]["points_per_clock"] == printed["reference"]["points_per_clock"]
    assert printed["deck"]["iterations_per_point"] == printed["reference"]["iterations_per_point"]
    assert json.loads((tmp_path / "proxy" / "ratio_tt" / "result.json").read_text()) == printed


# the trtol study

def test_study_deck_sets_the_seed_and_trtol(kept):
    text = proxy.study_deck(kept, 20, 3)
    assert "\n.options seed=3 method=trap reltol=0.001 klu trtol=20\n" in text
    assert text.replace("seed=3", "seed=1").replace(" trtol=20", "") == kept


@pytest.mark.parametrize("change", [(".options seed=1 ", ".options "), (" klu\n", " klu trtol=7\n"),
                                    (" klu\n", " klu\n.options gmin=1e-12\n")])
def test_study_deck_refuses_options_it_cannot_set(kept, change):
    with pytest.raises(proxy.ProxyError, match=".options"):
        proxy.study_deck(kept.replace(*change, 1), 20, 3)


@pytest.mark.parametrize("trtol, seed", [(0, 1), (-7, 1), (7, -1), (7, 1.5)])
def test_study_deck_refuses_a_trtol_or_seed(kept, trtol, seed):
    with pytest.raises(proxy.ProxyError, match="do not make a run"):
        proxy.study_deck(kept, trtol, seed)


def run_figures(trtol, seed, points, cpu, sndr, check="passed"):
    return {"trtol": trtol, "seed": seed, "points_per_clock": points, "accepted_per_clock": points - 10,
            "iterations_per_point": 4.0, "cpu_s": cpu, "sndr_db": sndr, "tone_dbfs": -2.8, "loop_check": check}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_mean_least_and_greatest_in_either_order(order):
    runs = [run_figures(7, 1, 120.0, 400.0, 80.0), run_figures(7, 2, 130.0, 500.0, 78.0, "the proxy did not run")]
    runs += [run_figures(50, 1, 90.0, 300.0, 70.0), run_figures(50, 2, 80.0, 280.0, 75.0)]
    summary = proxy.summarise(runs[::order])
    assert summary["7"]["points_per_clock"] == {"mean": 125.0, "least": 120.0, "greatest": 130.0}
    assert summary["7"]["sndr_db"] == {"mean": 79.0, "least": 78.0, "greatest": 80.0}
    assert summary["50"]["cpu_s"] == {"mean": 290.0, "least": 280.0, "greatest": 300.0}
    assert (summary["7"]["runs"], summary["7"]["loop_checks_passed"]) == (2, 1)
    assert summary["50"]["loop_checks_passed"] == 2


def test_study_refuses_a_reference_of_another_record(sizes, tmp_path):
    with pytest.raises(proxy.ProxyError, match="record of 2048"):
        proxy.study(proxy.REFERENCE_DECK, dict(sizes, clocks=128), kit.corner("tt"), PERIOD, 64, [7], [1], tmp_path)


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"clocks": 2048})])
def test_garbled_reference_sizes_refused(tmp_path, text):
    (tmp_path / "sizes.json").write_text(text)
    with pytest.raises(proxy.ProxyError, match="reference sizes"):
        proxy.read_sizes(tmp_path / "sizes.json")


def test_reference_sizes_refuse_parts_without_k(sizes):
    parts = {key: sizes[key] for key in proxy.KEPT if key != "k"}
    with pytest.raises(proxy.ProxyError, match="'k'"):
        proxy.reference_sizes(parts)


def test_reference_deck_refuses_sizes_without_settings(inputs, sizes):
    with pytest.raises(proxy.ProxyError, match="settings"):
        proxy.reference_deck(inputs, {key: value for key, value in sizes.items() if key != "settings"})
    with pytest.raises(proxy.ProxyError, match="settings"):
        proxy.reference_deck(inputs, dict(sizes, settings=dict(sizes["settings"], solver_name="klu")))
