import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jolif import kit, measure, mixer, netlist, ngspice, opamp1, peak, sizing
from jolif import ntf as ntfs
from jolif.geometry import mim_capacitance
from jolif.measure import MeasureError
from jolif.mixer import MixerError

# measured windows, after two clocks for the op point to give way to the pulses
CLOCKS = 8
SKIP = 2

# each transition meets DAC pulses of both signs, and the integrator stays near vcm
SIGNS = (1, 1, -1, -1)

RELTOL = 1e-5
MAX_STEP = netlist.HD3_MAX_STEP
DAC_EDGE = peak.DAC_EDGE
SWITCH_ON = peak.SWITCH_ON
LO_EDGE = netlist.LO_EDGE
LO_PHASE = measure.LO_TRANSITION_PHASE

# LO gap of the rising and of the falling transition, in seconds, negative for an overlap. The
# second case puts the overlap on the other transition, with a gap long enough that the input
# resistor's lost leak outweighs the switch node's charge.
CASES = {
    "overlap_rising": (-0.5e-9, LO_EDGE),
    "overlap_falling": (2e-9, -0.2e-9),
}

# LO of the benches, (edge, rising gap, falling gap) in seconds
LO_SETTINGS = {
    "bench": (netlist.LO_EDGE, netlist.LO_GAP, netlist.LO_GAP),
    "slow_edges": (0.1e-9, 0.2e-9, 0.2e-9),
    **{name: (LO_EDGE, *gaps) for name, gaps in CASES.items()},
}

# expression and simulation agree to a quarter of the simulated error, with a floor of 2e-5 of
# the pulse charge for errors near zero
TOLERANCE = 0.25
FLOOR = 2e-5

# stimulus checks: the DAC charge and the capacitors' charge per pulse against the deck's
# qpulse, the LO levels against the supply, and the virtual ground's excursion
DAC_LIMIT = 0.05
CAPACITOR_LIMIT = 0.2
LO_LIMIT = 0.05
VIRTUAL_GROUND_V = 0.1

# relative charge errors of the overlapping and the non-overlapping phase in the book's
# Example 4.2, 200 ps each
BOOK_OVERLAP = 0.045e-2
BOOK_GAP = 0.004e-2
BOOK_PHASE_S = 200e-12

# ngspice runs side by side
WORKERS = 2


@dataclass(frozen=True)
class CornerModel:
    corner: str
    integrator: mixer.Integrator
    switch: mixer.SwitchFigures


def corner_model(sizes_mixer: dict, sizes_opamp: dict, corner: kit.Corner) -> CornerModel:
    """Half circuit of the integrator and the switch figures at a corner, from the sizes."""
    resistance = peak.series_resistance(sizes_mixer, corner)
    estimate = {item["corner"]: item for item in sizes_mixer["estimates"]}[corner.name]
    surroundings = sizes_opamp["loop"]
    point = opamp1.operating_point(netlist.opamp1_cell(sizes_opamp), corner, sizes_opamp, resistance)
    side = sizing.mim_side(surroundings["c1"])
    integration = mim_capacitance(corner, side, side)
    miller = mim_capacitance(corner, sizes_opamp["miller"]["w"], sizes_opamp["miller"]["l"])
    dac = sizing.scaled_to(surroundings, resistance, "rdac")
    next_stage = 1 / sizing.scaled_to(surroundings, resistance, "r2")
    capacitance, conductance = opamp1.half_circuit(point, integration, miller, surroundings["load"], next_stage)
    integrator = mixer.Integrator(capacitance, conductance, integration, peak.half_reference(surroundings) / dac, dac)

    switch = sizes_mixer["switch"]
    threshold = mixer.switch_threshold(corner, switch["w"], switch["nf"], switch["l"], sizes_mixer["vcm"])
    node = mixer.switch_node_capacitance(corner, netlist.mixer_cell(sizes_mixer), sizes_mixer["vcm"])
    figures = mixer.SwitchFigures(estimate["ron"], estimate["r0"], node, threshold, corner.vdd)
    return CornerModel(corner.name, integrator, figures)


