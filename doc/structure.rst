Package structure
=================

The modules of ``jolif/`` stand in levels, and a module imports only modules of its own or a lower level, so no chain of imports closes on itself. Every import is made at the top of its module. ``tests/test_structure.py`` reads the imports of every module and fails on a circle among the modules, on a circle between ``jolif/layout/`` taken as one and the rest, on an import inside a function and on an import of ``klayout.db`` outside ``jolif/layout/``.

.. list-table::
   :header-rows: 1

   * - Level
     - Modules
     - Contents
   * - Ground
     - ``errors``, ``kit``, ``rules``, ``spec``, ``measure``, ``ngspice``
     - the error base, the kit's models and corners, device rules, the design's inputs, readers of ngspice output, the ngspice runner
   * - Device geometry
     - ``geometry``, ``spice``
     - the 5 nm grid, finger counts, drawn junctions, MiM capacitance, MiM array sizes and schematic lines, and the template environment and number format of decks
   * - Sizing
     - ``gmid``, ``ntf``, ``loop``, ``noise``, ``mixer``, ``sizing``, ``opamp1``, ``int1``, ``design``
     - gm/ID tables, loop synthesis and every size of the design
   * - Writers
     - ``netlist``, ``layout/``
     - cell netlists and bench decks, GDS of the cells and the guard-ring check
   * - Cells
     - ``cells``
     - the list of cells that ``jolif build`` walks
   * - Benches and studies
     - ``charge_errors``, ``peak``, ``transient``, ``proxy``, ``int1_charge``
     - runs of built cells and of the timing proxy
   * - Command
     - ``cli``
     - ``jolif build``

``jolif/geometry.py`` holds what the sizing, the netlists and the layout all need of a drawn device. It imports ``kit`` and ``errors`` alone, so the sizing and the netlists never import ``jolif/layout/``.

Three roundings to the 5 nm grid are kept apart because they are different functions.

.. list-table::
   :header-rows: 1

   * - Function
     - Unit
     - Rounding
     - Used for
   * - ``geometry.snap``
     - um
     - to the nearest grid point
     - lengths and widths of the mixer, opamp 1 and the loop's passives, the MiM unit side
   * - ``int1.snap_up``
     - um
     - up to the next grid point
     - DAC switch fingers and driver widths of ``ifsdm_int1``
   * - ``layout.primitives.snap``
     - nm
     - down to the grid point below
     - coordinates inside a drawn primitive

``geometry.finger_count`` splits a width into the fewest fingers of at most a given width. The mixer switch and the DAC switches take fingers of at most 5 um, and opamp 1 takes fingers of at most 10 um.

Cells
-----

``jolif/cells.py`` holds one entry for each cell, with its name and its functions that size, check, netlist and draw it. ``jolif build`` sizes and checks every cell in the order of the list, then renders every netlist, and writes no sizes, netlist or layout before both are done. It then writes each cell's sizes to ``build/<name>/sizing.json``, its netlist to ``build/spice/ifsdm_<name>.spice`` and its layout to ``build/gds/ifsdm_<name>.gds``. A new cell is added as one more entry.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sized by
     - Checked by
     - Netlist
     - Layout
   * - ``ifsdm_mixer``
     - ``mixer.size``, inside ``design.sized``
     - ``mixer.check``
     - ``netlist.mixer_cell``
     - ``layout.mixer.draw_mixer``
   * - ``ifsdm_opamp1``
     - ``sizing.size``, inside ``design.sized``
     - ``sizing.check``
     - ``netlist.opamp1_cell``
     - ``layout.opamp1.draw_opamp1``
   * - ``ifsdm_int1``
     - ``int1.size``
     - ``int1.check``
     - ``netlist.int1_cell``, with the mixer and opamp 1 netlists
     - ``layout.int1.draw_int1``

The loop's passives follow from the mixer, and opamp 1 from the passives, so ``design.sized`` sizes both cells with the loop and their entries take those sizes. Their checks run in ``design.sized`` and again in the walk.

Errors
------

Every error that a stage raises derives from ``JolifError`` in ``jolif/errors.py``. ``jolif build`` catches that class alone, prints ``jolif:`` and the message, and exits with status 2. Any other exception is a fault of the tool and ends the command with its traceback. The errors that derived from ``ValueError`` (``SpecError``, ``RuleError``, ``LayoutError``, ``MeasureError``, ``NoiseError``, ``GuardRingError``) still do. ``tests/test_errors.py`` holds every error class of the package to the base.

Build record
------------

``tests/cases/record/record.json`` holds the SHA-256 of every file in ``build/benches`` and ``build/spice``, and of a geometry listing of every GDS in ``build/gds``. The listing names each cell and, for each layer, its shapes as polygons, its texts with their positions and its instances with their transformations, each group sorted. Two layouts that KLayout's ``LayoutDiff`` finds equal therefore give one digest, although their GDS files differ in their time stamps. ``tests/test_build_record.py`` holds the session's build to the record and fails on a missing, added or changed file.

The record was written by ``tests/cases/record/generate.py`` from a copy of the build that ``make build`` made at commit f07a58f, the last commit before this structure. A change that is meant to alter a deck, a netlist or a layout must write the record again after ``make build`` with ``build/venv/bin/python tests/cases/record/generate.py``, in the same commit.
