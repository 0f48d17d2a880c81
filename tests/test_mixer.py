import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jolif import kit, mixer, netlist, ngspice, spec, transient

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
BASEBAND_DB = -20 * math.log10(3)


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


def test_switch_law_range_is_enforced():
    law = law_from_drop(2e3, span=1e-6)
    with pytest.raises(mixer.MixerError, match="swept range"):
        mixer.series_hd3(0.625, law, mixer.ResistorLaw(56e3, 0.0))


def test_noise_resistance_against_hand():
    # signal (2/pi * 1.5625 V)^2 / 2 = 0.4947 V^2, times 10^-9.5 gives 1.5645e-10 V^2;
    # 8 k 300.15 K 200 kHz = 6.630e-15 V^2/ohm, so 23.60 kohm per side
    assert mixer.noise_resistance(1.25, 200e3) == pytest.approx(23.60e3, rel=1e-3)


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


# sizing picks the worst corner, whichever order the corners come in

def fake_estimates(order):
    def estimates(sizes, amplitude):
        width = sizes["switch"]["w"]
        terms = {"a": -90.0 + 40 * math.log10(2.0 / width), "b": -90.0 + 40 * math.log10(1.5 / width)}
        return [mixer.Estimate(name, 1.0, 1.0, terms[name], -120.0, terms[name]) for name in order]
    return estimates


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smallest_switch_takes_the_worst_corner(monkeypatch, order):
    monkeypatch.setattr(mixer, "estimates", fake_estimates(order))
    assert mixer.smallest_switch("0p69", 17.8, 0.625, -90.0) == 2.0


def test_switch_passes_just_past_the_bound(monkeypatch):
    monkeypatch.setattr(mixer, "estimates", fake_estimates(("a", "b")))
    assert mixer.switch_passes(2.0, "0p69", 17.8, 0.625, -90.0)[0]
    assert not mixer.switch_passes(1.995, "0p69", 17.8, 0.625, -90.0)[0]


def test_size_needs_a_full_scale():
    without = spec.load(kit.ROOT / "tests" / "cases" / "spec" / "no_full_scale.toml")
    with pytest.raises(mixer.MixerError, match="full scale"):
        mixer.size(without)


# the invariant: estimate against a transient of the schematic cell

@pytest.fixture(scope="module")
def sized():
    return mixer.size(spec.load(DESIGN))


def test_sizes_pass_the_kit_rules(sized):
    mixer.check(sized)


@pytest.fixture(scope="module")
def transients(sized, tmp_path_factory):
    inputs = spec.load(DESIGN)
    folder = tmp_path_factory.mktemp("transients")

    # the switch term is also run alone at ff_cold, with plain resistors of the kit's
    # value in place of the poly bodies, because the two terms have opposite signs
    estimate = {item["corner"]: item for item in sized["estimates"]}
    plain = re.sub(r"^x(r[pn]) (\S+ \S+) .*$", rf"\1 \2 {estimate['ff_cold']['r0']}",
                   netlist.mixer_cell(sized), flags=re.MULTILINE)
    assert plain.count(f" {estimate['ff_cold']['r0']}") == 2

    def run(job):
        name, cell = job
        corner = kit.corner(name.split(":")[0])
        return name, transient.mixer_hd3(inputs, sized, corner, folder / name.replace(":", "_"), cell=cell)

    jobs = [(item.name, None) for item in kit.corners()] + [("ff_cold:switch", plain)]
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(jobs))) as pool:
        simulated = dict(pool.map(run, jobs))
    report = {name: {"estimate": round(estimate[name]["total_db"], 2), "transient": round(simulated[name], 2)}
              for name in estimate}
    report["ff_cold:switch"] = {"estimate": round(estimate["ff_cold"]["switch_db"], 2),
                                "transient": round(simulated["ff_cold:switch"], 2)}
    (kit.ROOT / "build" / "mixer").mkdir(parents=True, exist_ok=True)
    (kit.ROOT / "build" / "mixer" / "estimate_vs_transient.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


LISTED_MISS = pytest.mark.xfail(reason="listed miss miss:test:estimate_against_transient_ff_cold_switch",
                                raises=AssertionError, strict=True)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold", pytest.param("ff_cold:switch", marks=LISTED_MISS)])
def test_estimate_against_transient(transients, name):
    figures = transients[name]
    assert abs(figures["estimate"] - figures["transient"]) <= 3.0, f"{name}: {figures}"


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
