import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from jolif import kit, measure, mixer, netlist, ngspice, noise, rules, sizing, spec
from jolif.errors import JolifError
from jolif.geometry import nfet_junctions


class ProxyError(JolifError):
    pass


NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_xhigh_po"

# the modulator bench's record and tone, at a level near the peak-SNDR level until the tool
# chooses one
RECORD = 2048
TONE_BIN = 5
LEVEL_DBFS = -3.0

# timed clocks, and the clocks before them in which the bias, the common-mode loops and the
# loop settle from the operating point
CLOCKS = 128
STARTUP = 32

# clock and LO ramps, and the seeds of their edges
EDGE = 100e-12
CLK_SEED = 1
LO_SEED = 2

# every noise source sits on one grid, because ngspice stops with a time step too small where
# the instants of two grids meet. The quarter grid holds every nominal clock and LO transition.
# The clock grid changes once a clock at 3Ts/4, where no edge falls, and holds its samples
# across the LO transitions, so it takes the input resistors' noise behind the mixer.
NOISE_SEED = 1
NOISE_GRIDS = {"quarter": (0.25, 0.0), "clock": (1.0, 0.75)}
NOISE_TEMP_C = 27.0

# the run stops off the noise grid, because ngspice fails on a breakpoint that falls on the
# stop time
STOP_PHASE = 0.625

# opamp 1's input noise density, a placeholder until noise sizing is checked against .noise
# (12.9 nV/sqrt(Hz) measured at tt)
OPAMP1_NOISE = 13e-9

# opamps 2 and 3 take these shares of opamp 1's currents, with a reference of half of ibias,
# so their pair's gm and Miller capacitor keep opamp 1's unity-gain frequency
REFERENCE_SHARE = 0.5
FIRST_SHARE = 0.25
OUTPUT_SHARE = 0.125
COPY_LOAD_F = 0.5e-12
SHARES = {"xmb": REFERENCE_SHARE, "xm0": FIRST_SHARE, "xm1": FIRST_SHARE, "xm2": FIRST_SHARE,
          "xm3": FIRST_SHARE, "xm4": FIRST_SHARE, "xm5": OUTPUT_SHARE, "xm6": OUTPUT_SHARE,
          "xm7": OUTPUT_SHARE, "xm8": OUTPUT_SHARE, "xm9": REFERENCE_SHARE, "xm10": REFERENCE_SHARE,
          "xm11": REFERENCE_SHARE, "xm12": REFERENCE_SHARE, "xm13": REFERENCE_SHARE, "xm14": REFERENCE_SHARE,
          "xm15": REFERENCE_SHARE}

# logic, switch and limiter devices (w, l in um)
GATES = {
    "inv_n": (1.0, 0.5), "inv_p": (2.0, 0.5),
    "buf_n": (2.0, 0.5), "buf_p": (4.0, 0.5),
    "nand_n": (2.0, 0.5), "nand_p": (2.0, 0.5),
    "nor_n": (1.0, 0.5), "nor_p": (2.0, 0.5),
    "switch": (2.0, 0.5),
    "tail": (8.0, 0.5), "input": (8.0, 0.5), "cross_n": (2.0, 0.5), "cross_p": (4.0, 0.5), "reset": (1.0, 0.5),
    "ref_p": (40.0, 0.5), "ref_n": (10.0, 0.5),
    "limiter2": (1.0, 1.0), "limiter3": (4.0, 1.0),
}

# parts of the top by instance, each with its transistors, resistor bodies and capacitors
PARTS = {
    "mixer": (("xmix",), (4, 2, 0)),
    "opamp 1": (("xop1",), (19, 0, 2)),
    "C1 and DAC resistors": (("xc1p", "xc1n", "xrdp", "xrdn"), (0, 2, 2)),
    "opamp 2": (("xop2",), (19, 0, 2)),
    "opamp 3": (("xop3",), (19, 0, 2)),
    "R2, Rres, R3, C2, C3": (("xr2p", "xr2n", "xrrp", "xrrn", "xr3p", "xr3n", "xc2p", "xc2n", "xc3p", "xc3n"),
                             (0, 6, 4)),
    "limiters": (("xlim2", "xlim3"), (4, 0, 0)),
    "summing network": (("xsum",), (20, 0, 6)),
    "comparator and latch": (("xcmp", "xlatch"), (21, 0, 0)),
    "DAC logic and switches": (("xdac",), (16, 0, 0)),
    "LO driver": (("xlo",), (18, 0, 0)),
    "bias": (("xbias",), (4, 0, 0)),
}

KINDS = ("transistors", "resistors", "capacitors")

# the budget of one 2048-clock run with start-up on one core
BUDGET_S = 180.0

# loop check, with the bit read a quarter clock after the rising edge, where the latch has settled
READ_PHASE = 0.25
LEAST_TOGGLE_SHARE = 0.1
RAIL_MARGIN_V = 0.2

INTEGRATORS = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")
SAVED = ("v(clk)", "v(lop)", "v(lon)", "v(sp)", "v(sn)", "v(out)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)",
         "v(o3p)", "v(o3n)")


@dataclass(frozen=True)
class Settings:
    method: str = "trap"
    reltol: float = 1e-4
    step: float = 0.5e-9
    max_step: float = 0.5e-9
    solver: str = "sparse"
    interp: bool = False
    reference: str = "block"
    resistors: str = "kit"
    noise: str = "quarter"


