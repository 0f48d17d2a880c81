import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jolif import kit, measure, ngspice, sizing
from jolif.errors import JolifError

BOLTZMANN = 1.380649e-23

# the loop is broken between each output and its integration capacitor, where the capacitor's
# impedance stands well above the output's below the unity-gain frequency
AC_START_HZ = 10.0
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 50

# the output sources see vdd less vcm, which at ff_cold lies past the tables' last drain voltage
TABLE_VDS_MAX = 2.2

# in-band frequency of the noise check
NOISE_HZ = 100e3


class OpampError(JolifError):
    pass


@dataclass(frozen=True)
class Loop:
    dc_gain_db: float
    unity_hz: float
    phase_margin_deg: float


def integrator_deck(cell: str, corner: kit.Corner, sizes: dict, resistance: float, body: str) -> str:
    """Opamp 1 in its integrator: input and DAC resistors to vcm, capacitors from each output to
    the opposite input through the injection sources, next-stage loads on the outputs."""
    surroundings = sizes["loop"]
    parallel = 1 / (1 / resistance + 1 / sizing.scaled_to(surroundings, resistance, "rdac"))
    load = sizing.scaled_to(surroundings, resistance, "r2")
    return f"""* ifsdm_opamp1 in its integrator at {corner.name}
{kit.model_header(corner)}
{cell}
vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 {sizing.VCM}
ibias ibias 0 {sizing.IBIAS_A}
xop gp gn outp outn vcm ibias vdd vss ifsdm_opamp1
rinp gn vcm {parallel:.6g}
rinn gp vcm {parallel:.6g}
c1p fp gn {surroundings["c1"]:.6g}
c1n fn gp {surroundings["c1"]:.6g}
r2p outp vcm {load:.6g}
r2n outn vcm {load:.6g}
clp outp 0 {surroundings["load"]:.6g}
cln outn 0 {surroundings["load"]:.6g}
{body}
.end
"""


def injection(kind: str) -> str:
    """Differential voltage or current injected at the break between each output and its capacitor."""
    if kind == "voltage":
        return "vxp fp outp dc 0 ac 0.5\nvxn fn outn dc 0 ac -0.5\n"
    if kind == "current":
        return "vxp fp outp dc 0\nvxn fn outn dc 0\nixp 0 outp dc 0 ac 0.5\nixn 0 outn dc 0 ac -0.5\n"
    raise OpampError(f"no injection {kind}")


def read_ac(path: Path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Frequency and complex vectors from an ngspice wrdata file of an .ac run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise OpampError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count + 1 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise OpampError(f"{path}: expected rows of frequency and {count} complex values, got shape {data.shape}")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise OpampError(f"{path}: frequencies are not rising")
    return frequency, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def middlebrook(voltage_ratio: np.ndarray, current_ratio: np.ndarray) -> np.ndarray:
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(frequency: np.ndarray, gain: np.ndarray) -> tuple[float, float]:
    """Unity-gain frequency, interpolated in log frequency, and the phase margin there."""
    magnitude = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 0:
        raise OpampError("the loop gain stays below 0 dB in the swept range")
    below = np.flatnonzero(magnitude[peak:] < 0)
    if len(below) == 0:
        raise OpampError("the loop gain never falls through 0 dB in the swept range")
    index = peak + below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    unity = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])

    # the margin is the distance of the phase at the crossing from -180 degrees, whatever
    # whole turns the unwrapping added
    margin = 180 + at
    margin -= 360 * math.floor((margin + 180) / 360)
    return unity, float(margin)


def loop(cell: str, corner: kit.Corner, sizes: dict, resistance: float, folder: Path) -> Loop:
    """Loop gain of the integrator at one corner, and the opamp's loaded gain at the lowest frequency."""
    runs = {}
    for kind, vectors in (("voltage", "v(outp)-v(outn) v(fp)-v(fn) v(gp)-v(gn)"),
                          ("current", "i(vxp)-i(vxn) v(outp)-v(outn) v(gp)-v(gn)")):
        where = Path(folder) / f"{corner.name}_{kind}"
        body = (injection(kind) + f".control\nac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}\n"
                f"set wr_singlescale\nwrdata ac.txt {vectors}\n.endc")
        ngspice.run(integrator_deck(cell, corner, sizes, resistance, body), where, name="run")
        runs[kind] = read_ac(where / "ac.txt", 3)
    frequency, (output, returned, inputs) = runs["voltage"]
    other, (loop_current, _, _) = runs["current"]
    if not np.array_equal(frequency, other):
        raise OpampError("the two injection runs swept different frequencies")

    # ngspice's i(vx) flows from the capacitor's side into the output
    voltage_ratio = -output / returned
    current_ratio = -(1 + loop_current) / loop_current
    unity, margin = crossing(frequency, middlebrook(voltage_ratio, current_ratio))
    return Loop(float(20 * np.log10(abs(output[0] / inputs[0]))), unity, margin)


