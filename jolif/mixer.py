import math
import re
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.linalg import expm

from jolif import kit, ngspice, rules
from jolif.errors import JolifError
from jolif.geometry import finger_count, snap

# HD3 estimate must stay this far below the specification's limit
MARGIN_DB = 10.0

# the mixer's share of the two-tone IM3 budget, switches and input resistors together
IM3_SHARE_DBC = -92.0

# the input resistor's own term stays this far below the limit, leaving the rest to the switch
RESISTOR_MARGIN_DB = 20.0

# vcm sits at the floor of its 1.0 V to 1.2 V window: the switch overdrive at ss_hot
# and the first opamp's PMOS pair both gain from a low vcm
VCM = 1.0

SWITCH_L_UM = 0.5
SWITCH_W_MIN_UM = 0.42
SWITCH_W_MAX_UM = 200.0
FINGER_W_MAX_UM = 5.0
WIDTH_STEP_UM = 0.05

# the width search scales one swept finger of this width, then the chosen width is swept
# directly and stepped up until it meets the bounds
REFERENCE_W_UM = 5.0
CONFIRM_STEPS = 20

RESISTOR_WIDTHS = {tag: width / 1000 for tag, width in rules.XHIGH_PO_W_NM.items()}
RESISTOR_BENDS = 1

# switch law sweep around vcm
SWEEP_SPAN_V = 0.6
SWEEP_STEP_V = 0.0004

PHASE_POINTS = 256

# a third harmonic under -200 dB is rounding, not distortion
NUMERIC_FLOOR = 1e-10


class MixerError(JolifError):
    pass


def hd3_limit_db(limits=kit.LIMITS) -> float:
    found = kit.spec_bound(limits, "mixer_hd3", "max")
    if found is None:
        raise MixerError(f"{limits} has no mixer_hd3 row")
    return found


# switch law

@dataclass(frozen=True)
class SwitchLaw:
    """Static current of one on-switch against the voltage across it, source held at vcm."""
    voltage: np.ndarray
    current: np.ndarray

    @property
    def ron(self) -> float:
        middle = len(self.voltage) // 2
        slope = (self.current[middle + 1] - self.current[middle - 1]) / (self.voltage[middle + 1] - self.voltage[middle - 1])
        return 1.0 / slope

    def drop(self, current: np.ndarray) -> np.ndarray:
        if np.any(np.abs(current) > min(abs(self.current[0]), abs(self.current[-1]))):
            raise MixerError("switch current leaves the swept range, widen the sweep")
        return np.interp(current, self.current, self.voltage)

    def scaled(self, factor: float) -> "SwitchLaw":
        return SwitchLaw(self.voltage, self.current * factor)


def switch_law(corner: kit.Corner, width: float, fingers: int, length: float, vcm: float) -> SwitchLaw:
    deck = f"""* switch law at {corner.name}
{kit.model_header(corner)}
vg g 0 {{vdd}}
vs s 0 {vcm}
vd d 0 {vcm}
xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf={fingers}
.options reltol=1e-6 abstol=1e-15
.control
dc vd {vcm - SWEEP_SPAN_V:.4f} {vcm + SWEEP_SPAN_V:.4f} {SWEEP_STEP_V}
print -i(vd)
.endc
.end
"""
    output = ngspice.run(deck, name="switch_law")
    rows = []
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            rows.append((float(parts[1]), float(parts[2])))
    expected = int(round(2 * SWEEP_SPAN_V / SWEEP_STEP_V)) + 1
    if len(rows) != expected:
        raise MixerError(f"switch law at {corner.name}: read {len(rows)} of {expected} sweep points")
    data = np.array(rows)
    voltage = data[:, 0] - vcm
    current = data[:, 1]
    if np.any(np.diff(current) <= 0):
        raise MixerError(f"switch law at {corner.name} is not monotonic")
    return SwitchLaw(voltage, current)


def reference_laws(length: float, vcm: float) -> dict[str, SwitchLaw]:
    """One-finger law of every corner at the reference width, for the width search."""
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(kit.corners()))) as pool:
        laws = pool.map(lambda item: switch_law(item, REFERENCE_W_UM, 1, length, vcm), kit.corners())
        return {item.name: law for item, law in zip(kit.corners(), laws)}


# resistor law

@dataclass(frozen=True)
class ResistorLaw:
    """Linear resistance at the corner and the body's cubic term, V = r0 I + r3 I^3."""
    r0: float
    r3: float


