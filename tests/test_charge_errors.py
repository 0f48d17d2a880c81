import json
import math
import shutil

import numpy as np
import pytest

from jolif import charge_errors, design, kit, loop, mixer, ngspice, ntf, opamp1, spec
from jolif.mixer import MixerError

from signs import SIGNS

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
RESULTS = kit.ROOT / "build" / "mixer" / "charge_errors_bench.json"

PERIOD = 1 / 25.6e6
DUTY = 0.5
LO_PHASE = 0.75

# a single-pole integrator: virtual ground of capacitance NODE, opamp of transconductance GM
# into the integration capacitor
NODE = 1e-12
GM = 3e-3
C1 = 8e-12
RDAC = 25e3
CURRENT = 40e-6
RON = 500.0
RIN = 28e3
CP = 10e-15


def single_pole(current=CURRENT):
    capacitance = np.array([[NODE + C1, -C1], [-C1, C1]])
    conductance = np.array([[0.0, 0.0], [GM, 0.0]])
    return mixer.Integrator(capacitance, conductance, C1, current, RDAC)


def switch(node=CP, threshold=2.0, supply=3.3):
    return mixer.SwitchFigures(RON, RIN, node, threshold, supply)


# hand calculations

def normal():
    return GM + 1 / RDAC + 1 / (RIN + RON)


def settled():
    return CURRENT / normal()


def nominal_pulse():
    tau = NODE / normal()
    width = DUTY * PERIOD
    end = settled() * (1 - math.exp(-width / tau))
    return GM * (settled() * (width - tau * (1 - math.exp(-width / tau))) + end * tau * (1 - math.exp(-(PERIOD - width) / tau)))


def phase_error(length, conductance, relaxation):
    """Charge error of one phase of the given conductance at the mixer, long after a settled pulse
    start and long before its end, with the switch node's charge at the phase's end."""
    other = GM + 1 / RDAC + conductance
    held = NODE / other
    step = CURRENT / other - settled()
    during = step * (length - held * (1 - math.exp(-length / held)))
    left = step * (1 - math.exp(-length / held))
    after = left * NODE / normal()
    share = RIN / (RIN + RON)
    arrival = -CP * share * (settled() + left + settled() * math.exp(-length / relaxation))
    return GM * (during + after) + arrival * GM / normal()


@SIGNS
def test_overlap_against_hand(sign):
    length = 0.2e-9
    found = mixer.transition_errors(single_pole(), switch(), (-length, 0.0), 0.0, PERIOD, DUTY, LO_PHASE)
    relaxation = CP / (2 / RON + 1 / RIN)
    assert (found.pulse == pytest.approx(sign * nominal_pulse(), rel=1e-9, abs=0)) == (sign == 1)
    assert (found.rising == pytest.approx(sign * phase_error(length, 2 / RON, relaxation), rel=1e-7, abs=0)) \
        == (sign == 1)


@SIGNS
def test_gap_against_hand(sign):
    length = 0.3e-9
    found = mixer.transition_errors(single_pole(), switch(), (0.0, length), 0.0, PERIOD, DUTY, LO_PHASE)
    assert (found.falling == pytest.approx(sign * phase_error(length, 0.0, RIN * CP), rel=1e-7, abs=0)) == (sign == 1)


@SIGNS
def test_instant_commutation_against_hand(sign):
    found = mixer.transition_errors(single_pole(), switch(), (0.0, 0.0), 0.0, PERIOD, DUTY, LO_PHASE)
    expected = -2 * CP * RIN / (RIN + RON) * settled() * GM / normal()
    assert (found.rising == pytest.approx(sign * expected, rel=1e-7, abs=0)) == (sign == 1)
    assert found.alternating == 0.0