def device_point(sizes: dict, name: str, corner: str, current: float, vds: float, out=None) -> dict:
    """Small-signal figures of one device at a corner, at the density it was sized for."""
    role = next(item.role for item in sizing.DEVICES if item.name == name)
    size = sizes["devices"][name]
    found = sizing.table(role, corner, out).point(size["l"], vds, 0.0, id_per_um=current / size["w"])
    return {key: found[key] * size["w"] for key in ("gm", "gds", "cgg", "cgd")}


def predict(sizes: dict, corner: kit.Corner, resistance: float, nulling_ohm: float, out=None) -> Loop:
    """The tool's figures of the loop: two-stage gain, unity-gain frequency of the loop with its
    feedback factor, and the phase margin from the output pole and the nulling zero."""
    first, output = sizes["first_stage"], sizes["output_bias"]
    pair = device_point(sizes, "xm1", corner.name, first, sizing.VDS_PAIR, out)
    load = device_point(sizes, "xm3", corner.name, first, sizing.VDS_LOAD, out)
    driver = device_point(sizes, "xm5", corner.name, output, sizing.VDS_DRIVER, out)
    source = device_point(sizes, "xm7", corner.name, output, min(corner.vdd - sizing.VCM, TABLE_VDS_MAX), out)
    surroundings = sizes["loop"]
    next_stage = 1 / sizing.scaled_to(surroundings, resistance, "r2")
    gain = pair["gm"] / (pair["gds"] + load["gds"]) * driver["gm"] / (driver["gds"] + source["gds"] + next_stage)

    # output pole with the first-stage node, and the zero that the nulling device moves
    miller = sizes["miller"]["c"]
    integrator = surroundings["c1"]
    node = pair["cgg"]
    loaded = surroundings["load"] + integrator * node / (integrator + node)
    inner = driver["cgg"] + load["cgd"] + pair["cgd"]
    pole = driver["gm"] * miller / (2 * math.pi * (loaded * miller + loaded * inner + miller * inner))
    zero = 1 / (2 * math.pi * miller * (nulling_ohm - 1 / driver["gm"]))

    # feedback factor of the capacitor onto the input node, which holds Rin, Rdac and the pair's gate
    conductance = 1 / resistance + 1 / sizing.scaled_to(surroundings, resistance, "rdac")

    def loop_gain(frequency):
        omega = 2 * math.pi * frequency
        parallel = 1 / (conductance + 1j * omega * node)
        beta = parallel / (parallel + 1 / (1j * omega * integrator))
        opamp = pair["gm"] / (1j * omega * miller) * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
        return opamp * beta

    low, high = 1e5, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(loop_gain(unity)))
    return Loop(20 * math.log10(gain), unity, margin)


