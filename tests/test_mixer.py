import copy
import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jolif import kit, mixer, netlist, ngspice, spec, transient

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
BASEBAND_DB = -20 * math.log10(3)

# the estimate must lie this close to a transient of the schematic cell
AGREEMENT_DB = 3.0


def law_from_drop(ron, quadratic=0.0, cubic=0.0, span=2e-4):
    current = np.linspace(-span, span, 40001)
    voltage = ron * current + quadratic * current * np.abs(current) + cubic * current ** 3
    return mixer.SwitchLaw(voltage, current)


# hand calculations of the series loop

@pytest.mark.parametrize("r3", [2.0e9, -7.0e9])
def test_cubic_resistor_against_hand(r3):
    amplitude, r0 = 0.625, 56e3
    peak = amplitude / r0

    # A sin = r0 I + r3 I^3 leaves a third harmonic of (r3 / r0) peak^3 / 4
    expected = 20 * math.log10(abs(r3) * peak ** 2 / (4 * r0)) + BASEBAND_DB
    found = mixer.series_hd3(amplitude, None, mixer.ResistorLaw(r0, r3))
    assert found == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("quadratic", [3.0e5, 1.2e6])
def test_lateral_field_term_against_hand(quadratic):
    amplitude, r0, ron = 0.625, 56e3, 2e3
    peak = amplitude / (r0 + ron)

    # sin|sin| holds -8/(15 pi) sin 3 theta
    expected = 20 * math.log10(quadratic * peak * 8 / (15 * math.pi) / (r0 + ron)) + BASEBAND_DB
    found = mixer.series_hd3(amplitude, law_from_drop(ron, quadratic=quadratic), mixer.ResistorLaw(r0, 0.0))
    assert found == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("span, inside", [(1.001, True), (0.999, False)])
def test_switch_law_range_just_past_the_peak(span, inside):
    amplitude, r0, ron = 0.625, 56e3, 2e3
    peak = amplitude / (r0 + ron)
    law = law_from_drop(ron, quadratic=3.0e5, span=span * peak)
    if inside:
        mixer.series_hd3(amplitude, law, mixer.ResistorLaw(r0, 0.0))
    else:
        with pytest.raises(mixer.MixerError, match="swept range"):
            mixer.series_hd3(amplitude, law, mixer.ResistorLaw(r0, 0.0))


@pytest.mark.parametrize("r3", [2.0e9, -7.0e9])
def test_two_tone_cubic_against_hand(r3):
    amplitude, r0 = mixer.two_tone_amplitude(0.625), 56e3
    peak = amplitude / r0

    # (sin x + sin y)^3 holds (3/4) sin(2x - y), so each product is (3/4)(r3 / r0) peak^2 below its tone
    expected = 20 * math.log10(0.75 * abs(r3) * peak ** 2 / r0)
    found = mixer.series_im3(amplitude, None, mixer.ResistorLaw(r0, r3))
    assert found == pytest.approx(expected, abs=0.1)


def test_two_tone_against_one_tone_on_a_cubic():
    # IM3 of two tones at half the amplitude is 3/4 of the IF HD3 at full amplitude, 7.04 dB above baseband HD3
    resistor = mixer.ResistorLaw(56e3, 2.0e9)
    hd3 = mixer.series_hd3(0.625, None, resistor)
    im3 = mixer.series_im3(0.3125, None, resistor)
    assert im3 - hd3 == pytest.approx(20 * math.log10(0.75 * 3), abs=0.05)


def test_limit_comes_from_the_specification(tmp_path):
    assert mixer.hd3_limit_db() == -80
    missing = tmp_path / "limits.toml"
    missing.write_text('[[spec]]\nname = "power"\nmax = 3\n')
    with pytest.raises(mixer.MixerError, match="mixer_hd3"):
        mixer.hd3_limit_db(missing)


# second source for the kit's voltage coefficient

