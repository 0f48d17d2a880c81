import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from jolif import measure
from jolif.errors import JolifError


class NtfError(JolifError):
    pass


STYLES = ("inverse-chebyshev", "butterworth")
ORDERS = (2, 3, 4, 5)
GAIN_RANGE = (1.05, 3.0)
GAIN_TOLERANCE = 1e-6
FREQUENCY_POINTS = 4096

# loop simulations: lengths by count of clocks, tones on FFT bins
MSA_LEVELS = tuple(round(0.30 + 0.01 * step, 2) for step in range(71))
MSA_CLOCKS = 8192
MSA_BIN = 11
QUANTISER_BOUND = 100.0

TWO_TONE_DBFS = -6.0
TWO_TONE_CLOCKS = 32768
TWO_TONE_BINS = (73, 87)

# a single-bit loop's IM3 moves by about 2 dB rms with the tones' starting phases, so each
# figure is the mean product power over eight fixed phase pairs
TWO_TONE_PHASES = ((0.0, 0.0), (1.5708, 1.0472), (3.1416, 2.0944), (4.7124, 3.1416),
                   (0.3, 2.1), (1.1, 4.0), (2.5, 0.7), (4.2, 5.1))
NOISE_CLOCKS = 16384
NOISE_BIN = 37

# overload: a tone at twice the DAC amplitude, then back to -6 dBFS; the loop must leave its
# limiters within this many clocks
OVERLOAD_LEVEL = 2.0
OVERLOAD_CLOCKS = 2048
RECOVERY_LIMIT = 256
RECOVERY_LEVEL = 0.35

# the design's choices
IM3_LIMIT_DBC = -84.0

# the choice keeps this below the limit, for the netlisted loop's rounding and its input switch
CHOICE_MARGIN_DB = 0.5
QUANTISATION_NOISE_DB = -92.0
NOISE_TEST_DBFS = -6.0
GAIN_GRID = tuple(round(1.25 + 0.05 * step, 2) for step in range(7))
K_GRID = tuple(round(0.55 + 0.01 * step, 2) for step in range(31))


@dataclass(frozen=True)
class Ntf:
    """Noise transfer function, zeros and poles in z, H(infinity) = 1."""
    zeros: tuple[complex, ...]
    poles: tuple[complex, ...]

    @property
    def order(self) -> int:
        return len(self.poles)

    def numerator(self) -> np.ndarray:
        return np.real(np.poly(self.zeros))

    def denominator(self) -> np.ndarray:
        return np.real(np.poly(self.poles))

    def response(self, omega: np.ndarray) -> np.ndarray:
        z = np.exp(1j * np.asarray(omega))
        return np.polyval(self.numerator(), z) / np.polyval(self.denominator(), z)

    def impulse(self, count: int) -> np.ndarray:
        pulse = np.zeros(count)
        pulse[0] = 1.0
        return signal.lfilter(self.numerator(), self.denominator(), pulse)

    def gain(self) -> float:
        """Largest magnitude on the unit circle, the out-of-band gain."""
        omega = np.linspace(0, math.pi, FREQUENCY_POINTS)
        return float(np.max(np.abs(self.response(omega))))

    def in_band_db(self, osr: float) -> float:
        """Mean power gain over the signal band, in dB."""
        omega = np.linspace(0, math.pi / osr, FREQUENCY_POINTS)
        return float(10 * np.log10(np.mean(np.abs(self.response(omega)) ** 2)))


def _prototype(order: int, osr: float, style: str, knob: float) -> Ntf:
    if style == "butterworth":
        zeros, poles, _ = signal.butter(order, knob, "highpass", output="zpk")
    else:
        zeros, poles, _ = signal.cheby2(order, knob, 1 / osr, "highpass", output="zpk")
    return Ntf(tuple(complex(item) for item in zeros), tuple(complex(item) for item in poles))