def voltco_parameters() -> dict[str, float]:
    text = (kit.kit_path() / "continuous" / "models_resistors.spice").read_text()
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    if start < 0:
        start = text.find(".subckt sky130_fd_pr__res_xhigh_po ")
    if start < 0:
        raise MixerError("the kit has no sky130_fd_pr__res_xhigh_po model")
    body = text[start:text.find(".ends", start)]
    found = {}
    for name in ("bp2", "bq2", "bp22", "bp23"):
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", body)
        if match is None:
            raise MixerError(f"the res_xhigh_po model has no {name}")
        found[name] = float(match.group(1))
    return found


def body_coefficient(width: float, length: float) -> float:
    """rho2 of R = R0 (1 + rho2 V^2), V across the body, from the kit's voltage coefficient.

    The model scales the body by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2), whose
    expansion for small V is 1 + bp2 bq2^2 Efac^2 V^2 / 2.
    """
    par = voltco_parameters()
    leff = length - 0.0592
    efac = (1 + par["bp22"] / width + par["bp23"] * min(0.2, leff - 0.5) * math.log(leff / width)) / leff
    return par["bp2"] * par["bq2"] ** 2 * efac ** 2 / 2


@lru_cache(maxsize=None)
def resistance(corner: kit.Corner, tag: str, length: float) -> float:
    deck = f"""* resistor at {corner.name}
{kit.model_header(corner)}
va a 0 1.001
vb b 0 1.0
xr a b 0 sky130_fd_pr__res_xhigh_po_{tag} l={length}
.control
op
print (v(a)-v(b))/i(va)
.endc
.end
"""
    output = ngspice.run(deck, name="resistance")
    for line in output.splitlines():
        if "=" in line and "/i(va)" in line:
            return -float(line.split("=")[1])
    raise MixerError(f"resistance of l={length} at {corner.name} not printed")


def resistor_law(corner: kit.Corner, tag: str, length: float) -> ResistorLaw:
    r0 = resistance(corner, tag, length)

    # the heads are a few tens of ohms, so the body carries nearly all of r0
    rho2 = body_coefficient(RESISTOR_WIDTHS[tag], length)
    return ResistorLaw(r0, rho2 * r0 ** 3)


# estimate
#
# One side of the mixer is the input resistor in series with the on-switch, driven by
# A sin(theta) against the virtual ground, so A sin = r0 I + r3 I^3 + x(I), with x(I) the
# switch drop from its static law. The law is odd and even in I; its odd part holds
# the cubic term of the channel and an I|I| term from the lateral field (velocity
# saturation), which dominates for small switches and is why the whole swept law is used
# rather than a Taylor series around zero. The even part cancels between the two sides.
# The loop is solved on a phase grid and the third Fourier coefficient of I gives HD3 at IF.
#
# Commutation by the +-1 LO multiplies the IF current by (4/pi)(sin + sin3/3 + ...). The
# fundamental at fLO + fbb comes down with 4/pi / 2, its third harmonic at 3fLO + 3fbb with
# the LO's third harmonic, 4/(3 pi) / 2. Baseband HD3 is therefore the IF figure less
# 20 log10(3).

BASEBAND_DB = -20 * math.log10(3)

# Two tones at -6 dBFS each sit on bins 9 and 10 of a common phase grid, so every product up
# to far beyond the seventh order falls on its own bin. The IF products at 2 fa - fb and
# 2 fb - fa come down with the LO's fundamental, as the tones do, so their ratio holds at baseband.
TWO_TONE_DBFS = -6.0
TWO_TONE_BINS = (9, 10)
TWO_TONE_POINTS = 512


def series_current(drive: np.ndarray, law: SwitchLaw | None, resistor: ResistorLaw, r3_on: bool = True) -> np.ndarray:
    ron = law.ron if law is not None else 0.0
    linear = resistor.r0 + ron
    r3 = resistor.r3 if r3_on else 0.0
    tolerance = 1e-15 * np.max(np.abs(drive)) / linear
    current = drive / linear
    change = np.inf
    updated = current
    for _ in range(200):
        drop = law.drop(current) - ron * current if law is not None else 0.0
        with np.errstate(over="ignore", invalid="ignore"):
            updated = (drive - drop - r3 * current ** 3) / linear
        if not np.all(np.isfinite(updated)):
            break
        change = np.max(np.abs(updated - current))
        current = updated
        if change < tolerance:
            break
    if not (np.all(np.isfinite(updated)) and change < tolerance):
        raise MixerError("the series loop did not converge")
    return current


def product_db(ratio: float) -> float:
    if not ratio > NUMERIC_FLOOR:
        raise MixerError("the series loop gives no product above the numeric floor")
    return 20 * math.log10(ratio)


def series_hd3(amplitude: float, law: SwitchLaw | None, resistor: ResistorLaw, r3_on: bool = True) -> float:
    theta = 2 * np.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
    current = series_current(amplitude * np.sin(theta), law, resistor, r3_on)
    spectrum = np.abs(np.fft.rfft(current))
    return product_db(spectrum[3] / spectrum[1]) + BASEBAND_DB