def test_body_coefficient_against_ngspice(tmp_path):
    corner = kit.corner("tt")
    deck = f"""* resistor voltage coefficient
{kit.model_header(corner)}
va a 0 1.0
vb b 0 1.0
xr a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=17.8
.options reltol=1e-7
.control
dc va 0.95 1.65 0.05
print (v(a)-v(b))/(-i(va))
.endc
.end
"""
    output = ngspice.run(deck, tmp_path)
    values = [float(line.split()[2]) for line in output.splitlines() if line[:1].isdigit() and len(line.split()) == 3]
    assert len(values) == 15
    across = np.arange(-0.05, 0.651, 0.05)
    keep = np.abs(across) > 0.1
    slope, r0 = np.polyfit(across[keep] ** 2, np.array(values)[keep], 1)
    found = slope / r0
    expected = mixer.body_coefficient(0.69, 17.8)
    assert found == pytest.approx(expected, rel=0.1)


# the bounds hold for the switch term alone and the whole cell, at every corner

BOUNDS = mixer.Bounds(-90.0, -92.0)


def fake_estimate(name, switch=-100.0, total=-100.0, switch_im3=-100.0, total_im3=-100.0):
    return mixer.Estimate(name, 1.0, 1.0, switch, -120.0, total, switch_im3, -120.0, total_im3)


def test_passes_when_every_term_meets():
    assert mixer.passes([fake_estimate("a", -90.0, -90.0, -92.0, -92.0), fake_estimate("b")], BOUNDS)


@pytest.mark.parametrize("field, value", [
    ("switch", -89.99), ("total", -89.99), ("switch_im3", -91.99), ("total_im3", -91.99),
])
@pytest.mark.parametrize("corner", ["a", "b"])
def test_one_term_just_past_fails(field, value, corner):
    found = [fake_estimate(name, **({field: value} if name == corner else {})) for name in ("a", "b")]
    assert not mixer.passes(found, BOUNDS)


@pytest.mark.parametrize("switch, total", [(-89.99, -95.0), (-95.0, -89.99)])
@pytest.mark.parametrize("corner", ["a", "b"])
def test_switch_and_total_unequal_in_both_orders(switch, total, corner):
    found = [fake_estimate(name, **({"switch": switch, "total": total} if name == corner else {}))
             for name in ("a", "b")]
    assert not mixer.passes(found, BOUNDS)
    found = [fake_estimate(name, **({"switch_im3": switch - 2, "total_im3": total - 2} if name == corner else {}))
             for name in ("a", "b")]
    assert not mixer.passes(found, BOUNDS)


# width search: the worst corner, whichever order the corners come in

def fake_terms(order):
    def found(width):
        terms = {"a": -90.0 + 40 * math.log10(2.0 / width), "b": -90.0 + 40 * math.log10(1.5 / width)}
        return [fake_estimate(name, terms[name], terms[name]) for name in order]
    return found


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smallest_switch_takes_the_worst_corner(order):
    assert mixer.smallest_switch(lambda width: mixer.passes(fake_terms(order)(width), BOUNDS)) == 2.0


def test_switch_just_past_the_bound():
    assert mixer.passes(fake_terms(("a", "b"))(2.0), BOUNDS)
    assert not mixer.passes(fake_terms(("a", "b"))(1.995), BOUNDS)


@pytest.mark.parametrize("least, found", [
    (0.42, 0.42), (0.43, 0.45), (115.25, 115.25), (200.0, 200.0),
])
def test_smallest_switch_steps(least, found):
    assert mixer.smallest_switch(lambda width: width >= least - 1e-9) == found


def test_no_switch_under_the_cap():
    with pytest.raises(mixer.MixerError, match="no switch up to 200"):
        mixer.smallest_switch(lambda width: width >= 200.05)


def test_size_needs_a_full_scale():
    without = spec.load(kit.ROOT / "tests" / "cases" / "spec" / "no_full_scale.toml")
    with pytest.raises(mixer.MixerError, match="full scale"):
        mixer.size(without, 27e3)


# the invariant: estimate against a transient of the schematic cell

@pytest.fixture(scope="module")
def sized(sized_design):
    return sized_design["mixer"]


def test_sizes_pass_the_kit_rules(sized):
    mixer.check(sized)


@pytest.mark.parametrize("part, key, value", [
    ("switch", "l", 1.0), ("switch", "w", 6.0), ("switch", "nf", 1), ("resistor", "l", 30.0), ("resistor", "tag", "1p41"),
])
def test_sizes_changed_after_sizing_are_refused(sized, part, key, value):
    changed = copy.deepcopy(sized)
    changed[part][key] = value
    with pytest.raises(mixer.MixerError, match="estimates were made for"):
        mixer.check(changed)


