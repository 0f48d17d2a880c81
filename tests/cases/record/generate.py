"""Writes record.json, the digests of the bench decks, cell netlists and layouts of a build folder.

Decks and netlists are recorded byte for byte. A layout is recorded by its geometry listing, so two
GDS files that KLayout's LayoutDiff finds equal give one digest, whatever the order of their shapes.
"""
import hashlib
import json
import sys
from pathlib import Path

import klayout.db as db

NOTE = "written by tests/cases/record/generate.py"
TEXT_FOLDERS = ("benches", "spice")
LAYOUT_FOLDER = "gds"


class RecordError(RuntimeError):
    pass


def polygon_text(shape) -> str:
    # boxes and paths are listed as their polygons, so one shape drawn either way lists alike
    return f"polygon {shape.polygon}"


def text_text(shape) -> str:
    text = shape.text
    return (f"text {text.string!r} {text.trans} size {text.size} font {text.font} "
            f"align {text.halign} {text.valign}")


def properties(item) -> str:
    found = item.properties()
    return f" properties {sorted((repr(key), repr(value)) for key, value in found.items())}" if found else ""


def instance_text(layout, instance) -> str:
    line = f"instance {layout.cell(instance.cell_index).name} {instance.cplx_trans}"
    if instance.is_regular_array():
        line += f" array {instance.a} {instance.b} {instance.na} {instance.nb}"
    return line + properties(instance)


def listing(path: Path) -> str:
    """Every cell by name with its shapes per layer and its instances, each group sorted."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecordError(f"{path} is not a layout KLayout can read ({error})") from None
    lines = [f"dbu {layout.dbu:.9g}"]
    names = [cell.name for cell in layout.each_cell()]
    if not names:
        raise RecordError(f"{path} holds no cell")
    if len(set(names)) != len(names):
        raise RecordError(f"{path} holds two cells of one name")
    for cell in sorted(layout.each_cell(), key=lambda item: item.name):
        lines.append(f"cell {cell.name}")
        for layer in sorted(layout.layer_indexes(), key=lambda index: str(layout.get_info(index))):
            shapes = []
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    shapes.append(text_text(shape) + properties(shape))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    shapes.append(polygon_text(shape) + properties(shape))
                else:
                    raise RecordError(f"{path}: {cell.name} holds a shape this listing does not read ({shape})")
            if shapes:
                lines.append(f"layer {layout.get_info(layer)}")
                lines += sorted(shapes)
        lines += sorted(instance_text(layout, instance) for instance in cell.each_inst())
    return "\n".join(lines) + "\n"


def file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def layout_digest(path: Path) -> str:
    return hashlib.sha256(listing(path).encode()).hexdigest()


def files(build: Path) -> dict[str, str]:
    found = {}
    for folder in TEXT_FOLDERS:
        for path in sorted((build / folder).glob("*")):
            found[f"{folder}/{path.name}"] = file_digest(path)
    return found


def layouts(build: Path) -> dict[str, str]:
    return {f"{LAYOUT_FOLDER}/{path.name}": layout_digest(path) for path in sorted((build / LAYOUT_FOLDER).glob("*"))}


def record(build: Path) -> dict:
    found = {"note": NOTE, "files": files(build), "layouts": layouts(build)}
    for key in ("files", "layouts"):
        if not found[key]:
            raise RecordError(f"{build} holds no {key} to record")
    return found


def read(path: Path) -> dict:
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read the record {path} ({error})") from None
    if not isinstance(found, dict) or any(not isinstance(found.get(key), dict) or not found[key]
                                          for key in ("files", "layouts")):
        raise RecordError(f"{path} lacks its files or layouts")
    return found


def differences(build: Path, kept: dict) -> list[str]:
    """Each recorded file or layout that the build lacks, holds beyond the record, or holds changed."""
    found = []
    for key, now in (("files", files(build)), ("layouts", layouts(build))):
        for name in sorted(set(kept[key]) | set(now)):
            if name not in now:
                found.append(f"{name} is missing")
            elif name not in kept[key]:
                found.append(f"{name} is not in the record")
            elif now[name] != kept[key][name]:
                found.append(f"{name} differs from the record")
    return found


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: python tests/cases/record/generate.py [BUILD]")
    root = Path(__file__).resolve().parents[3]
    folder = Path(sys.argv[1]) if len(sys.argv) == 2 else root / "build"
    target = Path(__file__).resolve().parent / "record.json"
    target.write_text(json.dumps(record(folder), indent=1) + "\n")