def synthesize(order: int, osr: float, style: str, gain: float) -> Ntf:
    """Highpass NTF of the given out-of-band gain, with its first impulse sample 1.

    Butterworth moves the cutoff and keeps every zero at z = 1; inverse-Chebyshev keeps
    its stopband edge at the band edge and moves the stopband depth, which spreads the
    zeros over the band.
    """
    if order not in ORDERS:
        raise NtfError(f"NTF order {order} is not one of {ORDERS}")
    if style not in STYLES:
        raise NtfError(f"NTF style {style!r} is not one of {', '.join(STYLES)}")
    if not osr > 1:
        raise NtfError(f"oversampling ratio {osr} is not above 1")
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise NtfError(f"out-of-band gain {gain} is outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")

    # the gain rises with the knob for both styles
    low, high = (1e-4, 0.999) if style == "butterworth" else (1.0, 300.0)
    if _prototype(order, osr, style, low).gain() > gain or _prototype(order, osr, style, high).gain() < gain:
        raise NtfError(f"no {style} NTF of order {order} at OSR {osr:g} reaches an out-of-band gain of {gain}")
    for _ in range(200):
        middle = (low + high) / 2
        found = _prototype(order, osr, style, middle)
        if abs(found.gain() - gain) < GAIN_TOLERANCE:
            break
        if found.gain() < gain:
            low = middle
        else:
            high = middle
    else:
        raise NtfError(f"the {style} NTF search did not reach an out-of-band gain of {gain}")
    check(found)
    return found


def check(ntf: Ntf) -> None:
    if len(ntf.zeros) != len(ntf.poles):
        raise NtfError(f"the NTF has {len(ntf.zeros)} zeros and {len(ntf.poles)} poles, not as many zeros as poles")
    if any(abs(pole) >= 1 for pole in ntf.poles):
        raise NtfError("the NTF has a pole on or outside the unit circle")
    first = ntf.impulse(1)[0]
    if abs(first - 1) > 1e-9:
        raise NtfError(f"the NTF's first impulse sample is {first}, not 1")


# single-bit loop in state space
#
# x[n+1] = a x[n] + bu u[n] + bv v[n], y[n] = c x[n] + d u[n], v[n] = sign(y[n]).
# Limiters clip a state after each update; bounds mark a run unstable once a state or the
# quantiser input passes them.

@dataclass(frozen=True)
class Model:
    a: np.ndarray
    bu: np.ndarray
    bv: np.ndarray
    c: np.ndarray
    d: float
    bounds: np.ndarray
    y_bound: float = QUANTISER_BOUND
    limits: np.ndarray | None = None
    name: str = field(default="loop", compare=False)


def ntf_model(ntf: Ntf) -> Model:
    """Loop of unit STF: y = u + F (u - v) with F = 1/NTF - 1."""
    check(ntf)
    numerator, denominator = ntf.numerator(), ntf.denominator()
    a, b, c, d = signal.tf2ss(denominator - numerator, numerator)
    if abs(d[0, 0]) > 1e-12:
        raise NtfError("1/NTF - 1 is not strictly causal")
    order = a.shape[0]
    return Model(a, b[:, 0], -b[:, 0], c[0], 1.0, np.full(order, np.inf), name="ntf")


@dataclass
class Run:
    v: np.ndarray
    peaks: np.ndarray
    y_peak: np.ndarray
    stable: np.ndarray


def simulate(model: Model, inputs: np.ndarray, feedback: np.ndarray | None = None) -> Run:
    """Runs every row of inputs (runs by clocks) through the loop at once.

    feedback, of the inputs' shape, scales each clock's DAC charge (a pulse width over its nominal).
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if not np.all(np.isfinite(inputs)):
        raise NtfError("the loop input holds a value that is not finite")
    runs, clocks = inputs.shape
    if feedback is None:
        feedback = np.ones((runs, clocks))
    feedback = np.broadcast_to(np.asarray(feedback, dtype=float), inputs.shape)
    if not np.all(np.isfinite(feedback)):
        raise NtfError("the DAC charge scale holds a value that is not finite")
    order = model.a.shape[0]
    state = np.zeros((runs, order))
    peaks = np.zeros((runs, order))
    y_peak = np.zeros(runs)
    bits = np.empty((runs, clocks))
    transposed = model.a.T
    limits = model.limits
    for step in range(clocks):
        drive = inputs[:, step]
        y = state @ model.c + model.d * drive
        v = np.where(y >= 0, 1.0, -1.0)
        bits[:, step] = v
        np.maximum(y_peak, np.abs(y), out=y_peak)
        state = state @ transposed + np.outer(drive, model.bu) + np.outer(v * feedback[:, step], model.bv)

        # peaks before the clamp, so a limiter that conducts shows as a state past its bound
        np.maximum(peaks, np.abs(state), out=peaks)
        if limits is not None:
            np.clip(state, -limits, limits, out=state)
    stable = np.all(peaks < model.bounds, axis=1) & (y_peak < model.y_bound) & np.all(np.isfinite(peaks), axis=1)
    return Run(bits, peaks, y_peak, stable)


def tone(amplitude: float, tone_bin: int, clocks: int, phase: float = 0.0) -> np.ndarray:
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(clocks) / clocks + phase)


def msa(model: Model, levels=MSA_LEVELS, clocks: int = MSA_CLOCKS, tone_bin: int = MSA_BIN) -> float:
    """Highest level, in units of the DAC amplitude, at and below which every run stayed bounded."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or np.any(np.diff(levels) <= 0):
        raise NtfError("the stability levels must rise")
    run = simulate(model, np.stack([tone(level, tone_bin, clocks) for level in levels]))
    if not run.stable[0]:
        raise NtfError(f"the loop {model.name} is unstable at the lowest level, {levels[0]:g}")
    unstable = np.flatnonzero(~run.stable)
    return float(levels[-1] if unstable.size == 0 else levels[unstable[0] - 1])