def corner_models(sizes_mixer: dict, sizes_opamp: dict, corners=None) -> dict[str, CornerModel]:
    corners = kit.corners() if corners is None else corners
    with ThreadPoolExecutor(max_workers=ngspice.workers(min(WORKERS, len(corners)))) as pool:
        found = pool.map(lambda item: corner_model(sizes_mixer, sizes_opamp, item), corners)
        return {item.corner: item for item in found}


def predicted(model: CornerModel, edge: float, gaps: tuple[float, float], period: float, duty: float,
             lo_phase: float = LO_PHASE) -> mixer.TransitionErrors:
    return mixer.transition_errors(model.integrator, model.switch, gaps, edge, period, duty, lo_phase)


# figures of the build

def book_comparison(model: CornerModel, period: float, duty: float) -> dict:
    """Example 4.2's phases of 200 ps at this design's corner, ideal LO edges."""
    overlap = predicted(model, 0.0, (-BOOK_PHASE_S, 0.0), period, duty)
    gap = predicted(model, 0.0, (BOOK_PHASE_S, 0.0), period, duty)
    ideal = predicted(model, 0.0, (0.0, 0.0), period, duty)

    # the book's non-overlap error holds only the lost leak of the input resistors, so the switch
    # node's charge, which an instant commutation moves as well, is taken out for the comparison
    lost = overlap.rising - ideal.rising
    kept = gap.rising - ideal.rising
    return {"overlap": float(overlap.relative(lost)), "gap": float(gap.relative(kept)),
            "ratio": float(abs(lost / kept)), "ratio_db": float(20 * math.log10(abs(lost / kept)))}


def figures(spec, sizes_mixer: dict, sizes_opamp: dict, models: dict[str, CornerModel] | None = None) -> dict:
    """Charge errors of every LO setting at every corner, the smallest gap and the book's example."""
    period = 1 / spec.sampling_rate_hz
    duty = sizes_opamp["loop"]["duty"]
    ratio = spec.lo_frequency_hz / spec.sampling_rate_hz
    models = corner_models(sizes_mixer, sizes_opamp) if models is None else models
    levels = [(model.switch.threshold, model.switch.supply) for model in models.values()]
    corners = {}
    for name, model in models.items():
        switch = model.switch
        settings = {}
        for setting, (edge, *gaps) in LO_SETTINGS.items():
            errors = predicted(model, edge, tuple(gaps), period, duty)
            pulses = mixer.pulse_errors(model.integrator, switch, ratio, tuple(gaps), edge, period, duty, LO_PHASE, 4)
            settings[setting] = {
                "edge_s": edge, "gaps_s": gaps,
                "switch_phases_s": [mixer.switch_phase(gap, edge, switch.threshold, switch.supply) for gap in gaps],
                **errors.figures(),
                "pulses": [float(value) for value in pulses],
            }
        corners[name] = {
            "ron": switch.ron, "rin": switch.resistor, "node_f": switch.node, "threshold_v": switch.threshold,
            "supply_v": switch.supply, "dac_current_a": model.integrator.dac_current,
            "settings": settings, "book": book_comparison(model, period, duty),
        }
    return {
        "lo_to_clock": ratio, "lo_phase": LO_PHASE, "duty": duty,
        "smallest_gap_s": {f"{edge:g}": mixer.smallest_gap(edge, levels) for edge in sorted({item[0] for item in LO_SETTINGS.values()})},
        "book": {"overlap": BOOK_OVERLAP, "gap": BOOK_GAP, "ratio": BOOK_OVERLAP / BOOK_GAP,
                 "ratio_db": 20 * math.log10(BOOK_OVERLAP / BOOK_GAP)},
        "corners": corners,
    }


# noise folded by the per-pulse errors

FOLDED_BUDGET_DB = -100.0
FOLDED_CLOCKS = 16384
FOLDED_BIN = 37
FOLDED_DBFS = -6.0