def test_sizes_without_their_record_are_refused(sized):
    changed = copy.deepcopy(sized)
    del changed["estimated_for"]
    with pytest.raises(mixer.MixerError, match="no record"):
        mixer.check(changed)


@pytest.mark.xfail(reason="listed miss miss:test:estimate_drawn_length_kit_bin", raises=ngspice.SimulationError,
                   strict=True)
def test_estimate_reads_the_drawn_length(sized):
    longer = copy.deepcopy(sized)
    longer["switch"]["l"] = 2 * sized["switch"]["l"]
    corner = kit.corner("tt")
    short = mixer.estimate(corner, sized, sized["amplitude"])
    long = mixer.estimate(corner, longer, sized["amplitude"])
    assert 1.6 < long.ron / short.ron < 2.4
    assert long.switch_db > short.switch_db + 3


def test_estimate_reads_a_drawn_length_of_0p9_um(sized):
    longer = copy.deepcopy(sized)
    longer["switch"]["l"] = 0.9
    corner = kit.corner("tt")
    short = mixer.estimate(corner, sized, sized["amplitude"])
    long = mixer.estimate(corner, longer, sized["amplitude"])
    assert 1.4 < long.ron / short.ron < 2.2
    assert long.switch_db > short.switch_db + 3


def test_sized_estimates_meet_the_bounds(sized):
    found = [mixer.Estimate(**item) for item in sized["estimates"]]
    assert mixer.passes(found, mixer.Bounds(**sized["bounds"]))
    assert sized["bounds"] == {"hd3_db": mixer.hd3_limit_db() - mixer.MARGIN_DB, "im3_dbc": mixer.IM3_SHARE_DBC}


@pytest.mark.xfail(reason="listed miss miss:test:scaled_law_against_a_direct_sweep", raises=AssertionError, strict=True)
def test_scaled_law_against_a_direct_sweep(sized):
    # the width search scales one swept finger; at the chosen width the direct sweep must agree
    scaled = mixer.scaled_estimates(sized["switch"]["w"], sized["resistor"]["tag"], sized["resistor"]["l"],
                                    sized["amplitude"], mixer.reference_laws(sized["switch"]["l"], sized["vcm"]))
    direct = {item["corner"]: item for item in sized["estimates"]}
    for item in scaled:
        assert item.ron == pytest.approx(direct[item.corner]["ron"], rel=0.03)
        assert item.switch_db == pytest.approx(direct[item.corner]["switch_db"], abs=1.0)
        assert item.switch_im3_dbc == pytest.approx(direct[item.corner]["switch_im3_dbc"], abs=1.0)


def test_goal_holds_the_sizing_margin():
    with open(kit.ROOT / "signoff" / "ifsdm.toml", "rb") as handle:
        goals = [goal for goal in tomllib.load(handle).get("goal", []) if goal.get("figure") == "spec.mixer_hd3"]
    assert len(goals) == 1
    assert goals[0]["max"] == mixer.hd3_limit_db() - mixer.MARGIN_DB + AGREEMENT_DB


