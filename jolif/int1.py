import math
from concurrent.futures import ThreadPoolExecutor

from jolif import kit, mixer, ngspice, rules, sizing
from jolif.errors import JolifError
from jolif.geometry import GRID_UM, MIM_MODEL, finger_count, mim_array_lines, mim_array_sizes, mos_parameters
from jolif.gmid import NFET, PFET

SWITCH_L_UM = 0.5
DRIVER_L_UM = 0.5
FINGER_W_MAX_UM = 5.0

# every DAC switch stays at or below this share of the DAC resistor at the same corner
RON_SHARE = 0.02

# the width search scales the law of one swept width, then steps the chosen width up until the
# direct runs meet the target
REFERENCE_W_UM = 10.0
WIDTH_STEP = 1.02
CONFIRM_STEPS = 20

# on-resistance from two points this far either side of the source
PROBE_V = 0.002

# switch gates settle within 1 % of the clock period, so the area of a DAC pulse moves little
# with its edges
EDGE_SHARE = 0.01
EDGE_LOGIC_S = 0.1e-9

# inverter pfet against nfet width, and the nfet widths tried from the kit's least
DRIVER_RATIO = 2.5
DRIVER_STEPS = 40
DRIVER_GROWTH = 1.15

CONTROLS = ("up", "down", "zero")
PORTS = ("inp", "inn", "lop", "lon", "up", "down", "zero", "outp", "outn", "refp", "refn", "vcm", "ibias", "vdd", "vss")


class Int1Error(JolifError):
    pass


# a device is named with its role and its drain, gate, source and body nets, as the opamp's are
Mos = sizing.Device


# device roles: the model and the body net; the pfet to refp has a well of its own at refp, so its
# threshold carries no body effect
ROLES = {
    "refp": (PFET, "refp"),
    "refn": (NFET, "vss"),
    "vcm": (NFET, "vss"),
    "driver_p": (PFET, "vdd"),
    "driver_n": (NFET, "vss"),
}

# up sends dacn to refp and dacp to refn, down the reverse, zero both to vcm
SWITCHES = (
    Mos("xswp_refp", "refp", "dacp", "downb", "refp", "refp"),
    Mos("xswn_refp", "refp", "dacn", "upb", "refp", "refp"),
    Mos("xswp_refn", "refn", "dacp", "upd", "refn", "vss"),
    Mos("xswn_refn", "refn", "dacn", "downd", "refn", "vss"),
    Mos("xswp_vcm", "vcm", "dacp", "zerop", "vcm", "vss"),
    Mos("xswn_vcm", "vcm", "dacn", "zeron", "vcm", "vss"),
)

# inverters as (output, input); each switch gate is driven by one of them
INVERTERS = (
    ("upb", "up"), ("upd", "upb"),
    ("downb", "down"), ("downd", "downb"),
    ("zerob", "zero"), ("zerop", "zerob"), ("zeron", "zerob"),
)
DRIVERS = tuple(device for output, control in INVERTERS for device in (
    Mos(f"x{output}_p", "driver_p", output, control, "vdd", "vdd"),
    Mos(f"x{output}_n", "driver_n", output, control, "vss", "vss"),
))
DEVICES = SWITCHES + DRIVERS
GATES = tuple(item.gate for item in SWITCHES)

# integration capacitors in one common-centroid array, each from an output to the opposite summing node
# with its top plate on the summing node; the dummies sit on vss
C1_COLUMNS = 8
C1_ROWS = 8
C1_NETS = {"a_top": "sump", "a_bottom": "outn", "b_top": "sumn", "b_bottom": "outp", "dummy": "vss"}


def model(role: str) -> str:
    return ROLES[role][0]


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 3)


def switch_size(width: float) -> dict:
    """The width in fingers of at most FINGER_W_MAX_UM, each on the grid, rounded up."""
    if not (math.isfinite(width) and width > 0):
        raise Int1Error(f"switch width {width!r} is not a positive length")
    count = finger_count(width, FINGER_W_MAX_UM)
    finger = max(snap_up(width / count), rules.MOS_W_MIN_NM / 1000)
    return {"w": round(count * finger, 3), "l": SWITCH_L_UM, "nf": count}


