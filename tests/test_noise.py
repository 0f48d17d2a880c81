import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jolif import design, kit, measure, ngspice, noise, spec
from jolif.noise import NoiseError

from signs import SIGNS

FAULT = kit.ROOT / "tests" / "faults" / "jitter_one_edge.patch"
PERIOD = 1 / noise.RATE
OSR = noise.LOOP["osr"]
POSITION = measure.LO_TRANSITION_PHASE
BAND_EDGE = 1 / (2 * OSR * PERIOD)
ONE_EDGE_SHIFT_DB = (3.0, 0.7)

GARBLED = ["0.5", None, True, float("nan"), float("inf"), [0.5]]


# DAC estimate

def test_dac_estimate_against_the_hand_figure():
    assert noise.dac_jitter_db(64, 1 / 25.6e6, 0.5, 4.5e-12) == pytest.approx(-84.8, abs=0.05)


@pytest.mark.parametrize("narrow, wide", [(0.5, 0.75), (0.75, 1.0), (0.25, 0.5)])
def test_wider_pulse_gives_less_noise(narrow, wide):
    assert noise.dac_jitter_db(OSR, PERIOD, wide) < noise.dac_jitter_db(OSR, PERIOD, narrow)
    assert noise.dac_jitter_db(OSR, PERIOD, narrow) > noise.dac_jitter_db(OSR, PERIOD, wide)
    assert noise.dac_jitter_db(OSR, PERIOD, narrow) - noise.dac_jitter_db(OSR, PERIOD, wide) == pytest.approx(
        20 * math.log10(wide / narrow))


def test_dac_estimate_scales_with_the_jitter_and_the_oversampling_ratio():
    base = noise.dac_jitter_db(OSR, PERIOD, 0.5, 4.5e-12)
    assert noise.dac_jitter_db(OSR, PERIOD, 0.5, 9e-12) - base == pytest.approx(20 * math.log10(2))
    assert noise.dac_jitter_db(2 * OSR, PERIOD, 0.5, 4.5e-12) - base == pytest.approx(-10 * math.log10(2))


@pytest.mark.parametrize("duty", [1.0, 1e-9])
def test_duty_at_its_limits_is_taken(duty):
    assert math.isfinite(noise.dac_jitter_db(OSR, PERIOD, duty))


@pytest.mark.parametrize("osr, period, duty, sigma", [
    (OSR, PERIOD, 0.0, 4.5e-12),
    (OSR, PERIOD, 1 + 1e-9, 4.5e-12),
    (OSR, PERIOD, -0.5, 4.5e-12),
    (OSR, PERIOD, 0.5, -1e-18),
    (0.0, PERIOD, 0.5, 4.5e-12),
    (-64, PERIOD, 0.5, 4.5e-12),
    (OSR, 0.0, 0.5, 4.5e-12),
    (OSR, -PERIOD, 0.5, 4.5e-12),
])
def test_dac_estimate_refuses_values_past_its_guards(osr, period, duty, sigma):
    with pytest.raises(NoiseError):
        noise.dac_jitter_db(osr, period, duty, sigma)


def test_no_jitter_gives_no_noise():
    assert noise.dac_jitter_db(OSR, PERIOD, 0.5, 0.0) == -math.inf


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("garbled", GARBLED)
def test_dac_estimate_refuses_garbled_inputs(position, garbled):
    values = [OSR, PERIOD, 0.5, 4.5e-12]
    values[position] = garbled
    with pytest.raises(NoiseError):
        noise.dac_jitter_db(*values)


# LO term

@pytest.fixture(scope="module")
def lo_run():
    return noise.simulated_lo_jitter(OSR, PERIOD, noise.SIGMA, noise.K, POSITION)


def test_lo_term_against_the_commutated_sine(lo_run):
    assert abs(lo_run["noise_db"] - lo_run["estimate_db"]) <= noise.LO_AGREEMENT_DB, lo_run


def test_lo_term_against_the_commutated_sine_at_the_band_edge():
    found = noise.simulated_lo_jitter(OSR, PERIOD, noise.SIGMA, noise.K, 0.25, tone_bin=2040)
    assert abs(found["noise_db"] - found["estimate_db"]) <= noise.LO_AGREEMENT_DB, found


