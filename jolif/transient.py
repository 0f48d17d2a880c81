from pathlib import Path

from jolif import kit, measure, netlist, ngspice


def mixer_hd3(spec, sizes: dict, corner: kit.Corner, folder: Path, clocks: int = netlist.HD3_CLOCKS,
              skip: int = netlist.HD3_SKIP, tone_bin: int = netlist.HD3_BIN, cell: str | None = None, *,
              lo_edge: float = netlist.LO_EDGE, lo_gap: float = netlist.LO_GAP) -> float:
    """HD3 of the schematic cell in the mixer_hd3 deck at one corner, read as the post script reads it."""
    bench = netlist.hd3_bench(spec, sizes["vcm"], sizes["noise_resistance"], clocks, skip, tone_bin,
                              lo_edge=lo_edge, lo_gap=lo_gap)
    title, body = bench.split("\n", 1)
    cell = netlist.mixer_cell(sizes) if cell is None else cell
    deck = "\n".join([title, kit.model_header(corner), cell, body])
    ngspice.run(deck, folder, name="run")
    return measure.run_hd3_db(folder)


def mixer_im3(spec, sizes: dict, corner: kit.Corner, folder: Path, amplitude: float,
              tone_bins: tuple[int, int] = netlist.IM3_BINS) -> dict:
    """Two-tone run of the schematic cell at one corner: IM3 and the charge amplitude of each tone."""
    title, body = netlist.im3_deck(spec, sizes["vcm"], amplitude, tone_bins=tone_bins).split("\n", 1)
    deck = "\n".join([title, kit.model_header(corner), netlist.mixer_cell(sizes), body])
    ngspice.run(deck, folder, name="run")
    return measure.run_im3(folder)