@pytest.fixture(scope="module")
def transients(sized, bench_runs, tmp_path_factory):
    inputs = spec.load(DESIGN)
    folder = tmp_path_factory.mktemp("transients")

    # the switch term is also run alone at ff_cold, with plain resistors of the kit's
    # value in place of the poly bodies, because the two terms have opposite signs
    estimate = {item["corner"]: item for item in sized["estimates"]}
    plain = re.sub(r"^x(r[pn]) (\S+ \S+) .*$", rf"\1 \2 {estimate['ff_cold']['r0']}",
                   netlist.mixer_cell(sized), flags=re.MULTILINE)
    assert plain.count(f" {estimate['ff_cold']['r0']}") == 2
    each = mixer.two_tone_amplitude(sized["amplitude"])

    def run(job):
        name, kind = job
        corner = kit.corner(name.split(":")[0])
        where = folder / f"{kind}_{name.replace(':', '_')}"
        if kind == "im3":
            return job, transient.mixer_im3(inputs, sized, corner, where, each)
        # the bench at each corner is run once a session
        if not name.endswith(":switch"):
            return job, bench_runs[name].hd3_db
        return job, transient.mixer_hd3(inputs, sized, corner, where, cell=plain)

    jobs = [(item.name, kind) for item in kit.corners() for kind in ("hd3", "im3")] + [("ff_cold:switch", "hd3")]
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(jobs))) as pool:
        simulated = dict(pool.map(run, jobs))
    report = {}
    for name, item in estimate.items():
        im3 = simulated[(name, "im3")]
        report[name] = {"estimate": round(item["total_db"], 2), "transient": round(simulated[(name, "hd3")], 2),
                        "im3_estimate": round(item["total_im3_dbc"], 2), "im3_transient": round(im3["im3_dbc"], 2),
                        "tone_level_db": [round(20 * math.log10(charge / tone_charge(each, item, inputs)), 2)
                                          for charge in im3["charge"]]}
    report["ff_cold:switch"] = {"estimate": round(estimate["ff_cold"]["switch_db"], 2),
                                "transient": round(simulated[("ff_cold:switch", "hd3")], 2)}
    (kit.ROOT / "build" / "mixer").mkdir(parents=True, exist_ok=True)
    (kit.ROOT / "build" / "mixer" / "estimate_vs_transient.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


def tone_charge(amplitude, item, inputs):
    # each side drives amplitude / R, the differential current is twice that, commutation gives 2/pi,
    # and the integrate-and-dump gain of a tone this far below the clock is 1 within 0.01 dB
    return 2 / math.pi * 2 * amplitude / (item["r0"] + item["ron"]) / inputs.sampling_rate_hz


def listed_miss(name):
    return pytest.mark.xfail(reason=f"listed miss miss:test:{name}", raises=AssertionError, strict=True)


# at ff_cold the whole cell's estimate rests on the switch and resistor terms cancelling near
# -121 dB, where the bench's reltol of 1e-6 is not yet converged
@pytest.mark.parametrize("name", [
    "tt", "ss_hot", pytest.param("ff_cold", marks=listed_miss("estimate_against_transient_ff_cold")), "ff_cold:switch",
])
def test_estimate_against_transient(transients, name):
    figures = transients[name]
    assert abs(figures["estimate"] - figures["transient"]) <= AGREEMENT_DB, f"{name}: {figures}"


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_two_tone_estimate_against_transient(transients, name):
    figures = transients[name]

    # both tones arrived at the level the series resistance predicts, before the ratio counts
    assert all(abs(level) <= 0.5 for level in figures["tone_level_db"]), f"{name}: {figures}"
    assert abs(figures["im3_estimate"] - figures["im3_transient"]) <= AGREEMENT_DB, f"{name}: {figures}"


# resistor width: the narrowest that meets its share at the worst corner

def fake_resistor_terms(monkeypatch, terms):
    monkeypatch.setattr(mixer, "length_for", lambda tag, target, typical: 10.0)
    monkeypatch.setattr(mixer, "resistor_law", lambda corner, tag, length: (corner.name, tag))
    monkeypatch.setattr(mixer, "series_hd3", lambda amplitude, law, resistor: terms[resistor[1]][resistor[0]])


@pytest.mark.parametrize("worse", ["tt", "ff_cold"])
def test_resistor_width_takes_the_worst_corner(monkeypatch, worse):
    terms = {tag: {"tt": -110.0, "ss_hot": -110.0, "ff_cold": -110.0} for tag in mixer.RESISTOR_WIDTHS}
    terms["0p35"][worse] = -99.99
    fake_resistor_terms(monkeypatch, terms)
    assert mixer.choose_resistor(56e3, 0.625, -100.0) == ("0p69", 10.0)


def test_resistor_width_at_its_bound(monkeypatch):
    terms = {tag: {"tt": -100.0, "ss_hot": -100.0, "ff_cold": -100.0} for tag in mixer.RESISTOR_WIDTHS}
    fake_resistor_terms(monkeypatch, terms)
    assert mixer.choose_resistor(56e3, 0.625, -100.0) == ("0p35", 10.0)


def test_no_resistor_width_fits(monkeypatch):
    terms = {tag: {"tt": -90.0, "ss_hot": -90.0, "ff_cold": -90.0} for tag in mixer.RESISTOR_WIDTHS}
    fake_resistor_terms(monkeypatch, terms)
    with pytest.raises(mixer.MixerError, match="no res_xhigh_po width"):
        mixer.choose_resistor(56e3, 0.625, -100.0)
