import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from jolif import design, kit, measure, mixer, netlist, ngspice, sizing, spec

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
RESULTS = kit.ROOT / "build" / "mixer"
CORNERS = ["tt", "ss_hot", "ff_cold"]

# the reference runs take reltol a decade below the bench's. In exploratory runs, not
# kept, figures at reltol 1e-6 moved by at most 0.3 dB at reltol 1e-7 with a 0.1 ns
# step, so 0.5 dB is the smallest difference these runs can tell from numerical error.
RELTOL_STEP = 10
HD3_AGREEMENT_DB = 0.5

# the switches carry no current, so the cell sits in equilibrium and its short-circuit
# noise is exactly 4kT/R per side. The hand figure holds to 1e-5 with plain elements;
# 1 % lies well under the switch's share of 2 to 6 %, and far under a factor of 2.
NOISE_FREQUENCY = 100e3
NOISE_TOLERANCE = 0.01


class StudyError(RuntimeError):
    pass


@pytest.fixture(scope="module")
def inputs():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sized(sized_design):
    return sized_design["mixer"]


def estimate_at(sizes, name):
    for item in sizes["estimates"]:
        if item["corner"] == name:
            return item
    raise StudyError(f"the sizing has no estimate at {name}")


def write_results(name, table):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / name).write_text(json.dumps(table, indent=2) + "\n")


# cell variants

def reverse_resistor(cell, name):
    pattern = rf"^({re.escape(name)}) (\S+) (\S+) (\S+ \S*res_xhigh_po\S*)"
    changed, count = re.subn(pattern, r"\1 \3 \2 \4", cell, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"the cell has {count} resistors named {name}")
    return changed


def device_lines(cell, model):
    found = [line for line in cell.splitlines() if not line.startswith("*") and model in line]
    if not found:
        raise StudyError(f"the cell has no {model}")
    return found


def noise_cell(cell, estimate, resistors, switches):
    """The cell with lop high, its kit resistors or on-switches made plain, or its switches left out."""
    for line in device_lines(cell, "res_xhigh_po"):
        name, first, second = line.split()[:3]
        if resistors == "plain":
            cell = cell.replace(line, f"r{name} {first} {second} {estimate['r0']:.9g}")

    for line in device_lines(cell, "nfet_g5v0d10v5"):
        name, drain, gate, source = line.split()[:4]
        if switches == "kit":
            continue
        if gate != "lop":
            replacement = ""
        elif switches == "plain":
            replacement = f"r{name} {drain} {source} {estimate['ron']:.9g}"
        else:
            replacement = f"v{name} {drain} {source} 0"
        cell = cell.replace(line, replacement)
    return cell


# mixer_hd3 at a chosen reltol

def bench_reltol(body):
    found = re.findall(r"\breltol=(\S+)", body)
    if len(found) != 1:
        raise StudyError(f"the mixer_hd3 bench sets reltol {len(found)} times")
    return float(found[0])


def hd3_deck(inputs, sizes, corner, cell, reltol):
    title, body = netlist.hd3_bench(inputs, sizes["vcm"], sizes["noise_resistance"]).split("\n", 1)
    bench_reltol(body)
    body = re.sub(r"\breltol=\S+", f"reltol={reltol:g}", body)
    return "\n".join([title, kit.model_header(corner), cell, body])


def hd3_agrees(first, second, limit=HD3_AGREEMENT_DB):
    return abs(first - second) <= limit