def series_im3(amplitude: float, law: SwitchLaw | None, resistor: ResistorLaw, r3_on: bool = True) -> float:
    """Worse of the two IM3 products against its nearer tone, for two tones of the given amplitude each."""
    first, second = TWO_TONE_BINS
    theta = 2 * np.pi * np.arange(TWO_TONE_POINTS) / TWO_TONE_POINTS
    drive = amplitude * (np.sin(first * theta) + np.sin(second * theta))
    spectrum = np.abs(np.fft.rfft(series_current(drive, law, resistor, r3_on)))
    lower = spectrum[2 * first - second] / spectrum[first]
    upper = spectrum[2 * second - first] / spectrum[second]
    return product_db(max(lower, upper))


def two_tone_amplitude(amplitude: float) -> float:
    return amplitude * 10 ** (TWO_TONE_DBFS / 20)


@dataclass(frozen=True)
class Bounds:
    hd3_db: float
    im3_dbc: float


@dataclass(frozen=True)
class Estimate:
    corner: str
    ron: float
    r0: float
    switch_db: float
    resistor_db: float
    total_db: float
    switch_im3_dbc: float
    resistor_im3_dbc: float
    total_im3_dbc: float


def corner_estimate(name: str, law: SwitchLaw, res: ResistorLaw, amplitude: float) -> Estimate:
    linear_res = ResistorLaw(res.r0, 0.0)
    each = two_tone_amplitude(amplitude)
    return Estimate(
        corner=name,
        ron=law.ron,
        r0=res.r0,
        switch_db=series_hd3(amplitude, law, linear_res),
        resistor_db=series_hd3(amplitude, None, res),
        total_db=series_hd3(amplitude, law, res),
        switch_im3_dbc=series_im3(each, law, linear_res),
        resistor_im3_dbc=series_im3(each, None, res),
        total_im3_dbc=series_im3(each, law, res),
    )


def estimate(corner: kit.Corner, sizes: dict, amplitude: float) -> Estimate:
    switch = sizes["switch"]
    resistor = sizes["resistor"]
    law = switch_law(corner, switch["w"], switch["nf"], switch["l"], sizes["vcm"])
    return corner_estimate(corner.name, law, resistor_law(corner, resistor["tag"], resistor["l"]), amplitude)


def estimates(sizes: dict, amplitude: float) -> list[Estimate]:
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(kit.corners()))) as pool:
        return list(pool.map(lambda item: estimate(item, sizes, amplitude), kit.corners()))


def scaled_estimates(width: float, tag: str, length: float, amplitude: float,
                     references: dict[str, SwitchLaw]) -> list[Estimate]:
    """Estimates with each corner's reference law scaled to the width, no simulation but the cached resistors."""
    found = []
    for item in kit.corners():
        law = references[item.name].scaled(width / REFERENCE_W_UM)
        found.append(corner_estimate(item.name, law, resistor_law(item, tag, length), amplitude))
    return found


def passes(found: list[Estimate], bounds: Bounds) -> bool:
    """Switch term alone and the whole cell, HD3 and IM3, at every corner."""
    return all(item.switch_db <= bounds.hd3_db and item.total_db <= bounds.hd3_db
               and item.switch_im3_dbc <= bounds.im3_dbc and item.total_im3_dbc <= bounds.im3_dbc
               for item in found)


# sizing

def length_for(tag: str, target: float, typical: kit.Corner) -> float:
    # the model is affine in l, so two points give the length exactly
    first, second = 10.0, 20.0
    low = resistance(typical, tag, first)
    high = resistance(typical, tag, second)
    slope = (high - low) / (second - first)
    length = first + (target - low) / slope
    if length < 0.5:
        raise MixerError(f"resistor of {target:.0f} ohm is shorter than the kit allows at width {tag}")
    return snap(length)


def fingers(width: float) -> int:
    return finger_count(width, FINGER_W_MAX_UM)


def step_width(step: int) -> float:
    return round(step * WIDTH_STEP_UM, 3)


def smallest_switch(meets: Callable[[float], bool]) -> float:
    """Smallest width that meets: the kit minimum, or else the smallest passing multiple of 50 nm up to the cap."""
    if meets(SWITCH_W_MIN_UM):
        return SWITCH_W_MIN_UM
    low = math.ceil(SWITCH_W_MIN_UM / WIDTH_STEP_UM - 1e-9)
    cap = math.floor(SWITCH_W_MAX_UM / WIDTH_STEP_UM + 1e-9)
    high = low
    while not meets(step_width(high)):
        if high == cap:
            raise MixerError(f"no switch up to {SWITCH_W_MAX_UM} um meets the bounds")
        low = high
        high = min(2 * high, cap)
    while high - low > 1:
        middle = (low + high) // 2
        if meets(step_width(middle)):
            high = middle
        else:
            low = middle
    return step_width(high)


