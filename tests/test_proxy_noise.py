import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jolif import kit, measure, ngspice, noise, proxy, spec

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
SIZES = kit.ROOT / "tests" / "cases" / "proxy" / "sizes.json"
PERIOD = 1 / 25.6e6
OSR = 64

# clocks of the density record, which put 1024 bins in the band
DENSITY_CLOCKS = 2 ** 17

# clocks of the short runs of the proxy at the reference settings
SHORT = 8


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def parts():
    return proxy.from_sizes(json.loads(SIZES.read_text()))


# what ngspice 45 does with a trrandom source

RESISTOR = """trrandom alone
.options seed=1
vn a 0 dc 0 {source}
r1 a 0 1k
.control
tran 1n 1u 0 100n
rusage tranpoints traniter accept rejected
print v(a)[{first}] v(a)[{second}]
.endc
.end
"""


def accepted(source, folder, first=0, second=0):
    output = ngspice.run(RESISTOR.format(source=source, first=first, second=second), folder)
    return int(re.search(r"^Accepted timepoints = (\d+)", output, re.MULTILINE).group(1)), output


def test_every_sample_change_is_a_break_point(tmp_path):
    # 1 us of a resistor with a 100 ns largest step, so only the source's changes add points
    still, _ = accepted("", tmp_path / "dc")
    counts = [accepted(f"trrandom(2 {step}n 0 1 0)", tmp_path / str(step))[0] for step in (50, 20, 10)]
    assert still < 30
    assert counts[0] - still >= 20 and counts[1] - still >= 50 and counts[2] - still >= 100
    assert counts[0] < counts[1] < counts[2]


def test_trrandom_holds_each_sample_until_the_next(tmp_path):
    deck = """trrandom hold
.options seed=1
vn a 0 dc 0 trrandom(2 10n 0 1 0)
r1 a 0 1k
vm b 0 dc 0 trnoise(1 10n 0 0)
r2 b 0 1k
.control
tran 1n 30n 0 1n
wrdata held v(a) v(b)
.endc
.end
"""
    ngspice.run(deck, tmp_path)
    table = np.loadtxt(tmp_path / "held")
    times, held, interpolated = table[:, 0], table[:, 1], table[:, 3]
    inside = (times > 10.05e-9) & (times < 19.95e-9)
    assert inside.sum() >= 5
    assert np.ptp(held[inside]) == 0 and held[inside][0] != 0
    assert np.ptp(interpolated[inside]) > 0

    # the point on the break still holds the sample before it
    at_break = np.flatnonzero(np.isclose(times, 10e-9, rtol=0, atol=1e-15))
    assert at_break.size == 1 and held[at_break[0]] == held[(times > 1e-9) & (times < 9.9e-9)][0]


def draws(seed, folder):
    deck = RESISTOR.replace(".options seed=1", f".options seed={seed}").format(
        source="trrandom(2 100n 0 1 0)", first=5, second=25)
    output = ngspice.run(deck, folder)
    return re.findall(r"^v\(a\)\[\d+\] = (\S+)", output, re.MULTILINE)


def test_another_seed_draws_other_samples(tmp_path):
    first, again, other = draws(1, tmp_path / "1"), draws(1, tmp_path / "again"), draws(2, tmp_path / "2")
    assert len(first) == 2 and first == again and first != other


def test_draw_does_not_follow_the_time_steps(tmp_path):
    deck = """trrandom under two tolerances
.options seed=1 interp reltol={reltol} trtol={trtol}
vn a 0 dc 0 trrandom(2 10n 0 1 0)
r1 a b 1k
c1 b 0 10p
.control
tran 5n 1u 0 5n
rusage accept
wrdata held v(a)
.endc
.end
"""
    samples, points = [], []
    for index, (reltol, trtol) in enumerate(((1e-4, 1), (1e-2, 50))):
        output = ngspice.run(deck.format(reltol=reltol, trtol=trtol), tmp_path / str(index))
        points.append(int(re.search(r"^Accepted timepoints = (\d+)", output, re.MULTILINE).group(1)))
        table = np.loadtxt(tmp_path / str(index) / "held")

        # odd multiples of 5 ns lie in the middle of each 10 ns hold
        samples.append(table[1::2, 1])
    assert points[0] > points[1]
    assert samples[0].size == 100 and np.array_equal(samples[0], samples[1])