def read_noise(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise OpampError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise OpampError(f"{path}: expected rows of frequency and a positive density, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def noise(cell: str, corner: kit.Corner, sizes: dict, resistance: float, folder: Path,
          start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Opamp 1's differential input-referred noise density in its integrator, the resistors noiseless."""
    deck = integrator_deck(cell, corner, sizes, resistance,
                           "vxp fp outp 0\nvxn fn outn 0\n.control\n"
                           f"noise v(outp,outn) vtp dec 20 {start:g} {stop:g} 1\n"
                           "setplot noise1\nset wr_singlescale\nwrdata noise.txt inoise_spectrum\n.endc")

    # a source in series with the positive input refers the output noise to the differential input
    deck = deck.replace("xop gp gn ", "xop ip gn ").replace("rinp gn vcm", "vtp ip gp dc 0 ac 1\nrinp gn vcm")
    deck = "\n".join(f"{line} noisy=0" if line.startswith("r") else line for line in deck.splitlines()) + "\n"
    where = Path(folder) / f"{corner.name}_noise"
    ngspice.run(deck, where, name="run")
    return read_noise(where / "noise.txt")


def thermal_estimate(sizes: dict, corner: kit.Corner, out=None) -> float:
    """Input-referred thermal noise density of the pair and its loads, V/sqrt(Hz), differential."""
    first = sizes["first_stage"]
    pair = device_point(sizes, "xm1", corner.name, first, sizing.VDS_PAIR, out)
    load = device_point(sizes, "xm3", corner.name, first, sizing.VDS_LOAD, out)
    kelvin = corner.temp + 273.15
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * sizing.GAMMA * (1 + load["gm"] / pair["gm"]) / pair["gm"])


def in_band_db(frequency: np.ndarray, density: np.ndarray, surroundings: dict) -> float:
    """In-band noise against the DAC-equivalent amplitude, referred through Rin in parallel with Rdac."""
    signal = (2 / math.pi * surroundings["dac_amplitude"]) ** 2 / 2
    gain = sizing.noise_gain(surroundings) ** 2
    return float(10 * np.log10(gain * np.trapezoid(density ** 2, frequency) / signal))


def power(cell: str, corner: kit.Corner, sizes: dict, resistance: float, folder: Path) -> float:
    """Power drawn from vdd at the operating point, in W, the bias reference included."""
    where = Path(folder) / f"{corner.name}_op"
    output = ngspice.run(integrator_deck(cell, corner, sizes, resistance,
                                         "vxp fp outp 0\nvxn fn outn 0\n.control\nop\nprint i(vdd)\n.endc"),
                         where, name="run")
    found = [line for line in output.splitlines() if line.strip().startswith("i(vdd) =")]
    if len(found) != 1:
        raise OpampError(f"{where}: the supply current is not printed once")
    return -float(found[0].split("=")[1]) * corner.vdd


# half circuit of the differential mode
#
# Nodes: the virtual ground (inn), the first-stage node xn, the Miller capacitor's node zp and
# the output outp. The pair device that drives xn (xm1) has its gate on inp, the mirror image of
# inn, and the one whose gate is inn (xm2) drains into xp, the mirror image of xn, so the pair's
# gate-drain capacitances and its drain-gate transcapacitance couple the virtual ground to the
# first-stage node with their signs turned round. Source, tail, bodies, cms and ibias stay at
# rest in the differential mode.

HALF_DEVICES = ("xm1", "xm3", "xm5", "xm7", "xmz1")
OPERATING_FIGURES = ("gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgso", "cgdo", "cgbo", "capbd")
OPERATING_LINE = re.compile(r"^\s*@m\.xop\.(\w+)\.\w+\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def figure_vector(name: str, figure: str) -> str:
    return f"@m.xop.{name}.m{device_model(name)}[{figure}]"


def device_model(name: str) -> str:
    for item in sizing.DEVICES + sizing.NULLING:
        if item.name == name:
            return sizing.model(item.role)
    raise OpampError(f"opamp 1 has no device {name}")


def read_operating_point(output: str) -> dict[str, dict[str, float]]:
    """Small-signal figures of the half circuit's devices from ngspice's printout of an op point."""
    found: dict[str, dict[str, float]] = {}
    for name, figure, value in OPERATING_LINE.findall(output):
        try:
            number = float(value)
        except ValueError:
            raise OpampError(f"{name} {figure} reads {value!r}, not a number") from None
        if not math.isfinite(number):
            raise OpampError(f"{name} {figure} reads {value}")
        found.setdefault(name, {})[figure] = number
    for name in HALF_DEVICES:
        missing = [figure for figure in OPERATING_FIGURES if figure not in found.get(name, {})]
        if missing:
            raise OpampError(f"the op point gives no {', '.join(missing)} of {name}")
    return {name: found[name] for name in HALF_DEVICES}


def operating_point(cell: str, corner: kit.Corner, sizes: dict, resistance: float) -> dict[str, dict[str, float]]:
    """Op-point figures of the half circuit's devices, opamp 1 in its integrator at the corner."""
    prints = "".join(f"print {figure_vector(name, figure)}\n" for name in HALF_DEVICES for figure in OPERATING_FIGURES)
    body = f"vxp fp outp 0\nvxn fn outn 0\n.control\nop\n{prints}.endc"
    return read_operating_point(ngspice.run(integrator_deck(cell, corner, sizes, resistance, body), name="op_point"))


def half_circuit(point: dict, integration: float, miller: float, load: float, next_stage: float) -> tuple[np.ndarray, np.ndarray]:
    """Capacitance and conductance matrices of the half circuit, nodes virtual ground, first stage,
    Miller node and output, with the integration capacitor and the output's load and next stage."""
    pair, first_load, driver, source, nulling = (point[name] for name in HALF_DEVICES)
    ground, first, middle, output = range(4)
    capacitance = np.zeros((4, 4))
    conductance = np.zeros((4, 4))

    def between(matrix, one, other, value):
        matrix[one, one] += value
        if other is not None:
            matrix[other, other] += value
            matrix[one, other] -= value
            matrix[other, one] -= value

    # pair, each gate facing the mirror image of the drain it couples to
    capacitance[ground, ground] += pair["cgg"] + pair["cgso"] + pair["cgbo"] + pair["cgdo"]
    capacitance[ground, first] += pair["cgdo"] - pair["cgd"]
    capacitance[first, ground] += pair["cgdo"] - pair["cdg"]
    capacitance[first, first] += pair["cdd"] + pair["cgdo"] + pair["capbd"]
    conductance[first, ground] -= pair["gm"]

    # first-stage load and the output's current source, gates at rest
    capacitance[first, first] += first_load["cdd"] + first_load["capbd"] + first_load["cgdo"]
    capacitance[output, output] += source["cdd"] + source["capbd"] + source["cgdo"]

    # output driver
    capacitance[first, first] += driver["cgg"] + driver["cgso"] + driver["cgbo"]
    capacitance[first, output] += driver["cgd"]
    capacitance[output, first] += driver["cdg"]
    capacitance[output, output] += driver["cdd"] + driver["capbd"]
    between(capacitance, first, output, driver["cgdo"])
    conductance[output, first] += driver["gm"]

    # Miller branch through the nulling device, integration capacitor and the next stage
    between(conductance, first, middle, nulling["gds"])
    between(capacitance, middle, output, miller)
    between(capacitance, ground, output, integration)
    between(capacitance, output, None, load)
    between(conductance, first, None, pair["gds"] + first_load["gds"])
    between(conductance, output, None, driver["gds"] + source["gds"] + next_stage)
    return capacitance, conductance