@SIGNS
def test_overlap_is_the_bridge_charge_when_short(sign):
    # far shorter than the node's time constant, the bridge takes (2 / Ron - 1 / (Rin + Ron)) x t
    length = 1e-13
    plain = switch(node=0.0)
    found = mixer.transition_errors(single_pole(), plain, (-length, 0.0), 0.0, PERIOD, DUTY, LO_PHASE)
    expected = -(2 / RON - 1 / (RIN + RON)) * settled() * length * GM / normal()
    assert (found.rising == pytest.approx(sign * expected, rel=1e-3, abs=0)) == (sign == 1)


@SIGNS
@pytest.mark.parametrize("gaps", [(-0.3e-9, 20e-12), (20e-12, -0.3e-9)])
def test_both_transition_orders(gaps, sign):
    found = mixer.transition_errors(single_pole(), switch(), gaps, 20e-12, PERIOD, DUTY, LO_PHASE)
    swapped = mixer.transition_errors(single_pole(), switch(), gaps[::-1], 20e-12, PERIOD, DUTY, LO_PHASE)
    assert ((found.rising, found.falling) == pytest.approx((sign * swapped.falling, sign * swapped.rising), rel=1e-12,
                                                           abs=0)) == (sign == 1)
    assert (found.alternating == pytest.approx(-sign * swapped.alternating, rel=1e-12, abs=0)) == (sign == 1)
    overlapped = 0 if gaps[0] < 0 else 1
    assert abs([found.rising, found.falling][overlapped]) > 10 * abs([found.rising, found.falling][1 - overlapped])
    assert (found.symmetric == pytest.approx(sign * (found.rising + found.falling) / 2, rel=1e-6, abs=0)) \
        == (sign == 1)


def test_pulses_at_half_the_clock_alternate():
    gaps = (-0.3e-9, 20e-12)
    found = mixer.transition_errors(single_pole(), switch(), gaps, 20e-12, PERIOD, DUTY, LO_PHASE)
    pulses = mixer.pulse_errors(single_pole(), switch(), 0.5, gaps, 20e-12, PERIOD, DUTY, LO_PHASE, 4)
    expected = [found.relative(found.rising), found.relative(found.falling)] * 2
    assert pulses == pytest.approx(expected, rel=1e-9)
    assert np.mean(pulses) == pytest.approx(found.relative(found.symmetric), rel=1e-9)
    assert np.mean(pulses * np.array([1, -1, 1, -1])) == pytest.approx(found.relative(found.alternating), rel=1e-9)


def test_pulses_at_a_quarter_of_the_clock():
    # one transition every other pulse, rising and falling in turn, none in between
    gaps = (-0.3e-9, 20e-12)
    found = mixer.transition_errors(single_pole(), switch(), gaps, 20e-12, PERIOD, DUTY, LO_PHASE)
    pulses = mixer.pulse_errors(single_pole(), switch(), 0.25, gaps, 20e-12, PERIOD, DUTY, LO_PHASE, 4)
    assert pulses[[0, 2]] == pytest.approx([found.relative(found.rising), found.relative(found.falling)], rel=1e-9)
    assert np.all(np.abs(pulses[[1, 3]]) < 1e-12)


def test_transition_outside_the_pulse_moves_little():
    # a quarter clock ahead of the pulse the virtual ground carries only the last pulse's tail
    gaps = (-0.3e-9, -0.3e-9)
    inside = mixer.pulse_errors(single_pole(), switch(), 0.5, gaps, 0.0, PERIOD, DUTY, 0.75, 2)
    outside = mixer.pulse_errors(single_pole(), switch(), 0.5, gaps, 0.0, PERIOD, DUTY, 0.25, 2)
    assert np.all(np.abs(outside) < 1e-6 * np.abs(inside))


@SIGNS
def test_switch_phase_against_hand(sign):
    found = mixer.switch_phase(20e-12, 20e-12, 2.0, 3.3)
    assert (found == pytest.approx(sign * (20e-12 + 2 * 20e-12 * 2.0 / 3.3), rel=1e-6, abs=0)) == (sign == 1)
    assert mixer.switch_phase(-0.5e-9, 0.0, 2.0, 3.3) == -0.5e-9