def levels(passives: dict, vcm: float) -> dict:
    """Source of each switch role, in V."""
    return {"refp": passives["refp"], "refn": passives["refn"], "vcm": vcm}


def on_level(role: str, corner: kit.Corner) -> float:
    """Gate voltage that turns a switch fully on: vss for a pfet, the corner's logic high for an nfet."""
    return 0.0 if model(role) == PFET else corner.vdd


# on-resistance

def ron_deck(corner: kit.Corner, role: str, size: dict, source: float) -> str:
    body = 0.0 if ROLES[role][1] == "vss" else source
    return f"""* {role} switch on-resistance at {corner.name}
{kit.model_header(corner)}
vg g 0 {on_level(role, corner):g}
vs s 0 {source:g}
vb b 0 {body:g}
vd d 0 {source:g}
xm d g s b {model(role)} w={size['w']:g} l={size['l']:g} nf={size['nf']}
.options reltol=1e-6 abstol=1e-15
.control
dc vd {source - PROBE_V:.4f} {source + PROBE_V:.4f} {PROBE_V:.4f}
print -i(vd)
.endc
.end
"""


def read_ron(output: str, what: str) -> float:
    rows = []
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            try:
                rows.append((float(parts[1]), float(parts[2])))
            except ValueError:
                raise Int1Error(f"{what}: unreadable line {line.strip()!r}") from None
    if len(rows) != 3:
        raise Int1Error(f"{what}: read {len(rows)} of 3 sweep points")
    (low_v, low_i), _, (high_v, high_i) = rows
    if not all(math.isfinite(value) for value in (low_i, high_i)) or not high_i > low_i:
        raise Int1Error(f"{what}: the current does not rise across the switch ({low_i:g} A to {high_i:g} A)")
    return (high_v - low_v) / (high_i - low_i)


def on_resistance(corner: kit.Corner, role: str, size: dict, source: float) -> float:
    output = ngspice.run(ron_deck(corner, role, size, source), name="ron")
    return read_ron(output, f"{role} switch at {corner.name}")


def corner_runs(function, corners):
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(corners))) as pool:
        return dict(zip((item.name for item in corners), pool.map(function, corners)))


def targets(rdac: dict) -> dict:
    """Largest on-resistance at each corner, against the DAC resistor there."""
    return {item.name: RON_SHARE * mixer.resistance(item, rdac["tag"], rdac["l"]) for item in kit.corners()}


def meets(found: dict, limit: dict) -> bool:
    if set(found) != set(limit):
        raise Int1Error(f"on-resistances at {sorted(found)} against targets at {sorted(limit)}")
    return all(found[name] <= limit[name] for name in limit)


def scaled_width(reference: dict, limit: dict, width: float = REFERENCE_W_UM) -> float:
    """Width at which the worst corner meets its target, with the on-resistance taken as 1 / w."""
    return max(reference[name] * width / limit[name] for name in limit)


def size_switch(role: str, source: float, limit: dict) -> tuple[dict, dict]:
    corners = kit.corners()
    reference = switch_size(REFERENCE_W_UM)
    swept = corner_runs(lambda item: on_resistance(item, role, reference, source), corners)
    size = switch_size(scaled_width(swept, limit, reference["w"]))
    for _ in range(CONFIRM_STEPS):
        found = corner_runs(lambda item: on_resistance(item, role, size, source), corners)
        if meets(found, limit):
            return size, found
        size = switch_size(size["w"] * WIDTH_STEP)
    raise Int1Error(f"the {role} switch misses {RON_SHARE:.0%} of the DAC resistor {CONFIRM_STEPS} steps above "
                    f"the scaled width")


# drivers