# options of the opamp 1 peak bench, the project's loop bench so far
BASELINE = Settings()
LEVERS = {
    "baseline": BASELINE,
    "gear": replace(BASELINE, method="gear"),
    "reltol_1e-3": replace(BASELINE, reltol=1e-3),
    "max_step_2n": replace(BASELINE, step=2e-9, max_step=2e-9),
    "klu": replace(BASELINE, solver="klu"),
    "interp": replace(BASELINE, interp=True),
    "shared_reference": replace(BASELINE, reference="shared"),
    "combined": replace(BASELINE, reltol=1e-3, step=2e-9, max_step=2e-9, solver="klu"),

    # not designs: what the resistor bodies and the noise sources cost
    "plain_resistors": replace(BASELINE, resistors="plain"),
    "no_noise": replace(BASELINE, noise="none"),
    "combined_no_noise": replace(BASELINE, reltol=1e-3, step=2e-9, max_step=2e-9, solver="klu", noise="none"),

    "clock_noise": replace(BASELINE, reltol=1e-3, step=2e-9, max_step=2e-9, solver="klu", noise="clock"),
}

# settings of the kept run-time reference
REFERENCE = LEVERS["combined"]


def options(settings: Settings) -> str:
    if settings.method not in ("trap", "gear"):
        raise ProxyError(f"no integration method {settings.method!r}")
    if settings.solver not in ("sparse", "klu"):
        raise ProxyError(f"no solver {settings.solver!r}")
    if settings.reference not in ("block", "shared") or settings.resistors not in ("kit", "plain"):
        raise ProxyError(f"no reference {settings.reference!r} or resistors {settings.resistors!r}")
    if settings.noise not in NOISE_GRIDS and settings.noise != "none":
        raise ProxyError(f"no noise grid {settings.noise!r}")
    if not (0 < settings.reltol < 1 and 0 < settings.step <= settings.max_step):
        raise ProxyError(f"reltol {settings.reltol:g}, step {settings.step:g} s and max step "
                         f"{settings.max_step:g} s do not make a run")
    words = [f"seed={NOISE_SEED}", f"method={settings.method}", f"reltol={settings.reltol:g}", settings.solver]
    if settings.interp:
        words.append("interp")
    return " ".join(words)


def mos(w: float, l: float, nf: int = 1) -> str:
    junctions = nfet_junctions(w, nf)
    return (f"w={w:g} l={l:g} nf={nf} "
            + " ".join(f"{key}={round(value, 6):g}" for key, value in junctions.items()))


# opamps 2 and 3

def opamp_copy(opamp1: dict) -> dict:
    """Sizes of a smaller opamp 1: every mirror keeps its density, so widths follow the currents."""
    devices = {}
    for name, share in SHARES.items():
        size = opamp1["devices"][name]
        width = size["w"] * share
        count = sizing.fingers(width)
        devices[name] = {"w": round(count * sizing.snap(width / count), 3), "l": size["l"], "nf": count}

    # the nulling resistance goes as (1 + CL / Cc) / gm of the driver, and the on-resistance as l / w
    miller = opamp1["miller"]["c"] * FIRST_SHARE
    side = sizing.snap(math.sqrt(miller / sizing.MIM_F_PER_UM2))
    ratio = ((1 + COPY_LOAD_F / miller) / (1 + sizing.OUTPUT_LOAD_F / opamp1["miller"]["c"])) / OUTPUT_SHARE
    nulling = opamp1["devices"]["xmz1"]
    width = rules.MOS_W_MIN_NM / 1000
    length = sizing.snap(nulling["l"] / nulling["w"] * ratio * width)
    for name in ("xmz1", "xmz2"):
        devices[name] = {"w": width, "l": length, "nf": 1}
    return {"devices": devices, "miller": {"w": side, "l": side, "c": side * side * sizing.MIM_F_PER_UM2}}


# inputs

def from_build(out: Path) -> dict:
    """Sizes and cells of a finished build."""
    out = Path(out)
    try:
        loop = json.loads((out / "loop" / "sizing.json").read_text())
        mixer_sizes = json.loads((out / "mixer" / "sizing.json").read_text())
        opamp = json.loads((out / "opamp1" / "sizing.json").read_text())
        cells = (out / "spice" / "ifsdm_mixer.spice").read_text() + (out / "spice" / "ifsdm_opamp1.spice").read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise ProxyError(f"the build in {out} cannot be read: {error}") from None
    for key, found in (("passives", loop), ("duty", loop), ("k", loop), ("vcm", mixer_sizes), ("devices", opamp)):
        if key not in found:
            raise ProxyError(f"the build in {out} has no {key} in its sizing")
    return {"passives": loop["passives"], "duty": loop["duty"], "k": loop["k"], "mixer": mixer_sizes, "opamp": opamp,
            "cells": cells}


def from_sizes(sizes: dict) -> dict:
    """Sizes of the loop, the mixer and opamp 1, with the two cells written as the build writes them."""
    try:
        return {"passives": sizes["passives"], "duty": sizes["duty"], "mixer": sizes["mixer"],
                "opamp": sizes["opamp"],
                "cells": netlist.mixer_cell(sizes["mixer"]) + netlist.opamp1_cell(sizes["opamp"])}
    except (KeyError, TypeError) as error:
        raise ProxyError(f"the sizes lack {error}") from None


def noise_densities(parts: dict) -> dict:
    """One-sided density of each noisy pair in V/sqrt(Hz)."""
    kelvin = NOISE_TEMP_C + 273.15
    return {
        "input": math.sqrt(8 * sizing.BOLTZMANN * kelvin * parts["mixer"]["noise_resistance"]),
        "dac": math.sqrt(8 * sizing.BOLTZMANN * kelvin * parts["passives"]["values"]["rdac"]),
        "opamp1": OPAMP1_NOISE,
    }


def held_sigma(density: float, step: float) -> float:
    """rms of samples held for step seconds that give the one-sided density at low frequency."""
    if not (density > 0 and step > 0):
        raise ProxyError(f"density {density!r} and step {step!r} must both be positive")
    return density / math.sqrt(2 * step)


# the deck

def lo_clock(period: float, count: int) -> noise.Clock:
    """The LO of the deck, count jittered transitions 3Ts/4 after the rising edges of clk."""
    return noise.jittered_clock(2 * period, count, EDGE, seed=LO_SEED,
                                delay=period / 2 + measure.LO_TRANSITION_PHASE * period)


