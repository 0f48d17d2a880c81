import math

import numpy as np
import pytest

from jolif import kit, measure, mixer, ngspice, peak, sizing, spec
from jolif.measure import MeasureError

from signs import SIGNS

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
RESULTS = kit.ROOT / "build" / "opamp1" / "peak.json"
CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sized(sized_design):
    return sized_design["mixer"], sized_design["opamp"]


@pytest.fixture(scope="module")
def bench(inputs, sized, tmp_path_factory):
    figures = peak.run_corners(inputs, *sized, tmp_path_factory.mktemp("peak"))
    peak.write(RESULTS, figures)
    print("\n" + peak.table(figures))
    return figures


# bench at every corner

# the output current's peaks come on the DAC and LO edges, above the sizing's peak, so xm5 and
# xm6 dip below the headroom at ff_cold
HEADROOM_MISS = {name: pytest.mark.xfail(reason=f"listed miss miss:test:opamp1_peak_headroom_{name}",
                                         raises=AssertionError, strict=True) for name in ("ff_cold",)}


@pytest.mark.parametrize("name", [pytest.param(name, marks=HEADROOM_MISS.get(name, ())) for name in CORNERS])
def test_output_branches_keep_headroom(bench, name):
    ratios = bench[name]["least_over_bias"]
    assert peak.short_branches(ratios) == [], f"{name}: least current over bias {ratios}"


@pytest.mark.parametrize("name", CORNERS)
def test_tones_arrive_at_every_corner(bench, name):
    levels = bench[name]["tone_levels_db"]
    for value in levels["mixer_db"] + levels["loop_db"]:
        assert abs(value) <= measure.FUNDAMENTAL_LIMIT_DB, f"{name}: {levels}"


def test_references_centred_on_vcm(inputs, sized):
    sizes_mixer, sizes_opamp = sized
    deck = peak.deck(inputs, sizes_mixer, sizes_opamp, kit.corner("tt"), clocks=64)
    refp = float(deck.split("vrefp refp 0 ")[1].split()[0])
    refn = float(deck.split("vrefn refn 0 ")[1].split()[0])
    assert (refp + refn) / 2 == pytest.approx(sizes_mixer["vcm"], abs=1e-8)

    # mean DAC current against the commutated input current at the DAC-equivalent amplitude
    surroundings = sizes_opamp["loop"]
    dac_amplitude = surroundings["dac_amplitude"]
    rdac = surroundings["rdac"]
    assert surroundings["duty"] * (refp - refn) / rdac == pytest.approx(
        2 / math.pi * dac_amplitude / surroundings["series"], rel=1e-8)


def test_bench_on_a_missing_kit_fails(inputs, sized, tmp_path):
    corner = kit.Corner("tt", "nokit", 3.3, 27.0)
    with pytest.raises(ngspice.SimulationError):
        peak.run(inputs, *sized, corner, tmp_path, clocks=64)


# headroom and least current

@pytest.mark.parametrize("ratio, short", [(0.3001, []), (0.3, []), (0.2999, ["xm5"])])
def test_headroom_just_past_the_bound(ratio, short):
    ratios = {"xm5": ratio, "xm6": 0.9, "xm7": 0.95, "xm8": 0.95}
    assert peak.short_branches(ratios) == short


@pytest.mark.parametrize("current", [[30e-6, 80e-6, 100e-6, 120e-6], [120e-6, 100e-6, 80e-6, 30e-6]])
def test_least_current_in_either_order(current):
    assert peak.least_ratio(current, 100e-6) == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("bias", [0.0, -1e-6])
def test_branch_without_bias_fails(bias):
    with pytest.raises(MeasureError, match="bias"):
        peak.least_ratio([30e-6, 40e-6], bias)


# synthetic records: an ideal integrator and first-order loop written as ngspice writes them

