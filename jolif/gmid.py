import dataclasses
import hashlib
import json
import math
import os
import re
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from jolif import kit, ngspice
from jolif.errors import JolifError

# bump when the sweep or the tabulation changes: every cached table is then made again
FORMAT = 1

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
DEVICES = (NFET, PFET)

# one finger of 10 um: wide enough that the narrow-width terms of the model are small,
# and a whole number of um for per-width figures
WIDTH_UM = 10.0
FINGERS = 1

# lengths from the kit minimum up, on the edges of the model's length bins (0.5, 0.6, 0.8,
# 1, 2, 4 um), between which the model's parameters jump, and denser where figures change fast
LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0, 4.0)
# drain-source magnitudes from the edge of saturation to beyond half the highest supply,
# dense at the low end, where gm/gds rises steeply with vds, and at the high end, where
# impact ionization takes gds up steeply (gds between grid points comes out high: gm/gds
# errs low there, by some per cent)
VDS_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.65, 1.9, 2.2)
# source-bulk magnitudes: a pair with its bulk on the rail sits up to about 1.2 V above its source
VSB_V = (0.0, 0.4, 0.8, 1.2)
# gate-source magnitude from off to strong inversion at the highest threshold
VGS_MAX_V = 2.5
VGS_STEP_V = 0.01
# drain step either side of each grid vds for the slope of the impact-ionization current
VDS_DELTA_V = 0.005

# quantities stored on the grid, with units (per width: per um of the swept width)
STORED = {
    "id": "A/um",
    "isub": "A/um",
    "gm": "S/um",
    "gds": "S/um",
    "gm_id": "1/V",
    "gm_gds": "",
    "ft": "Hz",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "vth": "V",
}
# quantities the lookup also gives: the gate-source voltage and the overdrive vgs - vth
DERIVED = {"vgs": "V", "vov": "V"}
QUANTITIES = {**STORED, **DERIVED}

# interpolated as logarithms: they scale as powers of length and exponentially in weak
# inversion; isub, which falls to nothing in weak inversion, and the voltages go linearly
POSITIVE = ("id", "gm", "gds", "gm_gds", "ft", "cgg", "cgs", "cgd")

