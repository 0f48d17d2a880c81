import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from jolif.errors import JolifError

# a tone off its bin by d puts |W(2 - d)|**2 = (N d / 12)**2 into bin k + 2
# under the hann window, against 3 N**2 / 8 summed over the three tone bins,
# so the ratio is d**2 / 54 and an offset of 0.001 bin reads -77.3 dB
LEAKAGE_LIMIT_DB = -77.0

# a record may end up to a millionth of a clock short, because ngspice stops
# on the decimal tstop of the deck and the last edge is computed from fclk
COVERAGE_SLACK = 1e-6

# the tone's charge per clock may lie this far from the level that vfs and rseries predict
FUNDAMENTAL_LIMIT_DB = 3.0

# LO transitions sit inside the DAC pulse, 3Ts/4 after the clock edges, where a difference
# between the two transitions folds the most noise into the band
LO_TRANSITION_PHASE = 0.75
LO_MIDDLE_TOLERANCE = 1e-12

# deck times carry nine digits, so equal times agree far better than this
TIME_RESOLUTION = 1e-15

SPICE_SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE
)


class MeasureError(JolifError, ValueError):
    pass


def read_raw(path, names=()):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII raw file (set filetype=ascii)") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = text.split("\n")

    # header
    header = {}
    row = 0
    while True:
        if row == len(lines):
            raise MeasureError(f"{path}: no Values section")
        line = lines[row].strip()
        row += 1
        if line == "Binary:":
            raise MeasureError(f"{path}: binary raw file (set filetype=ascii)")
        if line == "Variables:":
            break
        if not line:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: line {row} is not a header field: {line!r}")
        header[key.strip().lower()] = value.strip()

    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{path}: header has no '{key}' field")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data, a transient record must be real")
    if "real" not in flags:
        raise MeasureError(f"{path}: flags '{header['flags']}' do not say real")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: variable or point count is not an integer") from None
    if variable_count < 1 or point_count < 1:
        raise MeasureError(f"{path}: {variable_count} variables and {point_count} points")

    # variables
    variables = []
    for index in range(variable_count):
        fields = lines[row].split() if row < len(lines) else []
        row += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{path}: variable {index} is garbled: {lines[row - 1]!r}")
        variables.append(fields[1])
    if len(set(variables)) != len(variables):
        raise MeasureError(f"{path}: a variable name is repeated: {variables}")
    if row >= len(lines) or lines[row].strip() != "Values:":
        if row < len(lines) and lines[row].strip() == "Binary:":
            raise MeasureError(f"{path}: binary raw file (set filetype=ascii)")
        raise MeasureError(f"{path}: no Values section after {variable_count} variables")

    # values
    tokens = " ".join(lines[row + 1:]).split()
    stride = variable_count + 1
    expected = point_count * stride
    if len(tokens) < expected:
        raise MeasureError(
            f"{path}: truncated, {len(tokens) // stride} of {point_count} points present"
        )
    if len(tokens) > expected:
        if tokens[expected].startswith("Title:"):
            raise MeasureError(f"{path}: holds more than one plot")
        raise MeasureError(f"{path}: more values than the {point_count} points in the header")
    try:
        table = np.array(tokens, dtype=float).reshape(point_count, stride)
    except ValueError:
        bad = next((token for token in tokens if not _is_float(token)), "")
        raise MeasureError(f"{path}: non-numeric field {bad!r}") from None
    if not np.array_equal(table[:, 0], np.arange(point_count)):
        point = int(np.flatnonzero(table[:, 0] != np.arange(point_count))[0])
        raise MeasureError(f"{path}: point {point} is out of order or misaligned")
    if not np.all(np.isfinite(table[:, 1:])):
        point = int(np.flatnonzero(~np.all(np.isfinite(table[:, 1:]), axis=1))[0])
        raise MeasureError(f"{path}: non-finite value at point {point}")

    vectors = {name: table[:, index + 1].copy() for index, name in enumerate(variables)}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(variables)})")
    return vectors


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _statements(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    # join continuation lines
    statements = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_params(path, names):
    values = {}
    for statement in _statements(path):
        fields = statement.split(None, 1)
        if not fields or fields[0].lower() != ".param" or len(fields) < 2:
            continue
        assignments = re.sub(r"\s*=\s*", "=", fields[1]).split()
        for assignment in assignments:
            name, equals, value = assignment.partition("=")
            name = name.lower()
            if name not in names:
                continue
            if not equals:
                raise MeasureError(f"{path}: .param {name} has no value")
            number = _spice_number(value)
            if number is None:
                raise MeasureError(f"{path}: .param {name}={value} is not a number")
            if name in values and values[name] != number:
                raise MeasureError(f"{path}: .param {name} is set to {values[name]:g} and {number:g}")
            values[name] = number

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no .param {', '.join(missing)}")
    return values


@dataclass(frozen=True)
class Pulse:
    """One ngspice pulse source: levels as written, times in seconds."""
    low: str
    high: str
    delay: float
    rise: float
    fall: float
    width: float
    period: float

    @property
    def start(self):
        return self.delay

    @property
    def end(self):
        return self.delay + self.rise + self.width + self.fall

    @property
    def rise_middle(self):
        return self.delay + self.rise / 2

    @property
    def fall_middle(self):
        return self.delay + self.rise + self.width + self.fall / 2


PULSE = re.compile(r"pulse\s*\((.*)\)", re.IGNORECASE)


def read_pulses(path, nodes=("lop", "lon")):
    """Pulse of the one voltage source from each node to ground, outside subcircuits and control blocks."""
    found = {}
    scope = None
    for statement in _statements(path):
        fields = statement.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if scope:
            if keyword == scope:
                scope = None
            continue
        if keyword in (".subckt", ".control"):
            scope = ".ends" if keyword == ".subckt" else ".endc"
            continue
        if not keyword.startswith("v") or len(fields) < 3 or fields[1].lower() not in nodes:
            continue

        node = fields[1].lower()
        if node in found:
            raise MeasureError(f"{path}: node {node} is driven by more than one source")
        if fields[2].lower() not in ("0", "gnd"):
            raise MeasureError(f"{path}: {fields[0]} drives {node} against {fields[2]}, not ground")
        match = PULSE.fullmatch(" ".join(fields[3:]))
        values = match.group(1).split() if match else []
        if len(values) != 7:
            raise MeasureError(f"{path}: {fields[0]} is not a seven-field pulse: {statement!r}")
        times = [_spice_number(value) for value in values[2:]]
        if None in times:
            raise MeasureError(f"{path}: {fields[0]} has a pulse time that is not a number: {statement!r}")
        found[node] = Pulse(values[0], values[1], *times)

    missing = [node for node in nodes if node not in found]
    if missing:
        raise MeasureError(f"{path}: no pulse source drives {', '.join(missing)}")
    return found


def _wrapped(value, period):
    return (value + period / 2) % period - period / 2


def check_lo_timing(path):
    """LO period, phase spacing, gaps and transition middles of a mixer_hd3 deck, each checked."""
    fclk = read_params(path, ["fclk"])["fclk"]
    if not fclk > 0:
        raise MeasureError(f"{path}: fclk={fclk:g} must be positive")
    clock = 1 / fclk
    lo_period = 2 * clock
    pulses = read_pulses(path)

    # shape of each phase
    for node, pulse in pulses.items():
        if pulse.high.lower() != "{vdd}" or _spice_number(pulse.low) != 0:
            raise MeasureError(f"{path}: LO {node} swings from {pulse.low} to {pulse.high}, not from 0 to {{vdd}}")
        if min(pulse.delay, pulse.width) < 0 or min(pulse.rise, pulse.fall) <= 0:
            raise MeasureError(f"{path}: LO {node} has a negative time or a zero edge")
        if abs(pulse.period - lo_period) > TIME_RESOLUTION:
            raise MeasureError(f"{path}: LO {node} period {pulse.period:.9g} s is not 2/fclk = {lo_period:.9g} s")
        if pulse.end - pulse.start >= lo_period:
            raise MeasureError(f"{path}: LO {node} never returns low")

    # half a period apart
    positive, negative = pulses["lop"], pulses["lon"]
    for edge in ("rise_middle", "fall_middle"):
        spacing = (getattr(negative, edge) - getattr(positive, edge)) % lo_period
        if abs(spacing - lo_period / 2) > TIME_RESOLUTION:
            raise MeasureError(f"{path}: LO phases are {spacing:.9g} s apart at the {edge.replace('_', ' ')}, "
                               f"not half the LO period {lo_period / 2:.9g} s")

    # gap and middle of each transition
    gaps = []
    middles = []
    for first, second in ((positive, negative), (negative, positive)):
        gap = _wrapped(second.start - first.end, lo_period)
        if not gap > TIME_RESOLUTION:
            raise MeasureError(f"{path}: LO phases overlap, gap {gap:.3g} s at a transition")
        middle = first.fall_middle + _wrapped(second.rise_middle - first.fall_middle, lo_period) / 2
        offset = _wrapped(middle - LO_TRANSITION_PHASE * clock, clock)
        if abs(offset) > LO_MIDDLE_TOLERANCE:
            raise MeasureError(f"{path}: LO transition middle lies {middle % clock:.6g} s after a clock edge, "
                               f"not {LO_TRANSITION_PHASE:g} Ts = {LO_TRANSITION_PHASE * clock:.6g} s")
        gaps.append(gap)
        middles.append(offset + LO_TRANSITION_PHASE * clock)
    return {"lo_period": lo_period, "gaps": gaps, "middles": middles}


def _spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    exponent = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 0
    return float(Decimal(match.group(1)).scaleb(exponent))


def charge_per_clock(time, current, period, count, skip):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError(f"time and current must be 1-D of equal length, got {time.shape} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("time or current holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time points are not in increasing order")
    if not period > 0 or count < 1 or skip < 0:
        raise MeasureError(f"period {period}, count {count} and skip {skip} are out of range")

    # coverage
    start = skip * period
    stop = (skip + count) * period
    slack = COVERAGE_SLACK * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"record spans {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"clocks {skip} to {skip + count} need {start:.6g} s to {stop:.6g} s"
        )
    edges = np.clip(start + period * np.arange(count + 1), time[0], time[-1])

    # integral at each edge
    step = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(step * (current[1:] + current[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    offset = edges - time[index]
    slope = np.divide(
        current[index + 1] - current[index], step[index],
        out=np.zeros(len(index)), where=step[index] > 0,
    )
    value = current[index] + slope * offset
    integral = running[index] + offset * (current[index] + value) / 2
    return np.diff(integral)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise MeasureError(f"spectrum needs a 1-D record of at least 16 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds a non-finite sample")
    length = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)

    # one-sided, scaled so a sine of amplitude A sums to A**2 / 2 over its bins
    power = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (length * np.sum(window**2))
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def tone_power(power, tone_bin):
    # bins 0 and 1 hold the DC term under the hann window
    if tone_bin < 3 or tone_bin + 1 >= len(power):
        raise MeasureError(f"tone bin {tone_bin} is outside bins 3 to {len(power) - 2}")
    return float(np.sum(power[tone_bin - 1:tone_bin + 2]))


def check_coherence(power, tone_bin):
    tone = tone_power(power, tone_bin)
    if not tone > 0:
        raise MeasureError(f"no power at tone bin {tone_bin}")

    # strongest line
    strongest = int(np.argmax(power[2:])) + 2
    if strongest != tone_bin:
        raise MeasureError(f"strongest line is at bin {strongest}, not at tone bin {tone_bin}")

    # leakage beside the tone, away from every harmonic and its skirt
    beside = [
        b for b in (tone_bin - 2, tone_bin + 2)
        if b < len(power) and min(b % tone_bin, tone_bin - b % tone_bin) >= 2
    ]
    if not beside:
        raise MeasureError(f"no bin beside tone bin {tone_bin} is clear of harmonics")
    worst = max(beside, key=lambda b: power[b])
    leakage_db = 10 * np.log10(max(power[worst], 1e-300) / tone)
    if leakage_db > LEAKAGE_LIMIT_DB:
        raise MeasureError(
            f"tone bin {tone_bin} leaks {leakage_db:.1f} dB into bin {worst} "
            f"(limit {LEAKAGE_LIMIT_DB:.0f} dB), so the tone is off its bin or the record is too coarse"
        )
    return leakage_db


def hd3_db(power, tone_bin):
    harmonic_bin = 3 * tone_bin
    if harmonic_bin + 1 >= len(power) - 1:
        raise MeasureError(f"third harmonic of bin {tone_bin} lies at or beyond bin {len(power) - 2}")
    check_coherence(power, tone_bin)
    harmonic = tone_power(power, harmonic_bin)
    if not harmonic > 0:
        raise MeasureError(f"no power at all at bin {harmonic_bin}")
    return float(10 * np.log10(harmonic / tone_power(power, tone_bin)))


def clock_params(deck, tones=("kbb",)):
    values = read_params(deck, ["fclk", "nclk", "nskip", *tones])
    if not values["fclk"] > 0:
        raise MeasureError(f"{deck}: fclk={values['fclk']:g} must be positive")
    counts = {}
    for name, least in (("nclk", 1), ("nskip", 0), *((tone, 1) for tone in tones)):
        value = values[name]
        if value != int(value) or value < least:
            raise MeasureError(f"{deck}: {name}={value:g} must be an integer of at least {least}")
        counts[name] = int(value)
    return values["fclk"], counts["nclk"], counts["nskip"], *(counts[tone] for tone in tones)


def level_params(deck):
    values = read_params(deck, ["vfs", "rseries"])
    for name in ("vfs", "rseries"):
        if not values[name] > 0:
            raise MeasureError(f"{deck}: {name}={values[name]:g} must be positive")
    return values["vfs"], values["rseries"]


def predicted_charge(fclk, nclk, kbb, vfs, rseries):
    """Amplitude of the tone in the charge per clock of an ideal commutating mixer."""
    # idiff = i(vgp) - i(vgn) carries vfs / rseries at IF, the LO's fundamental (4 / pi)
    # brings half of it to baseband, and integrate-and-dump over one clock passes
    # Ts sin(pi f Ts) / (pi f Ts). The images around multiples of fclk also alias onto the
    # tone, with weights of order f Ts that depend on the LO phase, and are left out.
    angle = np.pi * kbb / nclk
    return 2 / np.pi * vfs / rseries / fclk * np.sin(angle) / angle


def check_fundamental(power, tone_bin, predicted):
    amplitude = np.sqrt(2 * tone_power(power, tone_bin))
    if not amplitude > 0:
        raise MeasureError(f"no fundamental at tone bin {tone_bin}, {predicted:.4g} C per clock predicted")
    error_db = float(20 * np.log10(amplitude / predicted))
    if not abs(error_db) <= FUNDAMENTAL_LIMIT_DB:
        raise MeasureError(
            f"fundamental reads {amplitude:.4g} C per clock, {error_db:+.2f} dB from the {predicted:.4g} C "
            f"that vfs and rseries predict (limit {FUNDAMENTAL_LIMIT_DB:g} dB)"
        )
    return error_db


def run_levels(folder):
    """Fundamental against its prediction and HD3, both in dB, of a mixer_hd3 run folder (run.sp and hd3.raw)."""
    folder = Path(folder)
    deck = folder / "run.sp"
    fclk, nclk, nskip, kbb = clock_params(deck)
    vfs, rseries = level_params(deck)
    vectors = read_raw(folder / "hd3.raw", ["time", "idiff"])
    charge = charge_per_clock(vectors["time"], vectors["idiff"], 1 / fclk, nclk, nskip)
    power = power_spectrum(charge)
    fundamental = check_fundamental(power, kbb, predicted_charge(fclk, nclk, kbb, vfs, rseries))
    return fundamental, hd3_db(power, kbb)


def run_hd3_db(folder):
    return run_levels(folder)[1]


# two tones must arrive within this of each other before a product is read against them
TONE_BALANCE_DB = 1.0


def im3_dbc(power, first, second):
    """Worse of the two third-order products, each against its nearer tone, in dBc."""
    if not 0 < first < second:
        raise MeasureError(f"tone bins {first} and {second} must be positive and rising")
    lower, upper = 2 * first - second, 2 * second - first
    lines = sorted((lower, first, second, upper))
    if min(b - a for a, b in zip(lines, lines[1:])) < 3:
        raise MeasureError(f"tone bins {first} and {second} put a product within two bins of a tone")

    # tone_power refuses bins within reach of DC or the end of the record
    tones = [tone_power(power, first), tone_power(power, second)]
    products = [tone_power(power, lower), tone_power(power, upper)]
    if not min(tones) > 0:
        raise MeasureError(f"no power at tone bin {first if tones[0] <= 0 else second}")
    balance = abs(10 * np.log10(tones[0] / tones[1]))
    if balance > TONE_BALANCE_DB:
        raise MeasureError(f"the tones differ by {balance:.2f} dB, more than {TONE_BALANCE_DB:g} dB")
    strongest = int(np.argmax(power[2:])) + 2
    if abs(strongest - first) > 1 and abs(strongest - second) > 1:
        raise MeasureError(f"strongest line is at bin {strongest}, not at a tone")
    if not min(products) > 0:
        raise MeasureError(f"no power at all at product bin {lower if products[0] <= 0 else upper}")
    return float(10 * np.log10(max(products[0] / tones[0], products[1] / tones[1])))


def run_im3(folder):
    """IM3 of a mixer_im3 run folder (run.sp and im3.raw), with the charge amplitude of each tone."""
    folder = Path(folder)
    fclk, nclk, nskip, first, second = clock_params(folder / "run.sp", ("kfirst", "ksecond"))
    vectors = read_raw(folder / "im3.raw", ["time", "idiff"])
    charge = charge_per_clock(vectors["time"], vectors["idiff"], 1 / fclk, nclk, nskip)
    power = power_spectrum(charge)
    return {
        "im3_dbc": im3_dbc(power, first, second),
        "charge": [float(np.sqrt(2 * tone_power(power, first))), float(np.sqrt(2 * tone_power(power, second)))],
    }


def band_power(power, band, *tones):
    """Power in bins 2 to band, less three bins around each tone."""
    if not 3 <= band < len(power):
        raise MeasureError(f"band edge bin {band} is outside bins 3 to {len(power) - 1}")
    keep = np.ones(len(power), dtype=bool)
    keep[:2] = False
    keep[band + 1:] = False
    for tone_bin in tones:
        if not 2 <= tone_bin <= band:
            raise MeasureError(f"tone bin {tone_bin} is outside the band, bins 2 to {band}")
        keep[tone_bin - 1:tone_bin + 2] = False
    return float(np.sum(power[keep]))
