from collections.abc import Callable
from dataclasses import dataclass

from jolif import int1, mixer, netlist, sizing, spec
from jolif.layout import int1 as int1_layout
from jolif.layout import mixer as mixer_layout
from jolif.layout import opamp1 as opamp1_layout


@dataclass(frozen=True)
class Cell:
    """One cell of the block, written as ifsdm_<name> into build/spice and build/gds, its sizes into build/<name>.

    size takes the inputs, the design's own sizes and the sizes of the cells before it by name. netlist
    takes the sizes of every cell and the netlists of the cells before it, and draw the sizes of every
    cell and the path of the GDS.
    """
    name: str
    size: Callable[[spec.Spec, dict, dict], dict]
    check: Callable[[dict], None]
    netlist: Callable[[dict, dict], str]
    draw: Callable[[dict, str], None]

    @property
    def cell(self) -> str:
        return f"ifsdm_{self.name}"


# the mixer and opamp 1 are sized with the loop, because the loop's passives follow from the mixer
# and the opamp from the passives, so their entries take the design's own sizes
CELLS = (
    Cell("mixer",
         size=lambda inputs, design, cells: design["mixer"],
         check=mixer.check,
         netlist=lambda cells, netlists: netlist.mixer_cell(cells["mixer"]),
         draw=lambda cells, path: mixer_layout.draw_mixer(cells["mixer"], path)),
    Cell("opamp1",
         size=lambda inputs, design, cells: design["opamp"],
         check=sizing.check,
         netlist=lambda cells, netlists: netlist.opamp1_cell(cells["opamp1"]),
         draw=lambda cells, path: opamp1_layout.draw_opamp1(cells["opamp1"], path)),
    Cell("int1",
         size=lambda inputs, design, cells: int1.size(inputs, design["passives"], cells["mixer"]["vcm"]),
         check=int1.check,
         netlist=lambda cells, netlists: netlist.int1_cell(cells["int1"], netlists["mixer"], netlists["opamp1"]),
         draw=lambda cells, path: int1_layout.draw_int1(cells["int1"], cells["mixer"], cells["opamp1"], path)),
)