# device parameters read from every instance
PARAMETERS = ("id", "isub", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vgs", "vds")

# the fitted series resistances must explain the internal voltages to this
SERIES_FIT_V = 1e-5

# the table check holds |table / direct - 1| of the drain current, gm and gds to this
TOLERANCE = 0.01

# check points (length um, |vds| V, vsb V, gm/ID 1/V), on the grid's lengths, drain and
# bulk voltages, with the gate between grid steps: a short device in moderate inversion,
# a middle one in weak-moderate inversion with body bias, a long one nearer strong
# inversion at high vds and vsb
CHECK_POINTS = (
    (0.5, 0.4, 0.0, 10.0),
    (1.0, 0.8, 0.4, 13.0),
    (3.0, 1.65, 0.8, 7.0),
)


class GmidError(JolifError):
    pass


def out_folder(out: Path | None = None) -> Path:
    """The tables' folder, gmid under the build folder out (kit.ROOT / "build" unless given)."""
    return (Path(out) if out is not None else kit.ROOT / "build") / "gmid"


def table_path(device: str, corner_name: str, out: Path | None = None) -> Path:
    return out_folder(out) / f"{device}_{corner_name}.npz"


def vgs_axis() -> np.ndarray:
    count = int(round(VGS_MAX_V / VGS_STEP_V)) + 1
    return np.round(np.arange(count) * VGS_STEP_V, 6)


@lru_cache(maxsize=None)
def kit_fingerprint(corner: kit.Corner) -> str:
    """Hash of the model header at the corner and of every file it includes."""
    header = kit.model_header(corner)
    digest = hashlib.sha256(header.encode())
    for match in re.finditer(r"^\.include\s+(\S+)", header, re.MULTILINE):
        path = Path(match.group(1))
        digest.update(path.read_bytes() if path.is_file() else b"missing")
    return digest.hexdigest()


def record_for(device: str, corner: kit.Corner) -> dict:
    """What makes a table: a cached table is reused only if its record is this one."""
    if device not in DEVICES:
        raise GmidError(f"no gm/ID sweep for device {device}")
    return {
        "format": FORMAT,
        "device": device,
        "corner": dataclasses.asdict(corner),
        "width_um": WIDTH_UM,
        "fingers": FINGERS,
        "l_um": list(LENGTHS_UM),
        "vds_v": list(VDS_V),
        "vsb_v": list(VSB_V),
        "vgs_max_v": VGS_MAX_V,
        "vgs_step_v": VGS_STEP_V,
        "vds_delta_v": VDS_DELTA_V,
        "kit": kit_fingerprint(corner),
    }


# the table

def _bracket(axis: np.ndarray, value: float, name: str, log: bool = False) -> list[tuple[int, float]]:
    """Grid points around value with their linear (or log) weights, zero weights left out."""
    value = float(value)
    if not math.isfinite(value) or value < axis[0] or value > axis[-1]:
        raise GmidError(f"{name} = {value:g} lies outside the table, {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return [(0, 1.0)]
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    if log:
        share = (math.log(value) - math.log(low)) / (math.log(high) - math.log(low))
    else:
        share = (value - low) / (high - low)
    found = [(index, 1.0 - share), (index + 1, share)]
    return [(i, w) for i, w in found if w > 0.0]


def _tail(values: np.ndarray, decreasing: bool) -> int:
    """Start of the longest strictly monotonic run that ends at the last point."""
    step = np.diff(values)
    good = step < 0 if decreasing else step > 0
    start = len(values) - 1
    while start > 0 and good[start - 1]:
        start -= 1
    return start


@dataclass(eq=False)
class Table:
    """gm/ID table of one device at one corner, arrays shaped (length, vds, vsb, vgs).

    A point is found on each grid curve on its branch that is monotonic up to the top of the
    sweep, then the curves around it are blended in log length, vds and vsb, on logarithms
    of the positive quantities so that gm_gds and ft stay exact ratios.
    """
    record: dict
    l: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    vgs: np.ndarray
    data: dict

    def __post_init__(self):
        self._tails: dict = {}

    @property
    def device(self) -> str:
        return self.record["device"]

    @property
    def corner(self) -> str:
        return self.record["corner"]["name"]

    def curve(self, quantity: str, il: int, iv: int, ib: int) -> np.ndarray:
        """One quantity against the gate steps at grid indices of length, vds and vsb."""
        if quantity == "vgs":
            return self.vgs
        if quantity == "vov":
            return self.vgs - self.data["vth"][il, iv, ib]
        if quantity not in STORED:
            raise GmidError(f"no quantity {quantity} in a gm/ID table; known: {', '.join(QUANTITIES)}")
        return self.data[quantity][il, iv, ib]

    def _branch(self, by: str, il: int, iv: int, ib: int) -> int:
        key = (by, il, iv, ib)
        if key not in self._tails:
            self._tails[key] = _tail(self.curve(by, il, iv, ib), by == "gm_id")
        return self._tails[key]

    def _along(self, il: int, iv: int, ib: int, by: str, value: float) -> tuple[int, float]:
        """Gate step and fraction towards the next one where `by` takes value on a grid curve.

        gm/ID and the overdrive go linearly between gate steps, the current density as a logarithm.
        """
        start = self._branch(by, il, iv, ib)
        values = self.curve(by, il, iv, ib)[start:]
        where = (f"l = {self.l[il]:g} um, |vds| = {self.vds[iv]:g} V, vsb = {self.vsb[ib]:g} V"
                 f" ({self.device} at {self.corner})")
        if len(values) < 2:
            raise GmidError(f"no monotonic {by} branch at {where}")
        if by == "gm_id":
            if value > values[0]:
                raise GmidError(f"gm/ID = {value:g} is above the largest reached, {values[0]:.4g}, at {where}")
            if value < values[-1]:
                raise GmidError(f"gm/ID = {value:g} is below the smallest reached, {values[-1]:.4g}, at {where}")
            index = len(values) - 1 - int(np.searchsorted(values[::-1], value, side="left"))
        else:
            label, unit = ("overdrive", "V") if by == "vov" else ("current density", "A/um")
            if value < values[0] or value > values[-1]:
                raise GmidError(f"{label} = {value:g} {unit} lies outside {values[0]:.4g} to {values[-1]:.4g} {unit}"
                                f" at {where}")
            if by == "id":
                values, value = np.log(values), math.log(value)
            index = int(np.searchsorted(values, value, side="right")) - 1
        index = min(max(index, 0), len(values) - 2)
        share = (value - values[index]) / (values[index + 1] - values[index])
        return start + index, float(share)

    def point(self, l: float, vds: float, vsb: float = 0.0, *, gm_id: float | None = None,
              vov: float | None = None, id_per_um: float | None = None, quantities=None) -> dict[str, float]:
        """Every quantity (or those named) at a gm/ID, an overdrive (V) or a current density
        (A/um), one of them; length in um, |vds| and vsb in V."""
        given = [(name, value) for name, value in (("gm_id", gm_id), ("vov", vov), ("id", id_per_um))
                 if value is not None]
        if len(given) != 1:
            raise GmidError("look a point up by gm_id, vov or id_per_um, one of them")
        by, value = given[0]
        names = list(QUANTITIES) if quantities is None else list(quantities)
        for name in names:
            if name not in QUANTITIES:
                raise GmidError(f"no quantity {name} in a gm/ID table; known: {', '.join(QUANTITIES)}")
        value = float(value)
        if not math.isfinite(value) or (by == "id" and value <= 0):
            raise GmidError(f"{by} = {value} is not a number the table can hold")
        weights = []
        for il, wl in _bracket(self.l, l, "l (um)", log=True):
            for iv, wv in _bracket(self.vds, vds, "|vds| (V)"):
                for ib, wb in _bracket(self.vsb, vsb, "vsb (V)"):
                    weights.append((il, iv, ib, wl * wv * wb))
        sums = {name: 0.0 for name in names}
        for il, iv, ib, weight in weights:
            step, share = self._along(il, iv, ib, by, value)
            for name in names:
                values = self.curve(name, il, iv, ib)
                low, high = float(values[step]), float(values[step + 1])
                if name in POSITIVE:
                    found = math.log(low) if share == 0 else (1 - share) * math.log(low) + share * math.log(high)
                else:
                    found = low if share == 0 else (1 - share) * low + share * high
                sums[name] += weight * found
        return {name: math.exp(total) if name in POSITIVE else total for name, total in sums.items()}

    def lookup(self, quantity: str, l: float, vds: float, vsb: float = 0.0, *, gm_id: float | None = None,
               vov: float | None = None, id_per_um: float | None = None) -> float:
        """One quantity at a gm/ID, an overdrive or a current density; length in um, |vds| and vsb in V."""
        return self.point(l, vds, vsb, gm_id=gm_id, vov=vov, id_per_um=id_per_um, quantities=[quantity])[quantity]

    def gm_id_max(self, l: float, vds: float, vsb: float = 0.0) -> float:
        """Largest gm/ID a lookup at the point accepts: the smallest branch peak of the curves around it."""
        found = math.inf
        for il, _ in _bracket(self.l, l, "l (um)", log=True):
            for iv, _ in _bracket(self.vds, vds, "|vds| (V)"):
                for ib, _ in _bracket(self.vsb, vsb, "vsb (V)"):
                    found = min(found, float(self.curve("gm_id", il, iv, ib)[self._branch("gm_id", il, iv, ib)]))
        return found


# reading and writing

def save(table: Table, path: Path) -> Path:
    """Write a table as .npz, through a scratch file so that a broken write leaves no table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {"record": np.array(json.dumps(table.record, sort_keys=True)),
              "l": table.l, "vds": table.vds, "vsb": table.vsb, "vgs": table.vgs}
    arrays.update({f"q_{name}": np.asarray(table.data[name], dtype=float) for name in STORED})
    scratch = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    try:
        with open(scratch, "wb") as handle:
            np.savez(handle, **arrays)
        os.replace(scratch, path)
    except BaseException:
        scratch.unlink(missing_ok=True)
        raise
    return path


def _corner_values(corner) -> dict:
    if isinstance(corner, kit.Corner):
        return dataclasses.asdict(corner)
    return dataclasses.asdict(kit.corner(corner))


def read(path: Path, device: str, corner) -> Table:
    """Load one table, refusing a missing, garbled or truncated file and one made for something else.

    corner is a kit.Corner or a corner name of the limits file; the record must name the
    format version, the device, and the corner with the same process, supply,
    temperature and R and C corners.
    """
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no gm/ID table {path}; run the build")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: np.array(stored[name]) for name in stored.files}
        record = json.loads(str(arrays["record"]))
        if not isinstance(record, dict):
            raise ValueError("the record is not a table")
    except Exception as error:  # a damaged archive raises zip, zlib, OS, value and key errors
        raise GmidError(f"gm/ID table {path} is garbled or truncated: {error!r}") from error

    if record.get("format") != FORMAT:
        raise GmidError(f"gm/ID table {path} has format version {record.get('format')!r}, not {FORMAT}; rebuild it")
    if record.get("device") != device:
        raise GmidError(f"gm/ID table {path} names device {record.get('device')!r}, not {device}")
    wanted = _corner_values(corner)
    if record.get("corner") != wanted:
        raise GmidError(f"gm/ID table {path} names corner {record.get('corner')!r}, not {wanted}")

    try:
        axes = {name: np.asarray(arrays[name], dtype=float) for name in ("l", "vds", "vsb", "vgs")}
        data = {name: np.asarray(arrays[f"q_{name}"], dtype=float) for name in STORED}
    except (KeyError, ValueError, TypeError) as error:
        raise GmidError(f"gm/ID table {path} is garbled: missing or unreadable {error}") from error
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise GmidError(f"gm/ID table {path} is garbled: axis {name} is not increasing")
    if axes["l"][0] <= 0:
        raise GmidError(f"gm/ID table {path} is garbled: a length is not positive")
    if len(axes["vgs"]) < 2:
        raise GmidError(f"gm/ID table {path} is garbled: fewer than two gate steps")
    shape = tuple(len(axes[name]) for name in ("l", "vds", "vsb", "vgs"))
    for name, values in data.items():
        if values.shape != shape:
            raise GmidError(f"gm/ID table {path} is garbled: {name} has shape {values.shape}, not {shape}")
        if not np.all(np.isfinite(values)):
            raise GmidError(f"gm/ID table {path} is garbled: {name} holds values that are not numbers")
        if name in POSITIVE and np.any(values <= 0):
            raise GmidError(f"gm/ID table {path} is garbled: {name} is not positive everywhere")
    return Table(record, axes["l"], axes["vds"], axes["vsb"], axes["vgs"], data)


def load(device: str, corner, out: Path | None = None) -> Table:
    """The built table of a device at a corner (a kit.Corner or its name)."""
    name = corner.name if isinstance(corner, kit.Corner) else corner
    return read(table_path(device, name, out), device, corner)


# the sweep

def _instance(device: str, index: int) -> str:
    return f"@m.x{index + 1}.m{device}"


def sweep_columns(device: str, parameters=PARAMETERS) -> list[str]:
    return [f"{_instance(device, index)}[{name}]" for index in range(len(LENGTHS_UM)) for name in parameters]


@dataclass(frozen=True)
class SweepFile:
    """One wrdata file of the sweep deck: a gate sweep at grid vds index iv (moved by offset V) and vsb index ib."""
    name: str
    iv: int
    ib: int
    offset: float
    parameters: tuple


def sweep_deck(device: str, corner: kit.Corner) -> tuple[str, list[SweepFile]]:
    """The sweep deck of a device at a corner and the data files it writes.

    Each (vds, vsb) step has a gate sweep with every parameter and two with isub alone,
    at vds - VDS_DELTA_V and vds + VDS_DELTA_V.
    """
    if device not in DEVICES:
        raise GmidError(f"no gm/ID sweep for device {device}")
    sign = 1 if device == NFET else -1
    lines = [f"* gm/ID sweep of {device} at {corner.name}", kit.model_header(corner).rstrip(),
             "vg g 0 0", f"vd d 0 {sign * VDS_V[0]:g}", "vb b 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index + 1} d g 0 b {device} w={WIDTH_UM:g} l={length:g} nf={FINGERS}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(sweep_columns(device))]
    files = []
    stop = sign * VGS_MAX_V
    for ib, vsb in enumerate(VSB_V):
        # the bulk sits vsb below an nfet's source and above a pfet's
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for iv, vds in enumerate(VDS_V):
            steps = [(f"sweep_{iv}_{ib}.txt", 0.0, PARAMETERS),
                     (f"isub_{iv}_{ib}_down.txt", -VDS_DELTA_V, ("isub",)),
                     (f"isub_{iv}_{ib}_up.txt", VDS_DELTA_V, ("isub",))]
            for name, offset, parameters in steps:
                files.append(SweepFile(name, iv, ib, offset, parameters))
                lines.append(f"alter vd dc = {sign * (vds + offset):.6g}")
                lines.append(f"dc vg 0 {stop:g} {sign * VGS_STEP_V:g}")
                lines.append(f"wrdata {name} " + " ".join(sweep_columns(device, parameters)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def read_sweep(path: Path, columns: list[str], vgs: np.ndarray) -> np.ndarray:
    """One wrdata file of the sweep, a row per gate step: the gate magnitudes must be the grid's."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice wrote no sweep data {path.name}")
    text = path.read_text().splitlines()
    if not text:
        raise GmidError(f"sweep data {path.name} is empty")
    header = text[0].split()
    if header != ["v-sweep"] + list(columns):
        raise GmidError(f"sweep data {path.name} does not name the saved parameters in its header")
    rows = [line.split() for line in text[1:] if line.strip()]
    if len(rows) != len(vgs):
        raise GmidError(f"sweep data {path.name}: read {len(rows)} of {len(vgs)} gate steps")
    if any(len(row) != len(columns) + 1 for row in rows):
        raise GmidError(f"sweep data {path.name}: a row does not hold {len(columns) + 1} values")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise GmidError(f"sweep data {path.name} holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise GmidError(f"sweep data {path.name} holds values that are not numbers")
    if np.max(np.abs(np.abs(data[:, 0]) - vgs)) > 1e-6:
        raise GmidError(f"sweep data {path.name}: the gate steps are not the grid's")
    return data[:, 1:]


def _series_resistance(drop: np.ndarray, current: np.ndarray, what: str) -> float:
    """Bias-independent resistance r with drop = current r, fitted and then held to SERIES_FIT_V."""
    resistance = float(np.sum(drop * current) / np.sum(current * current))
    residue = float(np.max(np.abs(drop - current * resistance)))
    if not resistance >= 0 or residue > SERIES_FIT_V:
        raise GmidError(f"{what}: the internal voltages do not fit a fixed series resistance"
                        f" (r = {resistance:.4g} ohm, residue {residue:.3g} V)")
    return resistance


def tabulate(device: str, corner: kit.Corner, raw: dict[str, np.ndarray]) -> Table:
    """Table from the device parameters, each of the shape (length, vds, vsb, vgs).

    raw also holds "isub_down" and "isub_up", isub at vds - VDS_DELTA_V and vds + VDS_DELTA_V.
    """
    vgs = vgs_axis()
    magnitude = {name: np.abs(values) for name, values in raw.items()}
    channel = magnitude["id"]
    substrate = magnitude["isub"]
    shape = channel.shape
    applied_vgs = np.broadcast_to(vgs, shape)
    applied_vds = np.broadcast_to(np.array(VDS_V)[None, :, None, None], shape)
    rs = np.zeros(shape[0])
    rd = np.zeros(shape[0])
    for il, length in enumerate(LENGTHS_UM):
        what = f"{device} l = {length:g} at {corner.name}"
        # the source resistor carries the channel current, the drain resistor isub as well
        rs[il] = _series_resistance(applied_vgs[il] - magnitude["vgs"][il], channel[il], what + ", source")
        drain_drop = applied_vds[il] - magnitude["vds"][il] - channel[il] * rs[il]
        rd[il] = _series_resistance(drain_drop, channel[il] + substrate[il], what + ", drain")
    rs4 = rs[:, None, None, None]
    rd4 = rd[:, None, None, None]
    gm, gds, gmbs = magnitude["gm"], magnitude["gds"], magnitude["gmbs"]
    degeneration = 1 + (gm + gmbs + gds) * rs4 + gds * rd4
    gm_t = gm / degeneration
    # the difference of isub against the applied vds holds the series resistors already
    gds_sub = (magnitude["isub_up"] - magnitude["isub_down"]) / (2 * VDS_DELTA_V)
    gds_t = gds / degeneration + np.maximum(gds_sub, 0.0)
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    cgs = raw["cgso"] - raw["cgs"]
    cgd = raw["cgdo"] - raw["cgd"]
    data = {
        "id": channel / WIDTH_UM,
        "isub": substrate / WIDTH_UM,
        "gm": gm_t / WIDTH_UM,
        "gds": gds_t / WIDTH_UM,
        "gm_id": gm_t / channel,
        "gm_gds": gm_t / gds_t,
        "ft": gm_t / (2 * math.pi * cgg),
        "cgg": cgg / WIDTH_UM,
        "cgs": cgs / WIDTH_UM,
        "cgd": cgd / WIDTH_UM,
        "vth": magnitude["vth"],
    }
    for name in POSITIVE:
        values = data[name]
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise GmidError(f"{device} at {corner.name}: {name} is not positive across the sweep")
    record = record_for(device, corner)
    record["series_ohm"] = {"rs": [round(float(r), 4) for r in rs], "rd": [round(float(r), 4) for r in rd]}
    return Table(record, np.array(LENGTHS_UM, dtype=float), np.array(VDS_V, dtype=float),
                 np.array(VSB_V, dtype=float), vgs, data)


def read_deck_output(device: str, folder: Path, files: list[SweepFile]) -> dict[str, np.ndarray]:
    """The device parameters of every sweep file in folder, each of the shape (length, vds, vsb, vgs)."""
    vgs = vgs_axis()
    shape = (len(LENGTHS_UM), len(VDS_V), len(VSB_V), len(vgs))
    raw = {name: np.zeros(shape) for name in PARAMETERS + ("isub_down", "isub_up")}
    for item in files:
        block = read_sweep(Path(folder) / item.name, sweep_columns(device, item.parameters), vgs)
        count = len(item.parameters)
        for ip, parameter in enumerate(item.parameters):
            key = parameter if item.offset == 0 else ("isub_up" if item.offset > 0 else "isub_down")
            for il in range(len(LENGTHS_UM)):
                raw[key][il, item.iv, item.ib] = block[:, il * count + ip]
    return raw


def sweep(device: str, corner: kit.Corner, folder: Path | None = None) -> Table:
    """Run the sweep of a device at a corner in ngspice, one thread, and tabulate it."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="jolif_gmid_") as scratch:
            return sweep(device, corner, Path(scratch))
    folder = Path(folder)
    deck, files = sweep_deck(device, corner)
    for item in files:
        (folder / item.name).unlink(missing_ok=True)
    try:
        ngspice.run(deck, folder, name=f"gmid_{device}_{corner.name}")
    except ngspice.SimulationError as error:
        raise GmidError(f"gm/ID sweep of {device} at {corner.name} failed: {error}") from error
    table = tabulate(device, corner, read_deck_output(device, folder, files))

    # the data files are some 20 MB a deck; the deck and ngspice's output stay
    for item in files:
        (folder / item.name).unlink(missing_ok=True)
    return table


def cached(path: Path, device: str, corner: kit.Corner) -> Table | None:
    """The table at path if it reads and its record is the one the build would write, else None."""
    try:
        table = read(path, device, corner)
    except GmidError:
        return None
    stored = {key: value for key, value in table.record.items() if key != "series_ohm"}
    return table if stored == record_for(device, corner) else None


@dataclass(frozen=True)
class BuildReport:
    paths: dict
    made: list
    reused: list
    seconds: float
    workers: int


def build(out: Path | None = None, workers: int | None = None, devices=DEVICES, corners=None) -> BuildReport:
    """Every table of the devices at the corners of the limits file, in out / "gmid" (out the
    build folder, kit.ROOT / "build" unless given). A cached table is reused if it reads
    and its record matches, and made again otherwise.

    The sweeps run side by side, one ngspice thread each, on ngspice.workers() of them
    unless workers is given. A deck's input and ngspice's output stay in gmid/runs.
    """
    folder = out_folder(out)
    corners = kit.corners() if corners is None else list(corners)
    jobs, paths, reused = [], {}, []
    for device in devices:
        for item in corners:
            path = table_path(device, item.name, out)
            paths[(device, item.name)] = path
            if cached(path, device, item) is not None:
                reused.append((device, item.name))
            else:
                jobs.append((device, item, path))
    count = workers if workers is not None else ngspice.workers(len(jobs))
    count = max(1, min(count, len(jobs))) if jobs else 0
    start = time.monotonic()

    def make(job):
        device, item, path = job
        save(sweep(device, item, folder / "runs" / f"{device}_{item.name}"), path)
        return device, item.name

    made = []
    if jobs:
        with ThreadPoolExecutor(max_workers=count) as pool:
            made = list(pool.map(make, jobs))
    return BuildReport(paths, made, reused, time.monotonic() - start, count)


# the table check

@dataclass(frozen=True)
class CheckRow:
    """One check point: the table's id, gm and gds against a direct run at the table's vgs."""
    device: str
    corner: str
    l: float
    vds: float
    vsb: float
    gm_id: float
    vgs: float
    table_id: float
    direct_id: float
    table_gm: float
    direct_gm: float
    table_gds: float
    direct_gds: float

    @property
    def id_error(self) -> float:
        return self.table_id / self.direct_id - 1

    @property
    def gm_error(self) -> float:
        return self.table_gm / self.direct_gm - 1

    @property
    def gds_error(self) -> float:
        return self.table_gds / self.direct_gds - 1

    @property
    def worst(self) -> float:
        """The largest deviation of id, gm and the drain's gds, which the check holds to TOLERANCE."""
        return max(abs(self.id_error), abs(self.gm_error), abs(self.gds_error))


def operating_point(device: str, corner: kit.Corner, l: float, vgs: float, vds: float, vsb: float,
                    folder: Path | None = None) -> dict[str, float]:
    """id, gm and gds per width of the swept device from a direct .op and AC runs at 1 Hz.

    id is the source's current and gm its AC current per gate volt; gds is the drain's AC
    current per drain volt, impact ionization included.
    """
    if device not in DEVICES:
        raise GmidError(f"no gm/ID sweep for device {device}")
    sign = 1 if device == NFET else -1
    deck = f"""* gm/ID table check of {device} at {corner.name}
{kit.model_header(corner)}
vg g 0 dc {sign * vgs:.9g} ac 1
vd d 0 dc {sign * vds:.9g} ac 0
vs s 0 dc 0
vb b 0 dc {-sign * vsb:.9g}
x1 d g s b {device} w={WIDTH_UM:g} l={l:g} nf={FINGERS}
.control
set numdgt=10
op
let check_id = abs(i(vs))
print check_id
ac lin 1 1 1
let check_gm = abs(real(i(vs)))
print check_gm
alter vg ac = 0
alter vd ac = 1
ac lin 1 1 1
let check_gds = abs(real(i(vd)))
print check_gds
.endc
.end
"""
    where = f"table check of {device} at {corner.name}, l = {l:g} um"
    try:
        output = ngspice.run(deck, folder, name=f"check_{device}_{corner.name}_{l:g}")
    except ngspice.SimulationError as error:
        raise GmidError(f"{where}: ngspice failed: {error}") from error
    found = {}
    for name in ("id", "gm", "gds"):
        match = re.search(rf"^\s*check_{name}\s*=\s*(\S+)\s*$", output or "", re.MULTILINE)
        if match is None:
            raise GmidError(f"{where}: ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise GmidError(f"{where}: {name} reads {match.group(1)!r}") from error
        if not math.isfinite(value) or value <= 0:
            raise GmidError(f"{where}: {name} is {value}")
        found[name] = value / WIDTH_UM
    return found


def check(table: Table, folder: Path | None = None, points=CHECK_POINTS) -> list[CheckRow]:
    """Compare the table with the device run directly at fixed points; raises GmidError if
    id, gm or the drain's gds is off by more than TOLERANCE, or if ngspice fails or prints nothing.

    Each point is looked up by gm/ID; the device is then run at the table's vgs for it.
    """
    corner = kit.Corner(**table.record["corner"])
    rows = []
    for l, vds, vsb, gm_id in points:
        expect = table.point(l, vds, vsb, gm_id=gm_id, quantities=("vgs", "id", "gm", "gds"))
        direct = operating_point(table.device, corner, l, expect["vgs"], vds, vsb, folder)
        rows.append(CheckRow(table.device, corner.name, l, vds, vsb, gm_id, expect["vgs"],
                             expect["id"], direct["id"], expect["gm"], direct["gm"],
                             expect["gds"], direct["gds"]))
    bad = [row for row in rows if not row.worst <= TOLERANCE]
    if bad:
        lines = [f"l = {row.l:g} um, |vds| = {row.vds:g} V, vsb = {row.vsb:g} V, gm/ID = {row.gm_id:g}:"
                 f" id off by {100 * row.id_error:+.2f} %, gm by {100 * row.gm_error:+.2f} %,"
                 f" gds by {100 * row.gds_error:+.2f} %" for row in bad]
        raise GmidError(f"gm/ID table of {table.device} at {table.corner} disagrees with ngspice"
                        f" by more than {100 * TOLERANCE:g} %:\n  " + "\n  ".join(lines))
    return rows


def check_all(out: Path | None = None, workers: int | None = None, devices=DEVICES, corners=None) -> list[CheckRow]:
    """The table check of every built table, side by side."""
    corners = kit.corners() if corners is None else list(corners)
    pairs = [(device, item) for device in devices for item in corners]
    count = workers if workers is not None else ngspice.workers(len(pairs))
    with ThreadPoolExecutor(max_workers=max(1, count)) as pool:
        found = pool.map(lambda pair: check(load(pair[0], pair[1], out)), pairs)
        return [row for rows in found for row in rows]