def deck(inputs: spec.Spec, parts: dict, corner: kit.Corner, clocks: int = CLOCKS, startup: int = STARTUP,
         settings: Settings = BASELINE) -> str:
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
        raise ProxyError(f"clock count {clocks!r} is not a positive integer")
    if isinstance(startup, bool) or not isinstance(startup, int) or startup < 0:
        raise ProxyError(f"start-up {startup!r} is not a count of clocks")
    if inputs.full_scale_v is None:
        raise ProxyError("the design declares no full scale")
    passives = parts["passives"]
    if passives["signs"] != [1, 1, 1]:
        raise ProxyError(f"the summing network is wired for positive weights, not {passives['signs']}")
    if abs(parts["duty"] - 0.5) > 1e-12:
        raise ProxyError(f"the DAC is timed by the clock's low half, so its duty must be 0.5, not {parts['duty']}")

    period = 1 / inputs.sampling_rate_hz
    total = startup + clocks

    stop = (total + STOP_PHASE) * period
    clk = noise.jittered_clock(period, 2 * total + 1, EDGE, seed=CLK_SEED)
    lo = lo_clock(period, total)
    amplitude = inputs.full_scale_v / 2 * 10 ** (LEVEL_DBFS / 20)
    number = netlist.number

    sizes = {name: mos(*size) for name, size in GATES.items()}
    opamp = parts["opamp"]
    sizes["bias_source"] = mos(opamp["devices"]["xmb"]["w"] * REFERENCE_SHARE, opamp["devices"]["xmb"]["l"])
    sizes["bias_mirror"] = mos(sizing.snap(opamp["devices"]["xm15"]["w"] * REFERENCE_SHARE),
                               opamp["devices"]["xm15"]["l"])
    copy = sizing.netlist_devices(opamp_copy(opamp))

    capacitors = passives["capacitors"]
    summing = []
    for index, (near, output) in enumerate((("yp", "o1n"), ("yp", "o2p"), ("yp", "o3n"),
                                            ("yn", "o1p"), ("yn", "o2n"), ("yn", "o3p"))):
        stage = index % 3 + 1
        side = near[1]
        summing.append({"name": f"xcs{stage}{side}", "near": near, "far": f"f{stage}{side}", "output": output,
                        "w": number(capacitors[f"cs{stage}"]["w"]), "l": number(capacitors[f"cs{stage}"]["l"])})

    # resistor bodies, or plain resistors of the corner's value to weigh what the bodies cost
    resistors = dict(passives["resistors"], input=parts["mixer"]["resistor"])
    cells = parts["cells"]
    if settings.resistors == "kit":
        body = {name: f"{RESISTOR}_{item['tag']} l={number(item['l'])}" for name, item in resistors.items()}
        plain = {}
    else:
        body = {name: f"ifsdm_plain_{name}" for name in resistors}
        plain = {name: number(mixer.resistance(corner, item["tag"], item["l"])) for name, item in resistors.items()}
        item = resistors["input"]
        drawn = f"{RESISTOR}_{item['tag']} l={number(item['l'])}"
        if cells.count(drawn) != 2:
            raise ProxyError(f"the mixer cell does not hold two bodies of {drawn}")
        cells = cells.replace(drawn, body["input"])

    # opamps 2 and 3 mirror the reference of opamp 1 when the bias block is left out
    shared = settings.reference == "shared"
    if shared:
        copy = [device for device in copy if device["name"] != "xmb"]

    # noise grid
    grid_step, grid_delay = (value * period for value in NOISE_GRIDS.get(settings.noise, NOISE_GRIDS["quarter"]))
    sigmas = {name: number(held_sigma(value, grid_step)) for name, value in noise_densities(parts).items()}

    text = netlist.environment().get_template("proxy.sp.j2").render(
        models=kit.model_header(corner).rstrip("\n"), cells=cells.rstrip("\n"),
        bias_block=not shared, references=("ibias", "ibias") if shared else ("ref2", "ref3"),
        body=body, plain=plain, noise=settings.noise != "none", behind=settings.noise == "clock",
        opamps=[{"name": "ifsdm_opamp2", "devices": copy}, {"name": "ifsdm_opamp3", "devices": copy}],
        nfet=NFET, pfet=PFET, mim=MIM, mos=sizes, summing=summing,
        vcm=number(parts["mixer"]["vcm"]), refp=number(passives["refp"]), refn=number(passives["refn"]),
        ibias=number(opamp["ibias"]),
        level_dbfs=f"{LEVEL_DBFS:g}", tone_bin=TONE_BIN, record=RECORD,
        amplitude=number(amplitude), minus_amplitude=number(-amplitude),
        fif=number(inputs.lo_frequency_hz + TONE_BIN * inputs.sampling_rate_hz / RECORD),
        sigmas=sigmas, noise_step=number(grid_step), noise_delay=number(grid_delay),
        sigma_ps=f"{noise.SIGMA * 1e12:g}", clk=clk.source("vclk", "clk"), lo=lo.source("vlo", "lo"),
        c=capacitors,
        integrators=INTEGRATORS, options=options(settings), saved=SAVED,
        step=number(settings.step), stop=number(stop), max_step=number(settings.max_step),
    )
    noise_sources(text)
    return text


# noise sources of a deck

NOISE_FUNCTION = re.compile(r"\b(trnoise|trrandom)\s*\(([^)]*)\)", re.IGNORECASE)
SEED = re.compile(r"^\.options?\b.*?\bseed\s*=\s*(\S+)", re.IGNORECASE)