def switch_sizes(width: float) -> dict:
    return {"w": width, "l": SWITCH_L_UM, "nf": fingers(width)}


def confirmed_width(width: float, tag: str, length: float, amplitude: float, bounds: Bounds) -> float:
    """Width at which the directly swept law meets the bounds, from the scaled search's width up."""
    for _ in range(CONFIRM_STEPS):
        sizes = {"vcm": VCM, "switch": switch_sizes(width), "resistor": {"tag": tag, "l": length}}
        if passes(estimates(sizes, amplitude), bounds):
            return width
        width = round(width + WIDTH_STEP_UM, 3)
    raise MixerError(f"the swept switch law misses the bounds {CONFIRM_STEPS} steps above the scaled search's width")


def choose_resistor(target: float, amplitude: float, bound: float) -> tuple[str, float]:
    """Narrowest kit width whose own HD3 term meets the bound at every corner, at the target resistance."""
    typical = kit.corner("tt")
    for tag in RESISTOR_WIDTHS:
        length = length_for(tag, target, typical)
        terms = [series_hd3(amplitude, None, resistor_law(item, tag, length)) for item in kit.corners()]
        if max(terms) <= bound:
            return tag, length
    raise MixerError(f"no res_xhigh_po width keeps its own HD3 term below {bound} dB")


def size(spec, total: float) -> dict:
    """Switch and input resistor for a series resistance total per side, switch included."""
    if spec.full_scale_v is None:
        raise MixerError("the mixer needs a declared full scale")
    limit = hd3_limit_db()
    bounds = Bounds(limit - MARGIN_DB, IM3_SHARE_DBC)
    amplitude = spec.full_scale_v / 2
    typical = kit.corner("tt")
    references = reference_laws(SWITCH_L_UM, VCM)

    # the switch's on-resistance comes out of the noise budget, so resistor and switch are
    # chosen again until neither moves
    ron = 0.0
    chosen = None
    for _ in range(5):
        tag, length = choose_resistor(total - ron, amplitude, limit - RESISTOR_MARGIN_DB)
        width = smallest_switch(lambda trial: passes(scaled_estimates(trial, tag, length, amplitude, references), bounds))
        width = confirmed_width(width, tag, length, amplitude, bounds)
        ron = switch_law(typical, width, fingers(width), SWITCH_L_UM, VCM).ron
        if chosen == (tag, length, width):
            break
        chosen = (tag, length, width)
    else:
        raise MixerError("resistor and switch sizes did not settle")

    sizes = {
        "vcm": VCM,
        "amplitude": amplitude,
        "noise_resistance": total,
        "bounds": bounds.__dict__,
        "switch": switch_sizes(width),
        "resistor": {"tag": tag, "w": RESISTOR_WIDTHS[tag], "l": length, "bends": RESISTOR_BENDS},
    }
    sizes.update(estimated(sizes))
    return sizes


def estimated_for(sizes: dict) -> dict:
    """The values that the estimates of a sizing output depend on."""
    return {
        "vcm": sizes["vcm"],
        "amplitude": sizes["amplitude"],
        "switch": {key: sizes["switch"][key] for key in ("w", "l", "nf")},
        "resistor": {key: sizes["resistor"][key] for key in ("tag", "l")},
    }


def estimated(sizes: dict) -> dict:
    """Estimates of a sizing output, made from a copy of the values they depend on, with that copy."""
    made_for = estimated_for(sizes)
    found = estimates(made_for, made_for["amplitude"])
    return {"estimates": [item.__dict__ for item in found], "estimated_for": made_for}


def devices(sizes: dict) -> list[tuple[str, str, dict]]:
    switch = sizes["switch"]
    resistor = sizes["resistor"]
    found = []
    for name in ("xrp", "xrn"):
        found.append((name, f"sky130_fd_pr__res_xhigh_po_{resistor['tag']}", {"l": resistor["l"]}))
    for name in ("xm1", "xm2", "xm3", "xm4"):
        found.append((name, "sky130_fd_pr__nfet_g5v0d10v5", {"w": switch["w"], "l": switch["l"], "nf": switch["nf"]}))
    return found


def check(sizes: dict) -> None:
    if "estimated_for" not in sizes:
        raise MixerError("the sizes carry no record of what their estimates were made for")
    made = sizes["estimated_for"]
    now = estimated_for(sizes)
    if made != now:
        raise MixerError(f"the estimates were made for {made}, not for the sizes {now}")
    vmax = max(item.vdd for item in kit.corners())
    rules.check_all(devices(sizes), vmax)


