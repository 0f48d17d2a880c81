from pathlib import Path

from jolif import int1, sizing
from jolif.geometry import nfet_junctions
from jolif.spice import environment, number

# tone on bin 4 of the record, 100 kHz, in band
HD3_CLOCKS = 1024
HD3_SKIP = 16
HD3_BIN = 4

# ideal LO drive, so the bench holds the cell's own static distortion. With 10 ps edges
# the time step of ngspice stalls at an LO edge at ff_cold.
LO_EDGE = 20e-12
LO_GAP = 20e-12

HD3_MAX_STEP = 0.5e-9


def mixer_cell(sizes: dict) -> str:
    switch = sizes["switch"]
    resistor = sizes["resistor"]
    # the drawn junctions, so the schematic's switch nodes carry the capacitance that the layout has
    junctions = {key: number(round(value, 6)) for key, value in nfet_junctions(switch["w"], switch["nf"]).items()}
    return environment().get_template("ifsdm_mixer.spice.j2").render(
        sw={"w": number(switch["w"]), "l": number(switch["l"]), "nf": switch["nf"], **junctions},
        res={"wtag": resistor["tag"], "l": number(resistor["l"])},
    )


def opamp1_cell(sizes: dict) -> str:
    return environment().get_template("ifsdm_opamp1.spice.j2").render(devices=sizing.netlist_devices(sizes))


def int1_cell(sizes: dict, mixer: str, opamp: str) -> str:
    """ifsdm_int1 with the subcircuits it instantiates, so that the file stands alone."""
    return environment().get_template("ifsdm_int1.spice.j2").render(
        mixer=mixer.rstrip("\n"), opamp=opamp.rstrip("\n"), ports=int1.PORTS, capacitors=int1.capacitors(sizes),
        rdac={"tag": sizes["rdac"]["tag"], "l": number(sizes["rdac"]["l"])}, devices=int1.netlist_devices(sizes))


def lo_drive(spec, edge: float = LO_EDGE, gap: float = LO_GAP) -> dict:
    period = 1 / spec.sampling_rate_hz
    lo_period = 1 / spec.lo_frequency_hz
    return {
        "lo_delay": number(0.75 * period + gap / 2),
        "lo_delay_n": number(0.75 * period + gap / 2 + lo_period / 2),
        "edge": number(edge),
        "lo_high": number(lo_period / 2 - gap - 2 * edge),
        "lo_period": number(lo_period),
    }


def hd3_bench(spec, vcm: float, series_resistance: float, clocks: int = HD3_CLOCKS, skip: int = HD3_SKIP,
              tone_bin: int = HD3_BIN, *, lo_edge: float = LO_EDGE, lo_gap: float = LO_GAP) -> str:
    fclk = spec.sampling_rate_hz
    period = 1 / fclk
    fbb = tone_bin * fclk / clocks
    return environment().get_template("mixer_hd3.sp.j2").render(
        fclk=number(fclk), nclk=clocks, nskip=skip, kbb=tone_bin,
        vfs=number(spec.full_scale_v), rseries=number(series_resistance),
        vcm=number(vcm),
        amplitude=number(spec.full_scale_v / 2), minus_amplitude=number(-spec.full_scale_v / 2),
        fif=number(spec.lo_frequency_hz + fbb),
        step=number(HD3_MAX_STEP),
        stop=number((skip + clocks + 0.5) * period),
        max_step=number(HD3_MAX_STEP),
        **lo_drive(spec, lo_edge, lo_gap),
    )


# two tones on bins 6 and 9, so the products on bins 3 and 12 sit clear of the tones' skirts
IM3_BINS = (6, 9)


def im3_deck(spec, vcm: float, amplitude: float, clocks: int = HD3_CLOCKS, skip: int = HD3_SKIP,
             tone_bins: tuple[int, int] = IM3_BINS) -> str:
    """Two-tone deck of the mixer cell, each tone at the given amplitude per side."""
    fclk = spec.sampling_rate_hz
    period = 1 / fclk
    first, second = tone_bins
    return environment().get_template("mixer_im3.sp.j2").render(
        fclk=number(fclk), nclk=clocks, nskip=skip, kfirst=first, ksecond=second,
        vcm=number(vcm), amplitude=number(amplitude), minus_amplitude=number(-amplitude),
        fif_first=number(spec.lo_frequency_hz + first * fclk / clocks),
        fif_second=number(spec.lo_frequency_hz + second * fclk / clocks),
        step=number(HD3_MAX_STEP), stop=number((skip + clocks + 0.5) * period), max_step=number(HD3_MAX_STEP),
        **lo_drive(spec),
    )


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def benches(spec, sized: dict) -> dict[str, str]:
    """Every bench deck of the design by name; levels come from the declared full scale, never from a sized resistor."""
    mixer_sizes = sized["mixer"]
    return {"mixer_hd3.sp": hd3_bench(spec, mixer_sizes["vcm"], mixer_sizes["noise_resistance"])}