# the proxy at the reference settings: two runs of one deck, and one with another seed

@pytest.fixture(scope="module")
def repeated(inputs, parts, tmp_path_factory):
    text = proxy.deck(inputs, parts, kit.corner("tt"), clocks=SHORT, startup=0, settings=proxy.REFERENCE)
    other = text.replace(f".options seed={proxy.NOISE_SEED} ", ".options seed=2 ", 1)
    assert other != text
    folder = tmp_path_factory.mktemp("repeated")
    names = ("first", "second", "other")
    with ThreadPoolExecutor(max_workers=ngspice.workers(2)) as pool:
        list(pool.map(proxy.run, (text, text, other), [folder / name for name in names]))
    return {name: folder / name for name in names}


def saved(folder):
    return measure.read_raw(folder / "proxy.raw", ("time",) + proxy.SAVED)


def test_two_runs_of_one_deck_give_the_same_bitstream(repeated):
    first = proxy.read_loop(repeated["first"], 3.3, PERIOD, 0, SHORT)
    second = proxy.read_loop(repeated["second"], 3.3, PERIOD, 0, SHORT)
    assert first["bits"] == second["bits"] and first == second
    vectors = saved(repeated["first"]), saved(repeated["second"])
    for name in ("time",) + proxy.SAVED:
        assert np.array_equal(vectors[0][name], vectors[1][name]), name


def test_another_seed_moves_the_states(repeated):
    first, other = saved(repeated["first"]), saved(repeated["other"])
    times = np.linspace(PERIOD, (SHORT + 0.5) * PERIOD, 400)
    moved = np.interp(times, first["time"], first["v(o1p)"]) - np.interp(times, other["time"], other["v(o1p)"])
    assert np.max(np.abs(moved)) > 1e-7


def test_two_grids_stop_ngspice_where_they_meet(inputs, parts, tmp_path):
    # the DAC and opamp sources on a grid of Ts, the input's on Ts/4, so the two meet every clock
    text = proxy.deck(inputs, parts, kit.corner("tt"), clocks=4, startup=0, settings=proxy.REFERENCE)
    quarter, clock = f"trrandom(2 {PERIOD / 4:.9g} 0 ", f"trrandom(2 {PERIOD:.9g} 0 "
    mixed = re.sub(r"^(vn(dac|op) .*)" + re.escape(quarter), lambda match: match.group(1) + clock, text,
                   flags=re.MULTILINE)
    assert mixed.count(clock) == 2 and mixed.count(quarter) == 1
    with pytest.raises(proxy.ProxyError, match="grids"):
        proxy.noise_sources(mixed)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        proxy.run(mixed, tmp_path)


# density where the loop takes each source

