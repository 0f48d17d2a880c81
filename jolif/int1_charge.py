import json
import math
from pathlib import Path

import numpy as np

from jolif import charge_errors, kit, measure, peak, sizing, spice
from jolif.geometry import MIM_MODEL, mim_capacitance
from jolif.measure import MeasureError
from jolif.mixer import MixerError

CELL = "ifsdm_int1"

# a few clocks per case: every transition meets pulses of both signs once
CLOCKS = 4
SKIP = 2

# ideal 3.3 V logic on up, down and zero
LOGIC_EDGE = 30e-12

RELTOL = charge_errors.RELTOL
MAX_STEP = charge_errors.MAX_STEP

# stimulus checks: each capacitor's charge per window against the deck's qpulse, the logic and
# LO levels against the supply, and the virtual grounds' excursion
DAC_LIMIT = 0.1
LEVEL_LIMIT = 0.05
VIRTUAL_GROUND_V = charge_errors.VIRTUAL_GROUND_V

VECTORS = ["time", "v(lop)", "v(lon)", "v(up)", "v(down)", "v(zero)", "v(outp)", "v(outn)", "v(xint.sump)",
           "v(xint.sumn)"]

# summing node of each side, the output it integrates into and the other output
SIDES = {"n": ("sumn", "outp", "outn"), "p": ("sump", "outn", "outp")}


def capacitances(text: str, corner: kit.Corner, cell: str = CELL) -> dict:
    """Capacitance of each summing node to each output in the cell's netlist: MiM devices at the
    kit's area figure for the corner, plus any plain capacitors between the same nets."""
    body = subcircuit(text, cell)
    found = {side: {"own": 0.0, "other": 0.0, "mim": 0.0, "units": 0} for side in SIDES}
    for statement in body:
        fields = statement.split()
        name = fields[0].lower()
        if name.startswith("x") and len(fields) >= 4 and fields[3].lower() == MIM_MODEL:
            nodes = (fields[1], fields[2])
            params = device_params(fields[4:], statement)
            if "w" not in params or "l" not in params:
                raise MixerError(f"the MiM device {fields[0]} has no w or l")
            count = params.get("m", 1.0)
            value = count * mim_capacitance(corner, params["w"], params["l"])
            mim = True
        elif name.startswith("c") and len(fields) >= 4:
            nodes = (fields[1], fields[2])
            value = spice_number(fields[3], statement)
            count, mim = 0, False
        else:
            continue
        for side, (summing, own, other) in SIDES.items():
            if set(nodes) == {summing, own}:
                found[side]["own"] += value
                if mim:
                    found[side]["mim"] += value
                    found[side]["units"] += int(count)
            elif set(nodes) == {summing, other}:
                found[side]["other"] += value
    for side, values in found.items():
        if values["units"] == 0:
            raise MixerError(f"the netlist of {cell} holds no MiM device on the {side} side")
    return found


def subcircuit(text: str, cell: str) -> list[str]:
    statements, inside, closed = [], False, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and statements and inside:
            statements[-1] += " " + line[1:]
            continue
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            statements.append(line)
    if not closed:
        raise MixerError(f"the netlist holds no whole subcircuit {cell}")
    return statements


def device_params(fields: list[str], statement: str) -> dict:
    found = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if equals:
            found[name.lower()] = spice_number(value, statement)
    return found


def spice_number(text: str, statement: str) -> float:
    value = measure._spice_number(text)
    if value is None or not math.isfinite(value):
        raise MixerError(f"{text} is not a number in: {statement}")
    return value


def deck(spec, sizes_mixer: dict, sizes_opamp: dict, corner: kit.Corner, gaps: tuple[float, float] | None,
         header, cells, clocks: int = CLOCKS, skip: int = SKIP) -> str:
    """The cell's bench at one corner; header and cells are the files that the deck includes."""
    drive = charge_errors.stimulus(spec, sizes_mixer, sizes_opamp, corner, gaps, charge_errors.LO_EDGE, LOGIC_EDGE,
                                   clocks, skip)
    period, surroundings, duty, vcm = drive["period"], drive["surroundings"], drive["duty"], drive["vcm"]
    lop, lon, up, down, zero = (drive[name] for name in ("lop", "lon", "up", "down", "zero"))
    number = spice.number
    pwl = charge_errors.pwl
    return spice.environment().get_template("int1_charge.sp.j2").render(
        header=Path(header).resolve(), cells=Path(cells).resolve(),
        fclk=number(spec.sampling_rate_hz), nclk=clocks, nskip=skip, duty=number(duty),
        lo_phase=number(charge_errors.LO_PHASE), qpulse=number(drive["qpulse"]), vcm=number(vcm),
        margin=number(peak.RAIL_MARGIN_V), supply=number(corner.vdd),
        refp=number(surroundings["refp"]), refn=number(surroundings["refn"]), ibias=number(sizing.IBIAS_A),
        lop=pwl(lop), lon=pwl(lon), up=pwl(up), down=pwl(down), zero=pwl(zero),
        rnext=number(drive["rnext"]), cload=number(surroundings["load"]),
        reltol=number(RELTOL), step=number(MAX_STEP), stop=number(drive["total"] * period), max_step=number(MAX_STEP),
    )