def folded_noise_db(model, errors, osr: float, amplitude: float, clocks: int = FOLDED_CLOCKS,
                    tone_bin: int = FOLDED_BIN) -> float:
    """In-band noise, against a sine at the DAC amplitude, of the DAC charge errors of successive
    pulses, repeated in their order, on the loop's bitstream.

    The mean error is a DAC gain change and is left out; whatever else the pattern holds
    (the alternating part at LO = fs/2, a symmetric error on every second pulse at fs/4) moves
    the bitstream's noise near the pattern's frequencies into the band. The error enters at the
    loop's input, so its in-band part reaches the output with the STF of about 1.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MixerError("the per-pulse errors must be a finite, non-empty sequence")
    run = ntfs.simulate(model, ntfs.tone(amplitude, tone_bin, clocks)[None, :])
    if not run.stable[0]:
        raise MixerError(f"the loop is unstable at amplitude {amplitude:g}")
    pattern = np.resize(errors - np.mean(errors), clocks)
    error = pattern * run.v[0]
    band = int(clocks / (2 * osr))
    power = measure.power_spectrum(error)
    found = np.sum(power[2:band + 1]) / 0.5
    return float(10 * np.log10(found)) if found > 0 else -math.inf


def allowed_alternating(model, osr: float, amplitude: float, budget_db: float = FOLDED_BUDGET_DB) -> float:
    """Largest alternating part (half the difference of the two transitions' errors, relative
    to the pulse charge) whose folded noise stays within budget_db; the noise goes as its square."""
    probe = 1e-3
    found = folded_noise_db(model, [probe, -probe], osr, amplitude)
    return probe * 10 ** ((budget_db - found) / 20)


def folding(spec, lo_errors: dict, model, k: float) -> dict:
    """Folded noise of every LO setting at every corner, and the alternating part the budget allows."""
    amplitude = k * 10 ** (FOLDED_DBFS / 20)
    allowed = allowed_alternating(model, spec.osr, amplitude)
    found = {"budget_db": FOLDED_BUDGET_DB, "allowed_alternating": allowed, "corners": {}}
    for name, corner in lo_errors["corners"].items():
        found["corners"][name] = {setting: folded_noise_db(model, item["pulses"], spec.osr, amplitude)
                                  for setting, item in corner["settings"].items()}
    return found


def write(path, found: dict) -> None:
    netlist.write(Path(path), json.dumps(found, indent=2) + "\n")


# bench

def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{netlist.number(time)} {netlist.number(level)}" for time, level in points)


def lo_points(period: float, clocks: int, edge: float, gaps: tuple[float, float] | None,
              lo_phase: float = LO_PHASE) -> tuple[list, list]:
    """Both LO phases from 0 to 1, lon high at the start; transition k lies lo_phase of a clock after
    clock edge k, rising for even k. Without gaps, lop stays high and lon low."""
    stop = (clocks + 1) * period
    if gaps is None:
        return [(0.0, 1.0), (stop, 1.0)], [(0.0, 0.0), (stop, 0.0)]
    lop, lon = [(0.0, 0.0)], [(0.0, 1.0)]
    for clock in range(clocks):
        centre = (clock + lo_phase) * period
        gap = gaps[clock % 2]
        falling = [(centre - gap / 2 - edge, 1.0), (centre - gap / 2, 0.0)]
        rising = [(centre + gap / 2, 0.0), (centre + gap / 2 + edge, 1.0)]
        if clock % 2 == mixer.RISING:
            lon, lop = lon + falling, lop + rising
        else:
            lop, lon = lop + falling, lon + rising
    return lop + [(stop, lop[-1][1])], lon + [(stop, lon[-1][1])]


def dac_points(period: float, signs: list[int], duty: float, edge: float = DAC_EDGE) -> tuple[list, list, list]:
    """Controls of the DAC switches: to refp on one side for a positive sign, to vcm outside the pulse."""
    up, down, zero = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 1.0)]
    for clock, sign in enumerate(signs):
        start = (clock + 1 - duty) * period - edge / 2
        end = (clock + 1) * period - edge / 2
        high = 1.0 if sign > 0 else 0.0
        up += [(start, 0.0), (start + edge, high), (end, high), (end + edge, 0.0)]
        down += [(start, 0.0), (start + edge, 1.0 - high), (end, 1.0 - high), (end + edge, 0.0)]
        zero += [(start, 1.0), (start + edge, 0.0), (end, 0.0), (end + edge, 1.0)]
    return up, down, zero


def signs(count: int) -> list[int]:
    return [SIGNS[clock % len(SIGNS)] for clock in range(count)]


def stimulus(spec, sizes_mixer: dict, sizes_opamp: dict, corner: kit.Corner, gaps: tuple[float, float] | None,
             edge: float, logic_edge: float, clocks: int, skip: int) -> dict:
    """Levels, loads and PWL points that both charge-error benches drive the first integrator with."""
    period = 1 / spec.sampling_rate_hz
    if abs(spec.lo_frequency_hz * 2 - spec.sampling_rate_hz) > 1e-6 * spec.sampling_rate_hz:
        raise MixerError("the bench places one LO transition in every clock, so the LO must run at half the clock")
    surroundings = sizes_opamp["loop"]
    duty = surroundings["duty"]
    resistance = peak.series_resistance(sizes_mixer, corner)
    dac = sizing.scaled_to(surroundings, resistance, "rdac")
    half = peak.half_reference(surroundings)
    total = skip + clocks + 1
    lop, lon = lo_points(period, total, edge, gaps)
    up, down, zero = dac_points(period, signs(total), duty, logic_edge)
    return {"period": period, "surroundings": surroundings, "duty": duty, "vcm": sizes_mixer["vcm"],
            "resistance": resistance, "dac": dac, "half": half, "total": total, "qpulse": half / dac * duty * period,
            "rnext": sizing.scaled_to(surroundings, resistance, "r2"),
            "lop": lop, "lon": lon, "up": up, "down": down, "zero": zero}


def deck(spec, sizes_mixer: dict, sizes_opamp: dict, corner: kit.Corner, gaps: tuple[float, float] | None,
         edge: float = LO_EDGE, cells: str | None = None, clocks: int = CLOCKS, skip: int = SKIP) -> str:
    """The bench at one corner; cells holds ifsdm_mixer and ifsdm_opamp1 as text, the schematic
    cells unless given, so an extracted netlist can take their place."""
    drive = stimulus(spec, sizes_mixer, sizes_opamp, corner, gaps, edge, DAC_EDGE, clocks, skip)
    period, surroundings, duty, vcm = drive["period"], drive["surroundings"], drive["duty"], drive["vcm"]
    dac, half = drive["dac"], drive["half"]
    lop, lon, up, down, zero = (drive[name] for name in ("lop", "lon", "up", "down", "zero"))
    number = netlist.number
    body = netlist.environment().get_template("charge_errors.sp.j2").render(
        fclk=number(spec.sampling_rate_hz), nclk=clocks, nskip=skip, duty=number(duty), lo_phase=number(LO_PHASE),
        qpulse=number(drive["qpulse"]), vcm=number(vcm), margin=number(peak.RAIL_MARGIN_V),
        refp=number(vcm + half), refn=number(vcm - half), ibias=number(sizing.IBIAS_A),
        lop=pwl(lop), lon=pwl(lon), up=pwl(up), down=pwl(down), zero=pwl(zero),
        cint_side=number(sizing.mim_side(surroundings["c1"])),
        rnext=number(drive["rnext"]), cload=number(surroundings["load"]),
        rdac=number(dac - SWITCH_ON), switch_on=number(SWITCH_ON), reltol=number(RELTOL),
        step=number(MAX_STEP), stop=number((skip + clocks + 1) * period), max_step=number(MAX_STEP),
    )
    title, body = body.split("\n", 1)
    if cells is None:
        cells = netlist.mixer_cell(sizes_mixer) + netlist.opamp1_cell(sizes_opamp)
    return "\n".join([title, kit.model_header(corner), cells, body])


VECTORS = ["time", "v(lop)", "v(lon)", "v(sump)", "v(sumn)", "v(outp)", "v(outn)", "i(vcapn)", "i(vcapp)",
           "i(vdacn)", "i(vdacp)"]


def check_lo_levels(time, vectors: dict, period: float, skip: int, clocks: int, lo_phase: float, supply: float,
                    held: bool, limit: float = LO_LIMIT) -> None:
    """lop and lon at their levels in the middle of every half LO period, or lop high throughout when held."""
    for clock in range(skip, skip + clocks):
        middle = (clock + lo_phase + 0.5) * period
        lop, lon = (float(np.interp(middle, time, vectors[node])) for node in ("v(lop)", "v(lon)"))
        high_lop = held or clock % 2 == mixer.RISING
        wanted = (supply, 0.0) if high_lop else (0.0, supply)
        if not (abs(lop - wanted[0]) <= limit * supply and abs(lon - wanted[1]) <= limit * supply):
            raise MixerError(f"lop and lon read {lop:.3f} V and {lon:.3f} V after transition {clock}, "
                             f"not {wanted[0]:g} V and {wanted[1]:g} V")


def transition_kind(window: int, duty: float, lo_phase: float) -> int:
    """Transition that falls in the window opened by the DAC pulse of clock window."""
    index = window if lo_phase >= 1 - duty else window + 1
    return index % 2


def read(folder, held: bool) -> dict:
    """Charge on each integration capacitor per pulse window, with the stimulus checked first.
    held says whether the deck's LO stands still (lop high) or commutates."""
    folder = Path(folder)
    try:
        deck_path = folder / "run.sp"
        fclk, clocks, skip = measure.clock_params(deck_path, ())
        params = measure.read_params(deck_path, ["duty", "lophase", "qpulse", "vcmref", "margin", "vdd"])
        vectors = measure.read_raw(folder / "charge.raw", VECTORS)
        period = 1 / fclk
        duty, lo_phase, pulse = params["duty"], params["lophase"], params["qpulse"]
        if not (0 < duty <= 1 and 0 <= lo_phase < 1 and pulse > 0):
            raise MixerError(f"{deck_path}: duty {duty}, lophase {lo_phase} and qpulse {pulse} are out of range")
        time = vectors["time"]
        opening = (1 - duty) * period
        charge = {name: measure.charge_per_clock(time - opening, vectors[f"i({name})"], period, clocks, skip)
                  for name in ("vdacn", "vdacp", "vcapn", "vcapp")}
    except MeasureError as error:
        raise MixerError(str(error)) from None
    expected_signs = np.array(signs(skip + clocks)[skip:], dtype=float)

    # DAC pulses of the right sign and size on both sides
    for name, sense in (("vdacn", 1.0), ("vdacp", -1.0)):
        ratio = charge[name] * sense * expected_signs / pulse
        if not np.all(np.abs(ratio - 1) <= DAC_LIMIT):
            worst = int(np.argmax(np.abs(ratio - 1)))
            raise MixerError(f"{name} carries {ratio[worst]:.3f} of the DAC pulse in window {skip + worst}")

    # integrator alive: each capacitor takes the pulse, the virtual ground stays near vcm
    for name, sense in (("vcapn", 1.0), ("vcapp", -1.0)):
        ratio = charge[name] * sense * expected_signs / pulse
        if not np.all(np.abs(ratio - 1) <= CAPACITOR_LIMIT):
            worst = int(np.argmax(np.abs(ratio - 1)))
            raise MixerError(f"{name} takes {ratio[worst]:.3f} of the DAC pulse in window {skip + worst}, "
                             "so the integrator does not hold the DAC charge")
    inside = (time >= skip * period) & (time <= (skip + clocks + 1) * period)
    excursion = np.max(np.abs(vectors["v(sump)"][inside] - vectors["v(sumn)"][inside]))
    if not excursion <= VIRTUAL_GROUND_V:
        raise MixerError(f"the virtual grounds part by {excursion:.3f} V, more than {VIRTUAL_GROUND_V} V")
    for node in ("v(outp)", "v(outn)"):
        values = vectors[node][inside]
        if not (np.min(values) >= params["margin"] and np.max(values) <= params["vdd"] - params["margin"]):
            raise MixerError(f"{node} spans {np.min(values):.3f} V to {np.max(values):.3f} V, at a rail")

    check_lo_levels(time, vectors, period, skip, clocks, lo_phase, params["vdd"], held)

    return {
        "signs": expected_signs.tolist(),
        "kinds": [transition_kind(skip + index, duty, lo_phase) for index in range(clocks)],
        "n": charge["vcapn"].tolist(),
        "p": charge["vcapp"].tolist(),
    }


