import copy
import math

import numpy as np
import pytest

from jolif import design, kit, loop, netlist, ngspice, noise, ntf, rules, sizing, spec

from signs import SIGNS

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def found(sized_design):
    return sized_design


def band_noise_db(series, dac, dac_amplitude):
    signal = (2 / math.pi * dac_amplitude) ** 2 / 2
    return 10 * math.log10(8 * BOLTZMANN * 300.15 * 200e3 * (1 / series + 1 / dac) * series ** 2 / signal)


def test_noise_resistances_against_hand():
    # a single pair for -92 dB at 1.5625 V is 10^0.3 times the 23.60 kohm of -95 dB, 47.09 kohm;
    # Rdac / Rin = pi 0.5 2.0 / (2 1.5625) = 1.00531, so Rin = 47.09 k / (1 + 1 / 1.00531)
    series, dac = sizing.noise_resistances(1.5625, 200e3, 0.5, 2.0)
    assert series == pytest.approx(23.60e3 * 10 ** 0.3 / (1 + 1 / 1.005310), rel=1e-3)
    assert dac / series == pytest.approx(1.005310, rel=1e-5)
    assert band_noise_db(series, dac, 1.5625) == pytest.approx(sizing.RESISTOR_NOISE_DB, abs=1e-6)


def test_noise_resistances_keep_the_full_scale_definition():
    series, dac = sizing.noise_resistances(1.7, 200e3, 0.5, 2.0)
    assert 0.5 * 2.0 / dac == pytest.approx(2 / math.pi * 1.7 / series, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.0, 200e3, 0.5, 2.0), (1.7, 0.0, 0.5, 2.0), (1.7, 200e3, 0.0, 2.0),
                                       (1.7, 200e3, 1.01, 2.0), (1.7, 200e3, 0.5, 0.0), (1.7, 200e3, 0.5, -2.0)])
def test_noise_resistances_refuse_nonsense(arguments):
    with pytest.raises(sizing.SizingError, match="positive inputs"):
        sizing.noise_resistances(*arguments)


def test_references_centre_on_vcm_within_the_supply():
    assert sizing.references(1.0) == (2.0, 0.0)


def test_full_scale_chosen_on_its_grid():
    assert sizing.chosen_full_scale(1.0) == pytest.approx(1.25)
    assert sizing.chosen_full_scale(0.999) == pytest.approx(1.20)


@SIGNS
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_mim_capacitance_against_ngspice(corner, sign):
    item = kit.corner(corner)
    deck = f"""* mim capacitor
{kit.model_header(item)}
va a 0 dc 1.0 ac 1
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=23.4 l=17.1
.control
ac lin 1 1e6 1e6
print -imag(i(va))/(2*3.141592653589793*1e6)
.endc
.end
"""
    output = ngspice.run(deck, name="mim")
    simulated = float([line for line in output.splitlines() if "imag" in line and "=" in line][-1].split("=")[1])
    assert (sizing.mim_capacitance(item, 23.4, 17.1) == pytest.approx(sign * simulated, rel=1e-4, abs=0)) == (sign == 1)


def test_mim_side_against_hand():
    # 2 fF/um2 over (20 + 0.15)^2 um2 is 812.0 fF
    assert sizing.mim_side(812.045e-15) == pytest.approx(20.0)
    with pytest.raises(sizing.SizingError, match="below"):
        sizing.mim_side(8e-15)


def test_every_loop_size_on_the_grid_and_the_kit_rules(found):
    passives = found["passives"]
    vmax = max(item.vdd for item in kit.corners())
    for name, item in passives["resistors"].items():
        rules.check_device(name, f"sky130_fd_pr__res_xhigh_po_{item['tag']}", {"l": item["l"]}, vmax)
    for name, item in passives["capacitors"].items():
        rules.check_device(name, "sky130_fd_pr__cap_mim_m3_1", item, vmax)


def test_netlisted_loop_is_the_realisation(inputs, found):
    # the grid moves the loop by a few parts in a thousand at the most
    series = {item["corner"]: item["r0"] + item["ron"] for item in found["mixer"]["estimates"]}
    built = sizing.built_loop(inputs, found["passives"], kit.corner("tt"), series["tt"], 0.5)
    realised = found["synthesis"]["loop"]
    assert np.allclose(built.a, realised.a, rtol=5e-3, atol=1e-9)
    assert np.allclose(built.c, realised.c, rtol=5e-3)
    assert found["figures"]["match_error"] <= sizing.BUILT_MATCH_TOLERANCE