def test_lo_term_tone_follows_the_position_near_the_band_edge():
    # the noise itself does not depend on the position, so the tone alone carries the term
    readings = {position: noise.simulated_lo_jitter(OSR, PERIOD, noise.SIGMA, 1.0, position, tone_bin=2040)
                for position in (0.0, 0.5)}
    frequency = readings[0.0]["frequency_hz"]
    expected = (noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, 1.0, 0.5, frequency)
                - noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, 1.0, 0.0, frequency))
    found = 20 * math.log10(readings[0.0]["tone_amplitude"] / readings[0.5]["tone_amplitude"])
    assert abs(expected) > 0.1
    assert found == pytest.approx(expected, abs=1e-3)


def test_lo_term_scales_with_the_signal():
    full = noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, noise.K, POSITION, 0.0)
    assert noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, noise.K / 10, POSITION, 0.0) == pytest.approx(full - 20)
    assert noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, 0.0, POSITION, 0.0) == -math.inf

    # at full scale the LO term stays below the DAC term
    assert full < noise.dac_jitter_db(OSR, PERIOD, 0.5) - 3


def test_lo_term_at_a_low_tone_does_not_depend_on_the_position():
    values = [noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, 1.0, position, 0.0) for position in (0.0, 0.25, 0.75)]
    assert max(values) - min(values) < 1e-12
    assert values[0] == pytest.approx(10 * math.log10(math.pi ** 2 * noise.SIGMA ** 2 / (OSR * PERIOD ** 2)))


@pytest.mark.parametrize("position, frequency", [(0.0, 0.0), (1 - 1e-9, 0.0), (POSITION, BAND_EDGE),
                                                 (POSITION, -BAND_EDGE), (POSITION, 200e3)])
def test_lo_term_takes_values_at_its_limits(position, frequency):
    assert math.isfinite(noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, 0.5, position, frequency))


@pytest.mark.parametrize("changes", [
    {"position": 1.0}, {"position": -1e-9}, {"amplitude": -1e-6}, {"frequency": BAND_EDGE * (1 + 1e-9)},
    {"frequency": -BAND_EDGE * (1 + 1e-9)}, {"sigma": -1e-18}, {"osr": 0}, {"period": 0},
])
def test_lo_term_refuses_values_past_its_guards(changes):
    values = {"osr": OSR, "period": PERIOD, "sigma": noise.SIGMA, "amplitude": 0.5, "position": POSITION,
              "frequency": 0.0, **changes}
    with pytest.raises(NoiseError):
        noise.lo_jitter_db(**values)


@pytest.mark.parametrize("name", ["osr", "period", "sigma", "amplitude", "position", "frequency"])
@pytest.mark.parametrize("garbled", GARBLED)
def test_lo_term_refuses_garbled_inputs(name, garbled):
    values = {"osr": OSR, "period": PERIOD, "sigma": noise.SIGMA, "amplitude": 0.5, "position": POSITION,
              "frequency": 0.0, name: garbled}
    with pytest.raises(NoiseError):
        noise.lo_jitter_db(**values)


@pytest.mark.parametrize("changes", [{"tone_bin": 127}, {"clocks": 8}, {"position": 1.0}, {"amplitude": 0.0},
                                     {"seed": -1}, {"sigma": "4.5p"}])
def test_commutated_sine_refuses_bad_runs(changes):
    values = {"osr": OSR, "period": PERIOD, "sigma": noise.SIGMA, "amplitude": 0.5, "position": POSITION,
              "clocks": 16384, "tone_bin": 37, **changes}
    with pytest.raises(NoiseError):
        noise.simulated_lo_jitter(**values)


def test_total_is_the_power_sum():
    dac = noise.dac_jitter_db(OSR, PERIOD, 0.5)
    lo = noise.lo_jitter_db(OSR, PERIOD, noise.SIGMA, noise.K, POSITION, 1e5)
    total = noise.jitter_db(OSR, PERIOD, 0.5, noise.SIGMA, noise.K, POSITION, 1e5)
    assert total == pytest.approx(10 * math.log10(10 ** (dac / 10) + 10 ** (lo / 10)))
    assert noise.jitter_db(OSR, PERIOD, 0.5, noise.SIGMA, 0.0, POSITION, 0.0) == pytest.approx(dac)


def test_dbfs_amplitude():
    assert noise.dbfs_amplitude(-60, 0.73) == pytest.approx(0.73e-3)
    assert noise.dbfs_amplitude(0, 1.0) == 1.0