def noise_sources(text: str) -> dict:
    """The deck's trrandom sources and its seed, refused unless every source is Gaussian, all
    share one grid and .options states the seed."""
    sources, seeds = {}, []
    for line in _joined(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        seed = SEED.match(line)
        if seed:
            seeds.append(seed.group(1))
        for kind, arguments in NOISE_FUNCTION.findall(line):
            if kind.lower() == "trnoise":
                raise ProxyError(f"{fields[0]} is a trnoise source, whose draw ngspice 45 does not repeat under a seed")
            values = [measure._spice_number(word) for word in arguments.replace(",", " ").split()]
            if len(values) != 5 or None in values:
                raise ProxyError(f"{fields[0]} does not give trrandom its five numbers: {arguments!r}")
            kind_number, step, delay, sigma, mean = values
            if kind_number != 2 or mean != 0 or not (step > 0 and delay >= 0 and sigma > 0):
                raise ProxyError(f"{fields[0]} is not a Gaussian trrandom source of zero mean with a positive "
                                 f"step and rms: {arguments!r}")
            sources[fields[0]] = {"step": step, "delay": delay, "sigma": sigma}
    if not sources:
        return {"seed": None, "sources": sources}
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise ProxyError(f"the deck's noise sources {sorted(sources)} need exactly one integer seed in "
                         f".options, not {seeds}")
    grids = {(item["step"], item["delay"]) for item in sources.values()}
    if len(grids) != 1:
        raise ProxyError(f"the noise sources sit on {len(grids)} grids, and ngspice stops where two grids meet")
    return {"seed": int(seeds[0]), "sources": sources}


# noise density where the loop takes it

DENSITY_TOLERANCE_DB = 0.5


def switch_delays(folder: Path, lo: noise.Clock, vdd: float) -> dict:
    """Mean delay from each LO transition's middle to the mixer switches turning off and on, read
    as lop and lon cross half the supply in a run of the proxy."""
    vectors = measure.read_raw(Path(folder) / "proxy.raw", ("time", "v(lop)", "v(lon)"))
    times, middle = vectors["time"], vdd / 2

    def crossings(name, rising):
        value = vectors[name]
        above = value > middle
        index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
        slope = (value[index + 1] - value[index]) / (times[index + 1] - times[index])
        return times[index] + (middle - value[index]) / slope

    found = {}
    for key, parity, name, rising in (("rising_off", 0, "v(lon)", False), ("rising_on", 0, "v(lop)", True),
                                      ("falling_off", 1, "v(lop)", False), ("falling_on", 1, "v(lon)", True)):
        edges = lo.edges[parity::2]
        edges = edges[edges < times[-1] - lo.period / 4]
        moments = crossings(name, rising)
        later = np.searchsorted(moments, edges)
        if edges.size == 0 or np.any(later >= moments.size):
            raise ProxyError(f"the run shows no {name} crossing after every {key.split('_')[0]} LO transition")
        delays = moments[later] - edges
        if not np.all(delays < lo.period / 4):
            raise ProxyError(f"{name} crosses {delays.max():.3g} s after an LO transition, past a quarter LO period")
        found[key] = float(np.mean(delays))
    return found


def commutation(lo: noise.Clock, delays: dict) -> tuple[np.ndarray, np.ndarray]:
    """Instants at which the mixer's sign changes, and the sign from each: +1 while lop conducts,
    -1 while lon conducts and 0 in the gap between them."""
    times, signs = [], []
    for index, edge in enumerate(lo.edges):
        kind, sign = ("rising", 1.0) if index % 2 == 0 else ("falling", -1.0)
        times += [edge + delays[f"{kind}_off"], edge + delays[f"{kind}_on"]]
        signs += [0.0, sign]
    return np.array(times), np.array(signs)


def clock_means(values: np.ndarray, step: float, delay: float, period: float, clocks: int,
                switching: tuple[np.ndarray, np.ndarray] | None = None) -> np.ndarray:
    """Mean over each clock of a train of held samples, sample j on [delay + j step, delay + (j + 1) step)
    and zero before delay, multiplied by the mixer's sign where switching is given (-1 before its first change)."""
    values = np.asarray(values, dtype=float)
    bounds = np.arange(clocks + 1) * period
    if not delay + values.size * step >= bounds[-1]:
        raise ProxyError(f"{values.size} samples of {step:g} s from {delay:g} s do not cover {clocks} clocks")
    cuts = [bounds, delay + step * np.arange(values.size + 1)]
    if switching is not None:
        cuts.append(switching[0])
    edges = np.unique(np.clip(np.concatenate(cuts), 0, bounds[-1]))
    middles = (edges[:-1] + edges[1:]) / 2
    index = np.floor((middles - delay) / step).astype(int)
    held = np.where(index >= 0, values[np.clip(index, 0, values.size - 1)], 0.0)
    if switching is not None:
        times, signs = switching
        after = np.searchsorted(times, middles, side="right") - 1
        held = held * np.where(after >= 0, signs[np.clip(after, 0, None)], -1.0)
    integral = np.concatenate([[0.0], np.cumsum(held * np.diff(edges))])
    return np.diff(integral[np.searchsorted(edges, bounds)]) / period


def in_band_density(means: np.ndarray, period: float, osr: float) -> float:
    """One-sided density in V/sqrt(Hz) of a record of clock means over the band, DC left out."""
    means = np.asarray(means, dtype=float)
    band = int(means.size / (2 * osr))
    if means.ndim != 1 or band < 16 or not np.all(np.isfinite(means)):
        raise ProxyError(f"a record of {means.size} clock means holds fewer than 16 bins in the band")
    power = 2 * np.abs(np.fft.rfft(means)) ** 2 * period / means.size
    return float(math.sqrt(np.mean(power[1:band + 1])))


def check_density(found: float, expected: float) -> float:
    """The found density against the expected one in dB, refused past DENSITY_TOLERANCE_DB."""
    if not (found > 0 and expected > 0):
        raise ProxyError(f"densities {found!r} and {expected!r} must both be positive")
    miss = 20 * math.log10(found / expected)
    if not abs(miss) <= DENSITY_TOLERANCE_DB:
        raise ProxyError(f"the noise reads {found:.4g} V/sqrt(Hz) in the band against {expected:.4g}, "
                         f"{miss:+.2f} dB apart (limit {DENSITY_TOLERANCE_DB:g} dB)")
    return miss


# device counts

def _joined(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _model(fields: list[str]) -> str:
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise ProxyError(f"instance {' '.join(fields)!r} names no model")
    return names[-1]


def _kind(model: str) -> str | None:
    if model in (NFET, PFET):
        return "transistors"
    if model.startswith(RESISTOR + "_"):
        return "resistors"
    if model == MIM:
        return "capacitors"
    return None


def planned(settings: Settings = BASELINE) -> dict:
    """The parts of the top with their instances and counts, for the deck that the settings make."""
    parts = dict(PARTS)
    if settings.reference == "shared":
        del parts["bias"]
        for name in ("opamp 2", "opamp 3"):
            names, (transistors, resistors, capacitors) = parts[name]
            parts[name] = (names, (transistors - 1, resistors, capacitors))
    if settings.resistors == "plain":
        parts = {name: (names, (held[0], 0, held[2])) for name, (names, held) in parts.items()}
    return parts


def counts(text: str, settings: Settings = BASELINE) -> dict:
    """Transistors, resistor bodies and capacitors of each part of the top, and the totals."""
    bodies, top, current = {}, [], None
    for line in _joined(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None or len(fields) < 2:
                raise ProxyError(f"nested or unnamed subcircuit at {line!r}")
            current = fields[1]
            bodies[current] = []
        elif word == ".ends":
            if current is None:
                raise ProxyError(f"{line!r} closes no subcircuit")
            current = None
        elif word.startswith("x"):
            (top if current is None else bodies[current]).append(fields)
    if current is not None:
        raise ProxyError(f"subcircuit {current} is not closed")

    found = {}

    def expand(name, trail=()):
        if name in trail:
            raise ProxyError(f"subcircuit {name} contains itself")
        if name not in found:
            total = Counter()
            for fields in bodies[name]:
                total += instance(fields, trail + (name,))
            found[name] = total
        return found[name]

    def instance(fields, trail=()):
        model = _model(fields)
        kind = _kind(model)
        if kind is not None:
            return Counter({kind: 1})
        if model not in bodies:
            raise ProxyError(f"instance {fields[0]} uses {model}, which is neither a kit device nor a subcircuit")
        return expand(model, trail)

    by_name = {fields[0]: instance(fields) for fields in top}
    plan = planned(settings)
    owner = {name: part for part, (names, _) in plan.items() for name in names}
    stray = sorted(set(by_name) - set(owner))
    if stray:
        raise ProxyError(f"instances {stray} belong to no part of the top")
    parts = {}
    for part, (names, _) in plan.items():
        missing = [name for name in names if name not in by_name]
        if missing:
            raise ProxyError(f"the deck has no {missing} of the {part}")
        total = sum((by_name[name] for name in names), Counter())
        parts[part] = {kind: total[kind] for kind in KINDS}
    return {"parts": parts, "totals": {kind: sum(part[kind] for part in parts.values()) for kind in KINDS}}


def check_counts(found: dict, settings: Settings = BASELINE) -> None:
    faults = []
    for part, (_, held_planned) in planned(settings).items():
        held = tuple(found["parts"][part][kind] for kind in KINDS)
        if held != held_planned:
            faults.append(f"{part} holds {held} transistors, resistor bodies and capacitors, planned {held_planned}")
    if faults:
        raise ProxyError("\n".join(faults))


# running and timing

@dataclass(frozen=True)
class Timing:
    transient_s: float
    cpu_s: float
    wall_s: float
    timepoints: int
    iterations: int
    accepted: int
    rejected: int
    load: tuple[float, float, float]


RUSAGE = {
    "transient_s": re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE),
    "accepted": re.compile(r"^Accepted timepoints = (\d+)\s*$", re.MULTILINE),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.MULTILINE),
}


def read_rusage(output: str) -> dict:
    found = {}
    for key, pattern in RUSAGE.items():
        hits = pattern.findall(output)
        if len(hits) != 1:
            raise ProxyError(f"ngspice printed {len(hits)} lines of {key}, not one")
        found[key] = float(hits[0]) if key.endswith("_s") else int(hits[0])
    return found


def run(text: str, folder: Path, max_seconds: int = 7200) -> tuple[str, Timing]:
    """One ngspice run on one thread, timed by its own report and by the CPU time of its process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "proxy.sp").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    for stale in ("proxy.raw", "proxy.out"):
        (folder / stale).unlink(missing_ok=True)
    load = tuple(round(value, 2) for value in os.getloadavg())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        with open(folder / "proxy.out", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "proxy.sp"], cwd=folder, env=env, stdout=log,
                                       stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("ngspice is not installed") from error

    # wait4 reaps the child with its own CPU time, which a load on the other cores leaves alone
    timer = threading.Timer(max_seconds, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    output = (folder / "proxy.out").read_text()
    if wall >= max_seconds:
        raise ngspice.SimulationError(f"ngspice did not finish {folder / 'proxy.sp'} in {max_seconds} s")
    if process.returncode != 0 or ngspice.ERROR_LINE.search(output):
        raise ngspice.SimulationError(f"ngspice failed on {folder / 'proxy.sp'}:\n{output[-3000:]}")
    found = read_rusage(output)
    return output, Timing(found["transient_s"], usage.ru_utime + usage.ru_stime, wall, found["timepoints"],
                          found["iterations"], found["accepted"], found["rejected"], load)


# the loop as it ran

def _rising(times: np.ndarray, value: np.ndarray, level: float, start: float, stop: float) -> np.ndarray:
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    crossing = times[index]
    return crossing[(crossing >= start) & (crossing < stop)]


def rail_margin(plus: np.ndarray, minus: np.ndarray, vdd: float) -> float:
    """Least distance of either output of a pair from vss or vdd."""
    return float(min(plus.min(), minus.min(), vdd - plus.max(), vdd - minus.max()))


def read_loop(folder: Path, vdd: float, period: float, startup: int, clocks: int) -> dict:
    """What the timed clocks of a run show: clock and LO edges, decisions, bits and state peaks."""
    vectors = measure.read_raw(Path(folder) / "proxy.raw", ("time",) + SAVED)
    times = vectors["time"]
    start, stop = (startup + 0.5) * period, (startup + clocks + 0.5) * period
    if not times[-1] >= stop:
        raise ProxyError(f"the run ends at {times[-1]:.6g} s, before the last timed clock ends at {stop:.6g} s")
    middle = vdd / 2

    decisions, bits = [], []
    for index in range(startup, startup + clocks):
        edge = (index + 0.5) * period
        window = (times >= edge) & (times < edge + period / 2)
        before = np.interp(edge - period / 8, times, vectors["v(sp)"]), np.interp(edge - period / 8, times, vectors["v(sn)"])
        high = vectors["v(sp)"][window].max() > middle, vectors["v(sn)"][window].max() > middle
        decisions.append(max(before) < middle and high[0] != high[1])
        bits.append(int(np.interp(edge + READ_PHASE * period, times, vectors["v(out)"]) > middle))

    inside = (times >= start) & (times < stop)
    peaks, margins = {}, []
    for stage in (1, 2, 3):
        plus, minus = vectors[f"v(o{stage}p)"][inside], vectors[f"v(o{stage}n)"][inside]
        peaks[f"x{stage}"] = float(np.max(np.abs(plus - minus)))
        margins.append(rail_margin(plus, minus, vdd))
    overlap = (vectors["v(lop)"] > middle) & (vectors["v(lon)"] > middle) & inside
    return {
        "clocks": clocks,
        "clock_edges": len(_rising(times, vectors["v(clk)"], middle, start - period / 4, stop - period / 4)),
        "lo_edges": len(_rising(times, vectors["v(lop)"], middle, start, stop))
                    + len(_rising(times, vectors["v(lon)"], middle, start, stop)),
        "lo_overlap_points": int(np.count_nonzero(overlap)),
        "decisions": int(sum(decisions)),
        "ones": int(sum(bits)),
        "toggles": int(np.count_nonzero(np.diff(bits))),
        "state_peaks_v": peaks,
        "rail_margin_v": min(margins),
        "bits": "".join(str(bit) for bit in bits),
    }


def check_loop(found: dict) -> None:
    """A run counts as a loop only if every timed clock arrived and was decided, the LO drove the
    mixer without overlap, the bitstream toggled and every state stayed inside the swing."""
    clocks = found["clocks"]
    faults = []
    if found["clock_edges"] != clocks:
        faults.append(f"{found['clock_edges']} rising clock edges in {clocks} clocks")
    if abs(found["lo_edges"] - clocks) > 1:
        faults.append(f"{found['lo_edges']} rising LO phases in {clocks} clocks, one a clock expected")
    if found["lo_overlap_points"]:
        faults.append(f"lop and lon overlap at {found['lo_overlap_points']} time points")
    if found["decisions"] != clocks:
        faults.append(f"the comparator decided in {found['decisions']} of {clocks} clocks")
    if not 0 < found["ones"] < clocks or found["toggles"] < LEAST_TOGGLE_SHARE * (clocks - 1):
        faults.append(f"the bitstream holds {found['ones']} ones and {found['toggles']} toggles in {clocks} clocks")
    for name, peak in found["state_peaks_v"].items():
        if not peak <= 2 * sizing.SWING_V:
            faults.append(f"state {name} reaches {peak:.3f} V, past the {2 * sizing.SWING_V:g} V differential swing")
    if not found["rail_margin_v"] >= RAIL_MARGIN_V:
        faults.append(f"an integrator output comes within {found['rail_margin_v']:.3f} V of a rail")
    if faults:
        raise ProxyError("the proxy did not run as a loop: " + "; ".join(faults))


def record_figures(bits: str, k: float, osr: float) -> dict:
    """SNDR and tone level of the bitstream of one record, with the tone on TONE_BIN of RECORD clocks."""
    if len(bits) != RECORD or set(bits) - {"0", "1"}:
        raise ProxyError(f"a record is {RECORD} bits of 0 and 1, not {len(bits)} characters {sorted(set(bits))}")
    if not 0 < k <= 1:
        raise ProxyError(f"full-scale ratio {k!r} is not above 0 and at most 1")
    power = measure.power_spectrum(np.where(np.frombuffer(bits.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0))
    tone = measure.tone_power(power, TONE_BIN)
    rest = measure.band_power(power, int(RECORD / (2 * osr)), TONE_BIN)
    return {"sndr_db": 10 * math.log10(tone / rest), "tone_dbfs": 20 * math.log10(math.sqrt(2 * tone) / k)}


def scaled(timing: Timing, clocks: int, startup: int, record: int = RECORD) -> float:
    """CPU seconds of a run of record clocks after the same start-up: the transient grows with the
    clock count, parsing, the operating point and writing do not."""
    return timing.cpu_s - timing.transient_s + timing.transient_s * (record + startup) / (clocks + startup)


def measure_corner(inputs: spec.Spec, parts: dict, corner: kit.Corner, folder: Path, clocks: int = CLOCKS,
                   startup: int = STARTUP, settings: Settings = BASELINE) -> dict:
    period = 1 / inputs.sampling_rate_hz
    text = deck(inputs, parts, corner, clocks, startup, settings)
    held = counts(text, settings)
    check_counts(held, settings)
    _, timing = run(text, folder)
    found = read_loop(folder, corner.vdd, period, startup, clocks)
    check_loop(found)
    simulated = startup + clocks + STOP_PHASE
    return {
        "corner": corner.name, "clocks": clocks, "startup": startup, "settings": asdict(settings),
        "timing": asdict(timing), "points_per_clock": timing.accepted / simulated,
        "scaled_s": scaled(timing, clocks, startup), "record": RECORD, "budget_s": BUDGET_S,
        "loop": found, "counts": held,
    }


# the kept run-time reference

REFERENCE_FOLDER = kit.ROOT / "benches" / "reference"
REFERENCE_DECK = REFERENCE_FOLDER / "proxy.sp"
REFERENCE_SIZES = REFERENCE_FOLDER / "sizes.json"
REFERENCE_TITLE = ("ifsdm_proxy_reference: timing proxy of the ifsdm top kept as the run-time reference, "
                   "written by benches/reference/generate.py from templates/proxy.sp.j2 and "
                   "benches/reference/sizes.json without the corner's model lines")
KEPT = ("passives", "duty", "k", "mixer", "opamp")

# kit lines that the command writes for the corner, which a timed deck must not hold itself
MODEL_LINE = re.compile(r"^\s*(\.lib\b|\.temp\b|\.param\b.*\bvdd\s*=|\.include\b.*sky130)",
                        re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def reference_sizes(parts: dict) -> dict:
    """The sizes that the reference is written from, with its record and start-up."""
    missing = [key for key in KEPT if key not in parts]
    if missing:
        raise ProxyError(f"the sizes lack {missing}")
    sizes = {"written_by": "benches/reference/generate.py", "clocks": RECORD, "startup": STARTUP,
             "settings": asdict(REFERENCE)}
    sizes.update({key: parts[key] for key in KEPT})
    return sizes


def reference_deck(inputs: spec.Spec, sizes: dict) -> str:
    """The proxy at the reference settings, with its title and without the corner's model lines."""
    try:
        clocks, startup, settings = sizes["clocks"], sizes["startup"], Settings(**sizes["settings"])
    except (KeyError, TypeError) as error:
        raise ProxyError(f"the reference sizes lack their record, start-up or settings: {error}") from None
    corner = kit.corner("tt")
    text = deck(inputs, from_sizes(sizes), corner, clocks, startup, settings)
    title, rest = text.split("\n", 1)
    header = kit.model_header(corner)
    if not rest.startswith(header):
        raise ProxyError("the proxy deck does not hold the corner's model lines after its title")
    return REFERENCE_TITLE + "\n" + rest[len(header):]


def read_deck(path: Path) -> str:
    """A deck to time, without the corner's model lines, its relative includes made absolute."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ProxyError(f"the deck {path} cannot be read: {error}") from None
    lines = text.split("\n", 1)
    if len(lines) < 2 or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise ProxyError(f"the deck {path} does not begin with a title line")
    found = MODEL_LINE.search(text)
    if found:
        raise ProxyError(f"the deck {path} holds a model or corner line ({found.group(0).strip()!r}), "
                         f"which the command writes for the corner")
    if len(TRAN.findall(text)) != 1:
        raise ProxyError(f"the deck {path} holds {len(TRAN.findall(text))} tran commands, not one")
    if not re.search(r"^\s*rusage\b.*\btranpoints\b.*\btraniter\b", text, re.MULTILINE):
        raise ProxyError(f"the deck {path} prints no rusage of tranpoints and traniter")
    noise_sources(text)
    folder = path.resolve().parent
    return INCLUDE.sub(lambda match: match.group(1) + str(folder / match.group(2)), text)


def with_models(text: str, corner: kit.Corner) -> str:
    title, rest = text.split("\n", 1)
    return title + "\n" + kit.model_header(corner) + rest


def simulated_clocks(text: str, period: float) -> float:
    stop = measure._spice_number(TRAN.search(text).group(2))
    if stop is None or not stop > 0:
        raise ProxyError(f"the tran command's stop time {TRAN.search(text).group(2)!r} is not a positive number")
    return stop / period


def figures(timing: Timing, clocks: float) -> dict:
    """Seconds, time points per clock and Newton iterations per point of one run."""
    if not (timing.timepoints > 0 and timing.iterations > 0):
        raise ProxyError(f"ngspice reports {timing.timepoints} time points and {timing.iterations} iterations")
    return {"cpu_s": round(timing.cpu_s, 2), "transient_s": round(timing.transient_s, 2), "clocks": round(clocks, 3),
            "points_per_clock": round(timing.timepoints / clocks, 2),
            "accepted_per_clock": round(timing.accepted / clocks, 2),
            "iterations_per_point": round(timing.iterations / timing.timepoints, 3), "load": timing.load}


def side_by_side(texts: dict, folder: Path, max_seconds: int) -> dict:
    """Runs of each deck at once, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=len(texts)) as pool:
        futures = {name: pool.submit(run, text, Path(folder) / name, max_seconds) for name, text in texts.items()}
        return {name: future.result()[1] for name, future in futures.items()}


