import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jolif import kit, measure, mixer, ngspice, noise, proxy, spec

from signs import SIGNS

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
SIZES = kit.ROOT / "tests" / "cases" / "proxy" / "sizes.json"
PERIOD = 1 / 25.6e6


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def parts():
    # the design's sizes as tests/cases/proxy/generate.py took them, so no test here sizes the design again
    return proxy.from_sizes(json.loads(SIZES.read_text()))


@pytest.fixture(scope="module")
def text(inputs, parts):
    return proxy.deck(inputs, parts, kit.corner("tt"))


def instances(text, pattern):
    return [line.split() for line in text.splitlines() if re.match(pattern, line)]


# the deck

def test_title_line_names_its_generator(text):
    title = text.splitlines()[0]
    assert title.startswith("ifsdm_proxy: ")
    assert "jolif" in title and "templates/proxy.sp.j2" in title


def test_parts_hold_their_planned_counts(text):
    found = proxy.counts(text)
    proxy.check_counts(found)
    assert found["totals"] == {"transistors": 144, "resistors": 10, "capacitors": 18}


def test_every_resistor_arm_is_one_body(text):
    bodies = instances(text, r"^x\S+ .*sky130_fd_pr__res_xhigh_po_")
    names = sorted(fields[0] for fields in bodies)
    assert names == sorted(["xrp", "xrn", "xrdp", "xrdn", "xr2p", "xr2n", "xrrp", "xrrn", "xr3p", "xr3n"])

    # no two bodies share both ends, so no arm is split in series or parallel
    ends = [frozenset(fields[1:3]) for fields in bodies]
    assert len(set(ends)) == len(ends)


@SIGNS
def test_noise_sources_one_per_pair_with_a_fixed_seed(text, sign):
    sources = instances(text, r"^v\S+ .*trrandom\(")
    assert sorted(fields[0] for fields in sources) == ["vndac", "vnin", "vnop"]
    for fields in sources:
        kind, step, delay, sigma, mean = re.search(r"trrandom\(([^)]*)\)", " ".join(fields)).group(1).split()
        assert int(kind) == 2 and float(sigma) > 0 and float(mean) == 0 and float(delay) == 0
        assert (float(step) == pytest.approx(sign * PERIOD / 4, rel=1e-8, abs=0)) == (sign == 1)
    assert "trnoise" not in text
    options = instances(text, r"^\.options ")
    assert len(options) == 1 and f"seed={proxy.NOISE_SEED}" in options[0]
    assert proxy.noise_sources(text)["seed"] == proxy.NOISE_SEED


def expected_sigmas(parts, step):
    # one-sided density N over samples held for T, so the rms of a sample is N / sqrt(2 T)
    return {
        "vnin": math.sqrt(8 * 1.380649e-23 * 300.15 * parts["mixer"]["noise_resistance"] / (2 * step)),
        "vndac": math.sqrt(8 * 1.380649e-23 * 300.15 * parts["passives"]["values"]["rdac"] / (2 * step)),
        "vnop": 13e-9 / math.sqrt(2 * step),
    }


def test_noise_amplitudes_hold_their_densities(text, parts):
    expected = expected_sigmas(parts, PERIOD / 4)
    found = proxy.noise_sources(text)["sources"]
    assert set(found) == set(expected)
    for name, item in found.items():
        assert item["sigma"] == pytest.approx(expected[name], rel=1e-8)


def test_clock_grid_takes_the_input_noise_behind_the_mixer(inputs, parts):
    text = proxy.deck(inputs, parts, kit.corner("tt"), settings=proxy.LEVERS["clock_noise"])
    assert "\nvip inp 0 sin(" in text and "\nxmix inp inn lop lon mxp g1n vss ifsdm_mixer\n" in text
    assert re.search(r"^vnin mxp g1p dc 0 trrandom\(", text, re.MULTILINE)
    found = proxy.noise_sources(text)["sources"]
    expected = expected_sigmas(parts, PERIOD)
    for name, item in found.items():
        assert item["step"] == pytest.approx(PERIOD, rel=1e-8)
        assert item["delay"] == pytest.approx(0.75 * PERIOD, rel=1e-8)
        assert item["sigma"] == pytest.approx(expected[name], rel=1e-8)
    proxy.check_counts(proxy.counts(text))

    # the grid changes a quarter clock after the rising clock edges and an eighth clock before the stop
    total = proxy.STARTUP + proxy.CLOCKS
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))
    assert stop == pytest.approx((total + 0.625) * PERIOD, rel=1e-8)


