import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jolif import gmid, kit, loop, mixer, ngspice, rules, spice
from jolif import ntf as ntfs
from jolif.errors import JolifError
from jolif.geometry import MIM_MODEL, finger_count, mim_capacitance, mim_parameters, mos_parameters, snap

BOLTZMANN = 1.380649e-23
FINGER_W_MAX_UM = 10.0

# opamp outputs swing at most 0.8 V from their common mode, and the loop keeps 70 % of it
SWING_V = 0.8
SWING_USED = 0.7

# each output branch keeps this share of its bias at the peak output current
HEADROOM = 0.3

# opamp 1 noise, in band against the DAC-equivalent amplitude; the pair's gm is set for half of
# it in thermal noise, leaving the other half to the flicker noise of the thick-oxide devices
OPAMP_NOISE_DB = -94.0
THERMAL_SHARE_DB = OPAMP_NOISE_DB - 10 * math.log10(2)

# the loop runs at fs, so the opamp's unity-gain frequency under its real load must be a few
# times fs; the Miller capacitor is set for this at the corner with the least input gm
UNITY_GAIN_TIMES_FS = 2.5

# summing capacitor, comparator and wiring seen at each output of opamp 1, an allowance
OUTPUT_LOAD_F = 1e-12

# sw_cap_mim_ca of the kit's cap_mim_m3_1 at the typical corner, per um2
MIM_F_PER_UM2 = 2e-15

# width of the one switch swept for the nulling resistance
NULLING_REFERENCE_W = 1.0

# the bias reference that the testbench sinks from ibias, fixed across corners
IBIAS_A = 10e-6

# inversion level and length of each role; mirrors of the bias reference share its length
# and density, so their currents follow the reference at every corner
ROLES = {
    "pair": {"device": gmid.PFET, "gm_id": 14.0, "l": 2.0},
    "load": {"device": gmid.NFET, "gm_id": 4.0, "l": 4.0},
    "driver": {"device": gmid.NFET, "gm_id": 8.0, "l": 1.0},
    "mirror": {"device": gmid.PFET, "gm_id": 8.0, "l": 1.0},
    "sense": {"device": gmid.PFET, "gm_id": 10.0, "l": 1.0},
    "sense_load": {"device": gmid.NFET, "gm_id": 4.0, "l": 4.0},
    "nulling": {"device": gmid.NFET, "l": 0.5},
}

# operating voltages of the tables' lookups (magnitudes)
VCM = mixer.VCM
VDS_PAIR = 1.2
VDS_LOAD = 1.0
VDS_DRIVER = 1.0
VDS_MIRROR = 1.0
VDS_SENSE = 1.0

# thermal noise factor of a long channel
GAMMA = 2 / 3


