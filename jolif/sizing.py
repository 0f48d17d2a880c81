import math
from dataclasses import dataclass

from jolif import gmid, kit, mixer, rules
from jolif.layout.primitives import nfet_junctions

BOLTZMANN = 1.380649e-23
GRID_UM = 0.005
FINGER_W_MAX_UM = 10.0

# loop values assumed until the loop synthesis sizes the DAC and the second integrator: DAC
# resistors equal to the input resistors, a 50 % return-to-zero pulse, and the second
# integrator's input resistance at four times the first's
DAC_DUTY = 0.5
NEXT_STAGE_RATIO = 4.0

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

# the integrator's capacitor and the summing network seen at each output, until the loop fixes them
INTEGRATOR_C_F = 3e-12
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


class SizingError(RuntimeError):
    pass


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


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
    return max(1, math.ceil(width / FINGER_W_MAX_UM - 1e-9))


def peak_current(corner: kit.Corner, sizes_mixer: dict, full_scale: float, capacitance: float = 0.0) -> float:
    """Largest current one output of opamp 1 delivers: DAC pulse and input peak into the integration
    capacitor, the same slope on the output's other capacitance, and the next stage."""
    estimate = {item["corner"]: item for item in sizes_mixer["estimates"]}[corner.name]
    resistance = estimate["r0"] + estimate["ron"]
    dac_amplitude = full_scale / mixer.K_PROVISIONAL

    # the DAC's mean current equals the commutated input current at the DAC-equivalent amplitude
    dac = 2 / math.pi * (dac_amplitude / 2) / resistance / DAC_DUTY
    signal = (full_scale / 2) / resistance
    load = SWING_USED * SWING_V / (NEXT_STAGE_RATIO * resistance)
    return (dac + signal) * (1 + capacitance / INTEGRATOR_C_F) + load


def worst_peak(corners, sizes_mixer: dict, full_scale: float, capacitance: float = 0.0) -> float:
    return max(peak_current(item, sizes_mixer, full_scale, capacitance) for item in corners)


def noise_gm(full_scale: float, bandwidth: float, temperature_c: float) -> float:
    """Least gm of each pair device for the opamp's noise share, with the load's noise at its gm/ID ratio."""
    dac_amplitude = full_scale / mixer.K_PROVISIONAL
    signal = (2 / math.pi * dac_amplitude) ** 2 / 2

    # the opamp's differential noise reaches the virtual grounds through Rin in parallel with
    # Rdac, twice the input resistance's current gain, so it counts four times in power
    allowed = signal * 10 ** (THERMAL_SHARE_DB / 10) / (4 * bandwidth)
    ratio = ROLES["load"]["gm_id"] / ROLES["pair"]["gm_id"]
    kelvin = temperature_c + 273.15
    return 2 * 4 * BOLTZMANN * kelvin * GAMMA * (1 + ratio) / allowed


def table(role: str, corner: str, out=None) -> gmid.Table:
    return gmid.load(model(role), corner, out)


def width_for(role: str, current: float, vds: float, vsb: float = 0.0, out=None) -> float:
    setting = ROLES[role]
    density = table(role, "tt", out).lookup("id", setting["l"], vds, vsb, gm_id=setting["gm_id"])
    return snap(current / density)


def size(spec, sizes_mixer: dict, out=None) -> dict:
    corners = kit.corners()
    hottest = max(item.temp for item in corners)
    gm_pair = noise_gm(spec.full_scale_v, spec.bandwidth_hz, hottest)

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
    capacitance = OUTPUT_LOAD_F + side * side * MIM_F_PER_UM2
    peak = worst_peak(corners, sizes_mixer, spec.full_scale_v, capacitance)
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
    target = (1 + OUTPUT_LOAD_F / (side * side * MIM_F_PER_UM2)) / driver
    swept = mixer.switch_law(kit.corner("tt"), NULLING_REFERENCE_W, 1, ROLES["nulling"]["l"], VCM).ron
    width = max(rules.MOS_W_MIN_NM / 1000, snap(swept * NULLING_REFERENCE_W / target))
    for item in NULLING:
        devices[item.name] = {"w": width, "l": ROLES["nulling"]["l"], "nf": 1}

    return {
        "provisional": True,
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
        size = sizes["devices"][item.name]
        junctions = nfet_junctions(size["w"], size["nf"])
        params = (f"w={size['w']:g} l={size['l']:g} nf={size['nf']} "
                  + " ".join(f"{key}={round(value, 6):g}" for key, value in junctions.items()))
        found.append({"name": item.name, "nodes": [item.drain, item.gate, item.source, item.body],
                      "model": model(item.role), "params": params})
    for name, top, bottom in CAPACITORS:
        found.append({"name": name, "nodes": [top, bottom], "model": "sky130_fd_pr__cap_mim_m3_1",
                      "params": f"w={sizes['miller']['w']:g} l={sizes['miller']['l']:g}"})
    return found


def check(sizes: dict) -> None:
    vmax = max(item.vdd for item in kit.corners())
    found = [(item.name, model(item.role), sizes["devices"][item.name]) for item in DEVICES + NULLING]
    found += [(name, "sky130_fd_pr__cap_mim_m3_1", {"w": sizes["miller"]["w"], "l": sizes["miller"]["l"]})
              for name, _, _ in CAPACITORS]
    rules.check_all(found, vmax)
