import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jolif import measure
from jolif.measure import MeasureError

from signs import SIGNS

CASES = ROOT / "tests" / "cases" / "measure"
FCLK = 25.6e6


def resistor_current(time):
    return -2 * np.sin(2 * np.pi * 1e6 * time) / 1e3


def write_raw(path, time, vectors, title="synthetic commutated current"):
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'notype'}" for index, name in enumerate(names)]
    lines.append("Values:")
    text = "\n".join(lines) + "\n"
    point = " %d\t" + "\n\t".join(["%.15e"] * len(columns)) + "\n\n"
    rows = np.column_stack(columns).tolist()
    text += "".join(point % (index, *row) for index, row in enumerate(rows))
    Path(path).write_text(text)


def uneven_grid(stop, period, seed, step=0.1e-9, ramp=0.1e-9):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step) + 10)
    points = np.concatenate(([0.0], np.cumsum(steps)))
    edges = period * np.arange(1, int(stop / period) + 1)
    corners = np.concatenate((edges - ramp / 2, edges + ramp / 2))
    points = np.unique(np.concatenate((points[points < stop], corners[corners < stop], [stop])))
    return points


def commutated_current(time, period, tone, third, ramp=0.1e-9):
    position = time / period
    edge = np.round(position)
    distance = (time - edge * period) / ramp
    level = np.where(
        np.abs(distance) < 0.5,
        -2 * distance * (-1.0) ** (edge - 1),
        (-1.0) ** np.floor(position),
    )
    f_lo = 0.5 / period
    carrier = 1e-4 * np.cos(2 * np.pi * (f_lo + tone) * time + 0.4)
    carrier += third * 1e-4 * np.cos(2 * np.pi * (f_lo + 3 * tone) * time + 1.1)
    return level * carrier


def window_gain(angle):
    return abs(2 * np.sin(angle / 2) / angle)


def make_run(folder, nclk, nskip, kbb, hd3, offset=0.0, clocks=None, seed=7, step=0.1e-9, level_db=0.0, noise=0.0):
    period = 1 / FCLK
    clocks = nskip + nclk if clocks is None else clocks
    time = uneven_grid(clocks * period, period, seed, step)
    tone = (kbb + offset) * FCLK / nclk
    current = commutated_current(time, period, tone, 10 ** (hd3 / 20)) * 10 ** (level_db / 20)
    current += noise * np.random.default_rng(seed).standard_normal(len(time))
    write_raw(folder / "hd3.raw", time, {"idiff": current})

    # the carrier of 0.1 mA is vfs / rseries
    (folder / "run.sp").write_text(
        "mixer_hd3 synthetic run\n"
        f".param fclk={FCLK:.6g} nclk={nclk} nskip={nskip} kbb={kbb}\n"
        ".param vfs=1.25 rseries=12.5k\n"
        ".param vdd=3.0\n"
        ".end\n"
    )

    # integrate-and-dump gain of each tone on its carrier
    angle = 2 * np.pi * (kbb + offset) / nclk
    return hd3 + 20 * np.log10(window_gain(np.pi + 3 * angle) / window_gain(np.pi + angle))