@pytest.fixture(scope="module")
def orientation(inputs, sized, bench_runs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("orientation")
    cell = netlist.mixer_cell(sized)
    bench = bench_reltol(netlist.hd3_bench(inputs, sized["vcm"], sized["noise_resistance"]))
    reference = float(f"{bench / RELTOL_STEP:.3g}")

    # Magic extracts the present layout with the ends of xrp reversed
    variants = {"schematic": cell, "reversed": reverse_resistor(cell, "xrp")}
    jobs = [(name, "schematic", bench) for name in CORNERS]
    jobs += [(name, variant, reference) for name in CORNERS for variant in variants]

    # a run that ngspice cannot finish is kept as None with its reason, so the comparisons that
    # need it fail and the others are still made
    def run(job):
        name, variant, reltol = job
        where = folder / f"{name}_{variant}_{reltol:g}"
        try:
            # the run at the bench's own reltol is the bench itself, run once a session
            if (variant, reltol) == ("schematic", bench):
                where = bench_runs[name].folder
            else:
                ngspice.run(hd3_deck(inputs, sized, kit.corner(name), variants[variant], reltol), where, name="run")
        except ngspice.SimulationError as error:
            last = [line.strip() for line in str(error).splitlines() if line.strip()][-1]
            return job, (None, last)
        return job, (round(measure.run_hd3_db(where), 2), None)

    with ThreadPoolExecutor(max_workers=ngspice.workers(len(jobs))) as pool:
        figures = dict(pool.map(run, jobs))
    table = {"bench_reltol": bench, "reference_reltol": reference}
    for name in CORNERS:
        entries = {"schematic_bench_db": (name, "schematic", bench), "schematic_db": (name, "schematic", reference),
                   "reversed_db": (name, "reversed", reference)}
        table[name] = {key: figures[job][0] for key, job in entries.items()}
        failed = {key: figures[job][1] for key, job in entries.items() if figures[job][1]}
        if failed:
            table[name]["failed"] = failed
    write_results("orientation.json", table)
    return table


# at ff_cold the cell reads near -121 dB, where even the reference tolerance moves the figure by more
ORIENTATION_MISS = pytest.mark.xfail(reason="listed miss miss:test:mixer_resistor_orientation_ff_cold",
                                     raises=AssertionError, strict=True)


# at tt ngspice stops at an LO edge in the schematic cell's run at the reference tolerance
REFERENCE_MISS = pytest.mark.xfail(reason="listed miss miss:test:mixer_hd3_reference_run_tt", raises=AssertionError,
                                   strict=True)


@pytest.mark.parametrize("name", [pytest.param("tt", marks=REFERENCE_MISS), "ss_hot",
                                  pytest.param("ff_cold", marks=ORIENTATION_MISS)])
def test_resistor_orientation_leaves_hd3(orientation, name):
    figures = orientation[name]
    assert "failed" not in figures, f"{name}: {figures}"
    assert hd3_agrees(figures["reversed_db"], figures["schematic_db"]), f"{name}: {figures}"


BENCH_MISS = pytest.mark.xfail(reason="listed miss miss:test:mixer_hd3_bench_reltol", raises=AssertionError,
                               strict=True)


@pytest.mark.parametrize("name", [pytest.param("tt", marks=REFERENCE_MISS), "ss_hot",
                                  pytest.param("ff_cold", marks=BENCH_MISS)])
def test_bench_reltol_is_converged(orientation, name):
    figures = orientation[name]
    assert "failed" not in figures, f"{name}: {figures}"
    assert hd3_agrees(figures["schematic_bench_db"], figures["schematic_db"]), f"{name}: {figures}"


def test_reversal_swaps_exactly_one_resistor():
    cell = ("xrp inp ap vss sky130_fd_pr__res_xhigh_po_2p85 l=31.79\n"
            "xrn inn an vss sky130_fd_pr__res_xhigh_po_2p85 l=31.79\n")
    assert reverse_resistor(cell, "xrp").splitlines() == [
        "xrp ap inp vss sky130_fd_pr__res_xhigh_po_2p85 l=31.79",
        "xrn inn an vss sky130_fd_pr__res_xhigh_po_2p85 l=31.79",
    ]
    with pytest.raises(StudyError, match="xrq"):
        reverse_resistor(cell, "xrq")


@pytest.mark.parametrize("body", [".options abstol=1e-14\n", ".options reltol=1e-5\n.options reltol=1e-6\n"])
def test_bench_without_one_reltol_stops(body):
    with pytest.raises(StudyError, match="reltol"):
        bench_reltol(body)


@pytest.mark.parametrize("first, second, agrees", [
    (-98.0, -98.5, True),
    (-98.0, -98.51, False),
    (-98.51, -98.0, False),
    (-100.4, -98.3, False),
])
def test_hd3_agreement_just_past_the_limit(first, second, agrees):
    assert hd3_agrees(first, second) is agrees


# noise of the input pair

def noise_deck(corner, cell, vcm):
    return f"""* ifsdm_mixer noise with lop high at {corner.name}
{kit.model_header(corner)}
{cell}
vss vss 0 0
vip inp 0 dc {vcm} ac 1
vin inn 0 dc {vcm}
vlop lop 0 {{vdd}}
vlon lon 0 0
vgp outp 0 {vcm}
vgn outn 0 {vcm}
xdut inp inn lop lon outp outn vss ifsdm_mixer
hplus plus 0 vgp 1
hdiff diff plus vgn -1
.control
set sqrnoise
noise v(diff) vip lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
print onoise_spectrum inoise_spectrum
.endc
.end
"""


def read_noise(output):
    """Output and input-referred noise in V^2/Hz from a .noise run printed with sqrnoise."""
    values = {}
    for name in ("onoise_spectrum", "inoise_spectrum"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"ngspice printed {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"ngspice printed {name} = {found[0]!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"ngspice printed {name} = {found[0]}")
        values[name] = value
    return values["onoise_spectrum"], values["inoise_spectrum"]


def noise_agrees(density, hand, tolerance=NOISE_TOLERANCE):
    return abs(density / hand - 1) <= tolerance


def band_db(inputs, density, amplitude):
    """In-band noise against the DAC-equivalent amplitude, the tone taken down with 2/pi."""
    signal = (2 / math.pi * amplitude) ** 2 / 2
    return 10 * math.log10(density * inputs.bandwidth_hz / signal)


# (resistors, switches) of each case
NOISE_CASES = {
    "cell": ("kit", "kit"),
    "resistors": ("kit", "none"),
    "resistors_plain_switch": ("kit", "plain"),
    "switches": ("plain", "kit"),
    "plain": ("plain", "plain"),
}


@pytest.fixture(scope="module")
def noise(inputs, sized, sized_design):
    cell = netlist.mixer_cell(sized)
    amplitude = sized_design["context"]["dac_amplitude"]
    jobs = [(name, case) for name in CORNERS for case in NOISE_CASES]

    def run(job):
        name, case = job
        corner = kit.corner(name)
        estimate = estimate_at(sized, name)
        resistors, switches = NOISE_CASES[case]
        deck = noise_deck(corner, noise_cell(cell, estimate, resistors, switches), sized["vcm"])
        density, referred = read_noise(ngspice.run(deck, name="noise"))
        resistance = estimate["r0"] + (estimate["ron"] if switches != "none" else 0.0)
        hand = 8 * sizing.BOLTZMANN * (corner.temp + 273.15) / resistance
        return job, {
            "resistance_ohm": round(resistance, 1),
            "density_a2_hz": density,
            "hand_a2_hz": hand,
            "ratio": round(density / hand, 4),
            "band_db": round(band_db(inputs, referred, amplitude), 2) if referred > 0 else None,
            "hand_band_db": round(band_db(inputs, hand * resistance ** 2, amplitude), 2),
        }

    with ThreadPoolExecutor(max_workers=ngspice.workers(len(jobs))) as pool:
        found = dict(pool.map(run, jobs))
    table = {"frequency_hz": NOISE_FREQUENCY}
    for name, case in jobs:
        table.setdefault(name, {})[case] = found[(name, case)]

    # the switch's own reading against 4kT/Ron, from the case with plain resistors
    for name in CORNERS:
        estimate = estimate_at(sized, name)
        case = table[name]["switches"]
        resistance = estimate["r0"] + estimate["ron"]
        resistor_part = case["hand_a2_hz"] * estimate["r0"] / resistance
        switch_part = case["hand_a2_hz"] * estimate["ron"] / resistance
        case["switch_ratio"] = round((case["density_a2_hz"] - resistor_part) / switch_part, 3)
    write_results("noise.json", table)
    return table


def noise_miss(case):
    return pytest.mark.xfail(reason=f"listed miss miss:test:mixer_noise_{case}", raises=AssertionError, strict=True)


# the kit's resistor body makes no noise in ngspice, and its switch noise reads wrong except at ss_hot
NOISE_MISSES = {(case, name) for case in ("cell", "resistors", "resistors_plain_switch") for name in CORNERS}
NOISE_MISSES |= {("switches", "tt"), ("switches", "ff_cold")}


@pytest.mark.parametrize("case, name", [
    pytest.param(case, name, marks=noise_miss(case)) if (case, name) in NOISE_MISSES else (case, name)
    for case in ("cell", "resistors", "resistors_plain_switch", "switches", "plain") for name in CORNERS
])
def test_noise_against_hand(noise, case, name):
    figures = noise[name][case]
    assert noise_agrees(figures["density_a2_hz"], figures["hand_a2_hz"]), f"{name} {case}: {figures}"


def test_noise_budget_holds_at_27_c(inputs, noise):
    # the input pair's part of the resistor budget, which it shares with the DAC pair in proportion to 1/R
    resistances = design.synthesis(inputs)[2]
    share = sizing.RESISTOR_NOISE_DB + 10 * math.log10(resistances["dac"] / (resistances["series"] + resistances["dac"]))
    assert noise["tt"]["plain"]["band_db"] == pytest.approx(share, abs=0.05)


@pytest.mark.parametrize("density, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                             (0.5, False), (2.0, False)])
def test_noise_agreement_just_past_the_limit(density, agrees):
    assert noise_agrees(density, 1.0) is agrees


GOOD_NOISE = "frequency = 1.000000e+05\nonoise_spectrum = 1.405026e-24\ninoise_spectrum = 7.822e-16\n"


def test_noise_output_is_read():
    assert read_noise(GOOD_NOISE) == (1.405026e-24, 7.822e-16)


@pytest.mark.parametrize("output", [
    "",
    GOOD_NOISE.replace("onoise_spectrum = 1.405026e-24\n", ""),
    GOOD_NOISE.replace("1.405026e-24", "1.405x26e-24"),
    GOOD_NOISE.replace("1.405026e-24", "nan"),
    GOOD_NOISE + "onoise_spectrum = 1.0e-24\n",
    GOOD_NOISE.replace("inoise_spectrum = 7.822e-16", "inoise_spectrum ="),
])
def test_missing_or_garbled_noise_output_stops(output):
    with pytest.raises(StudyError):
        read_noise(output)


CELL = """.subckt ifsdm_mixer inp inn lop lon outp outn vss
xrp inp ap vss sky130_fd_pr__res_xhigh_po_2p85 l=31.79
xm1 outp lop ap vss sky130_fd_pr__nfet_g5v0d10v5 w=4.05 l=0.5 nf=1
xm2 outn lon ap vss sky130_fd_pr__nfet_g5v0d10v5 w=4.05 l=0.5 nf=1
.ends ifsdm_mixer"""


@pytest.mark.parametrize("resistors, switches, expected", [
    ("kit", "kit", CELL.splitlines()[1:4]),
    ("plain", "plain", ["rxrp inp ap 22791", "rxm1 outp ap 804.5", ""]),
    ("kit", "none", [CELL.splitlines()[1], "vxm1 outp ap 0", ""]),
])
def test_noise_cell_replaces_the_on_switch_and_drops_the_off_switch(resistors, switches, expected):
    cell = noise_cell(CELL, {"r0": 22791.0, "ron": 804.5}, resistors, switches)
    assert cell.splitlines()[1:4] == expected
