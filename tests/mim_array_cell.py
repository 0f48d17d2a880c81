#!/usr/bin/env python3
"""Throw-away cells of draw_mim_array, their schematics and a signoff configuration that holds only them.

mim_single_c1 is the loop's c1 as one capacitor of draw_mim_m3_1, against which the array's extraction is read.
"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jolif import kit
from jolif.geometry import MIM_MODEL, LayoutError, mim_array_lines, mim_array_sizes
from jolif.layout import layers as lay
from jolif.layout.primitives import draw_mim_array, draw_mim_m3_1, label

PINS = ("a_top", "a_bottom", "b_top", "b_bottom", "dummy")
SINGLE_PINS = ("top", "bottom")


def first_integrator(sizing: Path) -> tuple[float, float]:
    """c1 in F and the side in um of its one-plate capacitor."""
    try:
        passives = json.loads(sizing.read_text())["passives"]
        return float(passives["values"]["c1"]), float(passives["capacitors"]["c1"]["w"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"no c1 in {sizing} ({error}); run make build first") from None


def cells(capacitance: float) -> dict:
    first = mim_array_sizes(capacitance, 8, 8)
    return {"mim_array_c1": (first["side"], 8, 8), "mim_array_2x2": (2.0, 2, 2)}


def write_single(out: Path, side: float) -> None:
    name = "mim_single_c1"
    layout = db.Layout()
    layout.dbu = lay.DBU_UM
    single = draw_mim_m3_1(layout, name, side, side)
    label(single.cell, lay.MET4, single.pins["top"].box, "top")
    plate = single.pins["bottom"].box
    label(single.cell, lay.MET3, db.Box(plate.left, plate.bottom, plate.left + 140, plate.top), "bottom")
    layout.write(str(out / f"{name}.gds"))
    text = [f"* {name}: throw-away cell of draw_mim_m3_1, written by tests/mim_array_cell.py",
            f".subckt {name} {' '.join(SINGLE_PINS)}", f"xc top bottom {MIM_MODEL} w={side:g} l={side:g}",
            f".ends {name}", ""]
    (out / f"{name}.spice").write_text("\n".join(text))


def per_unit(line: str) -> list[str]:
    name, top, bottom, model, *params = line.split()
    count = int(next(word for word in params if word.startswith("m="))[2:])
    shape = " ".join(word for word in params if not word.startswith("m="))
    return [f"{name}_{index} {top} {bottom} {model} {shape}" for index in range(count)]


def write(out: Path, capacitance: float, single: float, expand: bool, dummies: bool) -> None:
    out.mkdir(parents=True, exist_ok=True)
    write_single(out, single)
    chosen = cells(capacitance)
    for name, (side, columns, rows) in chosen.items():
        layout = db.Layout()
        layout.dbu = lay.DBU_UM
        array = draw_mim_array(layout, name, side, columns, rows)
        for pin, where in array.pins.items():
            label(array.cell, where.layer, where.box, pin)
        layout.write(str(out / f"{name}.gds"))

        lines = mim_array_lines("xc", side, columns, rows, {pin: pin for pin in PINS})
        if not dummies:
            lines = [line for line in lines if not line.startswith("xcd ")]
        if expand:
            lines = [part for line in lines for part in per_unit(line)]
        text = [f"* {name}: throw-away cell of draw_mim_array, written by tests/mim_array_cell.py",
                f".subckt {name} {' '.join(PINS)}", *lines, f".ends {name}", ""]
        (out / f"{name}.spice").write_text("\n".join(text))

    # corners of the design, and no limits file, so that only drawn checks can run
    config = ['kind = "analog"', 'kit = "sky130"', 'name = "mim_array"', ""]
    for corner in kit.corners():
        config += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd:g}",
                   f"temp = {corner.temp:g}"]
        if corner.res != "nom":
            config += [f'res = "{corner.res}"', f'cap = "{corner.cap}"']
        config.append("")
    names = ", ".join(f'"{name}"' for name in [*chosen, "mim_single_c1"])
    config += ["[library]", f"cells = [{names}]", f'layout = "{out.resolve()}/{{cell}}.gds"',
               f'schematic = "{out.resolve()}/{{cell}}.spice"', ""]
    for name in chosen:
        config += ["[[cell]]", f'name = "{name}"', f'ports = "{" ".join(PINS)}"', ""]
    config += ["[[cell]]", 'name = "mim_single_c1"', f'ports = "{" ".join(SINGLE_PINS)}"', ""]
    (out / "mim_array.toml").write_text("\n".join(config))


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the GDS, the schematics and mim_array.toml")
    parser.add_argument("--sizing", type=Path, default=kit.ROOT / "build" / "loop" / "sizing.json",
                        help="the loop's sizing, whose c1 sets the large array")
    parser.add_argument("--per-unit", action="store_true", help="one schematic instance for each unit in place of m")
    parser.add_argument("--no-dummies", action="store_true", help="leave the dummies out of the schematics")
    arguments = parser.parse_args()
    try:
        capacitance, single = first_integrator(arguments.sizing)
        write(arguments.out, capacitance, single, arguments.per_unit, not arguments.no_dummies)
    except LayoutError as error:
        print(f"mim_array_cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