def ratio(deck_path: Path, reference_path: Path, corner: kit.Corner, period: float, folder: Path,
          max_seconds: int = 7200) -> dict:
    """CPU time of a deck over that of the reference, run side by side at one corner."""
    texts = {"deck": read_deck(deck_path), "reference": read_deck(reference_path)}
    clocks = {name: simulated_clocks(text, period) for name, text in texts.items()}
    timings = side_by_side({name: with_models(text, corner) for name, text in texts.items()}, folder, max_seconds)
    found = {name: dict(figures(timings[name], clocks[name]), path=str(path))
             for name, path in (("deck", deck_path), ("reference", reference_path))}
    if not found["reference"]["cpu_s"] > 0:
        raise ProxyError(f"the reference took {found['reference']['cpu_s']} s, too short a run to divide by")

    # the ratio is taken from the seconds as printed, so the three figures agree for a short deck too
    return {"corner": corner.name, "ratio": round(found["deck"]["cpu_s"] / found["reference"]["cpu_s"], 3), **found}


# the trtol study on the reference

def study_deck(text: str, trtol: float, seed: int) -> str:
    """The reference with its noise seed and its trtol option set."""
    options = re.findall(r"^\.options .*$", text, re.MULTILINE)
    if len(options) != 1 or not re.search(r"\bseed=\d+\b", options[0]) or "trtol" in options[0]:
        raise ProxyError(f"the reference holds {len(options)} .options lines, not one with a seed and no trtol")
    if not (trtol > 0 and isinstance(seed, int) and seed >= 0):
        raise ProxyError(f"trtol {trtol!r} and seed {seed!r} do not make a run")
    line = re.sub(r"\bseed=\d+\b", f"seed={seed}", options[0]) + f" trtol={trtol:g}"
    return text.replace(options[0] + "\n", line + "\n", 1)


