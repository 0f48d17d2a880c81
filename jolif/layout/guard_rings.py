import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jolif.errors import JolifError
from jolif.layout import layers as lay

NFET = "nfet"
PFET = "pfet"
UNKNOWN = "unknown"

# devices named in one failure before the rest are counted
NAMED_NEIGHBOURS = 3


class GuardRingError(JolifError, ValueError):
    pass


@dataclass(eq=False)
class Mos:
    """One diffusion island with its gates; fingers on one island are one device."""

    kind: str
    diffusion: db.Polygon
    gates: db.Region
    cells: tuple
    dbu: float
    well: db.Polygon = None
    note: str = ""

    @property
    def center(self):
        point = self.diffusion.bbox().center()
        return round(point.x * self.dbu, 6), round(point.y * self.dbu, 6)

    def name(self):
        x, y = self.center
        return f"{self.kind} at ({x:.3f}, {y:.3f}) um in {'/'.join(self.cells)}"


@dataclass(eq=False)
class Result:
    device: Mos
    ring: db.Box = None
    tap: str = ""
    reason: str = ""

    @property
    def passed(self):
        return self.ring is not None and not self.reason

    def line(self):
        if self.passed:
            box = self.ring.to_dtype(self.device.dbu)
            return (f"ok    {self.device.name()}: {self.tap} tap ring "
                    f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
        return f"FAIL  {self.device.name()}: {self.reason}"


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"{path} has no cell {cell_name}")
    return layout, cell


