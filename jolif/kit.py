import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jolif.errors import JolifError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ifsdm.limits.toml"

MODEL_FILES = [
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
]

RC_NAMES = {"nom": "typical", "high": "high", "low": "low"}


class KitError(JolifError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def kit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "continuous").is_dir():
        raise KitError(f"no sky130A model library under {path}")
    return path


def spec_bound(limits: Path, name: str, key: str) -> float | None:
    """The min or max of a specification row, or None when the file has no such row or bound."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for row in table.get("spec", []):
        if row.get("name") == name and key in row:
            return float(row[key])
    return None


def corners(limits: Path = LIMITS) -> list[Corner]:
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    for row in table.get("corner", []):
        found.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                            row.get("res", "nom"), row.get("cap", "nom")))
    if not found:
        raise KitError(f"{limits} names no corner")
    return found


def corner(name: str) -> Corner:
    for item in corners():
        if item.name == name:
            return item
    raise KitError(f"no corner named {name}")


def model_header(item: Corner) -> str:
    # same model set as the combined library's corner sections, with the R and C corner chosen apart
    lib = kit_path()
    rc = f"res_{RC_NAMES[item.res]}__cap_{RC_NAMES[item.cap]}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{item.process}.spice",
        f".include {lib}/continuous/parameters_res_{item.res}.spice",
        f".include {lib}/continuous/parameters_cap_{item.cap}.spice",
    ]
    lines += [f".include {lib}/{name}" for name in MODEL_FILES]
    lines += [
        f".include {lib}/corners/{item.process}.spice",
        f".include {lib}/corners/{item.process}/specialized_cells.spice",
        f".include {lib}/rescap/{rc}.spice",
        f".include {lib}/rescap/{rc}__lin.spice",
        f".temp {item.temp:g}",
        f".param vdd={item.vdd:g}",
    ]
    return "\n".join(lines) + "\n"
