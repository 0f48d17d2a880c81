import argparse
import json
import shutil
import sys
from pathlib import Path

from jolif import cells, charge_errors, design, gmid, kit, loop, netlist
from jolif.errors import JolifError


def loop_summary(inputs, found: dict) -> dict:
    chosen = found["synthesis"]
    return {"full_scale_v": inputs.full_scale_v, "k": chosen["k"], "gain": chosen["gain"],
            "zeros": chosen["zeros"], "poles": chosen["poles"], "duty": chosen["loop"].duty,
            "rc_factors": found["context"]["factors"], "passives": found["passives"], "figures": found["figures"],
            "jitter": design.jitter(inputs, chosen),
            "realisation": chosen["realisation"]}


def build(path: Path, out: Path) -> None:
    inputs = design.declared(path)

    # the tables are a cache in out, checked before any size is taken from them
    gmid.build(out)
    gmid.check_all(out)

    # every size and netlist is made before the first of them is written
    found = design.sized(inputs, out)
    chosen = found["synthesis"]
    lo_errors = charge_errors.figures(inputs, found["mixer"], found["opamp"])
    bounds = loop.limits(chosen["loop"].order)
    lo_errors["folding"] = charge_errors.folding(
        inputs, lo_errors, loop.discretise(chosen["loop"], limits=bounds, bounds=bounds), chosen["k"])
    sizes = {}
    for cell in cells.CELLS:
        sizes[cell.name] = cell.size(inputs, found, sizes)
        cell.check(sizes[cell.name])
    netlists = {}
    for cell in cells.CELLS:
        netlists[cell.name] = cell.netlist(sizes, netlists)
    benches = netlist.benches(inputs, found)

    # sizes, netlists and decks
    netlist.write(out / "loop" / "sizing.json", json.dumps(loop_summary(inputs, found), indent=2) + "\n")
    charge_errors.write(out / "mixer" / "charge_errors.json", lo_errors)
    for cell in cells.CELLS:
        netlist.write(out / cell.name / "sizing.json", json.dumps(sizes[cell.name], indent=2) + "\n")
        netlist.write(out / "spice" / f"{cell.cell}.spice", netlists[cell.name])
    for name, text in benches.items():
        netlist.write(out / "benches" / name, text)

    # layouts
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for cell in cells.CELLS:
        cell.draw(sizes, str(out / "gds" / f"{cell.cell}.gds"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="jolif")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="size, netlist and draw the design")
    make.add_argument("design", type=Path)
    make.add_argument("--out", type=Path, default=kit.ROOT / "build")
    make.add_argument("--benches", type=Path, help="also copy the bench decks into this folder")
    args = parser.parse_args(argv)

    try:
        build(args.design, args.out)
    except JolifError as error:
        print(f"jolif: {error}", file=sys.stderr)
        return 2
    if args.benches:
        args.benches.mkdir(parents=True, exist_ok=True)
        for deck in sorted((args.out / "benches").glob("*.sp")):
            shutil.copyfile(deck, args.benches / deck.name)
    print(f"jolif: built {args.design} into {args.out}")
    return 0