@pytest.mark.parametrize("level, k", [(-60, 0.0), (-60, 1 + 1e-9), (1e-9, 0.73), (-60, "0.73"), (None, 0.73)])
def test_dbfs_amplitude_refuses_values_past_its_guards(level, k):
    with pytest.raises(NoiseError):
        noise.dbfs_amplitude(level, k)


# jittered clocks

def parse_source(text):
    lines = text.splitlines()
    assert all(line.startswith("+") for line in lines[1:])
    match = re.fullmatch(r"(\S+) (\S+) 0 pwl\((.*)\)", " ".join(line.lstrip("+ ") for line in lines))
    assert match, text[:200]
    fields = match.group(3).split()
    return match.group(1), match.group(2), [float(item) for item in fields[0::2]], fields[1::2]


def test_same_seed_gives_the_same_clock():
    first = noise.jittered_clock(PERIOD, 200, 0.1e-9, seed=5).source("vclk", "clk")
    again = noise.jittered_clock(PERIOD, 200, 0.1e-9, seed=5).source("vclk", "clk")
    other = noise.jittered_clock(PERIOD, 200, 0.1e-9, seed=6).source("vclk", "clk")
    assert first == again
    assert first != other


@SIGNS
def test_clock_edges_carry_the_jitter(sign):
    clock = noise.jittered_clock(PERIOD, 20001, 0.1e-9, sigma=4.5e-12, seed=3)
    name, node, times, levels = parse_source(clock.source("vclk", "clk"))
    assert (name, node) == ("vclk", "clk")
    assert levels[0] == "0" and len(times) == 2 * 20001 + 1
    assert np.all(np.diff(times) > 0)

    # middle of each ramp against the ideal edge
    middles = (np.array(times[1::2]) + np.array(times[2::2])) / 2
    ideal = PERIOD / 2 + PERIOD / 2 * np.arange(20001)
    rms = float(np.sqrt(np.mean((middles - ideal) ** 2)))
    assert (rms == pytest.approx(sign * 4.5e-12, rel=0.03, abs=0)) == (sign == 1)
    assert np.array_equal(levels[1::4], ["0"] * len(levels[1::4]))
    assert np.array_equal(levels[2::4], ["{vdd}"] * len(levels[2::4]))
    assert np.array_equal(levels[3::4], ["{vdd}"] * len(levels[3::4]))
    assert np.array_equal(levels[4::4], ["0"] * len(levels[4::4]))


def test_clock_without_jitter_is_the_ideal_clock():
    clock = noise.jittered_clock(2 * PERIOD, 9, 0.1e-9, sigma=0.0, delay=0.75 * PERIOD)
    assert np.allclose(clock.edges, 0.75 * PERIOD + PERIOD * np.arange(9), rtol=0, atol=1e-18)
    _, _, times, _ = parse_source(clock.source("vlo", "lo"))
    assert np.allclose(times[1::2], clock.edges - 0.05e-9, rtol=0, atol=1e-18)
    assert np.allclose(times[2::2], clock.edges + 0.05e-9, rtol=0, atol=1e-18)


def test_source_lines_are_wrapped():
    text = noise.jittered_clock(PERIOD, 50, 0.1e-9).source("vclk", "clk", width=60)
    lines = text.splitlines()
    assert len(lines) > 10
    assert all(len(line) <= 60 for line in lines)
    assert lines[-1].endswith(")")


def critical_sigma(count, seed, period, rise):
    # the draws scale with sigma, so the first crossing follows from the unit draws
    unit = noise.edge_errors(count, 1.0, seed)
    closing = unit[:-1] - unit[1:]
    return (period / 2 - rise) / float(np.max(closing))


def test_clock_refuses_edges_that_cross():
    rise = 5e-9
    limit = critical_sigma(400, 9, PERIOD, rise)
    noise.jittered_clock(PERIOD, 400, rise, sigma=limit * 0.999, seed=9, delay=PERIOD)
    with pytest.raises(NoiseError, match="crosses"):
        noise.jittered_clock(PERIOD, 400, rise, sigma=limit * 1.001, seed=9, delay=PERIOD)


def test_clock_refuses_a_first_ramp_before_zero():
    noise.jittered_clock(PERIOD, 4, 1e-9, sigma=0.0, delay=0.5e-9 + 1e-15)
    with pytest.raises(NoiseError, match="not after 0 s"):
        noise.jittered_clock(PERIOD, 4, 1e-9, sigma=0.0, delay=0.5e-9)