@pytest.mark.parametrize("overlap, ramp, expected", [
    (50e-12, 10e-12, 50e-12 - 2 * (1 - 2 * (1 - math.log(2))) * 10e-12),
    (5e-12, 10e-12, 10e-12 * 0.5 ** 2 / 3),
    (20e-12, 10e-12, 10e-12 * 4 * (1 - math.log(2))),
    (10e-12, 10e-12, 10e-12 / 3),
    (30e-12, 0.0, 30e-12),
])
@SIGNS
def test_conducting_overlap_against_hand(overlap, ramp, expected, sign):
    assert (mixer.conducting_overlap(overlap, ramp) == pytest.approx(sign * expected, rel=1e-12, abs=0)) == (sign == 1)


@SIGNS
@pytest.mark.parametrize("span", [1.0, 2.0])
def test_conducting_overlap_is_continuous(span, sign):
    below = mixer.conducting_overlap((span - 1e-9) * 10e-12, 10e-12)
    above = mixer.conducting_overlap((span + 1e-9) * 10e-12, 10e-12)
    assert (below == pytest.approx(sign * above, rel=1e-6, abs=0)) == (sign == 1)


@SIGNS
@pytest.mark.parametrize("levels", [[(2.0, 3.3), (2.08, 3.6)], [(2.08, 3.6), (2.0, 3.3)]])
def test_smallest_gap_in_either_order(levels, sign):
    # the least threshold against its supply binds
    found = mixer.smallest_gap(20e-12, levels)
    assert (found == pytest.approx(sign * -2 * 20e-12 * 2.08 / 3.6, rel=1e-6, abs=0)) == (sign == 1)


@SIGNS
def test_input_current_against_hand(sign):
    relaxation = RIN * CP
    found = mixer.input_transition_charge(1e-6, 0.3e-9, switch())
    expected = -1e-6 * relaxation * (1 - math.exp(-0.3e-9 / relaxation))
    assert (found == pytest.approx(sign * expected, rel=1e-12, abs=0)) == (sign == 1)
    assert mixer.input_transition_charge(1e-6, -0.3e-9, switch()) == 0.0


# guards

def test_edge_just_past_zero():
    assert mixer.switch_phase(0.0, 0.0, 2.0, 3.3) == 0.0
    with pytest.raises(MixerError):
        mixer.switch_phase(0.0, -1e-15, 2.0, 3.3)


@pytest.mark.parametrize("threshold, good", [(3.3 * (1 - 1e-9), True), (3.3, False), (1e-9, True), (0.0, False)])
def test_threshold_just_past_the_swing(threshold, good):
    if good:
        mixer.switch_phase(0.0, 20e-12, threshold, 3.3)
        switch(threshold=threshold)
    else:
        with pytest.raises(MixerError):
            mixer.switch_phase(0.0, 20e-12, threshold, 3.3)
        with pytest.raises(MixerError):
            switch(threshold=threshold)


@pytest.mark.parametrize("overlap, ramp", [(-1e-18, 0.0), (0.0, -1e-18), (math.nan, 0.0)])
def test_conducting_overlap_refuses(overlap, ramp):
    with pytest.raises(MixerError):
        mixer.conducting_overlap(overlap, ramp)


def test_smallest_gap_needs_a_corner():
    with pytest.raises(MixerError):
        mixer.smallest_gap(20e-12, [])


@pytest.mark.parametrize("values", [
    {"ron": 0.0}, {"resistor": -1.0}, {"node": -1e-18}, {"ron": math.inf},
])
def test_switch_figures_refuse(values):
    figures = {"ron": RON, "resistor": RIN, "node": CP, "threshold": 2.0, "supply": 3.3, **values}
    with pytest.raises(MixerError):
        mixer.SwitchFigures(**figures)


def test_switch_node_may_be_zero():
    assert switch(node=0.0).node == 0.0