def measured_errors(commutated: dict, held: dict) -> dict:
    """Charge error per side of each transition from two runs that differ only in their LO: the
    differential half of the difference, against the held run's pulse, by transition."""
    for key in ("signs", "kinds"):
        if commutated[key] != held[key]:
            raise MixerError(f"the two runs differ in their {key}")
    if len(commutated["n"]) != len(held["n"]) or len(commutated["p"]) != len(held["p"]):
        raise MixerError("the two runs hold different numbers of windows")
    moved_n = np.array(commutated["n"]) - np.array(held["n"])
    moved_p = np.array(commutated["p"]) - np.array(held["p"])
    pulse = (np.array(held["n"]) - np.array(held["p"])) / 2
    relative = (moved_n - moved_p) / 2 / pulse
    sides = {"n": moved_n / np.array(held["n"]), "p": moved_p / np.array(held["p"])}
    kinds = np.array(commutated["kinds"])
    found = {}
    for kind, name in ((mixer.RISING, "rising"), (mixer.FALLING, "falling")):
        chosen = kinds == kind
        if not np.any(chosen):
            raise MixerError(f"no window holds a {name} transition")
        found[name] = float(np.mean(relative[chosen]))
        found[f"{name}_spread"] = float(np.max(relative[chosen]) - np.min(relative[chosen]))
        found[f"{name}_sides"] = {side: float(np.mean(values[chosen])) for side, values in sides.items()}
    found["symmetric"] = (found["rising"] + found["falling"]) / 2
    found["alternating"] = (found["rising"] - found["falling"]) / 2
    return found