# LO charge errors
#
# The differential mode is followed on one half circuit. Its virtual ground x holds the DAC
# resistor and, through the mixer, one of three loads. In the normal phase it sees one input
# resistor and on-switch, 1 / (Rin + Ron) to the input at vcm. In an overlap both switch pairs
# join the two virtual grounds through two paths of 2 Ron, which is 2 / Ron to the differential
# ground, while the switch nodes sit at the midpoint and the input resistors carry no
# differential current. In a gap it sees nothing. During a DAC pulse x carries the integrator's
# error voltage, and the integration
# capacitor takes the DAC current less what leaves x through these paths, so an LO phase of
# conductance G in place of the normal one moves (1 / (Rin + Ron) - G) times the integral of x
# over the phase. Over a fraction of a nanosecond x follows opamp 1's own response, not its
# low-frequency input conductance, so the half circuit carries the opamp's nodes and the
# capacitor from the output, and each pulse is solved exactly, piece by piece, with matrix
# exponentials.
#
# A switch node (ap or an, capacitance Cp) that arrives from the other side sits at -a x, with
# a = Rin / (Rin + Ron), and must be brought to a x by the side it joins. After a gap it has
# relaxed through Rin for the gap's length t, after an overlap towards the midpoint through
# Ron / 2, with time constant tau, so the side takes -a Cp (x(end) + x(start) exp(-t / tau)).
# An instant commutation takes -2 a Cp x, the same at both transitions. The switch node's
# charge during an overlap's start is drawn from both sides alike, a common-mode charge.
#
# The switches conduct while the gate stands above the threshold, the gate voltage at which
# the conductance, extrapolated from its steepest point, reaches zero with the source at vcm.
# With LO edges of length e rising from 0 V to the supply V, a gap g between the end of one
# phase's falling edge and the start of the other's rising edge leaves the switches a phase
# s = g + 2 e threshold / V, a gap if positive and an overlap if negative. During an overlap
# the conductance rises and falls over ramps of e (V - threshold) / V, linear in the gate
# overdrive, and the overlap is counted at the length of full conductance that passes the same
# charge through the two switches in series.
#
# The input current behaves differently. During an overlap it splits alike between both
# sides, as an instant commutation at the overlap's centre would share it, and during a gap it
# charges the floating switch node, which hands it to the new side, so it moves Rin Cp i
# (1 - exp(-t / (Rin Cp))) across, as if the commutation came at the gap's start. At the next
# transition the signal current and the commutation have both turned round, so the error keeps
# its sign in the commutated signal, moves the signal's commutation instant and folds no
# quantisation noise.

# transitions: lop rising with lon falling, and the reverse
RISING, FALLING = 0, 1


@dataclass(frozen=True)
class SwitchFigures:
    """One side of the mixer at one corner, for the charge errors."""
    ron: float
    resistor: float
    node: float
    threshold: float
    supply: float

    def __post_init__(self):
        values = (self.ron, self.resistor, self.node, self.threshold, self.supply)
        if not all(math.isfinite(value) for value in values):
            raise MixerError(f"switch figures must be finite, got {values}")
        if not (self.ron > 0 and self.resistor > 0 and self.node >= 0):
            raise MixerError(f"Ron {self.ron} and Rin {self.resistor} must be positive and Cp {self.node} not negative")
        if not 0 < self.threshold < self.supply:
            raise MixerError(f"threshold {self.threshold} V must lie between 0 V and the LO high level {self.supply} V")

    @property
    def share(self) -> float:
        """Part of the virtual ground's voltage that an on-switch's node follows, Rin / (Rin + Ron)."""
        return self.resistor / (self.resistor + self.ron)

    @property
    def ramp(self) -> float:
        """Part of an LO edge over which the switch conductance rises from zero to full."""
        return (self.supply - self.threshold) / self.supply