@pytest.mark.parametrize("density, step", [(0.0, 1e-9), (-1e-9, 1e-9), (1e-9, 0.0), (1e-9, -1e-9)])
def test_held_sigma_refuses_what_is_not_positive(density, step):
    with pytest.raises(proxy.ProxyError):
        proxy.held_sigma(density, step)


SOURCES = """noise sources
.options reltol=1e-3
+ seed=3
va a 0 dc 0 trrandom(2 10n 0 1m 0)
vb b 0 dc 0 trrandom(2 10n 0 2m 0)
.end
"""


def test_noise_sources_read_with_a_continued_options_line():
    found = proxy.noise_sources(SOURCES)
    assert found["seed"] == 3
    assert found["sources"] == {"va": {"step": 1e-8, "delay": 0.0, "sigma": 1e-3},
                                "vb": {"step": 1e-8, "delay": 0.0, "sigma": 2e-3}}
    assert proxy.noise_sources("no noise\nr1 a 0 1k\n.end\n") == {"seed": None, "sources": {}}


@pytest.mark.parametrize("change, words", [
    (("+ seed=3\n", ""), "seed"),
    (("+ seed=3\n", "+ seed=three\n"), "seed"),
    (("+ seed=3\n", "+ seed=3\n.options seed=4\n"), "seed"),
    (("trrandom(2 10n 0 2m 0)", "trnoise(2m 10n 0 0)"), "trnoise"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(1 10n 0 2m 0)"), "Gaussian"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 10n 0 2m 1m)"), "Gaussian"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 10n 0 0 0)"), "Gaussian"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 10n 0 2m)"), "five numbers"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 10n 0 2q 0)"), "five numbers"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 40n 0 2m 0)"), "grids"),
    (("trrandom(2 10n 0 2m 0)", "trrandom(2 10n 5n 2m 0)"), "grids"),
])
def test_noise_sources_refused(change, words):
    with pytest.raises(proxy.ProxyError, match=words):
        proxy.noise_sources(SOURCES.replace(*change))


def test_no_bench_or_template_holds_trnoise():
    decks = sorted((kit.ROOT / "benches").rglob("*.sp"))
    assert kit.ROOT / "benches" / "reference" / "proxy.sp" in decks
    for path in decks + sorted((kit.ROOT / "templates").glob("*.j2")):
        assert "trnoise" not in path.read_text().lower(), path
    for path in decks:
        proxy.noise_sources(path.read_text())


def test_clocks_are_the_jittered_sources(text):
    total = proxy.STARTUP + proxy.CLOCKS
    clk = noise.jittered_clock(PERIOD, 2 * total + 1, proxy.EDGE, seed=proxy.CLK_SEED)
    lo = noise.jittered_clock(2 * PERIOD, total, proxy.EDGE, seed=proxy.LO_SEED, delay=1.25 * PERIOD)
    assert clk.source("vclk", "clk") in text
    assert lo.source("vlo", "lo") in text

    # lo moves 3Ts/4 after every rising clock edge, each edge with its own draw
    rising = clk.edges[::2][:total]
    assert np.allclose(lo.edges - rising - 0.75 * PERIOD, lo.errors - clk.errors[::2][:total], atol=1e-15)
    assert 3e-12 < np.std(clk.errors) < 6e-12 and 3e-12 < np.std(lo.errors) < 6e-12


def test_input_tone_at_the_full_scale_and_level(inputs, text):
    fields = instances(text, r"^vip ")[0]
    offset, amplitude, frequency = re.search(r"sin\(([^)]*)\)", " ".join(fields)).group(1).split()
    assert float(amplitude) == pytest.approx(1.25 / 2 * 10 ** (proxy.LEVEL_DBFS / 20), rel=1e-8)
    assert float(frequency) == pytest.approx(12.8e6 + proxy.TONE_BIN * 25.6e6 / 2048, rel=1e-12)
    assert float(offset) == pytest.approx(1.0)


@pytest.mark.parametrize("name, vdd", [("tt", "3.3"), ("ss_hot", "3"), ("ff_cold", "3.6")])
def test_supply_follows_the_corner(inputs, parts, name, vdd):
    text = proxy.deck(inputs, parts, kit.corner(name), clocks=4, startup=0)
    assert f".param vdd={vdd}\n" in text
    assert "vsup vdd 0 {vdd}\n" in text


# levers

def test_shared_reference_leaves_out_the_bias_block(inputs, parts):
    settings = proxy.LEVERS["shared_reference"]
    text = proxy.deck(inputs, parts, kit.corner("tt"), settings=settings)
    found = proxy.counts(text, settings)
    proxy.check_counts(found, settings)
    assert "bias" not in found["parts"] and found["totals"]["transistors"] == 138
    assert "xop2 g2n g2p o2p o2n vcm ibias vdd vss ifsdm_opamp2\n" in text