def study_run(text: str, folder: Path, corner: kit.Corner, period: float, sizes: dict, osr: float,
              max_seconds: int) -> dict:
    _, timing = run(text, folder, max_seconds)
    found = figures(timing, simulated_clocks(text, period))
    loop = read_loop(folder, corner.vdd, period, sizes["startup"], sizes["clocks"])
    try:
        check_loop(loop)
        found["loop_check"] = "passed"
    except ProxyError as error:
        found["loop_check"] = str(error)
    found.update({key: round(value, 2) for key, value in record_figures(loop["bits"], sizes["k"], osr).items()})
    return found


def study(reference_path: Path, sizes: dict, corner: kit.Corner, period: float, osr: float, trtols, seeds,
          folder: Path, workers: int = 4, max_seconds: int = 7200) -> dict:
    """Points, seconds and SNDR of the reference at each trtol and noise seed, with their mean and spread."""
    if sizes.get("clocks") != RECORD:
        raise ProxyError(f"the study reads SNDR from a record of {RECORD} clocks, not {sizes.get('clocks')}")
    text = with_models(read_deck(reference_path), corner)
    cases = [(trtol, seed) for trtol in trtols for seed in seeds]
    def one(case):
        trtol, seed = case
        return study_run(study_deck(text, trtol, seed), Path(folder) / f"trtol{trtol:g}_seed{seed}", corner, period,
                         sizes, osr, max_seconds)

    with ThreadPoolExecutor(max_workers=ngspice.workers(workers)) as pool:
        done = list(pool.map(one, cases))
    runs = [dict(trtol=trtol, seed=seed, **found) for (trtol, seed), found in zip(cases, done)]
    return {"corner": corner.name, "runs": runs, "summary": summarise(runs)}