def run_ngspice(folder, deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def run_post(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "benches/hd3.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def printed_figure(result):
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"hd3_db = (\S+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


# raw-file reader

@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    # raw files are never committed, so the committed deck is run afresh
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "resistor.sp", folder)
    run_ngspice(folder, "resistor.sp")
    return folder / "resistor.raw"


def test_reader_on_ngspice_output(ngspice_raw):
    vectors = measure.read_raw(ngspice_raw, ["time", "idiff"])
    time = vectors["time"]
    assert sorted(vectors) == ["idiff", "time"]
    assert len(time) == 258
    assert np.all(np.diff(time) > 0)
    assert np.ptp(np.diff(time)) > 1e-9
    assert time[-1] == 5e-6
    np.testing.assert_allclose(vectors["idiff"], resistor_current(time), rtol=0, atol=1e-15)


def test_writer_matches_ngspice_layout(tmp_path, ngspice_raw):
    vectors = measure.read_raw(ngspice_raw)
    write_raw(tmp_path / "copy.raw", vectors["time"], {"idiff": vectors["idiff"]},
              title="resistor fixture for the raw-file reader")

    def without_date(path):
        return [line for line in path.read_text().split("\n") if not line.startswith("Date:")]

    assert without_date(tmp_path / "copy.raw") == without_date(ngspice_raw)


def garble(text, case):
    lines = text.split("\n")
    if case == "truncated":
        return "\n".join(lines[: len(lines) // 2])
    if case == "non_numeric":
        return text.replace("\t-2.513273461404651e-06", "\t-2.51327346140465le-06", 1)
    if case == "nan_value":
        return text.replace("\t-2.513273461404651e-06", "\tnan", 1)
    if case == "complex":
        return text.replace("Flags: real", "Flags: complex")
    if case == "points_high":
        return text.replace("No. Points: 258", "No. Points: 259")
    if case == "points_low":
        return text.replace("No. Points: 258", "No. Points: 257")
    if case == "point_count_word":
        return text.replace("No. Points: 258", "No. Points: many")
    if case == "misaligned":
        return text.replace("\n 7\t", "\n 8\t", 1)
    if case == "no_values":
        return text.replace("Values:\n", "")
    if case == "binary":
        return text.split("Values:")[0] + "Binary:\n\x00\x01"
    if case == "two_plots":
        return text + text
    if case == "variable_garbled":
        return text.replace("\t1\tidiff\tnotype", "\tidiff")
    if case == "header_garbled":
        return text.replace("Flags: real", "Flags real")
    if case == "empty":
        return ""
    raise ValueError(case)


@pytest.mark.parametrize("case, message", [
    ("truncated", "truncated"),
    ("non_numeric", "non-numeric"),
    ("nan_value", "non-finite"),
    ("complex", "complex"),
    ("points_high", "truncated"),
    ("points_low", "more values"),
    ("point_count_word", "not an integer"),
    ("misaligned", "point 7"),
    ("no_values", "no Values"),
    ("binary", "binary"),
    ("two_plots", "more than one plot"),
    ("variable_garbled", "variable 1"),
    ("header_garbled", "not a header field"),
    ("empty", "no Values"),
])
def test_reader_rejects_garbled_file(tmp_path, ngspice_raw, case, message):
    path = tmp_path / "garbled.raw"
    path.write_text(garble(ngspice_raw.read_text(), case))
    with pytest.raises(MeasureError, match=message):
        measure.read_raw(path, ["time", "idiff"])


def test_reader_rejects_missing_vector(ngspice_raw):
    with pytest.raises(MeasureError, match="no vector iout"):
        measure.read_raw(ngspice_raw, ["time", "iout"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        measure.read_raw(tmp_path / "hd3.raw")


# deck parameters

NAMES = ["fclk", "nclk", "nskip", "kbb"]


def test_params_as_signoff_copies_them():
    values = measure.read_params(CASES / "params.sp", NAMES)
    assert values == {"fclk": 25.6e6, "nclk": 2048, "nskip": 16, "kbb": 5}
    assert measure.level_params(CASES / "params.sp") == (1.25, 12.5e3)


@pytest.mark.parametrize("case, message", [
    ("params_missing.sp", "no .param nclk"),
    ("params_garbled.sp", "kbb=\\{2\\+3\\} is not a number"),
    ("params_conflict.sp", "fclk is set to"),
    ("no_such_deck.sp", "No such file"),
])
def test_params_rejected(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_params(CASES / case, NAMES)


def clock_deck(folder, fclk="25.6e6", nskip="4", kbb="5"):
    path = folder / "run.sp"
    path.write_text(f"mixer_hd3 clock parameters\n.param fclk={fclk} nclk=256 nskip={nskip} kbb={kbb}\n.end\n")
    return path


@pytest.mark.parametrize("fclk, printed", [("0", "0"), ("-25.6e6", "-2.56e\\+07")])
def test_clock_needs_a_positive_frequency(tmp_path, fclk, printed):
    with pytest.raises(MeasureError, match=f"fclk={printed} must be positive"):
        measure.clock_params(clock_deck(tmp_path, fclk=fclk))


@pytest.mark.parametrize("nskip, passes", [("-1", False), ("0", True)])
def test_clock_skip_floor(tmp_path, nskip, passes):
    deck = clock_deck(tmp_path, nskip=nskip)
    if passes:
        assert measure.clock_params(deck) == (25.6e6, 256, 0, 5)
    else:
        with pytest.raises(MeasureError, match="nskip=-1 must be an integer of at least 0"):
            measure.clock_params(deck)


@pytest.mark.parametrize("kbb, passes", [("0", False), ("1", True)])
def test_clock_tone_bin_floor(tmp_path, kbb, passes):
    deck = clock_deck(tmp_path, kbb=kbb)
    if passes:
        assert measure.clock_params(deck) == (25.6e6, 256, 4, 1)
    else:
        with pytest.raises(MeasureError, match="kbb=0 must be an integer of at least 1"):
            measure.clock_params(deck)


def level_deck(folder, line):
    path = folder / "run.sp"
    path.write_text(f"mixer_hd3 level parameters\n.param fclk=25.6e6 nclk=256 nskip=4 kbb=5\n{line}\n.end\n")
    return path


@pytest.mark.parametrize("line, message", [
    (".param vfs=1.25", "no .param rseries"),
    ("", "no .param vfs, rseries"),
    (".param vfs=1,25 rseries=12.5k", "vfs=1,25 is not a number"),
    (".param vfs=1.25 rseries=12.5kk", "rseries=12.5kk is not a number"),
    (".param vfs=0 rseries=12.5k", "vfs=0 must be positive"),
    (".param vfs=1.25 rseries=-12.5k", "rseries=-12500 must be positive"),
])
def test_level_params_rejected(tmp_path, line, message):
    with pytest.raises(MeasureError, match=message):
        measure.level_params(level_deck(tmp_path, line))


def test_level_params_just_above_zero(tmp_path):
    assert measure.level_params(level_deck(tmp_path, ".param vfs=1e-3 rseries=1m")) == (1e-3, 1e-3)


# charge per clock

def test_charge_against_closed_form():
    generator = np.random.default_rng(11)
    period = 1 / FCLK
    skip, count = 3, 20
    stop = (skip + count + 0.4) * period

    # kinks away from the long gap
    gap = ((skip + 5.3) * period, (skip + 7.8) * period)
    kinks = generator.uniform(0, stop, 40)
    kinks = kinks[(kinks < gap[0]) | (kinks > gap[1])]
    slopes = generator.normal(0, 1e-3 / period, len(kinks))
    offset, slope = 2e-4, 3e-4 / period

    steps = generator.exponential(period / 3, 400)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[(time < stop) & ((time < gap[0]) | (time > gap[1]))]
    time = np.unique(np.concatenate((time, kinks, [stop])))
    assert np.ptp(np.diff(time)) > period

    def current(t):
        return offset + slope * t + np.sum(slopes * np.maximum(0, t[:, None] - kinks), axis=1)

    def charge(t):
        return offset * t + slope * t**2 / 2 + np.sum(slopes * np.maximum(0, t[:, None] - kinks) ** 2 / 2, axis=1)

    edges = period * np.arange(skip, skip + count + 1)
    expected = np.diff(charge(edges))
    result = measure.charge_per_clock(time, current(time), period, count, skip)
    assert len(result) == count
    np.testing.assert_allclose(result, expected, rtol=1e-9, atol=0)


def test_charge_of_constant_current_on_coarse_steps():
    time = np.array([0.0, 0.7, 2.2, 2.3, 5.0])
    result = measure.charge_per_clock(time, np.full(5, 2.0), 1.0, 4, 1)
    np.testing.assert_allclose(result, np.full(4, 2.0), rtol=1e-15)


@pytest.mark.parametrize("end", ["start", "stop"])
@pytest.mark.parametrize("gap, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_charge_coverage_at_each_end(end, gap, passes):
    time = np.linspace(2 + gap, 10, 101) if end == "start" else np.linspace(0, 10 - gap, 101)
    arguments = (time, np.ones_like(time), 1.0, 8, 2)
    if passes:
        np.testing.assert_allclose(measure.charge_per_clock(*arguments), np.ones(8), rtol=1e-5)
    else:
        with pytest.raises(MeasureError, match="record spans"):
            measure.charge_per_clock(*arguments)


def test_charge_rejects_time_out_of_order():
    time = np.array([0.0, 1.0, 0.9, 3.0])
    with pytest.raises(MeasureError, match="increasing"):
        measure.charge_per_clock(time, np.ones(4), 1.0, 2, 0)


# spectrum and hd3

def sine(length, tone_bin, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length + phase)


@pytest.mark.parametrize("a3", [0.02, -0.003])
def test_hd3_hand_calculation(a3):
    amplitude = 0.8
    x = sine(2048, 5, amplitude)
    y = x + a3 * x**3
    expected = 20 * np.log10(abs(a3) * amplitude**3 / 4 / (amplitude + 3 * a3 * amplitude**3 / 4))
    result = measure.hd3_db(measure.power_spectrum(y), 5)
    assert abs(result - expected) < 0.1


def test_tone_power_of_a_sine():
    power = measure.power_spectrum(sine(1024, 7, 0.5))
    assert measure.tone_power(power, 7) == pytest.approx(0.125, rel=1e-12)


@pytest.mark.parametrize("offset, passes", [
    (0.00100, True), (0.00108, False), (-0.00100, True), (-0.00108, False),
])
def test_coherence_just_past_the_limit(offset, passes):
    power = measure.power_spectrum(sine(2048, 5 + offset))
    if passes:
        assert measure.check_coherence(power, 5) < measure.LEAKAGE_LIMIT_DB
    else:
        with pytest.raises(MeasureError, match="tone bin 5 leaks"):
            measure.check_coherence(power, 5)


def spectrum_with(lines):
    power = np.full(1025, 1e-20)
    power[4:7] = [0.25, 1.0, 0.25]
    for index, value in lines.items():
        power[index] = value
    return power


@pytest.mark.parametrize("lines, worst", [({3: 1e-7, 7: 1e-9}, 3), ({3: 1e-9, 7: 1e-7}, 7)])
def test_coherence_takes_the_worse_side(lines, worst):
    with pytest.raises(MeasureError, match=f"leaks -71.8 dB into bin {worst} "):
        measure.check_coherence(spectrum_with(lines), 5)


def test_coherence_passes_with_both_sides_low():
    leakage = measure.check_coherence(spectrum_with({3: 1e-9, 7: 2e-9}), 5)
    assert leakage == pytest.approx(10 * np.log10(2e-9 / 1.5))


@pytest.mark.parametrize("spur, passes", [
    ({40: 0.9}, True), ({40: 1.1}, False), ({2: 0.9}, True), ({2: 1.1}, False),
])
def test_coherence_needs_the_tone_strongest(spur, passes):
    power = spectrum_with(spur)
    if passes:
        measure.check_coherence(power, 5)
    else:
        with pytest.raises(MeasureError, match="strongest line"):
            measure.check_coherence(power, 5)


def test_coherence_without_a_clear_bin():
    with pytest.raises(MeasureError, match="clear of harmonics"):
        measure.check_coherence(measure.power_spectrum(sine(256, 3)), 3)


@pytest.mark.parametrize("length, tone_bin, message", [
    (2048, 2, "outside bins"),
    (2048, 341, "third harmonic"),
    (8, 1, "at least 16"),
])
def test_spectrum_limits(length, tone_bin, message):
    with pytest.raises(MeasureError, match=message):
        measure.hd3_db(measure.power_spectrum(sine(length, tone_bin)), tone_bin)


def test_hd3_at_the_last_harmonic_bin():
    x = sine(2048, 340)
    power = measure.power_spectrum(x + 0.01 * x**3)
    assert measure.hd3_db(power, 340) == pytest.approx(20 * np.log10(0.0025 / 1.0075), abs=0.1)


def test_hd3_at_the_lowest_tone_bin():
    x = sine(2048, 4)
    power = measure.power_spectrum(x + 0.01 * x**3)
    assert measure.hd3_db(power, 4) == pytest.approx(20 * np.log10(0.0025 / 1.0075), abs=0.1)


def test_hd3_rejects_an_empty_record():
    with pytest.raises(MeasureError, match="no power"):
        measure.hd3_db(measure.power_spectrum(np.zeros(2048)), 5)


def test_hd3_rejects_a_harmonic_without_power():
    power = spectrum_with({})
    power[14:17] = 0.0
    assert measure.check_coherence(power, 5) < measure.LEAKAGE_LIMIT_DB
    with pytest.raises(MeasureError, match="no power at all at bin 15"):
        measure.hd3_db(power, 5)


# fundamental level

@SIGNS
def test_predicted_charge_against_hand(sign):
    # 2/pi 1.25 V / 23595.4731 ohm = 33.7257 uA at baseband, times Ts = 39.0625 ns gives
    # 1.317412 pC, and sin(x)/x at x = pi 4/1024 = 0.0122718 is 0.999975, so 1.317379 pC
    found = measure.predicted_charge(25.6e6, 1024, 4, 1.25, 23595.4731)
    assert (found == pytest.approx(sign * 1.317379e-12, rel=1e-6, abs=0)) == (sign == 1)


@pytest.mark.parametrize("error_db, passes", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_fundamental_just_inside_and_past_the_limit(error_db, passes):
    amplitude = 2e-12
    power = measure.power_spectrum(sine(1024, 5, amplitude))
    predicted = amplitude * 10 ** (-error_db / 20)
    if passes:
        assert measure.check_fundamental(power, 5, predicted) == pytest.approx(error_db, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=re.escape(f"{error_db:+.2f} dB from the")):
            measure.check_fundamental(power, 5, predicted)


def test_fundamental_without_power():
    with pytest.raises(MeasureError, match="no fundamental at tone bin 5"):
        measure.check_fundamental(np.zeros(513), 5, 1e-12)


# post script

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good_run")
    return folder, make_run(folder, nclk=256, nskip=4, kbb=5, hd3=-85.0)


def copy_run(good_run, folder):
    for name in ("run.sp", "hd3.raw"):
        shutil.copy(good_run[0] / name, folder)


def test_post_script_reads_known_hd3(good_run):
    assert abs(printed_figure(run_post(good_run[0])) - good_run[1]) < 0.2


def test_post_script_reads_larger_hd3(tmp_path):
    expected = make_run(tmp_path, nclk=256, nskip=4, kbb=5, hd3=-60.0)
    assert abs(printed_figure(run_post(tmp_path)) - expected) < 0.2


def test_post_script_on_the_bench_record(tmp_path):
    expected = make_run(tmp_path, nclk=2048, nskip=16, kbb=5, hd3=-85.0, step=0.3e-9)
    assert abs(printed_figure(run_post(tmp_path)) - expected) < 0.2


def test_post_script_on_an_ngspice_mixer(tmp_path):
    shutil.copy(CASES / "ideal_mixer.sp", tmp_path / "run.sp")
    run_ngspice(tmp_path, "run.sp")

    # cubic conductance, then the integrate-and-dump gain of each tone
    amplitude, a3 = 0.5, 0.04
    angle = 2 * np.pi * 5 / 128
    expected = 20 * np.log10(a3 * amplitude**3 / 4 / (amplitude + 3 * a3 * amplitude**3 / 4))
    expected += 20 * np.log10(window_gain(3 * np.pi + 3 * angle) / window_gain(np.pi + angle))
    assert abs(printed_figure(run_post(tmp_path)) - expected) < 0.2


def test_post_script_without_raw_file(tmp_path, good_run):
    copy_run(good_run, tmp_path)
    (tmp_path / "hd3.raw").unlink()
    assert_fails(run_post(tmp_path), "hd3.raw: No such file")


def test_post_script_without_run_deck(tmp_path, good_run):
    copy_run(good_run, tmp_path)
    (tmp_path / "run.sp").unlink()
    assert_fails(run_post(tmp_path), "run.sp: No such file")


def test_post_script_without_signoff_dir():
    assert_fails(run_post(None), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("case, message", [("truncated", "truncated"), ("non_numeric", "non-numeric")])
def test_post_script_on_garbled_raw(tmp_path, good_run, case, message):
    copy_run(good_run, tmp_path)
    path = tmp_path / "hd3.raw"
    text = path.read_text()
    if case == "truncated":
        text = text[: len(text) // 2]
    else:
        second = text.index("\n 1\t")
        text = text[:second] + "\n 1\t2.0e-1O" + text[text.index("\n", second + 1):]
    path.write_text(text)
    assert_fails(run_post(tmp_path), message)


@pytest.mark.parametrize("case, message", [
    ("params_missing.sp", "no .param nclk"),
    ("params_garbled.sp", "is not a number"),
    ("params_fraction.sp", "nclk=2048.5 must be an integer"),
])
def test_post_script_on_bad_params(tmp_path, good_run, case, message):
    copy_run(good_run, tmp_path)
    shutil.copy(CASES / case, tmp_path / "run.sp")
    assert_fails(run_post(tmp_path), message)


def test_post_script_reads_the_nominal_fundamental(good_run):
    fundamental, _ = measure.run_levels(good_run[0])

    # the images of the tone around fclk alias onto it with a weight of about 2 kbb / nclk
    assert fundamental == pytest.approx(20 * np.log10(1 - 2 * 5 / 256), abs=0.02)


@pytest.mark.parametrize("level_db, message", [
    (-6.0, "-6.3[0-9] dB from the"), (-60.0, "-60.3[0-9] dB from the"), (6.0, "\\+5.6[0-9] dB from the"),
])
def test_post_script_rejects_a_wrong_fundamental(tmp_path, level_db, message):
    make_run(tmp_path, nclk=256, nskip=4, kbb=5, hd3=-85.0, level_db=level_db)
    assert_fails(run_post(tmp_path), message)


def test_post_script_rejects_a_weak_linear_record(tmp_path):
    # 60 dB low, without distortion and with 1 pA of noise, it passes the -80 dB row on HD3 alone
    make_run(tmp_path, nclk=256, nskip=4, kbb=5, hd3=-400.0, level_db=-60.0, noise=1e-12)
    vectors = measure.read_raw(tmp_path / "hd3.raw", ["time", "idiff"])
    charge = measure.charge_per_clock(vectors["time"], vectors["idiff"], 1 / FCLK, 256, 4)
    assert measure.hd3_db(measure.power_spectrum(charge), 5) < -80
    assert_fails(run_post(tmp_path), "-60.3[0-9] dB from the")


@pytest.mark.parametrize("old, new, message", [
    (".param vfs=1.25 rseries=12.5k\n", "", "no .param vfs, rseries"),
    ("vfs=1.25", "vfs=1.2.5", "vfs=1.2.5 is not a number"),
])
def test_post_script_on_bad_level_params(tmp_path, good_run, old, new, message):
    copy_run(good_run, tmp_path)
    deck = tmp_path / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new))
    assert_fails(run_post(tmp_path), message)


def test_post_script_tone_off_bin(tmp_path):
    make_run(tmp_path, nclk=256, nskip=4, kbb=5, hd3=-85.0, offset=0.01)
    assert_fails(run_post(tmp_path), "tone bin 5 leaks -5[0-9].[0-9] dB")


def test_post_script_short_record(tmp_path):
    make_run(tmp_path, nclk=256, nskip=4, kbb=5, hd3=-85.0, clocks=259)
    assert_fails(run_post(tmp_path), "record spans")


# two-tone products

def two_tones(lower, upper, first_level=1.0, length=1024, bins=(6, 9)):
    index = np.arange(length)
    first, second = bins
    samples = first_level * np.sin(2 * np.pi * first * index / length + 0.2)
    samples += np.sin(2 * np.pi * second * index / length + 0.7)
    samples += lower * np.sin(2 * np.pi * (2 * first - second) * index / length + 1.1)
    samples += upper * np.sin(2 * np.pi * (2 * second - first) * index / length + 2.3)
    return measure.power_spectrum(samples)


@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-5), (3e-5, 1e-4)])
def test_im3_takes_the_worse_product(lower, upper):
    assert measure.im3_dbc(two_tones(lower, upper), 6, 9) == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("level_db, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_im3_tone_balance_just_past_the_limit(level_db, passes):
    power = two_tones(1e-4, 1e-4, first_level=10 ** (level_db / 20))
    if passes:
        measure.im3_dbc(power, 6, 9)
    else:
        with pytest.raises(MeasureError, match="tones differ"):
            measure.im3_dbc(power, 6, 9)


def test_im3_against_a_known_cubic():
    # y = x + a3 x^3 on two tones of amplitude A puts (3/4) a3 A^3 on 2f1 - f2 and 2f2 - f1,
    # against A + (9/4) a3 A^3 on each tone
    amplitude, a3 = 0.5, 0.01
    index = np.arange(1024)
    x = amplitude * (np.sin(2 * np.pi * 6 * index / 1024) + np.sin(2 * np.pi * 9 * index / 1024))
    expected = 20 * np.log10(0.75 * a3 * amplitude ** 3 / (amplitude + 2.25 * a3 * amplitude ** 3))
    assert measure.im3_dbc(measure.power_spectrum(x + a3 * x ** 3), 6, 9) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second, message", [
    (6, 8, "within two bins"), (9, 6, "positive and rising"), (0, 9, "positive and rising"), (4, 7, "outside bins"),
])
def test_im3_refuses_bins(first, second, message):
    with pytest.raises(MeasureError, match=message):
        measure.im3_dbc(two_tones(1e-4, 1e-4), first, second)


def test_im3_without_a_tone():
    index = np.arange(1024)
    power = measure.power_spectrum(np.sin(2 * np.pi * 6 * index / 1024) + 1e-4 * np.sin(2 * np.pi * 3 * index / 1024))
    with pytest.raises(MeasureError, match="tones differ|no power"):
        measure.im3_dbc(power, 6, 9)


def test_im3_without_a_product():
    power = np.zeros(513)
    power[5:8] = power[8:11] = [0.25, 0.5, 0.25]
    with pytest.raises(MeasureError, match="no power at all at product bin 3"):
        measure.im3_dbc(power, 6, 9)


def test_im3_with_a_stronger_spur():
    power = two_tones(1e-4, 1e-4)
    power[40] = 10.0
    with pytest.raises(MeasureError, match="strongest line is at bin 40"):
        measure.im3_dbc(power, 6, 9)


def test_im3_run_without_raw_file(tmp_path):
    (tmp_path / "run.sp").write_text("mixer_im3 synthetic\n.param fclk=25.6meg nclk=1024 nskip=16 kfirst=6 ksecond=9\n.end\n")
    with pytest.raises(MeasureError, match="im3.raw"):
        measure.run_im3(tmp_path)