def test_plain_resistors_keep_every_arm_at_the_corner_value(inputs, parts):
    settings = proxy.LEVERS["plain_resistors"]
    corner = kit.corner("ss_hot")
    text = proxy.deck(inputs, parts, corner, settings=settings)
    assert "res_xhigh_po" not in text
    found = proxy.counts(text, settings)
    proxy.check_counts(found, settings)
    assert found["totals"]["resistors"] == 0
    item = parts["passives"]["resistors"]["rres"]
    value = float(re.search(r"\.subckt ifsdm_plain_rres r0 r1 sub\nrbody r0 r1 (\S+)\n", text).group(1))
    assert value == pytest.approx(mixer.resistance(corner, item["tag"], item["l"]), rel=1e-6)
    assert len(instances(text, r"^x\S+ .* ifsdm_plain_")) == 10


def test_without_noise_no_source_is_left(inputs, parts):
    text = proxy.deck(inputs, parts, kit.corner("tt"), settings=proxy.LEVERS["no_noise"])
    assert "trrandom" not in text and "trnoise" not in text
    assert len(instances(text, r"^vn(in|dac|op) ")) == 3


# refused inputs

@pytest.mark.parametrize("clocks", [0, -1, 1.5, True, "8"])
def test_clock_count_refused(inputs, parts, clocks):
    with pytest.raises(proxy.ProxyError, match="clock count"):
        proxy.deck(inputs, parts, kit.corner("tt"), clocks=clocks)


@pytest.mark.parametrize("startup", [-1, 2.0, False])
def test_startup_refused(inputs, parts, startup):
    with pytest.raises(proxy.ProxyError, match="start-up"):
        proxy.deck(inputs, parts, kit.corner("tt"), startup=startup)


@pytest.mark.parametrize("change", [{"method": "euler"}, {"solver": "umfpack"}, {"reltol": 0.0}, {"reltol": 1.0},
                                    {"step": 0.0}, {"step": 1e-9, "max_step": 0.5e-9}, {"reference": "none"},
                                    {"resistors": "ideal"}, {"noise": "white"}, {"noise": True}])
def test_settings_refused(inputs, parts, change):
    with pytest.raises(proxy.ProxyError):
        proxy.deck(inputs, parts, kit.corner("tt"), settings=dataclasses.replace(proxy.BASELINE, **change))


def test_negative_summing_weight_refused(inputs, parts):
    passives = dict(parts["passives"], signs=[1, -1, 1])
    with pytest.raises(proxy.ProxyError, match="positive weights"):
        proxy.deck(inputs, dict(parts, passives=passives), kit.corner("tt"))


def test_other_duty_refused(inputs, parts):
    with pytest.raises(proxy.ProxyError, match="duty"):
        proxy.deck(inputs, dict(parts, duty=0.75), kit.corner("tt"))


def test_missing_full_scale_refused(inputs, parts):
    with pytest.raises(proxy.ProxyError, match="full scale"):
        proxy.deck(dataclasses.replace(inputs, full_scale_v=None), parts, kit.corner("tt"))


def test_missing_build_refused(tmp_path):
    with pytest.raises(proxy.ProxyError, match="cannot be read"):
        proxy.from_build(tmp_path)


def test_sizes_without_a_part_refused():
    sizes = json.loads(SIZES.read_text())
    del sizes["opamp"]
    with pytest.raises(proxy.ProxyError, match="opamp"):
        proxy.from_sizes(sizes)


def test_garbled_build_refused(tmp_path):
    for folder in ("loop", "mixer", "opamp1", "spice"):
        (tmp_path / folder).mkdir()
    (tmp_path / "loop" / "sizing.json").write_text('{"passives": {')
    for name in ("mixer/sizing.json", "opamp1/sizing.json"):
        (tmp_path / name).write_text("{}")
    for name in ("spice/ifsdm_mixer.spice", "spice/ifsdm_opamp1.spice"):
        (tmp_path / name).write_text("")
    with pytest.raises(proxy.ProxyError, match="cannot be read"):
        proxy.from_build(tmp_path)
    (tmp_path / "loop" / "sizing.json").write_text('{"duty": 0.5}')
    with pytest.raises(proxy.ProxyError, match="no passives"):
        proxy.from_build(tmp_path)


# counting

def test_stray_instance_refused(text):
    with pytest.raises(proxy.ProxyError, match="belong to no part"):
        proxy.counts(text.replace("\n.end\n", "\nxextra a b vss ifsdm_inv\n.end\n"))