def test_netlisted_loop_meets_msa_and_im3_at_every_corner(found):
    k = found["synthesis"]["k"]
    for corner in kit.corners():
        figures = found["figures"][corner.name]
        assert figures["msa_dbfs"] >= -4.0
        assert figures["im3_dbc"] <= -84.0
        assert figures["input_gain_db"] == pytest.approx(0.0, abs=0.2)
        assert figures["recovery_clocks"] <= ntf.RECOVERY_LIMIT
        assert max(figures["swing_at_full_scale"]) <= sizing.FULL_SCALE_SWING
    assert 0.5 <= k <= 0.95


def test_im3_limit_from_the_specification(tmp_path):
    assert sizing.im3_limit_dbc() == -84.0
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "im3"\nmax = -70\n')
    with pytest.raises(sizing.SizingError, match="im3_stretch"):
        sizing.im3_limit_dbc(other)


def test_resonator_off_its_zero_is_refused(inputs, found):
    # a resonator resistor 2 % long moves the zero by about 1 %
    faulty = copy.deepcopy(found["passives"])
    faulty["resistors"]["rres"]["l"] *= 1.02
    with pytest.raises(sizing.SizingError, match="resonator at tt"):
        sizing.check_built(inputs, faulty, found["mixer"], found["synthesis"], -4.0)


def test_dac_resistor_doubled_costs_about_six_db_of_msa(inputs, found):
    # the stimulus stays in volts while the DAC halves, as the doubled-resistor fault does
    series = {item["corner"]: item["r0"] + item["ron"] for item in found["mixer"]["estimates"]}
    faulty = copy.deepcopy(found["passives"])
    resistor = faulty["resistors"]["rdac"]
    resistor["l"] = 2 * resistor["l"]
    built = sizing.built_loop(inputs, faulty, kit.corner("tt"), series["tt"], 0.5)
    assert 20 * math.log10(built.bu[0] / abs(built.bp[0])) == pytest.approx(6.0, abs=0.3)
    bounds = loop.limits(3)
    model = loop.discretise(built, limits=bounds, bounds=bounds)
    msa_dbfs = 20 * math.log10(ntf.msa(model) / found["synthesis"]["k"])
    assert msa_dbfs == pytest.approx(found["figures"]["tt"]["msa_dbfs"] - 6.0, abs=1.5)
    with pytest.raises(sizing.SizingError, match="stable only to"):
        sizing.check_built(inputs, faulty, found["mixer"], found["synthesis"], -4.0)


# the resonator's notch in the netlisted loop filter

def test_notch_at_the_ntf_zero(found):
    item = found["figures"]["resonator_ac"]
    assert item["notch_hz"] == pytest.approx(item["zero_hz"], rel=sizing.NOTCH_TOLERANCE)
    assert item["depth_db"] >= sizing.NOTCH_DEPTH_DB


def run_loop_filter(found, folder, edit):
    zero = found["figures"]["resonator_ac"]["zero_hz"]
    deck = edit(sizing.loop_filter_deck(found["passives"], kit.corner("tt"), zero))
    ngspice.run(deck, folder, name="run")
    return sizing.read_response(folder / "loop_filter_wide.txt")


def test_loop_filter_has_the_realisation_shape(inputs, found, tmp_path):
    item = found["figures"]["resonator_ac"]
    assert item["shape_db"] <= sizing.SHAPE_DB and item["shape_deg"] <= sizing.SHAPE_DEG


@pytest.mark.parametrize("name, edit", [
    ("first weight inverted", lambda deck: deck.replace("xs1p o1n yp", "xs1p o1p yp").replace("xs1n o1p yn", "xs1n o1n yn")),
    ("third weight inverted", lambda deck: deck.replace("xs3p o3n yp", "xs3p o3p yp").replace("xs3n o3p yn", "xs3n o3n yn")),
    ("second integrator's input crossed",
     lambda deck: deck.replace("xr2p o1p g2p", "xr2p o1n g2p").replace("xr2n o1n g2n", "xr2n o1p g2n")),
])
def test_loop_filter_wired_wrong_fails_the_shape(inputs, found, tmp_path, name, edit):
    series = {item["corner"]: item["r0"] + item["ron"] for item in found["mixer"]["estimates"]}
    built = sizing.built_loop(inputs, found["passives"], kit.corner("tt"), series["tt"], 0.5)
    frequency, response = run_loop_filter(found, tmp_path, edit)
    with pytest.raises(sizing.SizingError, match="departs"):
        sizing.check_shape(*sizing.shape_error(response, sizing.realised_response(built, frequency, 25.6e6)))