@dataclass(frozen=True, eq=False)
class Integrator:
    """Linear half circuit of the first integrator for the differential mode: capacitance and
    conductance matrices of its nodes, the virtual ground first and the output last, with the
    integration capacitor between them and the mixer's and the DAC's conductances left out."""
    capacitance: np.ndarray
    conductance: np.ndarray
    integration: float
    dac_current: float
    dac_resistance: float

    def __post_init__(self):
        capacitance = np.asarray(self.capacitance, dtype=float)
        conductance = np.asarray(self.conductance, dtype=float)
        count = capacitance.shape[0] if capacitance.ndim == 2 else 0
        if count < 2 or capacitance.shape != (count, count) or conductance.shape != (count, count):
            raise MixerError(f"the half circuit needs square matrices of equal size, got {capacitance.shape} "
                             f"and {conductance.shape}")
        if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(conductance))):
            raise MixerError("the half circuit's matrices hold a non-finite value")
        if np.linalg.cond(capacitance) > 1e12:
            raise MixerError("the half circuit leaves a node without capacitance")
        if not (self.integration > 0 and self.dac_current > 0 and self.dac_resistance > 0):
            raise MixerError(f"C1 {self.integration}, the DAC current {self.dac_current} and Rdac "
                             f"{self.dac_resistance} must be positive")
        object.__setattr__(self, "capacitance", capacitance)
        object.__setattr__(self, "conductance", conductance)

    def step(self, state: np.ndarray, conductance: float, current: float, duration: float) -> np.ndarray:
        """State after a piece with the conductance at the virtual ground and the DAC current held."""
        count = len(state)
        loaded = self.conductance.copy()
        loaded[0, 0] += conductance + 1 / self.dac_resistance
        inverse = np.linalg.inv(self.capacitance)
        augmented = np.zeros((count + 1, count + 1))
        augmented[:count, :count] = -inverse @ loaded * duration
        augmented[:count, count] = inverse[:, 0] * current * duration
        moved = expm(augmented)
        return moved[:count, :count] @ state + moved[:count, count]

    def kick(self, state: np.ndarray, charge: float) -> np.ndarray:
        """State after a charge arrives at the virtual ground at once."""
        return state + np.linalg.solve(self.capacitance, np.eye(len(state))[:, 0]) * charge

    def charge(self, state: np.ndarray) -> float:
        """Charge on the integration capacitor, towards the virtual ground."""
        return self.integration * (state[0] - state[-1])


def switch_phase(gap: float, edge: float, threshold: float, supply: float) -> float:
    """Gap between the threshold crossings of a transition, negative for an overlap, from the LO's
    gap between the end of one falling edge and the start of the other rising edge."""
    if not (math.isfinite(gap) and math.isfinite(edge) and edge >= 0):
        raise MixerError(f"LO gap {gap} and edge {edge} must be finite, the edge not negative")
    if not 0 < threshold < supply:
        raise MixerError(f"threshold {threshold} V must lie between 0 V and the LO high level {supply} V")
    return gap + 2 * edge * threshold / supply


def conducting_overlap(overlap: float, ramp: float) -> float:
    """Length at full conductance that passes the charge of an overlap between threshold
    crossings, when each switch's conductance ramps linearly over ramp."""
    if not (math.isfinite(overlap) and math.isfinite(ramp) and overlap >= 0 and ramp >= 0):
        raise MixerError(f"overlap {overlap} and ramp {ramp} must be finite and not negative")
    if ramp == 0 or overlap >= 2 * ramp:
        return overlap - 2 * (1 - 2 * (1 - math.log(2))) * ramp

    # two switches in series, conductances u and s - u of full, give 2 u (s - u) / s while both ramp
    span = overlap / ramp
    if span <= 1:
        return ramp * span ** 2 / 3
    outer = span - 1
    ends = 4 * (outer - math.log(1 + outer))
    middle = (2 / span) * (span * (1 - outer ** 2) / 2 - (1 - outer ** 3) / 3)
    return ramp * (ends + middle)


def smallest_gap(edge: float, levels: list[tuple[float, float]]) -> float:
    """Least LO gap, in the LO's own convention, that keeps every switch pair off together at
    every (threshold, supply) pair."""
    if not levels:
        raise MixerError("the smallest gap needs the threshold and supply of at least one corner")
    return max(-switch_phase(0.0, edge, threshold, supply) for threshold, supply in levels)


@dataclass(frozen=True)
class TransitionErrors:
    """Charge error of each LO transition per side, against the DAC pulse charge per side."""
    pulse: float
    rising: float
    falling: float

    @property
    def symmetric(self) -> float:
        return (self.rising + self.falling) / 2

    @property
    def alternating(self) -> float:
        return (self.rising - self.falling) / 2

    def relative(self, charge: float) -> float:
        return charge / self.pulse

    def figures(self) -> dict:
        found = {"pulse_c": self.pulse}
        for name in ("rising", "falling", "symmetric", "alternating"):
            value = getattr(self, name)
            found[f"{name}_c"] = value
            found[name] = self.relative(value)
        return found


def phase_conductance(switch: SwitchFigures, overlap: bool | None) -> float:
    """Conductance from one virtual ground through the mixer: normal phase (None), overlap or gap."""
    if overlap is None:
        return 1 / (switch.resistor + switch.ron)
    return 2 / switch.ron if overlap else 0.0


def node_relaxation(switch: SwitchFigures, overlap: bool) -> float:
    """Time constant of a switch node while it is held by both sides (overlap) or by Rin alone (gap)."""
    if overlap:
        return switch.node / (2 / switch.ron + 1 / switch.resistor)
    return switch.node * switch.resistor