class SizingError(JolifError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str


# ifsdm_opamp1: PMOS pair with NMOS loads, NMOS common-source outputs with PMOS sources, Miller
# capacitors from each output to its first-stage node, and a common-mode loop of two PMOS
# pairs that compare the outputs with vcm and set the first-stage loads. The pair's bodies sit
# at its tail.
DEVICES = (
    Device("xmb", "mirror", "ibias", "ibias", "vdd", "vdd"),
    Device("xm0", "mirror", "tail", "ibias", "vdd", "vdd"),
    Device("xm1", "pair", "xn", "inp", "tail", "tail"),
    Device("xm2", "pair", "xp", "inn", "tail", "tail"),
    Device("xm3", "load", "xn", "cms", "vss", "vss"),
    Device("xm4", "load", "xp", "cms", "vss", "vss"),
    Device("xm5", "driver", "outp", "xn", "vss", "vss"),
    Device("xm6", "driver", "outn", "xp", "vss", "vss"),
    Device("xm7", "mirror", "outp", "ibias", "vdd", "vdd"),
    Device("xm8", "mirror", "outn", "ibias", "vdd", "vdd"),
    Device("xm9", "mirror", "sensep", "ibias", "vdd", "vdd"),
    Device("xm10", "mirror", "sensen", "ibias", "vdd", "vdd"),
    Device("xm11", "sense", "cms", "outp", "sensep", "vdd"),
    Device("xm12", "sense", "vss", "vcm", "sensep", "vdd"),
    Device("xm13", "sense", "cms", "outn", "sensen", "vdd"),
    Device("xm14", "sense", "vss", "vcm", "sensen", "vdd"),
    Device("xm15", "sense_load", "cms", "cms", "vss", "vss"),
)
# each Miller capacitor meets its first-stage node through an nfet in triode, gate at vdd,
# whose on-resistance moves the right-half-plane zero of the capacitor
NULLING = (Device("xmz1", "nulling", "xn", "vdd", "zp", "vss"), Device("xmz2", "nulling", "xp", "vdd", "zn", "vss"))
CAPACITORS = (("xcc1", "zp", "outp"), ("xcc2", "zn", "outn"))
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")


def model(role: str) -> str:
    return ROLES[role]["device"]


def fingers(width: float) -> int:
    return finger_count(width, FINGER_W_MAX_UM)


def environment(passives: dict, duty: float) -> dict:
    """What opamp 1 sees in its integrator at the typical corner, per side."""
    values = passives["values"]
    return {"c1": values["c1"], "rdac": values["rdac"], "r2": values["r2"], "series": passives["series_resistance"],
            "load": OUTPUT_LOAD_F, "duty": duty, "dac_amplitude": passives["dac_amplitude"],
            "refp": passives["refp"], "refn": passives["refn"]}


def scaled_to(surroundings: dict, resistance: float, name: str) -> float:
    """A loop resistor at the corner whose input series resistance is resistance; both are res_xhigh_po."""
    return surroundings[name] * resistance / surroundings["series"]


def noise_gain(surroundings: dict) -> float:
    """Input-referred gain of the opamp's noise: it drives the input and DAC resistors in parallel."""
    return 1 + surroundings["series"] / surroundings["rdac"]


def peak_current(corner: kit.Corner, sizes_mixer: dict, surroundings: dict, full_scale: float,
                 capacitance: float = 0.0) -> float:
    """Largest current one output of opamp 1 delivers: DAC pulse and input peak into the integration
    capacitor, the same slope on the output's other capacitance, and the next stage."""
    estimate = {item["corner"]: item for item in sizes_mixer["estimates"]}[corner.name]
    resistance = estimate["r0"] + estimate["ron"]

    # the DAC's mean current equals the commutated input current at the DAC-equivalent amplitude
    dac = 2 / math.pi * (surroundings["dac_amplitude"] / 2) / resistance / surroundings["duty"]
    signal = (full_scale / 2) / resistance
    load = SWING_USED * SWING_V / scaled_to(surroundings, resistance, "r2")
    return (dac + signal) * (1 + capacitance / surroundings["c1"]) + load


def worst_peak(corners, sizes_mixer: dict, surroundings: dict, full_scale: float, capacitance: float = 0.0) -> float:
    return max(peak_current(item, sizes_mixer, surroundings, full_scale, capacitance) for item in corners)


def noise_gm(surroundings: dict, bandwidth: float, temperature_c: float) -> float:
    """Least gm of each pair device for the opamp's noise share, with the load's noise at its gm/ID ratio."""
    signal = (2 / math.pi * surroundings["dac_amplitude"]) ** 2 / 2
    allowed = signal * 10 ** (THERMAL_SHARE_DB / 10) / (noise_gain(surroundings) ** 2 * bandwidth)
    ratio = ROLES["load"]["gm_id"] / ROLES["pair"]["gm_id"]
    kelvin = temperature_c + 273.15
    return 2 * 4 * BOLTZMANN * kelvin * GAMMA * (1 + ratio) / allowed


def table(role: str, corner: str, out=None) -> gmid.Table:
    return gmid.load(model(role), corner, out)


def width_for(role: str, current: float, vds: float, vsb: float = 0.0, out=None) -> float:
    setting = ROLES[role]
    density = table(role, "tt", out).lookup("id", setting["l"], vds, vsb, gm_id=setting["gm_id"])
    return snap(current / density)


def size(spec, sizes_mixer: dict, surroundings: dict, out=None) -> dict:
    corners = kit.corners()
    hottest = max(item.temp for item in corners)
    gm_pair = noise_gm(surroundings, spec.bandwidth_hz, hottest)

    # the pair keeps its tt density at every corner, so its width is set by the least gm per width
    pair = ROLES["pair"]
    density = table("pair", "tt", out).lookup("id", pair["l"], VDS_PAIR, 0.0, gm_id=pair["gm_id"])
    least_gm = min(table("pair", item.name, out).lookup("gm", pair["l"], VDS_PAIR, 0.0, id_per_um=density)
                   for item in corners)
    first = snap(gm_pair / least_gm) * density

    # Miller capacitor for the unity-gain frequency at the corner with the least pair gm
    least = snap(gm_pair / least_gm) * least_gm
    miller = least / (2 * math.pi * UNITY_GAIN_TIMES_FS * spec.sampling_rate_hz)
    side = snap(math.sqrt(miller / MIM_F_PER_UM2))

    # the output follows the integrator's slope, so its load and the Miller capacitor draw current too
    capacitance = surroundings["load"] + side * side * MIM_F_PER_UM2
    peak = worst_peak(corners, sizes_mixer, surroundings, spec.full_scale_v, capacitance)
    output = peak / (1 - HEADROOM)
    sense = IBIAS_A

    currents = {
        "xmb": IBIAS_A, "xm0": 2 * first, "xm1": first, "xm2": first, "xm3": first, "xm4": first,
        "xm5": output, "xm6": output, "xm7": output, "xm8": output, "xm9": sense, "xm10": sense,
        "xm11": sense / 2, "xm12": sense / 2, "xm13": sense / 2, "xm14": sense / 2, "xm15": sense,
    }
    vds = {"pair": VDS_PAIR, "load": VDS_LOAD, "driver": VDS_DRIVER, "mirror": VDS_MIRROR, "sense": VDS_SENSE,
           "sense_load": VDS_LOAD}

    # the mirrors copy the reference, so every mirror keeps the reference's density
    devices = {}
    for item in DEVICES:
        width = width_for(item.role, currents[item.name], vds[item.role], out=out)
        count = fingers(width)
        devices[item.name] = {"w": round(count * snap(width / count), 3), "l": ROLES[item.role]["l"], "nf": count}

    # nulling resistance at (1 + CL / Cc) / gm of the driver, so the zero sits near the output pole;
    # the on-resistance scales as 1 / w from one swept switch
    driver = table("driver", "tt", out).lookup("gm", ROLES["driver"]["l"], VDS_DRIVER, 0.0,
                                               gm_id=ROLES["driver"]["gm_id"]) * devices["xm5"]["w"]
    target = (1 + surroundings["load"] / (side * side * MIM_F_PER_UM2)) / driver
    swept = mixer.switch_law(kit.corner("tt"), NULLING_REFERENCE_W, 1, ROLES["nulling"]["l"], VCM).ron
    width = max(rules.MOS_W_MIN_NM / 1000, snap(swept * NULLING_REFERENCE_W / target))
    for item in NULLING:
        devices[item.name] = {"w": width, "l": ROLES["nulling"]["l"], "nf": 1}

    return {
        "loop": dict(surroundings),
        "ibias": IBIAS_A,
        "peak_current": peak,
        "output_bias": output,
        "first_stage": first,
        "pair_gm_noise": gm_pair,
        "pair_gm_least": least,
        "devices": devices,
        "miller": {"w": side, "l": side, "c": side * side * MIM_F_PER_UM2},
    }


def netlist_devices(sizes: dict) -> list[dict]:
    found = []
    for item in DEVICES + NULLING:
        found.append({"name": item.name, "nodes": [item.drain, item.gate, item.source, item.body],
                      "model": model(item.role), "params": mos_parameters(sizes["devices"][item.name])})
    for name, top, bottom in CAPACITORS:
        found.append({"name": name, "nodes": [top, bottom], "model": MIM_MODEL,
                      "params": f"w={sizes['miller']['w']:g} l={sizes['miller']['l']:g}"})
    return found


def check(sizes: dict) -> None:
    vmax = max(item.vdd for item in kit.corners())
    found = [(item.name, model(item.role), sizes["devices"][item.name]) for item in DEVICES + NULLING]
    found += [(name, MIM_MODEL, {"w": sizes["miller"]["w"], "l": sizes["miller"]["l"]})
              for name, _, _ in CAPACITORS]
    rules.check_all(found, vmax)


# loop passives
#
# The differential signal of the first integrator is the difference of its two input currents,
# so each pair of resistors adds 8kT/R in the band. The input and DAC pairs share the resistor
# noise budget, with the DAC resistance tied to the input's by the full-scale definition
# (2/pi) Vdac / Rin = d Vref / Rdac.

RESISTOR_NOISE_DB = -92.0
NOISE_TEMP_C = 27.0

# refn at vss and refp at 2 vcm: the widest reference centred on vcm inside the supply
REFERENCE_LOW_V = 0.0

# each input pin keeps this much above vss at the 0 dBFS peak, when the design leaves the
# full scale to the tool
INPUT_HEADROOM_V = 0.375
FULL_SCALE_GRID_V = 0.05

# res_xhigh_po width of the loop's own resistors, and the capacitors that set their values
LOOP_RESISTOR_TAG = "0p35"
SECOND_C_F = 1e-12
THIRD_C_F = 1e-12
SUMMING_C_F = 0.5e-12

# the netlisted values sit on the 5 nm grid, so the loop they make is the NTF's only this closely
BUILT_MATCH_TOLERANCE = 1e-2

# no state may take more of its swing at 0 dBFS, so the first integrator never limits there
FULL_SCALE_SWING = 0.7


def references(vcm: float) -> tuple[float, float]:
    return 2 * vcm - REFERENCE_LOW_V, REFERENCE_LOW_V


def chosen_full_scale(vcm: float) -> float:
    return math.floor(2 * (vcm - INPUT_HEADROOM_V) / FULL_SCALE_GRID_V + 1e-9) * FULL_SCALE_GRID_V


def noise_resistances(dac_amplitude: float, bandwidth: float, duty: float, vref: float) -> tuple[float, float]:
    """Input series resistance (resistor and switch) and DAC resistance per side for the noise budget."""
    if not (dac_amplitude > 0 and bandwidth > 0 and 0 < duty <= 1 and vref > 0):
        raise SizingError(f"noise resistances need positive inputs, got Vdac {dac_amplitude}, band {bandwidth}, "
                          f"duty {duty}, Vref {vref}")
    ratio = math.pi * duty * vref / (2 * dac_amplitude)
    signal = (2 / math.pi * dac_amplitude) ** 2 / 2
    kelvin = NOISE_TEMP_C + 273.15

    # in-band noise over signal is 8kT B (1/Rin + 1/Rdac) Rin^2 / signal
    allowed = signal * 10 ** (RESISTOR_NOISE_DB / 10) / (8 * BOLTZMANN * kelvin * bandwidth)
    series = allowed / (1 + 1 / ratio)
    return series, ratio * series


def mim_side(capacitance: float) -> float:
    """Side of the square cap_mim_m3_1 nearest the value at the typical corner, on the grid."""
    area, growth = mim_parameters(kit.corner("tt"))
    side = snap(math.sqrt(capacitance / area) - growth)
    if side < rules.MIM_W_MIN_NM / 1000:
        raise SizingError(f"a MiM capacitor of {capacitance * 1e15:.1f} fF is below the kit's {rules.MIM_W_MIN_NM / 1000} um side")
    return side


def resistor(tag: str, value: float) -> dict:
    length = mixer.length_for(tag, value, kit.corner("tt"))
    return {"tag": tag, "w": mixer.RESISTOR_WIDTHS[tag], "l": length, "bends": mixer.RESISTOR_BENDS}


def resistor_value(corner: kit.Corner, item: dict) -> float:
    return mixer.resistance(corner, item["tag"], item["l"])


def capacitor(value: float) -> dict:
    side = mim_side(value)
    return {"w": side, "l": side}


def capacitor_value(corner: kit.Corner, item: dict) -> float:
    return mim_capacitance(corner, item["w"], item["l"])


def rc_factors(tag: str = LOOP_RESISTOR_TAG) -> dict[str, float]:
    """RC product of the loop's resistors and MiM capacitors at each corner, against tt."""
    typical = kit.corner("tt")
    length = 20.0
    square = 20.0
    base = mixer.resistance(typical, tag, length) * mim_capacitance(typical, square, square)
    return {item.name: mixer.resistance(item, tag, length) * mim_capacitance(item, square, square) / base
            for item in kit.corners()}


def passives(spec, realisation, dac_amplitude: float, series: float, dac: float, vcm: float, dac_tag: str) -> dict:
    """Resistors and capacitors of the feedforward loop as built, from its scaled realisation.

    The DAC resistors take the input resistor's width so that the two track.
    """
    r = realisation
    if r.topology != "feedforward" or r.order != 3:
        raise SizingError(f"passives are drawn for the third-order feedforward loop, not a {r.topology} loop of order {r.order}")
    period = 1 / spec.sampling_rate_hz
    swing = 2 * SWING_V
    refp, refn = references(vcm)
    vref = refp - refn
    mean = r.duty * vref / dac
    if abs(mean - 2 / math.pi * dac_amplitude / series) > 1e-9 * mean:
        raise SizingError("the DAC and input resistances do not meet the full-scale definition")

    # every rate of the realisation is per clock and per unit of the swing
    first = period * mean / (swing * abs(r.bp[0]))
    second = period / (r.a[1, 0] * SECOND_C_F)
    resonator = period / (abs(r.a[1, 2]) * SECOND_C_F)
    third = period / (r.a[2, 1] * THIRD_C_F)
    tag = LOOP_RESISTOR_TAG
    return {
        "refp": refp,
        "refn": refn,
        "dac_amplitude": dac_amplitude,
        "series_resistance": series,
        "values": {"rdac": dac, "c1": first, "r2": second, "c2": SECOND_C_F, "rres": resonator, "r3": third,
                   "c3": THIRD_C_F, "cs1": abs(r.c[0]) * SUMMING_C_F, "cs2": abs(r.c[1]) * SUMMING_C_F,
                   "cs3": abs(r.c[2]) * SUMMING_C_F},
        "signs": [1 if value >= 0 else -1 for value in r.c],
        "resistors": {"rdac": resistor(dac_tag, dac), "r2": resistor(tag, second),
                      "rres": resistor(tag, resonator), "r3": resistor(tag, third)},
        "capacitors": {name: capacitor(value) for name, value in
                       (("c1", first), ("c2", SECOND_C_F), ("c3", THIRD_C_F), ("cs1", abs(r.c[0]) * SUMMING_C_F),
                        ("cs2", abs(r.c[1]) * SUMMING_C_F), ("cs3", abs(r.c[2]) * SUMMING_C_F))},
    }


def built_loop(spec, sized: dict, corner: kit.Corner, series: float, duty: float):
    """The realisation that the netlisted resistors and capacitors make at the corner.

    series is the input's resistor and switch at that corner.
    """
    period = 1 / spec.sampling_rate_hz
    swing = 2 * SWING_V
    resistance = {name: resistor_value(corner, item) for name, item in sized["resistors"].items()}
    capacitance = {name: capacitor_value(corner, item) for name, item in sized["capacitors"].items()}
    vref = sized["refp"] - sized["refn"]
    rate = period / swing

    a = np.zeros((3, 3))
    a[1, 0] = period / (resistance["r2"] * capacitance["c2"])
    a[1, 2] = -period / (resistance["rres"] * capacitance["c2"])
    a[2, 1] = period / (resistance["r3"] * capacitance["c3"])
    bu = np.array([rate * 2 / math.pi * sized["dac_amplitude"] / series / capacitance["c1"], 0.0, 0.0])
    bp = np.array([-rate * duty * vref / resistance["rdac"] / capacitance["c1"], 0.0, 0.0])
    summing = np.array([capacitance[name] for name in ("cs1", "cs2", "cs3")]) * np.array(sized["signs"])
    c = summing / np.sum(np.abs(summing))
    return loop.Realisation("feedforward", a, bu, bp, c, duty, (1,))


def im3_limit_dbc(limits=kit.LIMITS) -> float:
    found = kit.spec_bound(limits, "im3_stretch", "max")
    if found is None:
        raise SizingError(f"{limits} has no im3_stretch row")
    return found


def check_built(spec, sized: dict, sizes_mixer: dict, synthesis: dict, msa_limit_dbfs: float) -> dict:
    """The netlisted loop at every corner: poles on the axis, MSA, two-tone IM3 at the chosen k,
    recovery from overload and each state's share of the swing at 0 dBFS."""
    k = synthesis["k"]
    im3_limit = im3_limit_dbc()
    series = {item["corner"]: item["r0"] + item["ron"] for item in sizes_mixer["estimates"]}
    figures = {}
    for corner in kit.corners():
        built = built_loop(spec, sized, corner, series[corner.name], synthesis["loop"].duty)
        poles = loop.resonator_poles(built.a)
        off_axis = float(np.max(np.abs(poles.real)))
        if not off_axis < loop.RESONATOR_TOLERANCE:
            raise SizingError(f"the netlisted loop at {corner.name} has a pole {off_axis:.2e} per clock off the axis")
        bounds = loop.limits(built.order)
        model = loop.discretise(built, limits=bounds, bounds=bounds, name=corner.name)
        stable = ntfs.msa(model)
        im3 = float(ntfs.im3(model, [k])[0])
        gain = built.bu[0] / abs(built.bp[0])
        figures[corner.name] = {"msa": stable, "msa_dbfs": 20 * math.log10(stable / k), "im3_dbc": im3,
                                "input_gain_db": 20 * math.log10(gain),
                                "zero_rad": float(np.max(np.abs(poles.imag))),
                                "noise_db": ntfs.noise_db(model, spec.osr, k * 10 ** (ntfs.NOISE_TEST_DBFS / 20),
                                                          gain=gain),
                                "recovery_clocks": ntfs.recovery(model, k * 10 ** (ntfs.TWO_TONE_DBFS / 20)),
                                "swing_at_full_scale": [float(value) for value in loop.state_peaks(built, k)]}
        found = figures[corner.name]
        if not found["msa_dbfs"] >= msa_limit_dbfs:
            raise SizingError(f"the netlisted loop at {corner.name} is stable only to "
                              f"{found['msa_dbfs']:.2f} dBFS, below {msa_limit_dbfs:g} dBFS")
        if not im3 <= im3_limit:
            raise SizingError(f"the netlisted loop at {corner.name} gives {im3:.1f} dBc two-tone IM3 at k = {k}, "
                              f"above {im3_limit:g} dBc")
        if found["recovery_clocks"] is None or found["recovery_clocks"] > ntfs.RECOVERY_LIMIT:
            raise SizingError(f"the netlisted loop at {corner.name} does not leave its limiters within "
                              f"{ntfs.RECOVERY_LIMIT} clocks of an overload")
        if not max(found["swing_at_full_scale"]) <= FULL_SCALE_SWING:
            raise SizingError(f"a state of the netlisted loop at {corner.name} takes "
                              f"{max(found['swing_at_full_scale']):.2f} of its swing at 0 dBFS, "
                              f"above {FULL_SCALE_SWING:g}")

    # at tt the netlisted loop must still be the NTF's, within the grid's rounding
    wanted = max(abs(np.angle(zero)) for zero in synthesis["ntf"].zeros)
    if not abs(figures["tt"]["zero_rad"] / wanted - 1) <= NOTCH_TOLERANCE:
        raise SizingError(f"the netlisted resonator at tt sits at {figures['tt']['zero_rad']:.6f} rad per clock, "
                          f"the NTF zero at {wanted:.6f}")
    built = built_loop(spec, sized, kit.corner("tt"), series["tt"], synthesis["loop"].duty)
    figures["match_error"] = loop.match_error(built, synthesis["ntf"], fitted=True)
    if not figures["match_error"] <= BUILT_MATCH_TOLERANCE:
        raise SizingError(f"the netlisted loop at tt misses the NTF's loop filter by {figures['match_error']:.2e} "
                          f"of its peak (tolerance {BUILT_MATCH_TOLERANCE:g})")
    return figures


# resonator in the netlisted loop filter

# the sweep is set off the expected frequency, so a notch found at the centre is not the sweep's own
AC_POINTS = 1999
AC_SPAN = (0.7, 1.2)
NOTCH_TOLERANCE = 5e-3
NOTCH_DEPTH_DB = 40.0

# the whole response against the realisation's, both taken relative to their lowest frequency
WIDE_BAND = (1e3, 1e7)
WIDE_POINTS = 50
SHAPE_DB = 0.5
SHAPE_DEG = 5.0


def loop_filter_deck(sized: dict, corner: kit.Corner, centre: float) -> str:
    return spice.environment().get_template("loop_filter_ac.sp.j2").render(
        models=kit.model_header(corner).rstrip("\n"), vcm=mixer.VCM, r=sized["resistors"], c=sized["capacitors"],
        points=AC_POINTS, start=spice.number(centre * AC_SPAN[0]), stop=spice.number(centre * AC_SPAN[1]),
        decade_points=WIDE_POINTS, low=spice.number(WIDE_BAND[0]), high=spice.number(WIDE_BAND[1]))


def read_response(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex response from an ngspice wrdata file of an .ac run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: expected rows of frequency and a complex value, got shape {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SizingError(f"{path}: frequencies are not rising")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_loop_filter(path) -> tuple[np.ndarray, np.ndarray]:
    frequency, response = read_response(path)
    return frequency, np.abs(response)


def realised_response(realisation, frequency: np.ndarray, sampling_rate: float) -> np.ndarray:
    """c (sI - A)^-1 e1 of the realisation, the DAC input's path to the comparator, s in rad per clock."""
    order = realisation.order
    first = np.zeros(order)
    first[0] = 1.0
    found = []
    for value in frequency:
        s = 2j * math.pi * value / sampling_rate
        found.append(realisation.c @ np.linalg.solve(s * np.eye(order) - realisation.a, first))
    return np.array(found)


def shape_error(measured: np.ndarray, wanted: np.ndarray) -> tuple[float, float]:
    """Largest magnitude (dB) and phase (degrees) difference of two responses, each taken relative to its first point."""
    ratio = (measured / measured[0]) / (wanted / wanted[0])
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def check_shape(magnitude_db: float, phase_deg: float) -> None:
    if not (magnitude_db <= SHAPE_DB and phase_deg <= SHAPE_DEG):
        raise SizingError(f"the loop filter's response departs from the realisation's by {magnitude_db:.2f} dB and "
                          f"{phase_deg:.1f} degrees (limits {SHAPE_DB:g} dB and {SHAPE_DEG:g} degrees)")


def notch(frequency: np.ndarray, magnitude: np.ndarray) -> tuple[float, float]:
    """Frequency of the loop filter's peak, where 1 / (1 + L) has its notch, and the notch's depth
    in dB against the ends of the sweep."""
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise SizingError(f"the loop filter peaks at the end of the sweep, {frequency[index]:.6g} Hz")
    edge = min(magnitude[0], magnitude[-1])
    return float(frequency[index]), float(20 * np.log10(magnitude[index] / edge))


def check_notch(found: float, depth: float, wanted: float) -> None:
    if not abs(found / wanted - 1) <= NOTCH_TOLERANCE:
        raise SizingError(f"the loop filter's notch sits at {found:.6g} Hz, the NTF zero at {wanted:.6g} Hz")
    if not depth >= NOTCH_DEPTH_DB:
        raise SizingError(f"the notch at {found:.6g} Hz is {depth:.1f} dB deep, less than {NOTCH_DEPTH_DB:g} dB")


def resonator_ac(spec, sized: dict, zero_rad: float, folder, realisation, corner: kit.Corner | None = None) -> dict:
    """.ac of the netlisted loop filter with ideal opamps: its peak must sit at the NTF zero, and its
    response from 1 kHz to 10 MHz must have the realisation's shape."""
    corner = kit.corner("tt") if corner is None else corner
    wanted = zero_rad * spec.sampling_rate_hz / (2 * math.pi)
    ngspice.run(loop_filter_deck(sized, corner, wanted), folder, name="run")
    found, depth = notch(*read_loop_filter(Path(folder) / "loop_filter.txt"))
    check_notch(found, depth, wanted)
    frequency, response = read_response(Path(folder) / "loop_filter_wide.txt")
    magnitude, phase = shape_error(response, realised_response(realisation, frequency, spec.sampling_rate_hz))
    check_shape(magnitude, phase)
    return {"notch_hz": found, "zero_hz": wanted, "depth_db": depth, "shape_db": magnitude, "shape_deg": phase}
