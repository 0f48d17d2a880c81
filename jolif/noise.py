import argparse
import json
import math
import numbers
from dataclasses import dataclass

import numpy as np

from jolif import loop, measure
from jolif import ntf as ntfs
from jolif.errors import JolifError


class NoiseError(JolifError, ValueError):
    pass


# white edge jitter of the measured clock (Continuous-Time Sigma-Delta Modulation for A/D
# Conversion in Radio Receivers, section 4.5.3), on every edge of clk and lo
SIGMA = 4.5e-12
SEED = 1
DAC_BUDGET_DB = -85.0

# point times carry twelve digits, 10 fs at a millisecond, far below the jitter
TIME_DIGITS = 12
LINE_WIDTH = 80

# the design's loop as the synthesis chose it, held to the build's choice by a test
RATE = 25.6e6
LOOP = {"order": 3, "osr": 64, "style": "inverse-chebyshev", "gain": 1.35, "topology": "feedforward"}
DUTY = 0.5
K = 0.70
ESTIMATE_DUTIES = (0.5, 0.75, 1.0)

# discrete-time check of the DAC term
DAC_AGREEMENT_DB = 1.0
CHECK_DBFS = -60.0
CHECK_CLOCKS = 16384
CHECK_RECORDS = 32
CHECK_BIN = ntfs.NOISE_BIN
CHECK_SEED = 1

# second source of the LO term
LO_AGREEMENT_DB = 1.0
LO_CLOCKS = 2 ** 18
LO_BIN = 601
LO_SEED = 2
TONE_PHASE = 0.3

# a band edge computed from the rate and the ratio may fall a rounding step short of its decimal value
BAND_SLACK = 1e-12


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise NoiseError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise NoiseError(f"{name} {value} is not finite")
    return value


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise NoiseError(f"{name} {value!r} is not an integer of at least {least}")
    return int(value)


def _timing(osr, period, sigma):
    osr = _number("oversampling ratio", osr)
    period = _number("clock period", period)
    sigma = _number("jitter", sigma)
    if not osr > 0:
        raise NoiseError(f"oversampling ratio {osr:g} is not positive")
    if not period > 0:
        raise NoiseError(f"clock period {period:g} s is not positive")
    if not sigma >= 0:
        raise NoiseError(f"jitter {sigma:g} s rms is negative")
    return osr, period, sigma


def _duty(duty):
    duty = _number("DAC duty", duty)
    if not 0 < duty <= 1:
        raise NoiseError(f"DAC duty {duty:g} is not above 0 and at most 1")
    return duty


