import re
from decimal import Decimal
from pathlib import Path

import numpy as np

# a tone off its bin by d puts |W(2 - d)|**2 = (N d / 12)**2 into bin k + 2
# under the hann window, against 3 N**2 / 8 summed over the three tone bins,
# so the ratio is d**2 / 54 and an offset of 0.001 bin reads -77.3 dB
LEAKAGE_LIMIT_DB = -77.0

# a record may end up to a millionth of a clock short, because ngspice stops
# on the decimal tstop of the deck and the last edge is computed from fclk
COVERAGE_SLACK = 1e-6

SPICE_SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE
)


class MeasureError(ValueError):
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


def read_params(path, names):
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

    values = {}
    for statement in statements:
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


def run_hd3_db(folder):
    """HD3 of a mixer_hd3 run folder: the deck as run.sp and its hd3.raw."""
    folder = Path(folder)
    fclk, nclk, nskip, kbb = clock_params(folder / "run.sp")
    vectors = read_raw(folder / "hd3.raw", ["time", "idiff"])
    charge = charge_per_clock(vectors["time"], vectors["idiff"], 1 / fclk, nclk, nskip)
    return hd3_db(power_spectrum(charge), kbb)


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