@pytest.mark.parametrize("change", ["shape", "singular", "nan", "current", "resistance"])
def test_integrator_refuses(change):
    capacitance = np.array([[NODE + C1, -C1], [-C1, C1]])
    conductance = np.array([[0.0, 0.0], [GM, 0.0]])
    values = {"capacitance": capacitance, "conductance": conductance, "integration": C1, "dac_current": CURRENT,
              "dac_resistance": RDAC}
    if change == "shape":
        values["conductance"] = np.zeros((3, 3))
    elif change == "singular":
        values["capacitance"] = np.array([[C1, -C1], [-C1, C1]])
    elif change == "nan":
        values["conductance"] = np.array([[math.nan, 0.0], [GM, 0.0]])
    elif change == "current":
        values["dac_current"] = 0.0
    else:
        values["dac_resistance"] = -RDAC
    with pytest.raises(MixerError):
        mixer.Integrator(**values)


@pytest.mark.parametrize("duty, lo_phase, good", [
    (1e-9, 0.75, True), (0.0, 0.75, False), (1.0, 0.75, True), (1 + 1e-9, 0.75, False),
    (0.5, 0.0, True), (0.5, -1e-9, False), (0.5, 1 - 1e-9, True), (0.5, 1.0, False),
])
def test_timing_just_past_its_range(duty, lo_phase, good):
    call = lambda: mixer.transition_errors(single_pole(), switch(), (20e-12, 20e-12), 20e-12, PERIOD, duty, lo_phase)
    if good:
        call()
    else:
        with pytest.raises(MixerError):
            call()


@pytest.mark.parametrize("share, good", [(1 - 1e-6, True), (1.0, False)])
def test_phase_just_past_the_transition_spacing(share, good):
    # at a quarter of the clock the transitions lie two clocks apart
    gaps = (share * 2 * PERIOD, 0.0)
    call = lambda: mixer.pulse_errors(single_pole(), switch(), 0.25, gaps, 0.0, PERIOD, DUTY, LO_PHASE, 2)
    if good:
        call()
    else:
        with pytest.raises(MixerError, match="spacing"):
            call()


@pytest.mark.parametrize("ratio, pulses", [(0.0, 2), (-0.5, 2), (math.inf, 2), (0.5, 0), (0.5, 2.0)])
def test_pulse_errors_refuse(ratio, pulses):
    with pytest.raises(MixerError):
        mixer.pulse_errors(single_pole(), switch(), ratio, (20e-12, 20e-12), 20e-12, PERIOD, DUTY, LO_PHASE, pulses)


def test_one_gap_given_fails():
    with pytest.raises(MixerError, match="rising and the falling"):
        mixer.transition_errors(single_pole(), switch(), (20e-12,), 20e-12, PERIOD, DUTY, LO_PHASE)


# simulator output

def test_op_point_missing_a_figure_fails():
    lines = [f"{opamp1.figure_vector(name, figure)} = 1.0e-12" for name in opamp1.HALF_DEVICES
             for figure in opamp1.OPERATING_FIGURES]
    opamp1.read_operating_point("\n".join(lines))
    with pytest.raises(opamp1.OpampError, match="cdg of xm1"):
        opamp1.read_operating_point("\n".join(line for line in lines if "xm1." not in line or "[cdg]" not in line))
    with pytest.raises(opamp1.OpampError):
        opamp1.read_operating_point("\n".join(lines).replace("= 1.0e-12", "= nan", 1))


@pytest.mark.parametrize("output", ["", "v(xd.ap) = 2.8e+04\n", "v(xd.ap) = 2.8e+04,-6.8e+01\nv(xd.ap) = 2.8e+04,-6.8e+01\n"])
def test_switch_node_garbled_printout_fails(monkeypatch, output):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: output)
    with pytest.raises(MixerError):
        mixer.switch_node_capacitance(kit.corner("tt"), "", 1.0)