def _db(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


# estimates

def dac_jitter_db(osr: float, period: float, duty: float, sigma: float = SIGMA) -> float:
    """In-band noise of the return-to-zero DAC from edge jitter, in dB against a sine at the DAC amplitude.

    A pulse of width Tp = duty * period moves the charge of a bit by (e_end - e_start) / Tp
    of its nominal. Both edges carry their own white error of sigma rms and no edge serves
    two pulses, so the error is white with a variance of 2 sigma**2 / Tp**2 per clock, of
    which 1/osr falls in the band. Against a sine of power 1/2 that is 4 sigma**2 / (osr Tp**2).
    """
    osr, period, sigma = _timing(osr, period, sigma)
    width = _duty(duty) * period
    return _db(4 * sigma ** 2 / (osr * width ** 2))


def lo_jitter_db(osr: float, period: float, sigma: float, amplitude: float, position: float,
                 frequency: float) -> float:
    """In-band noise from LO edge jitter, in dB against a sine at the DAC amplitude.

    amplitude is the tone's level in DAC units, frequency its baseband offset from the LO in Hz
    (negative below it), position the LO transition's place in the clock, in clock periods.

    At LO = fs/2 one transition falls in every clock, at t_n = (n + position) T. The IF current
    I cos(w t) with w = pi/T + 2 pi f is commutated by a +-1 LO, so a transition late by e moves
    the clock's charge by 2 I e cos(w t_n), whose mean square over the record is 2 I**2 sigma**2.
    Integrating the commutated current over each clock gives a baseband charge of amplitude
    (2 I / w) sqrt(1 + d sin(pi position + 2 pi f T (position - 1/2)) + d**2 / 4) with
    d = 2 sin(pi f T), and that amplitude is the tone's level in DAC units. The charge error is
    white, so 1/osr of it falls in the band, and for a tone near the LO the in-band noise is
    pi**2 A**2 sigma**2 / (osr T**2) against a sine of power 1/2.
    """
    osr, period, sigma = _timing(osr, period, sigma)
    amplitude = _number("tone amplitude", amplitude)
    position = _number("LO position", position)
    frequency = _number("tone frequency", frequency)
    if not amplitude >= 0:
        raise NoiseError(f"tone amplitude {amplitude:g} is negative")
    if not 0 <= position < 1:
        raise NoiseError(f"LO position {position:g} is not within a clock, 0 to below 1")
    edge = 1 / (2 * osr * period)
    if not abs(frequency) <= edge * (1 + BAND_SLACK):
        raise NoiseError(f"tone frequency {frequency:g} Hz lies outside the band of {edge:g} Hz")
    offset = 2 * math.sin(math.pi * frequency * period)
    angle = math.pi * position + 2 * math.pi * frequency * period * (position - 0.5)
    folding = 1 + offset * math.sin(angle) + offset ** 2 / 4
    carrier_ratio = (1 + 2 * frequency * period) ** 2
    return _db(math.pi ** 2 * amplitude ** 2 * sigma ** 2 * carrier_ratio / (osr * period ** 2 * folding))


def jitter_db(osr: float, period: float, duty: float, sigma: float, amplitude: float, position: float,
              frequency: float) -> float:
    """Sum of the DAC and LO terms, in dB against a sine at the DAC amplitude."""
    dac = dac_jitter_db(osr, period, duty, sigma)
    lo = lo_jitter_db(osr, period, sigma, amplitude, position, frequency)
    return _db(10 ** (dac / 10) + 10 ** (lo / 10))


def dbfs_amplitude(level_dbfs: float, k: float) -> float:
    """Amplitude in DAC units of a tone at level_dbfs of a full scale k times the DAC level."""
    level_dbfs = _number("tone level", level_dbfs)
    k = _number("full-scale ratio", k)
    if not 0 < k <= 1:
        raise NoiseError(f"full-scale ratio {k:g} is not above 0 and at most 1")
    if not level_dbfs <= 0:
        raise NoiseError(f"tone level {level_dbfs:g} dBFS is above full scale")
    return k * 10 ** (level_dbfs / 20)


# jittered clocks

def edge_errors(count: int, sigma: float = SIGMA, seed: int = SEED) -> np.ndarray:
    """Timing errors of count successive edges, white and Gaussian of sigma rms, in seconds."""
    count = _count("edge count", count, 1)
    sigma = _number("jitter", sigma)
    if not sigma >= 0:
        raise NoiseError(f"jitter {sigma:g} s rms is negative")
    seed = _count("seed", seed, 0)
    return sigma * np.random.default_rng(seed).standard_normal(count)


def pulse_scale(errors: np.ndarray, period: float, duty: float) -> np.ndarray:
    """Charge of each return-to-zero pulse over its nominal, from the edge errors of its clock.

    Edge 0 rises and the edges alternate. Pulse n opens on falling edge 2n + 1 and closes on
    rising edge 2n + 2, so a clock of 2m + 1 edges gives m pulses.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or errors.size % 2 == 0:
        raise NoiseError(f"edge errors must be an odd count of at least 3 in one row, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise NoiseError("an edge error is not finite")
    period = _number("clock period", period)
    if not period > 0:
        raise NoiseError(f"clock period {period:g} s is not positive")
    width = _duty(duty) * period
    scale = 1 + (errors[2::2] - errors[1:-1:2]) / width
    if not np.all(scale > 0):
        pulse = int(np.flatnonzero(scale <= 0)[0])
        raise NoiseError(f"pulse {pulse} closes before it opens, the jitter is too large for a {width:g} s pulse")
    return scale


@dataclass(frozen=True)
class Clock:
    """A 50 % clock drawn as PWL points: edge k at delay + k period / 2 plus its error, even edges rising."""
    period: float
    delay: float
    rise: float
    high: str
    errors: np.ndarray
    points: tuple[tuple[float, str], ...]

    @property
    def edges(self) -> np.ndarray:
        """Middle of each ramp, in seconds."""
        return self.delay + self.period / 2 * np.arange(self.errors.size) + self.errors

    def source(self, name: str, node: str, width: int = LINE_WIDTH) -> str:
        """The clock as an ngspice voltage source against ground, wrapped on + lines."""
        if not (isinstance(name, str) and name[:1].lower() == "v" and name.isprintable() and len(name.split()) == 1):
            raise NoiseError(f"source name {name!r} is not one word starting with v")
        if not (isinstance(node, str) and node.isprintable() and len(node.split()) == 1 and "(" not in node):
            raise NoiseError(f"node {node!r} is not one word")
        width = _count("line width", width, 40)
        lines = [f"{name} {node} 0 pwl("]
        for time, level in self.points:
            pair = f"{time:.{TIME_DIGITS}g} {level}"
            if len(lines[-1]) + 1 + len(pair) > width:
                lines.append("+")
            lines[-1] += ("" if lines[-1].endswith("(") else " ") + pair
        lines[-1] += ")"
        return "\n".join(lines) + "\n"


def jittered_clock(period: float, count: int, rise: float, sigma: float = SIGMA, seed: int = SEED,
                   delay: float | None = None, high: str = "{vdd}") -> Clock:
    """A clock of count jittered edges from 0 to high, with ramps of rise seconds centred on the edges.

    The first edge rises at delay (half a period by default), so the clock reads low before it.
    """
    period = _number("clock period", period)
    rise = _number("rise time", rise)
    if not period > 0:
        raise NoiseError(f"clock period {period:g} s is not positive")
    if not 0 < rise < period / 2:
        raise NoiseError(f"rise time {rise:g} s is not above 0 and below half the period, {period / 2:g} s")
    delay = period / 2 if delay is None else _number("delay", delay)
    if not (isinstance(high, str) and high and high.isprintable() and len(high.split()) == 1
            and "(" not in high and ")" not in high):
        raise NoiseError(f"high level {high!r} is not one word of text")
    errors = edge_errors(count, sigma, seed)

    # points rounded as they are written, so the order is checked on the deck's own times
    middles = delay + period / 2 * np.arange(errors.size) + errors
    points = [(0.0, "0")]
    for index, middle in enumerate(middles):
        before, after = ("0", high) if index % 2 == 0 else (high, "0")
        for time, level in ((middle - rise / 2, before), (middle + rise / 2, after)):
            time = float(f"{time:.{TIME_DIGITS}g}")
            if not time > 0:
                raise NoiseError(f"edge {index} starts its ramp at {time:.6g} s, not after 0 s, "
                                 f"so the delay {delay:g} s is too short")
            if not time > points[-1][0]:
                raise NoiseError(f"edge {index} at {middle:.6g} s crosses the point before it at "
                                 f"{points[-1][0]:.6g} s, so sigma {sigma:g} s is too large for a "
                                 f"{rise:g} s ramp every {period / 2:g} s")
            points.append((time, level))
    return Clock(period, delay, rise, high, errors, tuple(points))


# checks

def _check_band(clocks, osr, tone_bin):
    band = int(clocks / (2 * osr))
    if not tone_bin + 1 < band:
        raise NoiseError(f"tone bin {tone_bin} and its skirt do not fit in the band of {band} bins "
                         f"that {clocks} clocks give at an oversampling ratio of {osr:g}")


def _in_band_db(samples, osr, tones=()):
    # bins 0 and 1 and three bins at each tone are left out of the sum, which is scaled
    # back to the whole band so that white noise reads its full in-band share
    power = measure.power_spectrum(samples)
    band = int(len(samples) / (2 * osr))
    kept = band - 1 - 3 * len(tones)
    return _db(measure.band_power(power, band, *tones) * band / kept / 0.5)


def simulated_dac_jitter(model: ntfs.Model, osr: float, period: float, duty: float, amplitude: float,
                         sigma: float = SIGMA, clocks: int = CHECK_CLOCKS, records: int = CHECK_RECORDS,
                         seed: int = CHECK_SEED, tone_bin: int = CHECK_BIN) -> dict:
    """In-band noise of the loop with and without DAC jitter for one tone, and their difference.

    One jittered clock of records * clocks pulses is cut into records of the same input, and
    the in-band powers are averaged over the records before the clean run's is taken off.
    """
    osr, period, sigma = _timing(osr, period, sigma)
    duty = _duty(duty)
    clocks = _count("clock count", clocks, 16)
    records = _count("record count", records, 1)
    tone_bin = _count("tone bin", tone_bin, 3)
    _check_band(clocks, osr, tone_bin)
    amplitude = _number("tone amplitude", amplitude)
    if not amplitude > 0:
        raise NoiseError(f"tone amplitude {amplitude:g} is not positive")

    drive = ntfs.tone(amplitude, tone_bin, clocks)
    scale = pulse_scale(edge_errors(2 * records * clocks + 1, sigma, seed), period, duty).reshape(records, clocks)
    clean = ntfs.simulate(model, drive[None, :])
    jittered = ntfs.simulate(model, np.broadcast_to(drive, (records, clocks)), scale)
    if not (clean.stable[0] and np.all(jittered.stable)):
        raise NoiseError(f"the loop {model.name} is unstable at amplitude {amplitude:g}")

    clean_power = 10 ** (_in_band_db(clean.v[0], osr, (tone_bin,)) / 10)
    powers = np.array([10 ** (_in_band_db(bits, osr, (tone_bin,)) / 10) for bits in jittered.v])
    excess = float(np.mean(powers)) - clean_power
    if not excess > 0:
        raise NoiseError(f"the jittered runs read no more in-band noise than the clean run "
                         f"({_db(float(np.mean(powers))):.2f} dB against {_db(clean_power):.2f} dB)")
    return {
        "clean_db": _db(clean_power),
        "jittered_db": _db(float(np.mean(powers))),
        "jitter_db": _db(excess),
        "record_spread_db": float(np.std(10 * np.log10(powers))),
    }


def check_dac_jitter(model: ntfs.Model, osr: float, period: float, duty: float, amplitude: float,
                     sigma: float = SIGMA, **run) -> dict:
    """The simulated DAC jitter noise against the estimate, within DAC_AGREEMENT_DB."""
    found = simulated_dac_jitter(model, osr, period, duty, amplitude, sigma, **run)
    return compare_dac_jitter(found, osr, period, duty, sigma)


def compare_dac_jitter(found: dict, osr: float, period: float, duty: float, sigma: float = SIGMA) -> dict:
    """The figures of simulated_dac_jitter with the estimate added, refused unless within DAC_AGREEMENT_DB."""
    if not isinstance(found, dict) or not isinstance(found.get("jitter_db"), float):
        raise NoiseError(f"no simulated jitter noise in {found!r}")
    found = dict(found, estimate_db=dac_jitter_db(osr, period, duty, sigma))
    miss = found["jitter_db"] - found["estimate_db"]
    if not abs(miss) <= DAC_AGREEMENT_DB:
        raise NoiseError(f"the loop reads {found['jitter_db']:.2f} dB of jitter noise against an estimate of "
                         f"{found['estimate_db']:.2f} dB, {miss:+.2f} dB apart (limit {DAC_AGREEMENT_DB:g} dB)")
    return found


def simulated_lo_jitter(osr: float, period: float, sigma: float, amplitude: float, position: float,
                        clocks: int = LO_CLOCKS, tone_bin: int = LO_BIN, seed: int = LO_SEED) -> dict:
    """In-band noise of a sine commutated by a +-1 LO with jittered transitions, integrated per clock.

    The IF tone lies tone_bin bins above the LO at fs/2. Each clock's charge is integrated exactly
    on both sides of its transition, with and without the edge error, and the difference is read
    against the clean record's tone, which stands for amplitude in DAC units.
    """
    osr, period, sigma = _timing(osr, period, sigma)
    amplitude = _number("tone amplitude", amplitude)
    position = _number("LO position", position)
    if not amplitude > 0:
        raise NoiseError(f"tone amplitude {amplitude:g} is not positive")
    if not 0 <= position < 1:
        raise NoiseError(f"LO position {position:g} is not within a clock, 0 to below 1")
    clocks = _count("clock count", clocks, 16)
    tone_bin = _count("tone bin", tone_bin, 3)
    _check_band(clocks, osr, tone_bin)

    frequency = tone_bin / (clocks * period)
    omega = math.pi / period + 2 * math.pi * frequency
    index = np.arange(clocks)
    start, stop = index * period, (index + 1) * period
    before = np.where(index % 2 == 0, 1.0, -1.0)
    transition = (index + position) * period
    errors = edge_errors(clocks, sigma, seed)

    def primitive(time):
        return np.sin(omega * time + TONE_PHASE) / omega

    def charge(moment):
        return before * (2 * primitive(moment) - primitive(start) - primitive(stop))

    clean = charge(transition)
    error = charge(transition + errors) - clean
    tone = measure.tone_power(measure.power_spectrum(clean), tone_bin)
    in_band = 10 ** (_in_band_db(error, osr) / 10) * 0.5
    return {
        "frequency_hz": frequency,
        "tone_amplitude": math.sqrt(2 * tone),
        "noise_db": _db(in_band / tone * amplitude ** 2 / 2 / 0.5),
        "estimate_db": lo_jitter_db(osr, period, sigma, amplitude, position, frequency),
    }


def design_model(duty: float = DUTY) -> ntfs.Model:
    """The present loop, realised with a return-to-zero pulse of the given duty and sampled."""
    ntf = ntfs.synthesize(LOOP["order"], LOOP["osr"], LOOP["style"], LOOP["gain"])
    return loop.discretise(loop.realise(ntf, LOOP["topology"], duty))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="jolif.noise", description="jitter figures of the present loop")
    parser.add_argument("--duty", type=float, default=DUTY)
    parser.add_argument("--k", type=float, default=K)
    args = parser.parse_args(argv)

    period = 1 / RATE
    osr = LOOP["osr"]
    amplitude = dbfs_amplitude(CHECK_DBFS, args.k)
    dac = simulated_dac_jitter(design_model(args.duty), osr, period, args.duty, amplitude)
    dac["estimate_db"] = dac_jitter_db(osr, period, args.duty)
    lo = simulated_lo_jitter(osr, period, SIGMA, args.k, measure.LO_TRANSITION_PHASE)
    figures = {
        "sigma_s": SIGMA, "osr": osr, "duty": args.duty, "k": args.k,
        "estimates": {
            "dac_db": {str(duty): round(dac_jitter_db(osr, period, duty), 2) for duty in ESTIMATE_DUTIES},
            "lo_full_scale_db": round(lo_jitter_db(osr, period, SIGMA, args.k, measure.LO_TRANSITION_PHASE, 0.0), 2),
            "total_full_scale_db": round(jitter_db(osr, period, args.duty, SIGMA, args.k,
                                                   measure.LO_TRANSITION_PHASE, 0.0), 2),
        },
        "dac": {"tone_dbfs": CHECK_DBFS, "clocks": CHECK_CLOCKS, "records": CHECK_RECORDS, "seed": CHECK_SEED,
                **{key: round(value, 2) for key, value in dac.items()}},
        "lo": {"tone_dbfs": 0.0, "position": measure.LO_TRANSITION_PHASE, "clocks": LO_CLOCKS, "seed": LO_SEED,
               "frequency_hz": lo["frequency_hz"], "noise_db": round(lo["noise_db"], 2),
               "estimate_db": round(lo["estimate_db"], 2)},
    }
    print(json.dumps(figures, indent=2))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