def flat(layout, cell, layer, only=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.RecursiveShapeIterator(layout, cell, index)
    if only is not None:
        shapes.unselect_all_cells()
        shapes.select_cells([only.cell_index()])
    return db.Region(shapes).merged()


def pieces(region):
    # pieces that meet only at a corner are apart, because tap closed through one point is no ring
    region = region.dup()
    region.min_coherence = True
    return list(region.merged().each())


def drawn_in(layout, cell, layer, islands):
    """Names of the cells whose shapes on layer make up each island."""
    if not islands:
        return []
    names = [set() for _ in islands]
    shapes = db.RecursiveShapeIterator(layout, cell, layout.find_layer(*layer))
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        for number, island in enumerate(islands):
            if island.bbox().overlaps(polygon.bbox()) and overlaps(island, polygon):
                names[number].add(shapes.cell().name)
        shapes.next()
    return [tuple(sorted(found)) for found in names]


def overlaps(first, second):
    return not (db.Region(first) & db.Region(second)).is_empty()


def classify(island, nsdm, psdm, nwell):
    """Type of an island as (kind, n-well piece holding a pfet, note on an unknown type)."""
    area = db.Region(island)
    under_n = (area - nsdm).is_empty()
    under_p = (area - psdm).is_empty()
    touches_n = not (area & nsdm).is_empty()
    touches_p = not (area & psdm).is_empty()
    wells = list(nwell.overlapping(area).each())

    if under_n and not touches_p:
        if wells:
            return UNKNOWN, None, "n+ diffusion in an n-well"
        return NFET, None, ""
    if under_p and not touches_n:
        if len(wells) == 1 and (area - nwell).is_empty():
            return PFET, wells[0], ""
        return UNKNOWN, None, "p+ diffusion not inside one n-well"
    return UNKNOWN, None, "diffusion not covered by exactly one of nsdm and psdm"


def find_devices(layout, cell):
    diffusion = flat(layout, cell, lay.DIFF)
    gates = diffusion & flat(layout, cell, lay.POLY)
    implants = flat(layout, cell, lay.NSDM), flat(layout, cell, lay.PSDM), flat(layout, cell, lay.NWELL)

    islands = sorted(pieces(diffusion.interacting(gates)), key=lambda island: (island.bbox().left, island.bbox().bottom))
    devices = []
    for island, names in zip(islands, drawn_in(layout, cell, lay.DIFF, islands)):
        kind, well, note = classify(island, *implants)
        devices.append(Mos(kind, island, (gates & db.Region(island)).merged(), names, layout.dbu, well, note))
    return devices


def select(layout, cell, devices, subcells=(), kind=None):
    """Devices whose gates are drawn in one of subcells (all when none given), of kind when given.

    A gate is drawn in a subcell when the subcell or one of its children holds diffusion or poly under it.
    """
    if kind not in (None, NFET, PFET):
        raise GuardRingError(f"device type must be {NFET} or {PFET}, got {kind!r}")
    chosen = list(devices)
    if subcells:
        called = set(cell.called_cells()) | {cell.cell_index()}
        drawn = db.Region()
        for name in subcells:
            subcell = layout.cell(name)
            if subcell is None or subcell.cell_index() not in called:
                raise GuardRingError(f"no cell {name} under {cell.name}")
            drawn |= flat(layout, cell, lay.DIFF, subcell) | flat(layout, cell, lay.POLY, subcell)
        chosen = [device for device in chosen if not (device.gates & drawn).is_empty()]

    # a device of unknown type stays in every type selection, so a wrong implant cannot hide it
    if kind is not None:
        chosen = [device for device in chosen if device.kind in (kind, UNKNOWN)]

    if not chosen:
        where = f" drawn in {', '.join(subcells)}" if subcells else ""
        raise GuardRingError(f"no {kind or 'MOS'} device in {cell.name}{where}")
    return chosen


def holes(region):
    """(hole, ring) pairs of every closed piece of region, the hole as a plain polygon."""
    found = []
    for ring in pieces(region):
        for number in range(ring.holes()):
            found.append((db.Polygon(list(ring.each_point_hole(number))), ring))
    return found


def innermost(device, candidates):
    area = db.Region(device.diffusion)
    box = device.diffusion.bbox()
    around = [(hole, ring) for hole, ring in candidates
              if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
              and (area - db.Region(hole)).is_empty()]
    if not around:
        return None
    return min(around, key=lambda pair: pair[0].area())


def neighbours(device, hole, devices):
    inside = db.Region(hole)
    return [other for other in devices if other is not device
            and other.diffusion.bbox().overlaps(hole.bbox())
            and not (db.Region(other.diffusion) & inside).is_empty()]


def check_rings(layout, cell, devices, selected, each=False):
    tap = flat(layout, cell, lay.TAP)
    nwell = flat(layout, cell, lay.NWELL)
    ptap = tap & flat(layout, cell, lay.PSDM)
    ntap = tap & flat(layout, cell, lay.NSDM)
    substrate_holes = holes(ptap - nwell)
    ptap_holes = holes(ptap)
    ntap_holes = holes(ntap)

    well_holes = {}
    results = []
    for device in selected:
        result = Result(device)
        results.append(result)
        if device.kind == UNKNOWN:
            result.reason = f"type unknown, {device.note}"
            continue

        # ring of the right type
        if device.kind == NFET:
            result.tap = "p+"
            found = innermost(device, substrate_holes)
        else:
            result.tap = "n+"
            if device.well not in well_holes:
                well_holes[device.well] = holes(ntap & db.Region(device.well))
            found = innermost(device, well_holes[device.well])
        if found is not None:
            hole, ring = found
            result.ring = ring.bbox()
            others = neighbours(device, hole, devices)
            if each and others:
                named = "; ".join(other.name() for other in others[:NAMED_NEIGHBOURS])
                more = len(others) - NAMED_NEIGHBOURS
                tail = f" and {more} more" if more > 0 else ""
                result.reason = f"shares its {result.tap} tap ring with {named}{tail}"
            continue

        # why not
        if device.kind == NFET:
            if innermost(device, ntap_holes) is not None:
                result.reason = "only an n+ tap ring encloses it, an nfet needs p+ tap on the substrate"
            elif innermost(device, ptap_holes) is not None:
                result.reason = "its p+ tap ring is not on the substrate (it crosses an n-well)"
            else:
                result.reason = "no closed p+ tap ring encloses it"
        else:
            if innermost(device, ptap_holes) is not None:
                result.reason = "only a p+ tap ring encloses it, a pfet needs n+ tap in its n-well"
            elif innermost(device, ntap_holes) is not None:
                result.reason = "its n+ tap ring is not inside its own n-well"
            else:
                result.reason = "no closed n+ tap ring in its n-well encloses it"
    return results


def check(path, cell_name, subcells=(), kind=None, each=False):
    layout, cell = read(path, cell_name)
    devices = find_devices(layout, cell)
    selected = select(layout, cell, devices, subcells, kind)
    return check_rings(layout, cell, devices, selected, each)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jolif.layout.guard_rings",
                                     description="Check that every selected MOS device sits in a closed tap ring.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--subcell", action="append", default=[], metavar="NAME",
                        help="only devices whose gates are drawn in this cell (repeatable)")
    parser.add_argument("--type", choices=(NFET, PFET), dest="kind", help="only devices of this type")
    parser.add_argument("--each", action="store_true", help="every device in a ring of its own")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.cell, args.subcell, args.kind, args.each)
    except GuardRingError as error:
        print(f"guard_rings: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    failed = [result for result in results if not result.passed]
    if failed:
        print(f"guard_rings: {len(failed)} of {len(results)} devices in {args.cell} lack their ring", file=sys.stderr)
        return 1
    print(f"guard_rings: {len(results)} of {len(results)} devices in {args.cell} ringed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