def driver_size(width: float) -> dict:
    n = {"w": max(snap_up(width), rules.MOS_W_MIN_NM / 1000), "l": DRIVER_L_UM, "nf": 1}
    p = {"w": snap_up(n["w"] * DRIVER_RATIO), "l": DRIVER_L_UM, "nf": 1}
    return {"driver_n": n, "driver_p": p}


def driver_widths() -> list[float]:
    least = rules.MOS_W_MIN_NM / 1000
    return [snap_up(least * DRIVER_GROWTH ** step) for step in range(DRIVER_STEPS)]


def device_line(item: Mos, size: dict) -> str:
    return f"{item.name} {item.drain} {item.gate} {item.source} {item.body} {model(item.role)} {mos_parameters(size)}"


def edge_deck(corner: kit.Corner, sizes: dict, period: float, rdac: dict, source: dict) -> str:
    """The DAC switches and drivers through one sequence of zero, up, zero, down, zero, half a clock each,
    with the DAC resistors to a virtual ground at vcm; 10 to 90 % edges of every switch gate."""
    half = period / 2
    edge = EDGE_LOGIC_S
    lines = [device_line(item, sizes["devices"][item.role]) for item in DEVICES]
    pulses = {"up": (half, 2 * half), "down": (3 * half, 4 * half)}
    sources = []
    for control, (start, stop) in pulses.items():
        sources.append(f"v{control} {control} 0 pwl(0 0 {start:.6g} 0 {start + edge:.6g} {{vdd}} "
                       f"{stop:.6g} {{vdd}} {stop + edge:.6g} 0)")
    sources.append(f"vzero zero 0 pwl(0 {{vdd}} {half:.6g} {{vdd}} {half + edge:.6g} 0 {2 * half:.6g} 0 "
                   f"{2 * half + edge:.6g} {{vdd}} {3 * half:.6g} {{vdd}} {3 * half + edge:.6g} 0 "
                   f"{4 * half:.6g} 0 {4 * half + edge:.6g} {{vdd}})")
    measures = []
    for gate in GATES:
        for kind in ("rise", "fall"):
            first, second = (0.1, 0.9) if kind == "rise" else (0.9, 0.1)
            measures.append(f"meas tran {gate}_{kind} trig v({gate}) val={first * corner.vdd:.4g} {kind}=1 "
                            f"targ v({gate}) val={second * corner.vdd:.4g} {kind}=1")
    return f"""* DAC switches and drivers of ifsdm_int1 at {corner.name}
{kit.model_header(corner)}
vdd vdd 0 {{vdd}}
vss vss 0 0
vrefp refp 0 {source['refp']:g}
vrefn refn 0 {source['refn']:g}
vvcm vcm 0 {source['vcm']:g}
vground ground 0 {source['vcm']:g}
{chr(10).join(sources)}
{chr(10).join(lines)}
xrdp dacp ground vss sky130_fd_pr__res_xhigh_po_{rdac['tag']} l={rdac['l']:g}
xrdn dacn ground vss sky130_fd_pr__res_xhigh_po_{rdac['tag']} l={rdac['l']:g}
.options reltol=1e-4
.control
tran {edge / 4:.4g} {5 * half:.6g} 0 {edge / 2:.4g}
{chr(10).join(measures)}
.endc
.end
"""


def read_edges(output: str, what: str) -> dict:
    found = {}
    for gate in GATES:
        for kind in ("rise", "fall"):
            name = f"{gate}_{kind}"
            values = [line.split("=", 1)[1].split()[0] for line in output.splitlines()
                      if line.strip().lower().startswith(f"{name} ") and "=" in line]
            if len(values) != 1:
                raise Int1Error(f"{what}: ngspice printed {name} {len(values)} times")
            try:
                value = float(values[0])
            except ValueError:
                raise Int1Error(f"{what}: {name} reads {values[0]!r}") from None
            if not (math.isfinite(value) and value > 0):
                raise Int1Error(f"{what}: {name} reads {value!r}")
            found[name] = value
    return found