def two_tone(k: float) -> tuple[float, float]:
    """Amplitude of each tone, in units of the DAC amplitude, at TWO_TONE_DBFS of a k full scale."""
    return k * 10 ** (TWO_TONE_DBFS / 20), k * 10 ** (TWO_TONE_DBFS / 20)


def two_tone_inputs(ks, clocks: int = TWO_TONE_CLOCKS, bins=TWO_TONE_BINS, phases=TWO_TONE_PHASES) -> np.ndarray:
    """One row for each k and phase pair, the phases running fastest."""
    rows = []
    for k in ks:
        first, second = two_tone(k)
        for one, other in phases:
            rows.append(tone(first, bins[0], clocks, one) + tone(second, bins[1], clocks, other))
    return np.stack(rows)


def im3(model: Model, ks, clocks: int = TWO_TONE_CLOCKS, bins=TWO_TONE_BINS, phases=TWO_TONE_PHASES) -> np.ndarray:
    """Two-tone IM3 of the loop's bitstream, in dBc, for each full-scale ratio k, as the mean of the
    worse product's power over the phase pairs; a k at which any run leaves its bounds reads inf."""
    if not phases:
        raise NtfError("two-tone IM3 needs at least one phase pair")
    run = simulate(model, two_tone_inputs(ks, clocks, bins, phases))
    found = []
    for index in range(len(ks)):
        rows = slice(index * len(phases), (index + 1) * len(phases))
        if not np.all(run.stable[rows]):
            found.append(math.inf)
            continue
        ratios = [10 ** (measure.im3_dbc(measure.power_spectrum(bits), *bins) / 10) for bits in run.v[rows]]
        found.append(10 * math.log10(np.mean(ratios)))
    return np.array(found)


def noise_db(model: Model, osr: float, amplitude: float, clocks: int = NOISE_CLOCKS, tone_bin: int = NOISE_BIN,
             gain: float = 1.0) -> float:
    """In-band noise of the bitstream against a sine at the DAC amplitude, in dB, with a tone of amplitude.

    gain is the loop's own input gain, which the tone must show within 0.5 dB.
    """
    run = simulate(model, tone(amplitude, tone_bin, clocks)[None, :])
    if not run.stable[0]:
        raise NtfError(f"the loop {model.name} is unstable at amplitude {amplitude:g}")
    power = measure.power_spectrum(run.v[0])
    band = int(clocks / (2 * osr))
    level = measure.tone_power(power, tone_bin)
    error = 10 * math.log10(level / ((gain * amplitude) ** 2 / 2))
    if abs(error) > 0.5:
        raise NtfError(f"the tone reads {error:+.2f} dB from its input")
    return float(10 * np.log10(measure.band_power(power, band, tone_bin) / 0.5))


# choice of out-of-band gain and full-scale ratio

def recovery(model: Model, level: float = RECOVERY_LEVEL, overload: float = OVERLOAD_LEVEL, clocks: int = OVERLOAD_CLOCKS,
             tone_bin: int = MSA_BIN) -> int | None:
    """Clocks after an overload step until every state stays inside its bound, or None if it never does.

    The loop runs a tone at level, then at overload, then at level again, each for clocks,
    with its limiters clamping.
    """
    if model.limits is None:
        raise NtfError("the overload check needs a loop with its limiters")
    if not 0 < level < overload:
        raise NtfError(f"the overload {overload:g} must lie above the level {level:g}, which must be positive")
    drive = np.concatenate([tone(level, tone_bin, clocks), tone(overload, tone_bin, clocks), tone(level, tone_bin, clocks)])
    state = np.zeros(model.a.shape[0])
    last = -1
    for step, value in enumerate(drive):
        bit = 1.0 if state @ model.c + model.d * value >= 0 else -1.0
        state = model.a @ state + model.bu * value + model.bv * bit
        if step >= 2 * clocks and np.any(np.abs(state) >= model.bounds):
            last = step - 2 * clocks
        np.clip(state, -model.limits, model.limits, out=state)
    if last >= clocks - 1:
        return None
    return last + 1