@pytest.mark.parametrize("changes", [
    {"rise": 0.0}, {"rise": PERIOD / 2}, {"period": 0.0}, {"count": 0}, {"count": 2.5}, {"sigma": -1e-18},
    {"seed": -1}, {"seed": "1"}, {"high": ""}, {"high": "3.3 V"}, {"high": "{vdd})"}, {"high": 3.3},
    {"delay": float("nan")}, {"period": "39n"},
])
def test_clock_refuses_bad_values(changes):
    values = {"period": PERIOD, "count": 10, "rise": 0.1e-9, "sigma": 4.5e-12, "seed": 1, "high": "{vdd}", **changes}
    with pytest.raises(NoiseError):
        noise.jittered_clock(**values)


@pytest.mark.parametrize("name, node", [("iclk", "clk"), ("v clk", "clk"), ("vclk", ""), ("vclk", "a b"), (None, "clk")])
def test_source_refuses_bad_names(name, node):
    with pytest.raises(NoiseError):
        noise.jittered_clock(PERIOD, 4, 0.1e-9).source(name, node)


def test_ngspice_reads_the_clock(tmp_path):
    clock = noise.jittered_clock(PERIOD, 12, 1e-9, sigma=0.5e-9, seed=4)
    deck = "\n".join([
        "jittered clock read back through ngspice",
        ".param vdd=3.3",
        clock.source("vclk", "clk").rstrip(),
        "rload clk 0 1k",
        ".control",
        f"tran 10p {7 * PERIOD:.6g}",
        "set filetype=ascii",
        "write clock.raw v(clk)",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(deck, tmp_path, "clock")
    vectors = measure.read_raw(tmp_path / "clock.raw", ["time", "v(clk)"])
    time, voltage = vectors["time"], vectors["v(clk)"] - 1.65
    crossing = np.flatnonzero(np.sign(voltage[:-1]) != np.sign(voltage[1:]))
    found = time[crossing] - voltage[crossing] * np.diff(time)[crossing] / np.diff(voltage)[crossing]
    assert np.max(np.abs(found - clock.edges)) < 1e-13
    assert np.max(vectors["v(clk)"]) == pytest.approx(3.3)


@SIGNS
def test_edge_errors_rms_and_seed(sign):
    errors = noise.edge_errors(40000, 4.5e-12, 11)
    assert (float(np.std(errors)) == pytest.approx(sign * 4.5e-12, rel=0.03, abs=0)) == (sign == 1)
    assert np.array_equal(errors, noise.edge_errors(40000, 4.5e-12, 11))
    assert not np.array_equal(errors, noise.edge_errors(40000, 4.5e-12, 12))


# pulse widths

def test_pulse_scale_takes_both_edges():
    errors = np.array([7e-12, 1e-12, 3e-12, -2e-12, 5e-12])
    width = 0.5 * PERIOD
    found = noise.pulse_scale(errors, PERIOD, 0.5)
    assert found == pytest.approx([1 + 2e-12 / width, 1 + 7e-12 / width], rel=0, abs=1e-15)


def test_pulse_scale_refuses_a_pulse_that_closes_before_it_opens():
    width = 0.5 * PERIOD
    assert noise.pulse_scale(np.array([0.0, 0.0, -width * 0.999]), PERIOD, 0.5)[0] > 0
    with pytest.raises(NoiseError, match="closes before it opens"):
        noise.pulse_scale(np.array([0.0, 0.0, -width * 1.001]), PERIOD, 0.5)


@pytest.mark.parametrize("errors, period, duty", [
    (np.zeros(4), PERIOD, 0.5), (np.zeros(1), PERIOD, 0.5), (np.zeros((3, 3)), PERIOD, 0.5),
    (np.array([0.0, np.nan, 0.0]), PERIOD, 0.5), (np.zeros(3), 0.0, 0.5), (np.zeros(3), PERIOD, 0.0),
    (np.zeros(3), PERIOD, 1.5), (np.zeros(3), "39n", 0.5),
])
def test_pulse_scale_refuses_bad_values(errors, period, duty):
    with pytest.raises(NoiseError):
        noise.pulse_scale(errors, period, duty)


# discrete-time check

@pytest.fixture(scope="module")
def model():
    return noise.design_model()


@pytest.fixture(scope="module")
def dac_run(model):
    return noise.check_dac_jitter(model, OSR, PERIOD, noise.DUTY, noise.dbfs_amplitude(noise.CHECK_DBFS, noise.K))


def test_loop_jitter_noise_against_the_estimate(dac_run):
    assert abs(dac_run["jitter_db"] - dac_run["estimate_db"]) <= noise.DAC_AGREEMENT_DB, dac_run

    # the clean run must stand well below the jittered one for the difference to mean much
    assert dac_run["clean_db"] < dac_run["jitter_db"] - 10, dac_run


def test_loop_check_fails_without_jitter(model):
    with pytest.raises(NoiseError, match="no more in-band noise"):
        noise.check_dac_jitter(model, OSR, PERIOD, noise.DUTY, 1e-3, sigma=0.0, clocks=2048, records=2, tone_bin=7)


def test_comparison_refuses_a_missing_figure():
    with pytest.raises(NoiseError, match="no simulated jitter noise"):
        noise.compare_dac_jitter({"clean_db": -97.0}, OSR, PERIOD, 0.5)
    with pytest.raises(NoiseError, match="no simulated jitter noise"):
        noise.compare_dac_jitter({"jitter_db": "-84.7"}, OSR, PERIOD, 0.5)


@pytest.mark.parametrize("offset, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_comparison_limit(offset, passes):
    estimate = noise.dac_jitter_db(OSR, PERIOD, 0.5)
    found = {"jitter_db": estimate + offset}
    if passes:
        assert noise.compare_dac_jitter(found, OSR, PERIOD, 0.5)["estimate_db"] == estimate
    else:
        with pytest.raises(NoiseError, match="apart"):
            noise.compare_dac_jitter(found, OSR, PERIOD, 0.5)


@pytest.mark.parametrize("changes", [{"tone_bin": 127}, {"clocks": 8}, {"records": 0}, {"amplitude": 0.0},
                                     {"duty": 0.0}, {"sigma": -1e-18}, {"seed": None}])
def test_loop_check_refuses_bad_runs(model, changes):
    values = {"osr": OSR, "period": PERIOD, "duty": 0.5, "amplitude": 1e-3, "clocks": 16384, "records": 1,
              **changes}
    with pytest.raises(NoiseError):
        noise.simulated_dac_jitter(model, **values)


@pytest.fixture(scope="module")
def one_edge_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("jitter_one_edge")
    shutil.copytree(kit.ROOT / "jolif", folder / "jolif", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, check=True, capture_output=True)
    script = "\n".join([
        "import json, jolif",
        "from jolif import noise",
        "model = noise.design_model()",
        "amplitude = noise.dbfs_amplitude(noise.CHECK_DBFS, noise.K)",
        "period = 1 / noise.RATE",
        "found = noise.simulated_dac_jitter(model, noise.LOOP['osr'], period, noise.DUTY, amplitude)",
        "try:",
        "    noise.compare_dac_jitter(found, noise.LOOP['osr'], period, noise.DUTY)",
        "    found['check'] = 'passed'",
        "except noise.NoiseError as error:",
        "    found['check'] = str(error)",
        "found['module'] = noise.__file__",
        "print(json.dumps(found))",
    ])
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment, capture_output=True,
                          text=True, check=True)
    found = json.loads(done.stdout)
    assert Path(found["module"]).resolve() == (folder / "jolif" / "noise.py").resolve()
    return found


def test_one_edge_fault_moves_the_jitter_noise_by_3_db(dac_run, one_edge_run):
    shift, tolerance = ONE_EDGE_SHIFT_DB
    assert abs(dac_run["jitter_db"] - one_edge_run["jitter_db"] - shift) <= tolerance, (dac_run, one_edge_run)


def test_one_edge_fault_fails_the_check(one_edge_run):
    assert one_edge_run["check"] != "passed"
    assert "apart" in one_edge_run["check"], one_edge_run["check"]


def test_check_case_is_the_design_loop():
    chosen, _, _ = design.synthesis(spec.load(kit.ROOT / "designs" / "ifsdm.toml"))
    assert noise.LOOP["gain"] == chosen["gain"]
    assert noise.K == chosen["k"]
    assert noise.DUTY == chosen["loop"].duty
