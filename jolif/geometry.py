import math
import re

from jolif import kit
from jolif.errors import JolifError

GRID_NM = 5
GRID_UM = GRID_NM / 1000

# source and drain strips of the thick-oxide nfet and pfet as drawn (nm)
SOURCE_DRAIN = 290

# MiM capacitor, least side (nm)
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_SIDE = 2000


class LayoutError(JolifError, ValueError):
    pass


def snap(value: float) -> float:
    """A length in um on the nearest grid point."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def finger_count(width: float, widest: float) -> int:
    """Fewest fingers of at most widest um that make up the width."""
    return max(1, math.ceil(width / widest - 1e-9))


def to_nm(value, name):
    """Return a length in um as integer nm on the 5 nm grid, or stop naming the parameter."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{name} must be a length in um, got {value!r}") from None
    if not math.isfinite(number):
        raise LayoutError(f"{name} must be a finite length in um, got {value!r}")
    scaled = number * 1000.0
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6 or rounded % GRID_NM:
        raise LayoutError(f"{name}={number:g} um is off the 5 nm grid")
    return rounded


# junctions

def nfet_junctions(w, nf):
    """Drain and source diffusion of the drawn nfet_g5v0d10v5 as the extraction reports them, in um and um2.

    Strips alternate source, drain, source from the left, each SOURCE_DRAIN wide and one finger high,
    and each strip's perimeter runs all round it.
    """
    finger = w / nf
    strip = SOURCE_DRAIN / 1000
    drains = (nf + 1) // 2
    sources = nf // 2 + 1
    return {
        "ad": drains * finger * strip, "pd": drains * 2 * (finger + strip),
        "as": sources * finger * strip, "ps": sources * 2 * (finger + strip),
    }


def pfet_junctions(w, nf):
    """Drain and source diffusion of the drawn pfet_g5v0d10v5, whose strips are drawn as the nfet's."""
    return nfet_junctions(w, nf)


def mos_parameters(size: dict) -> str:
    """w, l, nf and the drawn junctions of a device, as the schematic writes them."""
    junctions = nfet_junctions(size["w"], size["nf"])
    return (f"w={size['w']:g} l={size['l']:g} nf={size['nf']} "
            + " ".join(f"{key}={round(value, 6):g}" for key, value in junctions.items()))


# MiM capacitance

def mim_parameters(corner: kit.Corner) -> tuple[float, float]:
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of the kit at the corner's capacitor corner."""
    text = (kit.kit_path() / "continuous" / f"parameters_cap_{corner.cap}.spice").read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", text)
        if match is None:
            raise kit.KitError(f"the kit's parameters_cap_{corner.cap}.spice has no {name} this tool can read")
        found[name] = float(match.group(1)) + float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(corner: kit.Corner, width: float, length: float) -> float:
    area, growth = mim_parameters(corner)
    return area * (width + growth) * (length + growth)


def mim_sizes(w, l):
    width = to_nm(w, "w")
    length = to_nm(l, "l")
    for name, value, side in (("w", w, width), ("l", l, length)):
        if side < MIM_MIN_SIDE:
            raise LayoutError(f"{name}={value} um is below the 2 um side of the kit's cap_mim_m3_1")
    return width, length


# MiM array

def array_shape(columns, rows):
    for name, count in (("columns", columns), ("rows", rows)):
        if isinstance(count, bool) or not isinstance(count, int):
            raise LayoutError(f"{name} must be a whole number of units, got {count!r}")
        if count < 2:
            raise LayoutError(f"{name}={count} must be at least 2")
        if count % 2:
            raise LayoutError(f"{name}={count} must be even for a common centroid")
    return columns, rows


def mim_array_pattern(columns, rows):
    """Capacitor a or b at each (column, row) of the checkerboard, a at the lower left."""
    array_shape(columns, rows)
    return {(column, row): "b" if (column + row) % 2 else "a" for row in range(rows) for column in range(columns)}


def mim_array_ring(columns, rows):
    """(column, row) of every dummy, in the ring of units around the array."""
    array_shape(columns, rows)
    return [(column, row) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
            if column in (-1, columns) or row in (-1, rows)]


def mim_array_sizes(capacitance, columns, rows):
    """Unit side on the grid that gives each of the two capacitors the capacitance in F at tt."""
    array_shape(columns, rows)
    try:
        value = float(capacitance)
    except (TypeError, ValueError):
        value = math.nan
    if isinstance(capacitance, bool) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"capacitance must be a positive value in F, got {capacitance!r}")

    units = columns * rows // 2
    typical = kit.corner("tt")
    area, growth = mim_parameters(typical)
    side = snap(math.sqrt(value / units / area) - growth)
    if side * 1000 < MIM_MIN_SIDE - 1e-6:
        raise LayoutError(f"{value * 1e15:.4g} fF in {units} units needs a side of {side:g} um, below the 2 um side "
                          "of the kit's cap_mim_m3_1")
    return {"side": side, "columns": columns, "rows": rows, "units": units,
            "dummies": len(mim_array_ring(columns, rows)),
            "capacitance": units * mim_capacitance(typical, side, side)}


def mim_array_lines(prefix, side, columns, rows, nets):
    """Schematic lines of the drawn MiM array, one instance of m units for each capacitor and one for the dummies.

    nets names the net of each pin of the array. The top plate comes first, and the dummies have both
    plates on nets["dummy"].
    """
    size, _ = mim_sizes(side, side)
    array_shape(columns, rows)
    if not isinstance(prefix, str) or prefix[:1] not in ("x", "X") or len(prefix.split()) != 1:
        raise LayoutError(f"prefix must begin a subcircuit instance name (x...), got {prefix!r}")
    if not isinstance(nets, dict):
        raise LayoutError(f"nets must map the array's pins to nets, got {nets!r}")
    for key in ("a_top", "a_bottom", "b_top", "b_bottom", "dummy"):
        if not isinstance(nets.get(key), str) or not nets[key].strip() or len(nets[key].split()) > 1:
            raise LayoutError(f"nets has no net name for {key}")
    shape = f"w={size / 1000:g} l={size / 1000:g}"
    units = columns * rows // 2
    dummies = len(mim_array_ring(columns, rows))
    return [f"{prefix}a {nets['a_top']} {nets['a_bottom']} {MIM_MODEL} {shape} m={units}",
            f"{prefix}b {nets['b_top']} {nets['b_bottom']} {MIM_MODEL} {shape} m={units}",
            f"{prefix}d {nets['dummy']} {nets['dummy']} {MIM_MODEL} {shape} m={dummies}"]