def read(folder, held: bool, found_capacitances: dict) -> dict:
    """Charge on each side's integration capacitors per pulse window, from the voltage across them,
    with the stimulus checked first."""
    folder = Path(folder)
    try:
        deck_path = folder / "run.sp"
        fclk, clocks, skip = measure.clock_params(deck_path, ())
        params = measure.read_params(deck_path, ["duty", "lophase", "qpulse", "margin", "supply"])
        vectors = measure.read_raw(folder / "charge.raw", VECTORS)
    except MeasureError as error:
        raise MixerError(str(error)) from None
    period = 1 / fclk
    duty, lo_phase, pulse, supply = params["duty"], params["lophase"], params["qpulse"], params["supply"]
    if not (0 < duty <= 1 and 0 <= lo_phase < 1 and pulse > 0 and supply > 0):
        raise MixerError(f"{deck_path}: duty {duty}, lophase {lo_phase}, qpulse {pulse} or supply {supply} is out of range")
    time = vectors["time"]
    if not (np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
        raise MixerError("the record's time points are not finite and increasing")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise MixerError(f"{name} holds a non-finite value")
    edges = (skip + np.arange(clocks + 1) + 1 - duty) * period
    if time[0] > edges[0] or time[-1] < edges[-1]:
        raise MixerError(f"the record spans {time[0]:.4g} s to {time[-1]:.4g} s, the windows "
                         f"{edges[0]:.4g} s to {edges[-1]:.4g} s")
    expected_signs = np.array(charge_errors.signs(skip + clocks)[skip:], dtype=float)

    # logic on up, down and zero in the middle of each half clock
    for clock in range(skip, skip + clocks):
        sign = expected_signs[clock - skip]
        for share, wanted in ((0.25, (0, 0, 1)), (1 - duty / 2, (sign > 0, sign < 0, 0))):
            middle = (clock + share) * period
            for node, level in zip(("v(up)", "v(down)", "v(zero)"), wanted):
                value = float(np.interp(middle, time, vectors[node]))
                if abs(value - level * supply) > LEVEL_LIMIT * supply:
                    raise MixerError(f"{node} reads {value:.3f} V in clock {clock}, not {level * supply:g} V")

    # charge per window on each side
    charge = {}
    for side, (summing, own, other) in SIDES.items():
        values = found_capacitances[side]
        across = lambda node: vectors[f"v(xint.{summing})"] - vectors[f"v({node})"]
        stored = values["own"] * across(own) + values["other"] * across(other)
        charge[side] = np.diff(np.interp(edges, time, stored))

    # DAC steps of the right sign and size on both sides
    steps = {}
    for side, sense in (("n", 1.0), ("p", -1.0)):
        steps[side] = charge[side] * sense * expected_signs / pulse
        if not np.all(np.abs(steps[side] - 1) <= DAC_LIMIT):
            worst = int(np.argmax(np.abs(steps[side] - 1)))
            raise MixerError(f"the {side} side takes {steps[side][worst]:.3f} of the DAC pulse in window {skip + worst}")

    # virtual grounds together, outputs off the rails
    inside = (time >= edges[0]) & (time <= edges[-1])
    excursion = np.max(np.abs(vectors["v(xint.sump)"][inside] - vectors["v(xint.sumn)"][inside]))
    if not excursion <= VIRTUAL_GROUND_V:
        raise MixerError(f"the virtual grounds part by {excursion:.3f} V, more than {VIRTUAL_GROUND_V} V")
    for node in ("v(outp)", "v(outn)"):
        values = vectors[node][inside]
        if not (np.min(values) >= params["margin"] and np.max(values) <= supply - params["margin"]):
            raise MixerError(f"{node} spans {np.min(values):.3f} V to {np.max(values):.3f} V, at a rail")

    # LO levels between the transitions
    charge_errors.check_lo_levels(time, vectors, period, skip, clocks, lo_phase, supply, held, LEVEL_LIMIT)

    return {
        "signs": expected_signs.tolist(),
        "kinds": [charge_errors.transition_kind(skip + index, duty, lo_phase) for index in range(clocks)],
        "n": charge["n"].tolist(),
        "p": charge["p"].tolist(),
        "steps": {side: values.tolist() for side, values in steps.items()},
    }


def expressions(path, corner: str) -> dict:
    """The build's expression figures of each case at the corner."""
    try:
        found = json.loads(Path(path).read_text())
        settings = found["corners"][corner]["settings"]
        return {case: {name: float(settings[case][name]) for name in ("rising", "falling")}
                for case in charge_errors.CASES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MixerError(f"{path} holds no expression figures at {corner}: {error}") from None


def ratio(expected: dict, measured: dict, tolerance: float = charge_errors.TOLERANCE,
          floor: float = charge_errors.FLOOR) -> float:
    """Greatest disagreement over both transitions in the comparison's own scale, so that it stays
    at or below tolerance exactly when charge_errors.compare finds none."""
    found = []
    for name in ("rising", "falling"):
        wanted, got = expected[name], measured[name]
        if not (math.isfinite(wanted) and math.isfinite(got)):
            raise MixerError(f"{name}: expression {wanted} against bench {got}")
        found.append(abs(wanted - got) / (abs(got) + floor / tolerance))
    return max(found)