def compare(expected: dict, measured: dict, tolerance: float = TOLERANCE, floor: float = FLOOR) -> list[str]:
    """Disagreements between the expressions and the bench, relative errors by transition; none means
    they agree."""
    found = []
    for name in ("rising", "falling"):
        wanted, got = expected[name], measured[name]
        if not (math.isfinite(wanted) and math.isfinite(got)):
            found.append(f"{name}: expression {wanted} against bench {got}")
        elif abs(wanted - got) > tolerance * abs(got) + floor:
            found.append(f"{name}: expression {wanted:.4e} against bench {got:.4e}")
    return found


def run(spec, sizes_mixer: dict, sizes_opamp: dict, corner: kit.Corner, folder, gaps: tuple[float, float] | None,
        edge: float = LO_EDGE, cells: str | None = None) -> dict:
    folder = Path(folder)
    ngspice.run(deck(spec, sizes_mixer, sizes_opamp, corner, gaps, edge, cells), folder, name="run")
    return read(folder, gaps is None)


def run_corners(spec, sizes_mixer: dict, sizes_opamp: dict, folder, models: dict[str, CornerModel],
                cases: dict = CASES, cells: dict[str, str] | None = None) -> dict:
    """Held and commutated runs of every case at every corner of the models, beside the expressions."""
    folder = Path(folder)
    period = 1 / spec.sampling_rate_hz
    duty = sizes_opamp["loop"]["duty"]
    jobs = [(name, case) for name in models for case in (None, *cases)]

    def one(job):
        name, case = job
        where = folder / name / (case or "held")
        gaps = None if case is None else cases[case]
        return job, run(spec, sizes_mixer, sizes_opamp, kit.corner(name), where, gaps,
                        cells=None if cells is None else cells[name])

    with ThreadPoolExecutor(max_workers=ngspice.workers(min(WORKERS, len(jobs)))) as pool:
        records = dict(pool.map(one, jobs))
    found = {}
    for name, model in models.items():
        found[name] = {}
        for case, gaps in cases.items():
            measured = measured_errors(records[(name, case)], records[(name, None)])
            wanted = predicted(model, LO_EDGE, gaps, period, duty).figures()
            found[name][case] = {"expression": wanted, "bench": measured, "disagreements": compare(wanted, measured)}
    return found
