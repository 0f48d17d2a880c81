import argparse
import json
import math
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jolif import int1, kit, rules, sizing
from jolif.errors import JolifError
from jolif.layout import guard_rings
from jolif.gmid import NFET, PFET
from jolif.layout import layers as lay
from jolif.layout.mixer import SWITCHES as MIXER_SWITCHES
from jolif.geometry import MIM_MODEL, mim_array_ring
from jolif.layout.primitives import extracted_length, leg_length

GRID_NM = rules.GRID_NM
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_"
MIXER_RESISTORS = ("xrp", "xrn")
DAC_RESISTORS = ("xrdp", "xrdn")

# a recorded capacitance against the one its plates give, relative
CAPACITANCE_AGREEMENT = 1e-9

# subcircuits each cell's netlist holds, the last one the cell itself
CELLS = {
    "ifsdm_mixer": ("ifsdm_mixer",),
    "ifsdm_opamp1": ("ifsdm_opamp1",),
    "ifsdm_int1": ("ifsdm_mixer", "ifsdm_opamp1", "ifsdm_int1"),
}


class BuiltError(JolifError):
    pass


@dataclass(frozen=True)
class Part:
    """One instance of the record: a kit device with its sizes in nm, or a cell of the design."""

    name: str
    model: str
    w: int | None = None
    l: int | None = None
    nf: int = 1
    m: int = 1
    bends: int | None = None

    @property
    def kind(self) -> str:
        if self.model == NFET:
            return "nfet"
        if self.model == PFET:
            return "pfet"
        if self.model == MIM_MODEL:
            return "mim"
        if self.model.startswith(RESISTOR_MODEL):
            return "resistor"
        return "cell"


# sizing records

