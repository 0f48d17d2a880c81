from pathlib import Path

import jinja2

from jolif import kit

TEMPLATES = kit.ROOT / "templates"

# tone on bin 4 of the record, 100 kHz, in band
HD3_CLOCKS = 1024
HD3_SKIP = 16
HD3_BIN = 4

# ideal LO drive, so the bench holds the cell's own static distortion. With 10 ps edges
# the time step of ngspice stalls at an LO edge at ff_cold.
LO_EDGE = 20e-12
LO_GAP = 20e-12

HD3_MAX_STEP = 0.5e-9


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def number(value: float) -> str:
    return f"{value:.9g}"


def mixer_cell(sizes: dict) -> str:
    switch = sizes["switch"]
    resistor = sizes["resistor"]
    return environment().get_template("ifsdm_mixer.spice.j2").render(
        sw={"w": number(switch["w"]), "l": number(switch["l"]), "nf": switch["nf"]},
        res={"wtag": resistor["tag"], "l": number(resistor["l"])},
    )


def hd3_bench(spec, vcm: float, series_resistance: float, clocks: int = HD3_CLOCKS, skip: int = HD3_SKIP,
              tone_bin: int = HD3_BIN, *, lo_edge: float = LO_EDGE, lo_gap: float = LO_GAP) -> str:
    fclk = spec.sampling_rate_hz
    period = 1 / fclk
    lo_period = 1 / spec.lo_frequency_hz
    fbb = tone_bin * fclk / clocks
    return environment().get_template("mixer_hd3.sp.j2").render(
        fclk=number(fclk), nclk=clocks, nskip=skip, kbb=tone_bin,
        vfs=number(spec.full_scale_v), rseries=number(series_resistance),
        vcm=number(vcm),
        amplitude=number(spec.full_scale_v / 2), minus_amplitude=number(-spec.full_scale_v / 2),
        fif=number(spec.lo_frequency_hz + fbb),
        lo_delay=number(0.75 * period + lo_gap / 2),
        lo_delay_n=number(0.75 * period + lo_gap / 2 + lo_period / 2),
        edge=number(lo_edge),
        lo_high=number(lo_period / 2 - lo_gap - 2 * lo_edge),
        lo_period=number(lo_period),
        step=number(HD3_MAX_STEP),
        stop=number((skip + clocks + 0.5) * period),
        max_step=number(HD3_MAX_STEP),
    )


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