def test_missing_part_refused(text):
    with pytest.raises(proxy.ProxyError, match="xbias"):
        proxy.counts(text.replace("\nxbias ", "\n* xbias "))


def test_unknown_model_refused(text):
    with pytest.raises(proxy.ProxyError, match="neither a kit device"):
        proxy.counts(text.replace("vss ifsdm_lo_driver\n", "vss ifsdm_no_driver\n"))


def test_unclosed_subcircuit_refused(text):
    with pytest.raises(proxy.ProxyError, match="not closed"):
        proxy.counts(text.replace(".ends ifsdm_lo_driver\n", ""))


def test_nested_subcircuit_refused(text):
    with pytest.raises(proxy.ProxyError, match="nested"):
        proxy.counts(text.replace(".ends ifsdm_bias\n", ""))


@pytest.mark.parametrize("kind, step", [("transistors", 1), ("transistors", -1), ("resistors", 1), ("capacitors", -1)])
def test_count_off_the_plan_refused(text, kind, step):
    found = proxy.counts(text)
    found["parts"]["LO driver"][kind] += step
    with pytest.raises(proxy.ProxyError, match="LO driver"):
        proxy.check_counts(found)


# the loop check

def good_loop(clocks=100):
    return {"clocks": clocks, "clock_edges": clocks, "lo_edges": clocks, "lo_overlap_points": 0,
            "decisions": clocks, "ones": clocks // 2, "toggles": math.ceil(proxy.LEAST_TOGGLE_SHARE * (clocks - 1)),
            "state_peaks_v": {"x1": 1.6, "x2": 0.5, "x3": 0.5}, "rail_margin_v": 0.2}


def test_loop_check_passes_at_its_limits():
    proxy.check_loop(good_loop())
    proxy.check_loop(dict(good_loop(), lo_edges=101))
    proxy.check_loop(dict(good_loop(), lo_edges=99))
    proxy.check_loop(dict(good_loop(), ones=1))
    proxy.check_loop(dict(good_loop(), ones=99))


@pytest.mark.parametrize("change, words", [
    ({"clock_edges": 99}, "rising clock edges"),
    ({"clock_edges": 101}, "rising clock edges"),
    ({"lo_edges": 102}, "LO phases"),
    ({"lo_edges": 98}, "LO phases"),
    ({"lo_overlap_points": 1}, "overlap"),
    ({"decisions": 99}, "decided in 99"),
    ({"ones": 0}, "bitstream"),
    ({"ones": 100}, "bitstream"),
    ({"toggles": 9}, "bitstream"),
    ({"state_peaks_v": {"x1": 1.6, "x2": 1.6001, "x3": 0.5}}, "state x2"),
    ({"rail_margin_v": 0.1999}, "rail"),
])
def test_loop_check_fails_just_past_each_limit(change, words):
    with pytest.raises(proxy.ProxyError, match=words):
        proxy.check_loop(dict(good_loop(), **change))


@pytest.mark.parametrize("plus, minus, least", [
    ([1.0, 0.3], [1.0, 1.7], 0.3), ([1.0, 1.7], [1.0, 0.3], 0.3),
    ([1.0, 3.1], [0.5, 1.0], 0.2), ([0.5, 1.0], [1.0, 3.1], 0.2),
])
def test_rail_margin_takes_the_nearer_rail_of_either_side(plus, minus, least):
    assert proxy.rail_margin(np.array(plus), np.array(minus), 3.3) == pytest.approx(least)


# figures of a record

def first_order_bits(amplitude, clocks=2048, tone_bin=5):
    # a first-order loop, whose tone reads at its input level
    state, bits = 0.0, []
    for index in range(clocks):
        bit = 1.0 if state >= 0 else -1.0
        bits.append("1" if bit > 0 else "0")
        state += amplitude * math.sin(2 * math.pi * tone_bin * index / clocks + 0.3) - bit
    return "".join(bits)


def test_record_figures_read_the_tone_level():
    found = proxy.record_figures(first_order_bits(0.7 * 10 ** (-3 / 20)), 0.7, 64)
    assert found["tone_dbfs"] == pytest.approx(-3.0, abs=0.1)
    assert 30 < found["sndr_db"] < 80


@pytest.mark.parametrize("bits, k", [("01" * 1023, 0.7), ("01" * 1025, 0.7), ("0" * 2047 + "2", 0.7), ("", 0.7),
                                     ("01" * 1024, 0.0), ("01" * 1024, 1.01)])
def test_record_figures_refuse_a_garbled_record(bits, k):
    with pytest.raises(proxy.ProxyError):
        proxy.record_figures(bits, k, 64)


# timing