@dataclass
class Figures:
    """One out-of-band gain: per corner, MSA (DAC units), IM3 over the k grid and clocks to recover
    from overload; k is None when the gain is unusable, with the reason."""
    gain: float
    msa: dict[str, float]
    im3: dict[str, list[float]]
    k: float | None
    recovery: dict[str, int | None] = field(default_factory=dict)
    reason: str = ""


def k_limit(figures: Figures, ks, im3_limit: float, msa_limit_dbfs: float) -> float | None:
    """Largest k of the grid at and below which every corner meets the IM3 and MSA limits."""
    found = None
    for index, k in enumerate(ks):
        for corner in figures.msa:
            if not figures.im3[corner][index] <= im3_limit:
                return found
            if not figures.msa[corner] >= k * 10 ** (msa_limit_dbfs / 20):
                return found
        found = k
    return found


def evaluate(gain: float, order: int, osr: float, style: str, corner_models, ks, im3_limit: float,
             msa_limit_dbfs: float) -> Figures:
    """Figures of one gain; a gain whose loop cannot be built or simulated is unusable, not fatal."""
    try:
        models = corner_models(synthesize(order, osr, style, gain))
        msa_found, im3_found, recovered = {}, {}, {}
        for name, model in models.items():
            msa_found[name] = msa(model)
            im3_found[name] = [float(item) for item in im3(model, ks)]
            recovered[name] = recovery(model)
    except (NtfError, ValueError, ArithmeticError) as error:
        return Figures(gain, {}, {}, None, {}, f"{type(error).__name__}: {error}")
    figures = Figures(gain, msa_found, im3_found, None, recovered)
    slow = [name for name, clocks in recovered.items() if clocks is None or clocks > RECOVERY_LIMIT]
    if slow:
        figures.reason = f"no recovery from overload within {RECOVERY_LIMIT} clocks at {', '.join(slow)}"
        return figures
    figures.k = k_limit(figures, ks, im3_limit - CHOICE_MARGIN_DB, msa_limit_dbfs)
    return figures


def choose(order: int, osr: float, style: str, corner_models, msa_limit_dbfs: float, gains=GAIN_GRID, ks=K_GRID,
           im3_limit: float = IM3_LIMIT_DBC, workers: int = 1) -> tuple[float, float, list[Figures]]:
    """The largest k that some gain keeps linear, CHOICE_MARGIN_DB inside the limit, and stable at
    every corner, and the largest such gain.

    corner_models maps an NTF to the loop's model at each RC corner; it must be picklable
    when workers is above 1.
    """
    if list(ks) != sorted(ks) or list(gains) != sorted(gains):
        raise NtfError("the k and gain grids must rise")
    arguments = [(gain, order, osr, style, corner_models, tuple(ks), im3_limit, msa_limit_dbfs) for gain in gains]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            table = list(pool.map(evaluate, *zip(*arguments)))
    else:
        table = [evaluate(*item) for item in arguments]

    usable = [item for item in table if item.k is not None]
    if not usable:
        raise NtfError(
            f"no out-of-band gain from {gains[0]} to {gains[-1]} keeps two tones at {TWO_TONE_DBFS:g} dBFS each "
            f"below {im3_limit - CHOICE_MARGIN_DB:g} dBc with a stable input of at least {msa_limit_dbfs:g} dBFS "
            f"and a recovery from overload at every corner for k = {ks[0]}: "
            + "; ".join(f"gain {item.gain}: " + (item.reason or "IM3 " + ", ".join(
                f"{name} {values[0]:.1f} dBc" for name, values in item.im3.items()) + ", MSA " + ", ".join(
                f"{name} {value:.2f}" for name, value in item.msa.items())) for item in table))
    k = max(item.k for item in usable)
    gain = max(item.gain for item in usable if item.k == k)
    return gain, k, table