def load(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BuiltError(f"no sizing record {path}")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BuiltError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise BuiltError(f"{path} holds no table of sizes")
    return found


def entry(table, keys: tuple, where: str):
    found = table
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise BuiltError(f"the {where} record has no {'.'.join(keys)}")
        found = found[key]
    return found


def length_nm(table, keys: tuple, where: str) -> int:
    value = entry(table, keys, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BuiltError(f"the {where} record's {'.'.join(keys)} is {value!r}, not a length in um")
    return round(value * 1000)


def count(table, keys: tuple, where: str) -> int:
    value = entry(table, keys, where)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BuiltError(f"the {where} record's {'.'.join(keys)} is {value!r}, not a count")
    return value


def mos(name: str, model: str, table, keys: tuple, where: str) -> Part:
    return Part(name, model, length_nm(table, keys + ("w",), where), length_nm(table, keys + ("l",), where),
                count(table, keys + ("nf",), where))


def resistors(names, table, keys: tuple, where: str) -> list[Part]:
    tag = entry(table, keys + ("tag",), where)
    if tag not in rules.XHIGH_PO_W_NM:
        raise BuiltError(f"the {where} record's {'.'.join(keys)}.tag is {tag!r}, not a res_xhigh_po width of the kit")
    width = length_nm(table, keys + ("w",), where)
    if width != rules.XHIGH_PO_W_NM[tag]:
        raise BuiltError(f"the {where} record's {'.'.join(keys)} is {width / 1000:g} um wide against its tag {tag}")
    bends = entry(table, keys + ("bends",), where)
    if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
        raise BuiltError(f"the {where} record's {'.'.join(keys)}.bends is {bends!r}, not a count")
    length = length_nm(table, keys + ("l",), where)
    return [Part(name, RESISTOR_MODEL + tag, width, length, bends=bends) for name in names]


def agrees(recorded, plates: float, what: str) -> None:
    if isinstance(recorded, bool) or not isinstance(recorded, (int, float)) or not math.isfinite(recorded):
        raise BuiltError(f"{what} is {recorded!r}, not a capacitance")
    if not abs(recorded - plates) <= CAPACITANCE_AGREEMENT * abs(plates):
        raise BuiltError(f"{what} is {recorded * 1e15:.6g} fF, but its plates give {plates * 1e15:.6g} fF")


def mixer_parts(record: dict) -> list[Part]:
    found = [mos(f"x{name}", NFET, record, ("switch",), "mixer") for name, *_ in MIXER_SWITCHES]
    return found + resistors(MIXER_RESISTORS, record, ("resistor",), "mixer")


def opamp1_parts(record: dict) -> list[Part]:
    found = [mos(item.name, sizing.model(item.role), record, ("devices", item.name), "opamp1")
             for item in sizing.DEVICES + sizing.NULLING]
    width = length_nm(record, ("miller", "w"), "opamp1")
    height = length_nm(record, ("miller", "l"), "opamp1")

    # the plates must still give the capacitance that the sizing chose
    agrees(entry(record, ("miller", "c"), "opamp1"), width * height * 1e-6 * sizing.MIM_F_PER_UM2,
           "the opamp1 record's miller.c")
    return found + [Part(name, MIM_MODEL, width, height) for name, _, _ in sizing.CAPACITORS]


def int1_parts(record: dict) -> list[Part]:
    found = [mos(item.name, int1.model(item.role), record, ("devices", item.role), "int1") for item in int1.DEVICES]
    side = length_nm(record, ("c1", "side"), "int1")
    columns, rows = count(record, ("c1", "columns"), "int1"), count(record, ("c1", "rows"), "int1")
    units, dummies = count(record, ("c1", "units"), "int1"), count(record, ("c1", "dummies"), "int1")
    if units != columns * rows // 2 or dummies != len(mim_array_ring(columns, rows)):
        raise BuiltError(f"the int1 record's c1 holds {units} units and {dummies} dummies, not those of a "
                         f"{columns} by {rows} array")
    agrees(entry(record, ("c1", "capacitance"), "int1"),
           units * sizing.mim_capacitance(kit.corner("tt"), side / 1000, side / 1000), "the int1 record's c1.capacitance")
    found += [Part("xc1a", MIM_MODEL, side, side, m=units), Part("xc1b", MIM_MODEL, side, side, m=units),
              Part("xc1d", MIM_MODEL, side, side, m=dummies)]
    found += resistors(DAC_RESISTORS, record, ("rdac",), "int1")
    return found + [Part("xmix", "ifsdm_mixer"), Part("xop", "ifsdm_opamp1")]


# record and parts of each subcircuit
SUBCIRCUITS = {"ifsdm_mixer": ("mixer", mixer_parts), "ifsdm_opamp1": ("opamp1", opamp1_parts),
               "ifsdm_int1": ("int1", int1_parts)}


def expected(folder: Path, cell: str) -> dict[str, list[Part]]:
    """Instances of every subcircuit of a cell by the sizing records in folder."""
    found = {}
    for name in CELLS[cell]:
        record, parts = SUBCIRCUITS[name]
        found[name] = parts(load(Path(folder) / record / "sizing.json"))
    return found


def flattened(cell: str, parts: dict[str, list[Part]]) -> list[Part]:
    """Kit devices of a cell with its subcells opened, each capacitor of m units as m parts."""
    found = []
    for part in parts[cell]:
        if part.kind == "cell":
            found += [Part(f"{part.name}.{inner.name}", inner.model, inner.w, inner.l, inner.nf, inner.m, inner.bends)
                      for inner in flattened(part.model, parts)]
        else:
            found.append(part)
    return found


# netlist

@dataclass(frozen=True)
class Line:
    name: str
    model: str
    params: dict


def subcircuits(text: str, where: str) -> dict[str, dict[str, Line]]:
    """Instance lines of every subcircuit in a SPICE text, by subcircuit and instance name."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BuiltError(f"{where}:{number}: a continuation line opens the file")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))

    found: dict[str, dict[str, Line]] = {}
    current = None
    for number, line in joined:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise BuiltError(f"{where}:{number}: a .subckt line inside {current} or without a name")
            current = tokens[1]
            if current in found:
                raise BuiltError(f"{where}:{number}: subcircuit {current} is defined twice")
            found[current] = {}
        elif keyword == ".ends":
            if current is None:
                raise BuiltError(f"{where}:{number}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise BuiltError(f"{where}:{number}: {tokens[0]} stands outside a subcircuit")
        else:
            positional = [token for token in tokens if "=" not in token]
            params = {}
            for token in tokens:
                if "=" in token:
                    key, _, value = token.partition("=")
                    params[key.lower()] = value
            name = tokens[0].lower()
            if len(positional) < 2 or name in found[current]:
                raise BuiltError(f"{where}:{number}: {tokens[0]} is no instance line or is named twice in {current}")
            found[current][name] = Line(name, positional[-1], params)
    if current is not None:
        raise BuiltError(f"{where}: subcircuit {current} has no .ends")
    return found


def parameter(line: Line, key: str, cell: str, default=None):
    if key not in line.params:
        if default is None:
            raise BuiltError(f"{cell}: {line.name} has no {key}")
        return default
    text = line.params[key]
    try:
        value = float(text)
    except ValueError:
        raise BuiltError(f"{cell}: {line.name} has {key}={text}, not a number") from None
    if not math.isfinite(value):
        raise BuiltError(f"{cell}: {line.name} has {key}={text}")
    return value


def compare_line(part: Part, line: Line, cell: str) -> list[str]:
    if line.model.lower() != part.model.lower():
        return [f"{part.name} of {cell} is a {line.model} in the netlist, a {part.model} in the record"]
    wanted = {}
    if part.kind in ("nfet", "pfet"):
        wanted = {"w": part.w, "l": part.l, "nf": part.nf, "m": part.m}
    elif part.kind == "mim":
        wanted = {"w": part.w, "l": part.l, "m": part.m}
    elif part.kind == "resistor":
        wanted = {"l": part.l, "m": part.m}
    faults = []
    for key, value in wanted.items():
        counted = key in ("nf", "m")
        found = parameter(line, key, cell, 1.0 if counted else None)
        if counted:
            same = found == value
            text, recorded = f"{found:g}", f"{value}"
        else:
            same = abs(found * 1000 - value) < GRID_NM / 2
            text, recorded = f"{found:g} um", f"{value / 1000:g} um"
        if not same:
            faults.append(f"{part.name} of {cell} has {key} = {text} in the netlist, {recorded} in the record")
    return faults


def compare_netlist(found: dict[str, Line], parts: list[Part], cell: str) -> list[str]:
    faults = []
    for part in parts:
        line = found.get(part.name.lower())
        if line is None:
            faults.append(f"{part.name} ({part.model}) of {cell} is missing from the netlist")
        else:
            faults += compare_line(part, line, cell)
    named = {part.name.lower() for part in parts}
    faults += [f"{name} ({line.model}) of {cell} is in the netlist but not in the record"
               for name, line in found.items() if name not in named]
    return faults


def check_netlist(path: Path, cell: str, parts: dict[str, list[Part]]) -> tuple[list[str], int]:
    """Faults of a cell's netlist file against the records, and the count of instances held."""
    path = Path(path)
    if not path.is_file():
        raise BuiltError(f"no netlist {path}")
    found = subcircuits(path.read_text(), str(path))
    wanted = CELLS[cell]
    faults = [f"{path}: subcircuit {name} is not one of {', '.join(wanted)}" for name in found if name not in wanted]
    held = 0
    for name in wanted:
        if name not in found:
            raise BuiltError(f"{path} has no subcircuit {name}")
        faults += compare_netlist(found[name], parts[name], name)
        held += len(parts[name])
    return faults, held


# layout

@dataclass(frozen=True)
class Drawn:
    key: tuple
    where: str


def nanometres(value: float) -> str:
    return f"{value / 1000:g}"


def describe(key: tuple) -> str:
    kind = key[0]
    if kind in ("nfet", "pfet"):
        return f"{kind} w={nanometres(key[1])} l={nanometres(key[2])} nf={key[3]}"
    if kind == "resistor":
        return f"res_xhigh_po body w={nanometres(key[1])} l={nanometres(key[2])}"
    return f"MiM unit {nanometres(key[1])} x {nanometres(key[2])} um"


def drawn_key(part: Part) -> tuple:
    """What the layout of a record's part must measure: MOS by total width, length and fingers, a
    resistor body by its width and extracted length, a MiM unit by its sides."""
    if part.kind in ("nfet", "pfet"):
        return part.kind, part.w, part.l, part.nf
    if part.kind == "resistor":
        # legs are drawn on the grid, so a bent body extracts to the nearest length its legs can make
        leg = leg_length(part.w, part.l, part.bends)
        return "resistor", part.w, extracted_length(part.w, leg, part.bends)
    return "mim", min(part.w, part.l), max(part.w, part.l)


def place(box: db.Box, dbu: float) -> str:
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def read_layout(path: Path, cell: str):
    try:
        return guard_rings.read(path, cell)
    except guard_rings.GuardRingError as error:
        raise BuiltError(str(error)) from None


def transistors(layout, top) -> tuple[list[Drawn], list[str]]:
    hvi = guard_rings.flat(layout, top, lay.HVI)
    found, faults = [], []
    for device in guard_rings.find_devices(layout, top):
        where = f"{device.kind} at {place(device.diffusion.bbox(), layout.dbu)} in {'/'.join(device.cells)}"
        if device.kind == guard_rings.UNKNOWN:
            faults.append(f"cannot classify the device at {place(device.diffusion.bbox(), layout.dbu)}: {device.note}")
            continue
        if not (db.Region(device.diffusion) - hvi).is_empty():
            faults.append(f"cannot classify the {where}: its diffusion is not inside hvi, so it is no g5v0d10v5 device")
            continue
        island = device.diffusion.bbox()
        fingers = []
        for gate in device.gates.each():
            box = gate.bbox()
            if not (device.diffusion.is_box() and gate.is_box()):
                fingers = None
                break
            if (box.bottom, box.top) == (island.bottom, island.top) and island.left < box.left < box.right < island.right:
                fingers.append((box.height(), box.width()))
            elif (box.left, box.right) == (island.left, island.right) and island.bottom < box.bottom < box.top < island.top:
                fingers.append((box.width(), box.height()))
            else:
                fingers = None
                break
        if not fingers:
            faults.append(f"cannot classify the {where}: a gate does not cross a rectangular diffusion")
            continue
        if len(set(fingers)) != 1:
            sizes = ", ".join(f"{nanometres(width)} x {nanometres(length)}" for width, length in sorted(set(fingers)))
            faults.append(f"cannot classify the {where}: its fingers differ ({sizes} um)")
            continue
        width, length = fingers[0]
        found.append(Drawn((device.kind, width * len(fingers), length, len(fingers)), where))
    return found, faults


def resistor_bodies(layout, top) -> tuple[list[Drawn], list[str]]:
    found, faults = [], []
    for body in guard_rings.pieces(guard_rings.flat(layout, top, lay.POLY_RES)):
        where = f"res_xhigh_po body at {place(body.bbox(), layout.dbu)}"
        area, perimeter, corners = body.area(), body.perimeter(), body.num_points()

        # a strip of one width w has a perimeter of 2 A / w + 2 w, so w is the lesser root
        half = perimeter / 2
        discriminant = half * half - 4 * area
        width = round((half - math.sqrt(discriminant)) / 2) if discriminant >= 0 else 0
        if body.holes() or width <= 0 or 2 * area + 2 * width * width != perimeter * width:
            faults.append(f"cannot classify the {where}: it is not a strip of one width")
            continue

        # each corner square counts half its width, as Magic extracts a bent body
        turns = (corners - 4) // 2
        length = area / width - turns * width / 2
        found.append(Drawn(("resistor", width, round(length)), where))
    return found, faults


def capacitor_units(layout, top) -> tuple[list[Drawn], list[str]]:
    found, faults = [], []
    for plate in guard_rings.pieces(guard_rings.flat(layout, top, lay.CAPM)):
        box = plate.bbox()
        where = f"MiM unit at {place(box, layout.dbu)}"
        if not plate.is_box():
            faults.append(f"cannot classify the {where}: its capm is not a rectangle")
            continue
        found.append(Drawn(("mim", min(box.width(), box.height()), max(box.width(), box.height())), where))
    return found, faults


def measure(path: Path, cell: str) -> tuple[list[Drawn], list[str]]:
    """Every MOS, res_xhigh_po body and MiM unit drawn in the cell, and what could not be classified."""
    layout, top = read_layout(path, cell)
    found, faults = [], []
    for kind in (transistors, resistor_bodies, capacitor_units):
        items, unknown = kind(layout, top)
        found += items
        faults += unknown
    return found, faults


def named(names: list[str]) -> str:
    """Names in their order, a capacitor of several units once with its count."""
    counted = Counter(names)
    return ", ".join(name if counted[name] == 1 else f"{name} ({counted[name]} units)" for name in counted)


def compare_drawn(drawn: list[Drawn], parts: list[Part]) -> list[str]:
    """The drawn devices against the record's as multisets."""
    wanted, held = defaultdict(list), defaultdict(list)
    for part in parts:
        wanted[drawn_key(part)].append(part.name)
    for item in drawn:
        held[item.key].append(item.where)
    faults = []
    for key in sorted(set(wanted) | set(held), key=str):
        names, places = wanted.get(key, []), held.get(key, [])
        if len(names) > len(places):
            faults.append(f"{describe(key)} of {named(names)} is drawn {len(places)} times for "
                          f"{len(names)} in the record")
        elif len(places) > len(names):
            listed = "; ".join(places[:3]) + (f" and {len(places) - 3} more" if len(places) > 3 else "")
            faults.append(f"{describe(key)} is drawn {len(places)} times for {len(names)} in the record "
                          f"({listed})")
    return faults


def check_layout(path: Path, cell: str, parts: dict[str, list[Part]]) -> tuple[list[str], int]:
    drawn, faults = measure(path, cell)
    wanted = [unit for part in flattened(cell, parts) for unit in [part] * (part.m if part.kind == "mim" else 1)]
    return faults + compare_drawn(drawn, wanted), len(drawn)


# the whole build

@dataclass
class Result:
    cell: str
    view: str
    faults: list
    held: int = 0
    broken: bool = False

    def lines(self) -> list[str]:
        if self.broken:
            return [f"FAIL  {self.cell} {self.view}: cannot check: {fault}" for fault in self.faults]
        if self.faults:
            return [f"FAIL  {self.cell} {self.view}: {fault}" for fault in self.faults]
        return [f"ok    {self.cell} {self.view}: {self.held} devices as the sizing records have them"]


def check(folder: Path, cells=tuple(CELLS)) -> list[Result]:
    folder = Path(folder)
    results = []
    for cell in cells:
        try:
            parts = expected(folder, cell)
        except BuiltError as error:
            results += [Result(cell, view, [str(error)], broken=True) for view in ("netlist", "layout")]
            continue
        for view, run, path in (("netlist", check_netlist, folder / "spice" / f"{cell}.spice"),
                                ("layout", check_layout, folder / "gds" / f"{cell}.gds")):
            try:
                faults, held = run(path, cell, parts)
                results.append(Result(cell, view, faults, held))
            except BuiltError as error:
                results.append(Result(cell, view, [str(error)], broken=True))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m jolif.layout.built",
                                     description="Hold every built cell's netlist and layout against its sizing record.")
    parser.add_argument("build", type=Path, nargs="?", default=kit.ROOT / "build")
    parser.add_argument("--cell", action="append", choices=tuple(CELLS), help="only this cell (repeatable)")
    args = parser.parse_args(argv)

    results = check(args.build, tuple(args.cell or CELLS))
    for result in results:
        for line in result.lines():
            print(line)
    if any(result.broken for result in results):
        print("built: a cell could not be checked", file=sys.stderr)
        return 2
    failed = [result for result in results if result.faults]
    if failed:
        print(f"built: {len(failed)} of {len(results)} views differ from their sizing records", file=sys.stderr)
        return 1
    print(f"built: {len(results)} of {len(results)} views match their sizing records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