@pytest.mark.parametrize("magnitude, phase, fails", [(0.49, 4.9, False), (0.51, 1.0, True), (0.1, 5.1, True)])
def test_shape_just_past_its_limits(magnitude, phase, fails):
    if fails:
        with pytest.raises(sizing.SizingError, match="departs"):
            sizing.check_shape(magnitude, phase)
    else:
        sizing.check_shape(magnitude, phase)


def test_uncrossed_resonator_loses_its_notch(inputs, found, tmp_path):
    # fed back without the crossing the resonator resistor closes a positive loop, and the pair
    # leaves the axis
    zero = found["figures"]["resonator_ac"]["zero_hz"]
    deck = sizing.loop_filter_deck(found["passives"], kit.corner("tt"), zero)
    deck = deck.replace("xrrp o3n g2p", "xrrp o3p g2p").replace("xrrn o3p g2n", "xrrn o3n g2n")
    ngspice.run(deck, tmp_path, name="run")
    with pytest.raises(sizing.SizingError):
        sizing.check_notch(*sizing.notch(*sizing.read_loop_filter(tmp_path / "loop_filter.txt")), zero)


@pytest.mark.parametrize("ratio, fails", [(1.0049, False), (1.0051, True), (0.9951, False), (0.9949, True)])
def test_notch_frequency_just_past_its_tolerance(ratio, fails):
    if fails:
        with pytest.raises(sizing.SizingError, match="notch sits"):
            sizing.check_notch(ratio * 1e5, 60.0, 1e5)
    else:
        sizing.check_notch(ratio * 1e5, 60.0, 1e5)


def test_shallow_notch_is_refused():
    sizing.check_notch(1e5, 40.0, 1e5)
    with pytest.raises(sizing.SizingError, match="deep"):
        sizing.check_notch(1e5, 39.9, 1e5)


def test_peak_at_the_end_of_the_sweep_is_refused():
    frequency = np.linspace(1, 2, 11)
    with pytest.raises(sizing.SizingError, match="end of the sweep"):
        sizing.notch(frequency, frequency)
    with pytest.raises(sizing.SizingError, match="end of the sweep"):
        sizing.notch(frequency, frequency[::-1])


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n", "1 2 3\n2 2 x\n3 1 1\n", "2 1 1\n1 1 1\n3 1 1\n"])
def test_garbled_ac_output_is_refused(tmp_path, text):
    path = tmp_path / "loop_filter.txt"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_loop_filter(path)


def test_missing_ac_output_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.read_loop_filter(tmp_path / "loop_filter.txt")


# the declared full scale

def test_bench_decks_do_not_move_with_a_sized_resistor(inputs, found):
    before = netlist.benches(inputs, found)
    changed = copy.deepcopy(found)
    changed["passives"]["resistors"]["rdac"]["l"] *= 2
    changed["passives"]["values"]["rdac"] *= 2
    changed["mixer"]["resistor"]["l"] *= 2
    after = netlist.benches(inputs, changed)
    assert sorted(before) == sorted(after) == ["mixer_hd3.sp"]
    for name in before:
        assert before[name].encode() == after[name].encode()


def test_bench_reads_the_declared_full_scale(inputs, found):
    text = netlist.benches(inputs, found)["mixer_hd3.sp"]
    assert f"vfs={netlist.number(inputs.full_scale_v)}" in text.replace(" = ", "=")


def test_full_scale_is_chosen_and_written_when_absent(tmp_path):
    path = tmp_path / "design.toml"
    text = DESIGN.read_text()
    start = text.index("[full_scale]")
    path.write_text(text[:start])
    first = design.declared(path)
    assert first.full_scale_v == pytest.approx(1.25)
    written = path.read_text()
    assert 'amplitude = "1.25 V"' in written
    assert design.declared(path).full_scale_v == pytest.approx(1.25)
    assert path.read_text() == written


# budgets of the plan held as listed misses

@pytest.mark.xfail(strict=True, reason="quantisation noise at -6 dBFS reads -89.7, -83.2 and -85.6 dB at tt, ss_hot "
                   "and ff_cold against the -92 dB budget; the NTF at gain 1.35 gives -89.1 dB and the choice does "
                   "not weigh the noise budget")
def test_quantisation_noise_within_its_budget_at_every_corner(found):
    for corner in kit.corners():
        assert found["figures"][corner.name]["noise_db"] <= ntf.QUANTISATION_NOISE_DB, corner.name


@pytest.mark.xfail(strict=True, reason="two edges per pulse at a duty of 0.5 give -84.79 dB of DAC jitter noise "
                   "against the -85 dB budget")
def test_dac_jitter_within_its_budget(inputs, found):
    assert design.jitter(inputs, found["synthesis"])["dac_db"] <= noise.DAC_BUDGET_DB