STUDIED = ("points_per_clock", "accepted_per_clock", "iterations_per_point", "cpu_s", "sndr_db", "tone_dbfs")


def summarise(runs: list[dict]) -> dict:
    """Mean, least and greatest of each figure over the seeds of each trtol, and the loop checks passed."""
    summary = {}
    for trtol in dict.fromkeys(item["trtol"] for item in runs):
        group = [item for item in runs if item["trtol"] == trtol]
        summary[f"{trtol:g}"] = {key: {"mean": round(float(np.mean([item[key] for item in group])), 2),
                                       "least": min(item[key] for item in group),
                                       "greatest": max(item[key] for item in group)} for key in STUDIED}
        summary[f"{trtol:g}"]["runs"] = len(group)
        summary[f"{trtol:g}"]["loop_checks_passed"] = sum(item["loop_check"] == "passed" for item in group)
    return summary


def read_sizes(path: Path) -> dict:
    try:
        sizes = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProxyError(f"the reference sizes {path} cannot be read: {error}") from None
    if not isinstance(sizes, dict):
        raise ProxyError(f"the reference sizes {path} are not a table")
    missing = [key for key in KEPT + ("clocks", "startup", "settings") if key not in sizes]
    if missing:
        raise ProxyError(f"the reference sizes {path} lack {missing}")
    return sizes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="jolif.proxy", description="time the schematic proxy of the top")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lever", default="baseline", choices=sorted(LEVERS))
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--startup", type=int, default=STARTUP)
    parser.add_argument("--build", type=Path, default=kit.ROOT / "build")
    parser.add_argument("--design", type=Path, default=kit.ROOT / "designs" / "ifsdm.toml")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--ratio", type=Path, metavar="DECK", help="time DECK and the reference side by side")
    mode.add_argument("--trtol", type=float, nargs="+", help="run the reference at each trtol and seed")
    parser.add_argument("--reference", type=Path, default=REFERENCE_DECK)
    parser.add_argument("--seeds", type=int, nargs="+", default=[NOISE_SEED])
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--max-seconds", type=int, default=7200)
    args = parser.parse_args(argv)

    try:
        inputs = spec.load(args.design)
        corner = kit.corner(args.corner)
        period = 1 / inputs.sampling_rate_hz
        if args.ratio:
            folder = args.build / "proxy" / f"ratio_{corner.name}"
            found = ratio(args.ratio, args.reference, corner, period, folder, args.max_seconds)
        elif args.trtol:
            folder = args.build / "proxy" / f"trtol_{corner.name}"
            sizes = read_sizes(args.reference.with_name("sizes.json"))
            found = study(args.reference, sizes, corner, period, inputs.osr, args.trtol, args.seeds, folder,
                          args.workers, args.max_seconds)
        else:
            parts = from_build(args.build)
            folder = args.build / "proxy" / f"{corner.name}_{args.lever}_{args.clocks}"
            found = measure_corner(inputs, parts, corner, folder, args.clocks, args.startup, LEVERS[args.lever])
            found["lever"] = args.lever
            if args.clocks == RECORD:
                found["loop"].update(record_figures(found["loop"]["bits"], parts["k"], inputs.osr))
    except (ProxyError, spec.SpecError, kit.KitError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"jolif.proxy: {error}", file=sys.stderr)
        return 2
    (folder / "result.json").write_text(json.dumps(found, indent=2) + "\n")
    print(json.dumps(found, indent=2))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