@dataclass(frozen=True)
class Phase:
    """An LO phase other than the normal one, times from the DAC pulse's start."""
    start: float
    length: float
    overlap: bool


def transition_phase(switch: SwitchFigures, gap: float, edge: float, centre: float) -> Phase:
    """The phase that an LO transition centred at centre leaves the switches."""
    crossing = switch_phase(gap, edge, switch.threshold, switch.supply)
    if crossing >= 0:
        return Phase(centre - crossing / 2, crossing, False)
    length = conducting_overlap(-crossing, edge * switch.ramp)
    return Phase(centre - length / 2, length, True)


def window_charge(integrator: Integrator, switch: SwitchFigures, phases: list[Phase], period: float,
                  duty: float) -> float:
    """Charge that one DAC pulse puts on the integration capacitor over one clock from its start,
    with the LO phases given and the normal phase in between."""
    width = duty * period
    normal = phase_conductance(switch, None)
    state = np.zeros(len(integrator.capacitance))
    now = 0.0

    def advance(state, conductance, stop):
        nonlocal now
        if now < width < stop:
            state = integrator.step(state, conductance, integrator.dac_current, width - now)
            now = width
        if stop > now:
            state = integrator.step(state, conductance, integrator.dac_current if now < width else 0.0, stop - now)
            now = stop
        return state

    for phase in sorted(phases, key=lambda item: item.start):
        start, end = max(phase.start, 0.0), phase.start + phase.length

        # phases of the neighbouring windows
        if start >= period or end < 0:
            continue
        if start < now:
            raise MixerError(f"LO phases meet at {start:.4g} s after the pulse's start")
        state = advance(state, normal, start)
        before = state[0]
        state = advance(state, phase_conductance(switch, phase.overlap), min(end, period))

        # a phase running past the window hands its node over in the next one, where this pulse has died away
        if end <= period:
            relaxation = node_relaxation(switch, phase.overlap)
            held = math.exp(-phase.length / relaxation) if relaxation > 0 else 0.0
            state = integrator.kick(state, -switch.node * switch.share * (state[0] + before * held))
    state = advance(state, normal, period)
    return integrator.charge(state)


def check_timing(period: float, duty: float, lo_phase: float) -> None:
    if not (math.isfinite(period) and period > 0):
        raise MixerError(f"clock period {period} must be positive")
    if not 0 < duty <= 1:
        raise MixerError(f"DAC duty {duty} must lie in (0, 1]")
    if not 0 <= lo_phase < 1:
        raise MixerError(f"LO transition phase {lo_phase} must lie in [0, 1) of a clock")


def check_phases(switch: SwitchFigures, gaps: tuple[float, float], edge: float, spacing: float) -> None:
    """Each transition's phase must end before the next transition's begins."""
    if len(gaps) != 2:
        raise MixerError(f"give the LO gap of the rising and the falling transition, got {gaps}")
    for gap in gaps:
        crossing = abs(switch_phase(gap, edge, switch.threshold, switch.supply))
        if crossing >= spacing:
            raise MixerError(f"an LO phase of {crossing:.4g} s is not shorter than the transition spacing {spacing:.4g} s")


def transition_errors(integrator: Integrator, switch: SwitchFigures, gaps: tuple[float, float], edge: float,
                      period: float, duty: float, lo_phase: float) -> TransitionErrors:
    """Charge error per side of each transition of an LO at half the clock, whose transitions lie
    lo_phase of a clock after the clock edge and whose gaps are (rising, falling)."""
    check_timing(period, duty, lo_phase)
    check_phases(switch, gaps, edge, period)
    offset = ((lo_phase - (1 - duty)) % 1) * period
    nominal = window_charge(integrator, switch, [], period, duty)
    found = [window_charge(integrator, switch, [transition_phase(switch, gap, edge, offset)], period, duty) - nominal
             for gap in gaps]
    return TransitionErrors(nominal, found[RISING], found[FALLING])