def edges(corner: kit.Corner, sizes: dict, period: float, rdac: dict, source: dict) -> dict:
    output = ngspice.run(edge_deck(corner, sizes, period, rdac, source), name="edges")
    return read_edges(output, f"driver edges at {corner.name}")


def slowest(found: dict) -> tuple[str, float]:
    name = max(found, key=found.get)
    return name, found[name]


def size_drivers(switches: dict, period: float, rdac: dict, source: dict) -> tuple[dict, dict]:
    limit = EDGE_SHARE * period
    corners = kit.corners()
    for width in driver_widths():
        sizes = {"devices": dict(switches, **driver_size(width))}
        found = corner_runs(lambda item: edges(item, sizes, period, rdac, source), corners)
        if all(slowest(values)[1] <= limit for values in found.values()):
            return driver_size(width), found
    raise Int1Error(f"no driver up to {driver_widths()[-1]} um sets every switch gate within {limit * 1e9:.3g} ns")


# sizing

def size(spec, passives: dict, vcm: float) -> dict:
    """DAC switches and their drivers, with the on-resistance and gate edges at every corner."""
    rdac = passives["resistors"]["rdac"]
    source = levels(passives, vcm)
    limit = targets(rdac)
    devices, resistance = {}, {}
    for role in ("refp", "refn", "vcm"):
        devices[role], resistance[role] = size_switch(role, source[role], limit)
    period = 1 / spec.sampling_rate_hz
    drivers, found = size_drivers(devices, period, rdac, source)
    devices.update(drivers)
    return {
        "levels": source,
        "ron_share": RON_SHARE,
        "ron_limit": limit,
        "devices": devices,
        "ron": resistance,
        "edge_limit": EDGE_SHARE * period,
        "edges": found,
        "c1": mim_array_sizes(passives["values"]["c1"], C1_COLUMNS, C1_ROWS),
        "rdac": dict(rdac),
    }


def parts(sizes: dict) -> list[tuple[str, str, dict]]:
    found = [(item.name, model(item.role), sizes["devices"][item.role]) for item in DEVICES]
    side = sizes["c1"]["side"]
    found += [(f"xc1{part}", MIM_MODEL, {"w": side, "l": side}) for part in ("a", "b", "d")]
    found += [(name, f"sky130_fd_pr__res_xhigh_po_{sizes['rdac']['tag']}", {"l": sizes["rdac"]["l"]})
              for name in ("xrdp", "xrdn")]
    return found


def check(sizes: dict) -> None:
    """Kit rules of every device, and each switch's recorded on-resistance within its target."""
    vmax = max(item.vdd for item in kit.corners())
    try:
        rules.check_all(parts(sizes), vmax)
    except (KeyError, TypeError) as error:
        raise Int1Error(f"the sizes lack {error}") from None
    for role, found in sizes["ron"].items():
        if not meets(found, sizes["ron_limit"]):
            worst = max(found, key=lambda name: found[name] / sizes["ron_limit"][name])
            raise Int1Error(f"the {role} switch reads {found[worst]:.1f} ohm at {worst}, above "
                            f"{sizes['ron_limit'][worst]:.1f} ohm")
    for corner, found in sizes["edges"].items():
        name, value = slowest(found)
        if not value <= sizes["edge_limit"]:
            raise Int1Error(f"{name} takes {value * 1e9:.3f} ns at {corner}, above {sizes['edge_limit'] * 1e9:.3f} ns")


def netlist_devices(sizes: dict) -> list[dict]:
    found = []
    for item in DEVICES:
        found.append({"name": item.name, "nodes": [item.drain, item.gate, item.source, item.body],
                      "model": model(item.role), "params": mos_parameters(sizes["devices"][item.role])})
    return found


def capacitors(sizes: dict) -> list[str]:
    """Schematic lines of the C1 array: each capacitor as m units, and the dummies."""
    c1 = sizes["c1"]
    return mim_array_lines("xc1", c1["side"], c1["columns"], c1["rows"], C1_NETS)