@pytest.mark.parametrize("output", ["", "0\t1.0\t1e-6\n"])
def test_switch_threshold_garbled_printout_fails(monkeypatch, output):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: output)
    with pytest.raises(MixerError, match="sweep points"):
        mixer.switch_threshold(kit.corner("tt"), 6.15, 2, 0.5, 1.0)


# the bench against the expressions at every corner

@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sized(sized_design):
    return sized_design["mixer"], sized_design["opamp"]


@pytest.fixture(scope="module")
def models(sized):
    return charge_errors.corner_models(*sized)


@pytest.fixture(scope="module")
def bench(inputs, sized, models, tmp_path_factory):
    folder = tmp_path_factory.mktemp("charge_errors")
    found = charge_errors.run_corners(inputs, *sized, folder, models)
    charge_errors.write(RESULTS, found)
    return found, folder


CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("case", list(charge_errors.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_expressions_agree_with_the_bench(bench, corner, case):
    found = bench[0][corner][case]
    assert found["disagreements"] == [], found


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("case", list(charge_errors.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_expression_scaled_by_two_fails(bench, corner, case, factor):
    found = bench[0][corner][case]
    scaled = {name: factor * found["expression"][name] for name in ("rising", "falling")}
    assert charge_errors.compare(scaled, found["bench"])


@pytest.mark.parametrize("case", list(charge_errors.CASES))
@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_transitions_fail(bench, corner, case):
    found = bench[0][corner][case]
    swapped = {"rising": found["expression"]["falling"], "falling": found["expression"]["rising"]}
    assert charge_errors.compare(swapped, found["bench"])


def held_copy(bench, tmp_path):
    source = bench[1] / "tt" / "held"
    target = tmp_path / "held"
    shutil.copytree(source, target)
    return target


def test_held_run_reads_again(bench, tmp_path):
    charge_errors.read(held_copy(bench, tmp_path), True)


def test_missing_record_fails(bench, tmp_path):
    folder = held_copy(bench, tmp_path)
    (folder / "charge.raw").unlink()
    with pytest.raises(MixerError):
        charge_errors.read(folder, True)


def test_truncated_record_fails(bench, tmp_path):
    folder = held_copy(bench, tmp_path)
    text = (folder / "charge.raw").read_text()
    (folder / "charge.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MixerError):
        charge_errors.read(folder, True)


def test_garbled_record_fails(bench, tmp_path):
    folder = held_copy(bench, tmp_path)
    text = (folder / "charge.raw").read_text()
    (folder / "charge.raw").write_text(text.replace("e-0", "x-0", 5))
    with pytest.raises(MixerError):
        charge_errors.read(folder, True)


def test_deck_without_the_pulse_charge_fails(bench, tmp_path):
    folder = held_copy(bench, tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("qpulse=", "qpulsed="))
    with pytest.raises(MixerError, match="qpulse"):
        charge_errors.read(folder, True)


def test_commutated_record_read_as_held_fails(bench, tmp_path):
    folder = tmp_path / "overlap_rising"
    shutil.copytree(bench[1] / "tt" / "overlap_rising", folder)
    with pytest.raises(MixerError, match="lop and lon"):
        charge_errors.read(folder, True)


# a half-driven DAC, a dead LO and an opamp without bias, each run at tt
FAULTS = {
    "half_driven_dac": ("vrefn refn 0 ", "vrefn refn 0 {vcmref} ; ", "vdac"),
    "dead_lo": ("elop lop 0 lopu 0 {vdd}", "elop lop 0 lopu 0 0", "lop and lon"),
    "opamp_without_bias": ("iref ibias 0 ", "iref ibias 0 0 ; ", "vdac|vcap|virtual grounds|rail"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_dead_stimulus_fails(inputs, sized, tmp_path, fault):
    old, new, reason = FAULTS[fault]
    gaps = charge_errors.CASES["overlap_rising"]
    deck = charge_errors.deck(inputs, *sized, kit.corner("tt"), gaps)
    assert old in deck
    ngspice.run(deck.replace(old, new), tmp_path, name="run")
    with pytest.raises(MixerError, match=reason):
        charge_errors.read(tmp_path, False)


def test_bench_takes_its_cells_as_text(inputs, sized):
    cells = "* cells from elsewhere\n.subckt ifsdm_mixer inp inn lop lon outp outn vss\n.ends ifsdm_mixer\n"
    deck = charge_errors.deck(inputs, *sized, kit.corner("tt"), None, cells=cells)
    assert cells in deck
    assert ".subckt ifsdm_opamp1" not in deck


def test_build_figures_hold_every_setting(inputs, sized, models):
    found = charge_errors.figures(inputs, *sized, models)
    json.dumps(found)
    for corner in CORNERS:
        settings = found["corners"][corner]["settings"]
        assert set(settings) == set(charge_errors.LO_SETTINGS)
        assert settings["bench"]["alternating"] == pytest.approx(0.0, abs=1e-12)
    assert found["smallest_gap_s"]["2e-11"] < 0


# noise folded by the per-pulse errors

@pytest.fixture(scope="module")
def design_loop():
    realised = loop.scaled_loop(ntf.synthesize(3, 64, "inverse-chebyshev", 1.35), "feedforward", 0.5,
                                {"tt": 1.0, "ss_hot": 1.294, "ff_cold": 0.749})
    bounds = loop.limits(3)
    return loop.discretise(realised, limits=bounds, bounds=bounds)


def test_folded_noise_of_an_alternating_error_by_hand(design_loop):
    # at fs/2 the error multiplies the bits by (-1)^n, so the noise near fs/2 comes down: about a
    # 64th of the bits' power, times the NTF's gain squared near fs/2 (1.35^2), against 0.5
    found = charge_errors.folded_noise_db(design_loop, [1e-3, -1e-3], 64, 0.35)
    hand = 10 * math.log10(1e-6 * 1.35 ** 2 / 64 / 0.5)
    assert found == pytest.approx(hand, abs=3.0)


def test_folded_noise_goes_as_the_square_of_the_error(design_loop):
    small = charge_errors.folded_noise_db(design_loop, [1e-4, -1e-4], 64, 0.35)
    large = charge_errors.folded_noise_db(design_loop, [2e-4, -2e-4], 64, 0.35)
    assert large - small == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_error_alike_on_every_pulse_folds_nothing(design_loop):
    assert charge_errors.folded_noise_db(design_loop, [3e-3, 3e-3], 64, 0.35) == -math.inf


def test_symmetric_error_on_every_second_pulse_folds(design_loop):
    # an LO at fs/4 puts an error that is alike at both transitions on every second pulse
    assert charge_errors.folded_noise_db(design_loop, [2e-3, 0.0], 64, 0.35) > -90


def test_allowed_alternating_part_meets_the_budget(design_loop):
    allowed = charge_errors.allowed_alternating(design_loop, 64, 0.35)
    found = charge_errors.folded_noise_db(design_loop, [allowed, -allowed], 64, 0.35)
    assert found == pytest.approx(charge_errors.FOLDED_BUDGET_DB, abs=1e-6)
    over = charge_errors.folded_noise_db(design_loop, [1.01 * allowed, -1.01 * allowed], 64, 0.35)
    assert over > charge_errors.FOLDED_BUDGET_DB


@pytest.mark.parametrize("errors", [[], [float("nan"), 0.0], [[1e-3, -1e-3]]])
def test_folded_noise_refuses_garbled_errors(design_loop, errors):
    with pytest.raises(mixer.MixerError, match="finite"):
        charge_errors.folded_noise_db(design_loop, errors, 64, 0.35)


def test_folded_noise_refuses_an_unstable_loop():
    stuck = ntf.Model(np.array([[1.0]]), np.array([1.0]), np.array([0.0]), np.array([1.0]), 0.0, np.array([1e-3]))
    with pytest.raises(mixer.MixerError, match="unstable"):
        charge_errors.folded_noise_db(stuck, [1e-3, -1e-3], 64, 0.35)