RUSAGE = ("Transient analysis time = 12.5\n\nTransient timepoints = 1200\n\nTransient iterations = 3000\n\n"
          "Accepted timepoints = 1000\n\nRejected timepoints = 200\n")


def test_rusage_read():
    assert proxy.read_rusage(RUSAGE) == {"transient_s": 12.5, "timepoints": 1200, "iterations": 3000,
                                         "accepted": 1000, "rejected": 200}


@pytest.mark.parametrize("output", [RUSAGE.replace("Accepted timepoints = 1000\n", ""), RUSAGE + RUSAGE,
                                    RUSAGE.replace("= 12.5", "= fast")])
def test_rusage_missing_twice_or_garbled_refused(output):
    with pytest.raises(proxy.ProxyError):
        proxy.read_rusage(output)


def test_scaling_keeps_the_fixed_part():
    # 40 s of transient over 32 + 128 clocks, 2 s of parsing and writing
    timing = proxy.Timing(40.0, 42.0, 42.5, 0, 0, 0, 0, (0.0, 0.0, 0.0))
    assert proxy.scaled(timing, 128, 32) == pytest.approx(2.0 + 40.0 * 2080 / 160)


# short runs: the proxy at tt, and a copy whose comparator never sees the clock

SHORT = 4


def short_run(text, folder):
    proxy.run(text, folder)
    return proxy.read_loop(folder, 3.3, PERIOD, 0, SHORT), folder


@pytest.fixture(scope="module")
def short_runs(inputs, parts, tmp_path_factory):
    text = proxy.deck(inputs, parts, kit.corner("tt"), clocks=SHORT, startup=0)
    dead = text.replace("xcmp yp yn clk ", "xcmp yp yn vss ", 1)
    assert dead != text
    folder = tmp_path_factory.mktemp("proxy")
    with ThreadPoolExecutor(max_workers=ngspice.workers(2)) as pool:
        return list(pool.map(short_run, (text, dead), (folder / "live", folder / "dead")))


def test_short_run_runs_as_a_loop(short_runs):
    found, _ = short_runs[0]
    proxy.check_loop(found)
    assert found["clock_edges"] == SHORT and found["lo_edges"] == SHORT and found["toggles"] >= 1


def test_dead_comparator_fails_the_loop_check(short_runs):
    with pytest.raises(proxy.ProxyError, match="comparator decided in 0 of 4"):
        proxy.check_loop(short_runs[1][0])


def test_timed_clocks_past_the_run_refused(short_runs):
    with pytest.raises(proxy.ProxyError, match="before the last timed clock"):
        proxy.read_loop(short_runs[0][1], 3.3, PERIOD, 0, SHORT + 1)


def test_missing_or_garbled_record_refused(short_runs, tmp_path):
    with pytest.raises(measure.MeasureError):
        proxy.read_loop(tmp_path, 3.3, PERIOD, 0, SHORT)
    text = (short_runs[0][1] / "proxy.raw").read_text()
    (tmp_path / "proxy.raw").write_text(text[:len(text) // 2])
    with pytest.raises(measure.MeasureError, match="truncated"):
        proxy.read_loop(tmp_path, 3.3, PERIOD, 0, SHORT)


def test_run_on_a_missing_kit_fails(inputs, parts, tmp_path):
    text = proxy.deck(inputs, parts, kit.Corner("tt", "nokit", 3.3, 27.0), clocks=1, startup=0)
    with pytest.raises(ngspice.SimulationError):
        proxy.run(text, tmp_path)


# seeds: ngspice 45 keeps .options seed for trrandom but not for trnoise

SEEDED = """seeded noise
.options {options}
vn a 0 dc 0 {source}
rn a 0 1k
.control
tran 1n 200n
print v(a)[50] v(a)[100] v(a)[150]
.endc
.end
"""


def seeded_values(source, folder):
    deck = SEEDED.format(options=proxy.options(proxy.BASELINE), source=source)
    values = []
    for index in range(2):
        output = ngspice.run(deck, folder / str(index))
        values.append(re.findall(r"^v\(a\)\[\d+\] = (\S+)", output, re.MULTILINE))
    assert len(values[0]) == 3 and any(float(value) != 0 for value in values[0])
    return values


def test_trrandom_repeats_with_the_seed(tmp_path):
    first, second = seeded_values("trrandom(2 10n 0 1m 0)", tmp_path)
    assert first == second


@pytest.mark.xfail(reason="listed miss miss:test:proxy_trnoise_seed", raises=AssertionError, strict=True)
def test_trnoise_repeats_with_the_seed(tmp_path):
    first, second = seeded_values("trnoise(1m 10n 0 0)", tmp_path)
    assert first == second