def read_binary_raw(path):
    data = path.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    table = np.frombuffer(body, dtype=np.float64).reshape(-1, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def source_samples(text, folder, clocks):
    """The samples that ngspice draws for each noise source of a deck, alone and with its seed."""
    found = proxy.noise_sources(text)
    grid = next(iter(found["sources"].values()))
    lines = [f"noise sources of the proxy, {clocks} clocks", f".options seed={found['seed']} interp"]
    for index, (name, item) in enumerate(found["sources"].items()):
        lines += [f"{name} n{index} 0 dc 0 trrandom(2 {item['step']!r} {item['delay']!r} {item['sigma']!r} 0)",
                  f"r{index} n{index} 0 1k"]
    eighth = PERIOD / 8
    lines += [".control", f"tran {eighth!r} {(clocks + 1) * PERIOD!r} 0 {eighth!r}", "set filetype=binary",
              "write noise.raw " + " ".join(f"v(n{index})" for index in range(len(found["sources"]))),
              ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, max_seconds=600)
    vectors = read_binary_raw(folder / "noise.raw")

    # one sample a grid step, read in the middle of its hold, where interp needs no neighbour
    count = int((clocks * PERIOD - grid["delay"]) / grid["step"]) + 1
    middles = grid["delay"] + (np.arange(count) + 0.5) * grid["step"]
    index = np.searchsorted(vectors["time"], middles - eighth / 4)
    assert np.allclose(vectors["time"][index], middles, rtol=0, atol=1e-12)
    return grid, {name: vectors[f"v(n{number})"][index] for number, name in enumerate(found["sources"])}


@pytest.fixture(scope="module")
def densities(inputs, parts, repeated, tmp_path_factory):
    text = proxy.REFERENCE_DECK.read_text()
    grid, samples = source_samples(text, tmp_path_factory.mktemp("density"), DENSITY_CLOCKS)
    lo = proxy.lo_clock(PERIOD, DENSITY_CLOCKS + 2)
    delays = proxy.switch_delays(repeated["first"], proxy.lo_clock(PERIOD, SHORT), 3.3)
    return {"grid": grid, "samples": samples, "switching": proxy.commutation(lo, delays), "delays": delays,
            "expected": dict(zip(("vnin", "vndac", "vnop"), proxy.noise_densities(parts).values()))}


def density(densities, name, scale=1.0, switching=True, grid=None):
    step, delay = grid or (densities["grid"]["step"], densities["grid"]["delay"])
    means = proxy.clock_means(scale * densities["samples"][name], step, delay, PERIOD, DENSITY_CLOCKS,
                              densities["switching"] if switching else None)
    return proxy.in_band_density(means, PERIOD, OSR)


def test_switches_open_and_close_within_a_nanosecond_of_the_lo(densities):
    delays = densities["delays"]
    assert 0.2e-9 < delays["rising_off"] < 0.3e-9 and 0.5e-9 < delays["rising_on"] < 0.6e-9
    assert 0.2e-9 < delays["falling_off"] < 0.3e-9 and 0.5e-9 < delays["falling_on"] < 0.6e-9


@pytest.mark.parametrize("name, behind", [("vnin", False), ("vndac", True), ("vnop", True)])
def test_density_where_the_loop_takes_each_source(densities, name, behind):
    # the input resistors' noise sits ahead of the mixer, so the loop takes it commutated
    found = density(densities, name, switching=not behind)
    proxy.check_density(found, densities["expected"][name])


@pytest.mark.parametrize("name", ["vnin", "vndac", "vnop"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_source_at_twice_or_half_its_amplitude_fails(densities, name, scale):
    found = density(densities, name, scale, switching=name == "vnin")
    with pytest.raises(proxy.ProxyError, match="dB apart"):
        proxy.check_density(found, densities["expected"][name])


def test_input_noise_held_a_clock_ahead_of_the_mixer_reads_6_db_low(densities):
    # every fourth sample of the quarter grid, at half its rms, is a draw held for a clock from
    # the falling clock edge, so the LO transition falls inside each hold
    held = densities["samples"]["vnin"][::4] / 2
    means = proxy.clock_means(held, PERIOD, 0.0, PERIOD, DENSITY_CLOCKS, densities["switching"])
    found = proxy.in_band_density(means, PERIOD, OSR)
    miss = 20 * math.log10(found / densities["expected"]["vnin"])
    assert -7.0 < miss < -5.5
    with pytest.raises(proxy.ProxyError, match="dB apart"):
        proxy.check_density(found, densities["expected"]["vnin"])


@pytest.fixture(scope="module")
def clock_grid(inputs, parts, densities, tmp_path_factory):
    text = proxy.deck(inputs, parts, kit.corner("tt"), clocks=SHORT, startup=0, settings=proxy.LEVERS["clock_noise"])
    grid, samples = source_samples(text, tmp_path_factory.mktemp("clock_grid"), DENSITY_CLOCKS)
    return dict(densities, grid=grid, samples=samples)


@pytest.mark.parametrize("name", ["vnin", "vndac", "vnop"])
def test_density_on_the_clock_grid_behind_the_mixer(clock_grid, name):
    assert (clock_grid["grid"]["step"], clock_grid["grid"]["delay"]) == pytest.approx((PERIOD, 0.75 * PERIOD))
    proxy.check_density(density(clock_grid, name, switching=False), clock_grid["expected"][name])


def test_clock_grid_ahead_of_the_mixer_fails(clock_grid):
    # each sample is held across an LO transition near its middle, so commutation nearly cancels it
    found = density(clock_grid, "vnin", switching=True)
    assert 20 * math.log10(found / clock_grid["expected"]["vnin"]) < -20
    with pytest.raises(proxy.ProxyError, match="dB apart"):
        proxy.check_density(found, clock_grid["expected"]["vnin"])


@pytest.mark.parametrize("found, expected", [(1.0, 10 ** (0.5 / 20) * 0.9999), (1.0, 10 ** (-0.5 / 20) * 1.0001)])
def test_density_check_passes_inside_its_tolerance(found, expected):
    assert abs(proxy.check_density(found, expected)) < 0.5


@pytest.mark.parametrize("found, expected", [(1.0, 10 ** (0.5 / 20) * 1.0001), (1.0, 10 ** (-0.5 / 20) * 0.9999),
                                             (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_density_check_fails_just_past_its_tolerance(found, expected):
    with pytest.raises(proxy.ProxyError):
        proxy.check_density(found, expected)


def test_clock_means_of_a_known_train():
    # samples of a quarter clock, the third clock's sign turned by a switch at its middle
    values = np.arange(1.0, 13.0)
    means = proxy.clock_means(values, PERIOD / 4, 0.0, PERIOD, 3)
    assert np.allclose(means, [2.5, 6.5, 10.5])
    switching = (np.array([2.5 * PERIOD]), np.array([1.0]))
    assert np.allclose(proxy.clock_means(values, PERIOD / 4, 0.0, PERIOD, 3, switching), [-2.5, -6.5, 1.0])
    late = proxy.clock_means(np.ones(4), PERIOD, 0.75 * PERIOD, PERIOD, 3)
    assert np.allclose(late, [0.25, 1.0, 1.0])


def test_clock_means_refuse_a_short_train():
    with pytest.raises(proxy.ProxyError, match="do not cover"):
        proxy.clock_means(np.ones(11), PERIOD / 4, 0.0, PERIOD, 3)


def test_in_band_density_of_a_short_or_broken_record_refused():
    with pytest.raises(proxy.ProxyError, match="fewer than 16"):
        proxy.in_band_density(np.ones(2047), PERIOD, OSR)
    record = np.ones(4096)
    record[7] = np.nan
    with pytest.raises(proxy.ProxyError):
        proxy.in_band_density(record, PERIOD, OSR)


def test_switch_delays_refuse_a_run_without_the_lo(repeated, tmp_path):
    lo = proxy.lo_clock(PERIOD, SHORT)
    late = noise.Clock(lo.period, lo.delay + 20 * PERIOD, lo.rise, lo.high, lo.errors, lo.points)
    with pytest.raises(proxy.ProxyError, match="crossing"):
        proxy.switch_delays(repeated["first"], late, 3.3)
    with pytest.raises(measure.MeasureError):
        proxy.switch_delays(tmp_path, lo, 3.3)


# where the quarter grid lands against the deck's clock and LO corners

def test_quarter_grid_lands_inside_the_ramps_or_far_from_them():
    total = proxy.STARTUP + proxy.RECORD
    clk = noise.jittered_clock(PERIOD, 2 * total + 1, proxy.EDGE, seed=proxy.CLK_SEED)
    clocks = (clk, proxy.lo_clock(PERIOD, total))
    corners = np.array(sorted(time for clock in clocks for time, _ in clock.points[1:]))

    # from the first LO transition's clock to the last clock
    steps = np.arange(4, 4 * total)
    grid = steps * PERIOD / 4
    after = np.clip(np.searchsorted(corners, grid), 1, corners.size - 1)
    nearest = np.minimum(np.abs(corners[after] - grid), np.abs(corners[after - 1] - grid))
    phase = steps % 4
    edged = nearest[phase != 3]
    assert 30e-12 < edged.min() and edged.max() < 51e-12
    assert nearest[phase == 3].min() > 9e-9