def pulse_errors(integrator: Integrator, switch: SwitchFigures, ratio: float, gaps: tuple[float, float], edge: float,
                 period: float, duty: float, lo_phase: float, pulses: int) -> np.ndarray:
    """Relative charge error of successive DAC pulses from every LO transition within a clock of
    the pulse's start, for an LO at ratio times the clock whose first rising transition lies
    lo_phase of a clock after the first clock edge."""
    check_timing(period, duty, lo_phase)
    if not (math.isfinite(ratio) and ratio > 0):
        raise MixerError(f"LO-to-clock ratio {ratio} must be positive")
    if not (isinstance(pulses, int) and pulses >= 1):
        raise MixerError(f"pulse count {pulses} must be a positive whole number")
    spacing = period / (2 * ratio)
    check_phases(switch, gaps, edge, spacing)

    nominal = window_charge(integrator, switch, [], period, duty)
    found = []
    for pulse in range(pulses):
        start = (pulse + 1 - duty) * period
        first = math.ceil((start - spacing - lo_phase * period) / spacing)
        last = math.floor((start + period + spacing - lo_phase * period) / spacing)
        phases = [transition_phase(switch, gaps[index % 2], edge, lo_phase * period + index * spacing - start)
                  for index in range(first, last + 1)]
        found.append(window_charge(integrator, switch, phases, period, duty) / nominal - 1)
    return np.array(found)


def input_transition_charge(current: float, phase: float, switch: SwitchFigures) -> float:
    """Charge of the input current per side that a transition hands to the new side ahead of an
    instant commutation at its centre, in the old side's sense, for a switch phase (negative for
    an overlap)."""
    if not (math.isfinite(current) and math.isfinite(phase)):
        raise MixerError(f"input current {current} and phase {phase} must be finite")
    if phase <= 0 or switch.node == 0:
        return 0.0
    relaxation = switch.node * switch.resistor
    return -current * relaxation * (1 - math.exp(-phase / relaxation))


# switch threshold and node

THRESHOLD_STEP_V = 0.005
THRESHOLD_DRAIN_V = 0.01

# the switch node's admittance is read where its capacitance stands clear of Rin
NODE_FREQUENCY_HZ = 1e6


def switch_threshold(corner: kit.Corner, width: float, fingers: int, length: float, vcm: float) -> float:
    """Gate voltage at which one switch starts to conduct, source at vcm: its conductance at a small
    drain voltage, extrapolated to zero from the steepest point of the gate sweep."""
    deck = f"""* switch threshold at {corner.name}
{kit.model_header(corner)}
vg g 0 0
vs s 0 {vcm}
vd d 0 {vcm + THRESHOLD_DRAIN_V}
xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf={fingers}
.options reltol=1e-6 abstol=1e-15
.control
dc vg 0 {corner.vdd:g} {THRESHOLD_STEP_V}
print -i(vd)
.endc
.end
"""
    output = ngspice.run(deck, name="switch_threshold")
    rows = []
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            rows.append((float(parts[1]), float(parts[2])))
    expected = int(round(corner.vdd / THRESHOLD_STEP_V)) + 1
    if len(rows) != expected:
        raise MixerError(f"switch threshold at {corner.name}: read {len(rows)} of {expected} sweep points")
    gate, current = np.array(rows).T
    conductance = current / THRESHOLD_DRAIN_V
    slope = np.gradient(conductance, gate)
    steepest = int(np.argmax(slope))
    if not slope[steepest] > 0:
        raise MixerError(f"the switch at {corner.name} does not turn on in the gate sweep")
    threshold = float(gate[steepest] - conductance[steepest] / slope[steepest])
    if not 0 < threshold < corner.vdd:
        raise MixerError(f"the switch threshold at {corner.name} reads {threshold:.3f} V, outside the LO swing")
    return threshold


def switch_node_capacitance(corner: kit.Corner, cell: str, vcm: float, node: str = "ap") -> float:
    """Capacitance of a switch node of the mixer cell with both LO phases low and every port at rest."""
    deck = f"""* switch node at {corner.name}
{kit.model_header(corner)}
{cell}
vss vss 0 0
vip inp 0 {vcm}
vin inn 0 {vcm}
vop outp 0 {vcm}
von outn 0 {vcm}
vlop lop 0 0
vlon lon 0 0
xd inp inn lop lon outp outn vss ifsdm_mixer
iprobe 0 xd.{node} dc 0 ac 1
.control
ac lin 1 {NODE_FREQUENCY_HZ:g} {NODE_FREQUENCY_HZ:g}
print v(xd.{node})
.endc
.end
"""
    output = ngspice.run(deck, name="switch_node")
    found = re.findall(rf"^v\(xd\.{re.escape(node)}\)\s*=\s*([-+0-9.eE]+),\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise MixerError(f"switch node at {corner.name}: the node's impedance is not printed once")
    try:
        impedance = complex(float(found[0][0]), float(found[0][1]))
    except ValueError:
        raise MixerError(f"switch node at {corner.name}: the impedance reads {found[0]}") from None
    if impedance == 0:
        raise MixerError(f"switch node at {corner.name} reads a short")
    capacitance = (1 / impedance).imag / (2 * math.pi * NODE_FREQUENCY_HZ)
    if not capacitance > 0:
        raise MixerError(f"switch node at {corner.name} reads {capacitance:.4g} F")
    return capacitance
