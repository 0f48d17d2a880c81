import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral, Real

from jolif.errors import JolifError


class RuleError(JolifError, ValueError):
    pass


GRID_NM = 5

# kit limits, sizes in nm, ratings in V
MOS_L_MIN_NM = 500  # libs.tech/combined/continuous/models_fet.spice, lmin of the nhv_model and phv_model bins
MOS_W_MIN_NM = 420  # libs.tech/combined/continuous/models_fet.spice, wmin of the nhv_model and phv_model bins
MOS_RATING_V = 5.0  # libs.tech/xschem/sky130_fd_pr/README.md, g5v0d10v5 at 5 V Vgs and 10.5 V Vds
XHIGH_PO_L_MIN_NM = 500  # libs.tech/magic/sky130A.tcl, lmin of sky130_fd_pr__res_xhigh_po_*_defaults
XHIGH_PO_W_NM = {"0p35": 350, "0p69": 690, "1p41": 1410, "2p85": 2850, "5p73": 5730}  # same file, wmin and wmax
XHIGH_PO_RATING_V = 5.0  # SkyWater SKY130 PDK documentation, Device Details, P- poly precision resistors
MIM_L_MIN_NM = 2000  # libs.tech/magic/sky130A.tcl, lmin of sky130_fd_pr__cap_mim_m3_1_defaults
MIM_W_MIN_NM = 2000  # libs.tech/magic/sky130A.tcl, wmin of sky130_fd_pr__cap_mim_m3_1_defaults
MIM_RATING_V = 5.0  # SkyWater SKY130 PDK documentation, Device Details, MiM Capacitor


@dataclass(frozen=True)
class Model:
    kind: str
    l_min_nm: int
    w_min_nm: int | None
    rating_v: float
    fixed_w_nm: int | None = None


MOS = Model("mos", MOS_L_MIN_NM, MOS_W_MIN_NM, MOS_RATING_V)
MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": MOS,
    "sky130_fd_pr__pfet_g5v0d10v5": MOS,
    "sky130_fd_pr__cap_mim_m3_1": Model("mim", MIM_L_MIN_NM, MIM_W_MIN_NM, MIM_RATING_V),
} | {
    f"sky130_fd_pr__res_xhigh_po_{suffix}": Model("resistor", XHIGH_PO_L_MIN_NM, None, XHIGH_PO_RATING_V, width_nm)
    for suffix, width_nm in XHIGH_PO_W_NM.items()
}

REQUIRED = {"mos": ("w", "l", "nf"), "mim": ("w", "l"), "resistor": ("l",)}


def _is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _nanometres(value_um: float) -> int | None:
    scaled = value_um * 1000
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6:
        return None
    return whole


def _microns(nanometres: int) -> str:
    return f"{nanometres / 1000:g} um"


def _size_faults(label: str, nanometres: int | None, minimum_nm: int, text: str) -> list[str]:
    if nanometres is None or nanometres % GRID_NM:
        return [f"{label} = {text} um is off the {GRID_NM} nm grid"]
    if nanometres < minimum_nm:
        return [f"{label} = {_microns(nanometres)} is below the minimum {_microns(minimum_nm)}"]
    return []


def _parameter_faults(kind: str, params) -> list[str]:
    if not isinstance(params, Mapping):
        return [f"parameters {params!r} are not a mapping"]

    faults = [f"parameter {key} is missing" for key in REQUIRED[kind] if key not in params]
    for key in ("w", "l"):
        if key in params and not _is_number(params[key]):
            faults.append(f"parameter {key} = {params[key]!r} is not a number")
    if kind == "mos" and "nf" in params:
        fingers = params["nf"]
        if not isinstance(fingers, Integral) or isinstance(fingers, bool) or fingers < 1:
            faults.append(f"parameter nf = {fingers!r} is not an integer of at least 1")
    return faults


def _faults(model: str, params, vmax: float) -> list[str]:
    rules = MODELS.get(model)
    if rules is None:
        return [f"unknown model {model!r}"]

    faults = _parameter_faults(rules.kind, params)
    if faults:
        return faults

    length = params["l"]
    faults += _size_faults("l", _nanometres(length), rules.l_min_nm, f"{length:g}")

    if rules.kind == "mim":
        width = params["w"]
        faults += _size_faults("w", _nanometres(width), rules.w_min_nm, f"{width:g}")
    elif rules.kind == "mos":
        # bin limits apply to one finger, so the minimum is held against w/nf
        width, fingers = params["w"], params["nf"]
        width_nm = _nanometres(width)
        finger_nm = None if width_nm is None or width_nm % fingers else width_nm // fingers
        faults += _size_faults("w/nf", finger_nm, rules.w_min_nm, f"{width:g}/{fingers}")
    elif "w" in params and _nanometres(params["w"]) != rules.fixed_w_nm:
        faults.append(f"w = {params['w']:g} um differs from the model width {_microns(rules.fixed_w_nm)}")

    if rules.rating_v < vmax:
        faults.append(f"rated {rules.rating_v:g} V, below the highest corner supply {vmax:g} V")
    return faults


def _check_vmax(vmax):
    if not _is_number(vmax) or vmax <= 0:
        raise RuleError(f"highest corner supply {vmax!r} is not a positive number")


def check_device(name: str, model: str, params: dict, vmax: float) -> None:
    _check_vmax(vmax)
    faults = _faults(model, params, vmax)
    if faults:
        raise RuleError("\n".join(f"{name} ({model}): {fault}" for fault in faults))


def check_all(devices, vmax: float) -> None:
    _check_vmax(vmax)
    faults = []
    count = 0
    for entry in devices:
        count += 1
        try:
            name, model, params = entry
        except (TypeError, ValueError):
            faults.append(f"entry {count}: {entry!r} is not (name, model, params)")
            continue
        faults += [f"{name} ({model}): {fault}" for fault in _faults(model, params, vmax)]

    if count == 0:
        raise RuleError("no devices to check")
    if faults:
        raise RuleError("\n".join(faults))