FCLK = 25.6e6
PERIOD = 1 / FCLK
CLOCKS = 512
SKIP = 4
BINS = (6, 9)
POINTS = 16
VCM = 1.0
VDD = 3.3
RSERIES = 24e3
VTONE = 0.625
CAPACITOR = 3e-12
BIAS = 124e-6
PULSE = 2 * 0.9947 / RSERIES


def synthetic(scale=1.0, dip=50e-6, dip_clock=SKIP + CLOCKS // 2):
    count = (SKIP + CLOCKS) * POINTS + POINTS // 2 + 1
    time = np.arange(count) * PERIOD / POINTS
    mixer_current = scale * 2 / math.pi * VTONE / RSERIES * sum(
        np.cos(2 * math.pi * tone * FCLK / CLOCKS * time) for tone in BINS)
    dac = np.zeros(count)
    level = np.zeros(count)
    state = 0.0
    for clock in range(SKIP + CLOCKS + 1):
        first = clock * POINTS
        sign = 1.0 if state > 0 else -1.0
        dac[first + POINTS // 2:first + POINTS] = sign * PULSE
        level[first:first + POINTS] = 1.0 if sign > 0 else 0.0
        last = min(first + POINTS, count - 1)
        total = mixer_current[first:last + 1] + dac[first:last + 1]
        state -= np.sum((total[1:] + total[:-1]) / 2) * (PERIOD / POINTS) / CAPACITOR
    capacitor = mixer_current + dac
    differential = -np.concatenate(([0.0], np.cumsum((capacitor[1:] + capacitor[:-1]) / 2 * np.diff(time)))) / CAPACITOR
    output = capacitor / 2
    vectors = {
        "time": time, "v(outp)": VCM + differential / 2, "v(outn)": VCM - differential / 2, "v(q)": level,
        "imix": mixer_current, "idac": dac, "icap": capacitor, "i(voutp)": output, "i(voutn)": -output,
    }
    for name in peak.BRANCHES:
        vectors[peak.device_vector(name)] = np.full(count, BIAS)
    vectors[peak.device_vector("xm5")][dip_clock * POINTS] = BIAS - dip
    return vectors


def write_record(folder, vectors, params=None):
    folder.mkdir(parents=True, exist_ok=True)
    params = params or {"fclk": FCLK, "nclk": CLOCKS, "nskip": SKIP, "kfirst": BINS[0], "ksecond": BINS[1],
                        "vtone": VTONE, "rseries": RSERIES, "vcmref": VCM, "margin": peak.RAIL_MARGIN_V, "vdd": VDD}
    (folder / "run.sp").write_text("synthetic opamp1_peak record\n"
                                   + "".join(f".param {key}={value:.12g}\n" for key, value in params.items())
                                   + ".end\n")
    names = list(vectors)
    count = len(vectors["time"])
    lines = ["Title: synthetic opamp1_peak record", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    (folder / "peak.raw").write_text("\n".join(lines) + "\n")
    return folder


@SIGNS
def test_synthetic_record_reads(tmp_path, sign):
    figures = peak.read(write_record(tmp_path, synthetic()))
    for value in figures["tone_levels_db"]["mixer_db"] + figures["tone_levels_db"]["loop_db"]:
        assert abs(value) < 0.01
    assert figures["least_over_bias"]["xm5"] == pytest.approx(1 - 50e-6 / BIAS, rel=1e-9)
    assert figures["least_over_bias"]["xm7"] == pytest.approx(1.0, rel=1e-12)
    assert (figures["dac_response_c"][0] == pytest.approx(sign * PULSE * PERIOD / 2, rel=0.05, abs=0)) == (sign == 1)
    assert figures["im3_dbc"]["loop"] < -140


@pytest.mark.parametrize("dip_clock", [SKIP, SKIP + CLOCKS])
def test_least_current_at_either_end_of_the_record(tmp_path, dip_clock):
    figures = peak.read(write_record(tmp_path, synthetic(dip=70e-6, dip_clock=dip_clock)))
    assert figures["least_a"]["xm5"] == pytest.approx(BIAS - 70e-6, rel=1e-12)
    assert figures["least_a"]["xm6"] == pytest.approx(BIAS, rel=1e-12)


def test_dip_during_start_up_is_left_out(tmp_path):
    figures = peak.read(write_record(tmp_path, synthetic(dip=70e-6, dip_clock=SKIP - 1)))
    assert figures["least_over_bias"]["xm5"] == pytest.approx(1.0, rel=1e-12)


def test_tones_six_db_low_fail(tmp_path):
    with pytest.raises(MeasureError, match="fundamental"):
        peak.read(write_record(tmp_path, synthetic(scale=0.5)))


def test_dead_stimulus_fails(tmp_path):
    with pytest.raises(MeasureError):
        peak.read(write_record(tmp_path, synthetic(scale=0.0)))


@pytest.mark.parametrize("name", ["i(voutn)", "v(q)", "icap", "i(@m.xop.xm6.msky130_fd_pr__nfet_g5v0d10v5[id])"])
def test_record_missing_a_vector_fails(tmp_path, name):
    vectors = synthetic()
    del vectors[name]
    with pytest.raises(MeasureError, match="no vector"):
        peak.read(write_record(tmp_path, vectors))


def test_garbled_record_fails(tmp_path):
    folder = write_record(tmp_path, synthetic())
    path = folder / "peak.raw"
    lines = path.read_text().split("\n")
    row = len(lines) // 2
    lines[row] = "\t1.0e-0x4"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-numeric"):
        peak.read(folder)


def test_truncated_record_fails(tmp_path):
    folder = write_record(tmp_path, synthetic())
    path = folder / "peak.raw"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        peak.read(folder)


@pytest.mark.parametrize("name", ["peak.raw", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folder = write_record(tmp_path, synthetic())
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        peak.read(folder)


def test_deck_without_a_parameter_fails(tmp_path):
    params = {"fclk": FCLK, "nclk": CLOCKS, "nskip": SKIP, "kfirst": BINS[0], "ksecond": BINS[1],
              "vtone": VTONE, "vcmref": VCM, "margin": peak.RAIL_MARGIN_V, "vdd": VDD}
    with pytest.raises(MeasureError, match="rseries"):
        peak.read(write_record(tmp_path, synthetic(), params))


@pytest.mark.parametrize("offset, fails", [(VDD - VCM - peak.RAIL_MARGIN_V - 1e-3, False),
                                           (VDD - VCM - peak.RAIL_MARGIN_V + 1e-3, True)])
def test_integrator_at_a_rail_fails(tmp_path, offset, fails):
    vectors = synthetic()
    excursion = vectors["v(outp)"].copy()
    excursion[len(excursion) // 2] = VCM + offset
    vectors["v(outp)"] = excursion
    folder = write_record(tmp_path, vectors)
    if fails:
        with pytest.raises(MeasureError, match="bounded"):
            peak.read(folder)
    else:
        peak.read(folder)


def test_op_point_away_from_vcm_fails(tmp_path):
    vectors = synthetic()
    vectors["v(outp)"][0] = VCM + 2 * peak.OP_OFFSET_V
    with pytest.raises(MeasureError, match="op point"):
        peak.read(write_record(tmp_path, vectors))


def test_unclear_dac_sign_fails(tmp_path):
    vectors = synthetic()
    middle = (SKIP + 10 + 0.75) * POINTS
    vectors["v(q)"][int(middle) - 2:int(middle) + 3] = 0.5
    with pytest.raises(MeasureError, match="logic level"):
        peak.read(write_record(tmp_path, vectors))


def test_inverted_loop_sign_fails(tmp_path):
    vectors = synthetic()
    vectors["v(q)"] = 1.0 - vectors["v(q)"]
    with pytest.raises(MeasureError, match="sign is wrong"):
        peak.read(write_record(tmp_path, vectors))
