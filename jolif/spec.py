import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from jolif.errors import JolifError


class SpecError(JolifError, ValueError):
    pass


# accepted ranges
ORDER_RANGE = (2, 5)
STYLES = ("inverse-chebyshev", "butterworth")
COMPENSATIONS = ("feedforward", "feedback")
BANDWIDTH_RANGE = ("10 kHz", "10 MHz")
OSR_MIN = 16
VDD_RANGE = ("2.5 V", "5.0 V")
POWER_BUDGET_MAX = "100 mW"

# keys, units and types
SCHEMA = {
    "signal": {"bandwidth": "Hz", "sampling_rate": "Hz", "lo_frequency": "Hz"},
    "loop": {"order": int, "style": str, "compensation": str},
    "supply": {"vdd": "V", "power_budget": "W"},
    "full_scale": {"amplitude": "V", "provisional": bool},
}
OPTIONAL_TABLES = ("full_scale",)

PREFIXES = {
    "Hz": {"": 0, "k": 3, "M": 6, "G": 9},
    "V": {"": 0, "m": -3},
    "W": {"": 0, "u": -6, "m": -3},
}
EXAMPLES = {"Hz": "200 kHz", "V": "3.3 V", "W": "3 mW"}
QUANTITY = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?) (\S+)")


@dataclass(frozen=True)
class Spec:
    bandwidth_hz: float
    sampling_rate_hz: float
    lo_frequency_hz: float
    order: int
    style: str
    compensation: str
    vdd_v: float
    power_budget_w: float
    full_scale_v: float | None = None
    full_scale_provisional: bool = False

    @property
    def osr(self) -> float:
        return self.sampling_rate_hz / (2 * self.bandwidth_hz)


def parse_quantity(text: str, unit: str) -> Decimal:
    match = QUANTITY.fullmatch(text)
    if match is None:
        raise ValueError(f"cannot read {text!r} as a number, a space and a unit (such as {EXAMPLES[unit]!r})")

    number, symbol = match.groups()
    if not symbol.endswith(unit):
        raise ValueError(f"expected a quantity in {unit} (such as {EXAMPLES[unit]!r}), got {text!r}")

    prefix = symbol[: -len(unit)]
    if prefix not in PREFIXES[unit]:
        accepted = ", ".join(p + unit for p in PREFIXES[unit])
        raise ValueError(f"unit {symbol!r} in {text!r} is not one of {accepted}")
    return Decimal(number).scaleb(PREFIXES[unit][prefix])


class _Reader:
    def __init__(self, path: Path, data: dict):
        self.path = path
        self.data = data

    def fail(self, key: str, problem: str):
        raise SpecError(f"{self.path}: {key}: {problem}")

    def check_keys(self):
        for table, body in self.data.items():
            if table not in SCHEMA:
                self.fail(table, "unknown key")
            if not isinstance(body, dict):
                self.fail(table, f"expected a table, got {body!r}")
            for key in body:
                if key not in SCHEMA[table]:
                    self.fail(f"{table}.{key}", "unknown key")

        for table, fields in SCHEMA.items():
            if table in OPTIONAL_TABLES:
                continue
            if table not in self.data:
                self.fail(table, "missing table")
            for key in fields:
                if key not in self.data[table]:
                    self.fail(f"{table}.{key}", "missing key")

    def raw(self, key: str):
        table, name = key.split(".")
        return self.data.get(table, {}).get(name)

    def quantity(self, key: str) -> Decimal | None:
        text = self.raw(key)
        if text is None:
            return None
        table, name = key.split(".")
        unit = SCHEMA[table][name]
        if not isinstance(text, str):
            self.fail(key, f"expected a string with a unit, such as {EXAMPLES[unit]!r}, got {text!r}")
        try:
            return parse_quantity(text, unit)
        except ValueError as err:
            problem = str(err)
        self.fail(key, problem)

    def bounded(self, key: str, bounds: tuple[str, str]) -> Decimal:
        value = self.quantity(key)
        table, name = key.split(".")
        low, high = (parse_quantity(text, SCHEMA[table][name]) for text in bounds)
        if not low <= value <= high:
            self.fail(key, f"{self.raw(key)!r} is outside {bounds[0]} to {bounds[1]}")
        return value

    def integer(self, key: str) -> int:
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"expected an integer, got {value!r}")
        return value

    def choice(self, key: str, choices: tuple[str, ...]) -> str:
        value = self.raw(key)
        if not isinstance(value, str):
            self.fail(key, f"expected a string, got {value!r}")
        if value not in choices:
            self.fail(key, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def flag(self, key: str) -> bool:
        value = self.raw(key)
        if value is None:
            return False
        if not isinstance(value, bool):
            self.fail(key, f"expected true or false, got {value!r}")
        return value


def load(path) -> Spec:
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SpecError(f"{path}: not valid TOML ({err})") from None
    except OSError as err:
        raise SpecError(f"{path}: cannot be read ({err.strerror})") from None

    reader = _Reader(path, data)
    reader.check_keys()

    # signal
    bandwidth = reader.bounded("signal.bandwidth", BANDWIDTH_RANGE)

    sampling_rate = reader.quantity("signal.sampling_rate")
    osr = sampling_rate / (2 * bandwidth)
    if osr < OSR_MIN:
        reader.fail("signal.sampling_rate", f"oversampling ratio {float(osr):g} is below {OSR_MIN}")

    # the LO charge errors are bounded only at fs/2, because at other LO-to-clock
    # ratios an error that is the same at both LO transitions no longer cancels
    lo_frequency = reader.quantity("signal.lo_frequency")
    if lo_frequency != sampling_rate / 2:
        reader.fail(
            "signal.lo_frequency",
            f"{reader.raw('signal.lo_frequency')!r} is not half the sampling rate "
            f"({reader.raw('signal.sampling_rate')!r}), and the LO charge errors are bounded only for an LO at fs/2",
        )

    # loop
    order = reader.integer("loop.order")
    if not ORDER_RANGE[0] <= order <= ORDER_RANGE[1]:
        reader.fail("loop.order", f"{order} is outside {ORDER_RANGE[0]} to {ORDER_RANGE[1]}")
    style = reader.choice("loop.style", STYLES)
    compensation = reader.choice("loop.compensation", COMPENSATIONS)

    # supply
    vdd = reader.bounded("supply.vdd", VDD_RANGE)

    power_budget = reader.quantity("supply.power_budget")
    if not 0 < power_budget <= parse_quantity(POWER_BUDGET_MAX, "W"):
        text = reader.raw("supply.power_budget")
        reader.fail("supply.power_budget", f"{text!r} is not above 0 W and at most {POWER_BUDGET_MAX}")

    # full scale
    amplitude = reader.quantity("full_scale.amplitude")
    if amplitude is not None and not 0 < amplitude <= vdd:
        text, supply = reader.raw("full_scale.amplitude"), reader.raw("supply.vdd")
        reader.fail("full_scale.amplitude", f"{text!r} is not above 0 V and at most supply.vdd ({supply!r})")
    provisional = reader.flag("full_scale.provisional")

    return Spec(
        bandwidth_hz=float(bandwidth),
        sampling_rate_hz=float(sampling_rate),
        lo_frequency_hz=float(lo_frequency),
        order=order,
        style=style,
        compensation=compensation,
        vdd_v=float(vdd),
        power_budget_w=float(power_budget),
        full_scale_v=None if amplitude is None else float(amplitude),
        full_scale_provisional=provisional,
    )
