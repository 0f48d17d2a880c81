Layout primitives
=================

The cells of the modulator are drawn by the tool with ``klayout.db`` from primitives of its own in ``jolif/layout/primitives.py``. Each primitive draws one device, or one matched group of devices, as Magic extracts it, and returns its pins on metal for the cell that places it. The thick-oxide nfet and pfet stand in a closed tap ring, the ``res_xhigh_po`` resistor is bent in legs, and a single MiM capacitor (``draw_mim_m3_1``) is a ``capm`` plate on a met3 bottom plate with its top plate on met4. The first integrator's two capacitors of about 8.4 pF must match each other, so they are drawn as one array of unit MiM capacitors, described here.

MiM capacitor array
-------------------

``draw_mim_array(layout, name, side, columns, rows)`` draws two capacitors, a and b, from square units of ``cap_mim_m3_1`` with a side of ``side`` um. The units of a and b alternate in a checkerboard of ``columns`` by ``rows`` units, a at the lower left, so each capacitor has columns x rows / 2 units and both have their centroid at the centre of the array. Both counts must be even and at least 2. A ring of dummy units of the same size surrounds the array, so that every unit of a and b sees a unit at the same distance on each of its four sides.

A channel runs between every two rows and between each outer row and the ring. Each unit takes both of its plates into one channel beside it, the top plate on a met4 tab and the bottom plate on a met3 tab, a to one side and b to the other, so the channels belong to b and a in turn from the bottom. A channel holds its capacitor's met4 wire and met3 wire side by side, without overlap, so that its own wiring adds little capacitance between the plates. The wires leave the array between the dummies of the side columns to four buses outside the ring:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - ``a_top``
     - met4
     - outer bus left of the ring
   * - ``b_bottom``
     - met3
     - inner bus left of the ring
   * - ``a_bottom``
     - met3
     - inner bus right of the ring
   * - ``b_top``
     - met4
     - outer bus right of the ring
   * - ``dummy``
     - met4
     - plate of the upper dummy row

The buses run the full height of the ring, so the cell that places the array can reach them from above or below. The top plates are meant for the virtual grounds and the bottom plates, with their larger capacitance to the substrate, for the opamp outputs.

Dummies
~~~~~~~

Every dummy has its top plate tied to its bottom plate, and all dummies are joined into the one net of the pin ``dummy``, which the placing cell connects to a quiet net (``vss``, or one capacitor's bottom plate). The dummies of the upper and lower rows share one met3 plate and one met4 plate per row, with a via3 in every gap. In the side columns a leaving wire crosses between two dummies, so they are joined there on the other layer: on met3 under a met4 wire, and on met4 over a met3 wire, where a via3 beside each capm ties the two plates.

Magic extracts each dummy as a ``cap_mim_m3_1`` with both plates on the dummy net. Signoff's LVS drops a device whose terminals are all on one net, in the layout and in the schematic, so the schematic may carry the dummies or leave them out. ``mim_array_lines`` writes them, so that the schematic lists every drawn unit.

Rules
~~~~~

The spacings come from the KLayout deck (``sky130A_mr.drc``) and Magic's rules in ``sky130A.tech`` of the kit. Magic reads capm.11 as 1.34 um from capm to met3 of another net, where the KLayout deck asks 0.5 um, and the array keeps Magic's figure.

.. list-table::
   :header-rows: 1

   * - Spacing
     - Value (um)
     - Rule
   * - capm to capm along a row
     - 1.48
     - capm.3 (0.14 um of met3 around capm) on both sides of capm.2b (1.2 um between bottom plates)
   * - capm to capm across a channel
     - 3.08
     - capm.11 as Magic reads it, on both sides of a 0.4 um met3 wire
   * - met4 wire above the capm below it
     - 0.4
     - met4.5b (metal beside a plate wider than 3 um)
   * - via3 tie of a dummy from its capm
     - 0.14
     - capm.5
   * - met3 bus from the capm of the ring
     - 1.34
     - capm.11 as Magic reads it

The first three spacings were also tried smaller on the throw-away cells below. With 1.47 um along a row both decks failed (capm.2b in KLayout, capm.11 in Magic), with 1.335 um for capm.11 Magic failed, and with 0.3 um below the met4 wire both decks failed (m4.5ab and met4.5b). Those runs changed the constants in memory and are not kept.

Sizes
~~~~~

``mim_array_sizes(capacitance, columns, rows)`` in ``jolif/geometry.py`` returns the unit side on the 5 nm grid whose units come nearest to the capacitance per capacitor at tt, from the kit's model C = 2 fF/um2 x (w + 0.15 um)(l + 0.15 um), with the unit count, the dummy count and the capacitance that the side gives. It refuses a side below the kit's 2 um.

For 8.19365 pF per side, the first integrator's capacitor when the array was drawn and proved, an array of 8 by 8 units gives:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - unit side
     - 11.165 um
   * - units per capacitor
     - 32
   * - dummies
     - 36
   * - capacitance per capacitor at tt
     - 8.19387 pF (+0.003 %)
   * - pitch along a row, between rows
     - 12.645 um, 14.245 um
   * - outline
     - 131.65 um by 139.65 um, 18385 um2

Two single capacitors of 63.855 um take 4113.3 um2 each, so the array with its dummies and channels takes 2.2 times their area. The loop now sizes the capacitor at 8.386 pF (see Loop synthesis), for which ``mim_array_sizes`` gives 8 by 8 units of 11.295 um and 8.3832 pF (-0.03 %); the sign-off runs below were made on the 11.165 um array.

Schematic
~~~~~~~~~

``mim_array_lines(prefix, side, columns, rows, nets)`` in ``jolif/geometry.py`` writes one instance with ``m`` for each capacitor and one for the dummies, the top plate first as in opamp 1 (``xcc1 zp outp``). ``nets`` maps each pin of the table above to its net. For the first integrator::

   xc1a zp outp sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=32
   xc1b zn outn sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=32
   xc1d vss vss sky130_fd_pr__cap_mim_m3_1 w=11.165 l=11.165 m=36

Magic extracts one device for each unit. Signoff's LVS merges devices in parallel by adding their areas, and holds the result to the schematic's area within 1 % and to its unit, so one instance with ``m`` and one instance for each unit both match. The form with ``m`` is the shorter. In ngspice at tt the lines above give 8.19387 pF between ``zp`` and ``outp`` and between ``zn`` and ``outn``, the dummies' line included (``tests/test_layout_mim_array.py::test_lines_simulate_to_the_sizes``).

Sign-off of the primitive
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/mim_array_cell.py`` draws throw-away cells with labelled pins and writes their schematics and a configuration that holds only them: ``mim_array_c1``, the 8 by 8 array for the loop's c1 from ``build/loop/sizing.json``, ``mim_array_2x2``, two units per capacitor at the least side of 2 um, and ``mim_single_c1``, c1 as one capacitor of ``draw_mim_m3_1``. None of them is part of the project's configuration. From the project's root, after ``make build``::

   python3 tests/mim_array_cell.py /tmp/h2mim/run
   signoff run /tmp/h2mim/run/mim_array.toml --only drc,lvs,pex -v

The run reported::

   PASS  lvs          6 of 6 items passed, 2 s
           pass mim_array_2x2: 3 devices and 5 ports match
           pass mim_array_c1: 3 devices and 5 ports match
           pass mim_single_c1: 1 devices and 2 ports match
   PASS  pex          3 of 3 items passed, 2 s
   PASS  drc          3 of 3 items passed, 14 s
           pass mim_array_2x2: no violation
           pass mim_array_c1: no violation
           pass mim_single_c1: no violation
   SIGNOFF PARTIAL mim_array (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults

The DRC covers the kit's KLayout deck and Magic's full rules. With ``--per-unit`` (one instance for each unit) and with ``--no-dummies`` (no dummy line) the script's schematics passed LVS as well, with 100 and 2 devices in ``mim_array_c1``. Schematics edited by hand with the plates of ``xca`` swapped, with ``m=31`` for ``xca`` and with a side of 11.265 um for ``xcb`` each failed LVS (runs not kept).

The extracted netlist of ``mim_array_c1`` (``build/signoff/mim_array/netlists/mim_array_c1.spice``) holds, besides the 100 units:

.. list-table::
   :header-rows: 1

   * - Between
     - a (fF)
     - b (fF)
   * - own top and bottom plates
     - 364.8
     - 365.5
   * - top plate and the other's bottom plate
     - 16.4
     - 17.0
   * - top plate and the dummy net
     - 15.8
     - 30.5
   * - bottom plate and the dummy net
     - 16.1
     - 26.1
   * - top plate and substrate
     - 24.1
     - 25.7
   * - bottom plate and substrate
     - 87.2
     - 89.2

The two top plates are 73.1 fF apart and the two bottom plates 62.1 fF. Magic adds 345.3 fF between the plates of the single capacitor as well, about 0.085 fF/um2 of capm, so most of the 365 fF belongs to Magic's extraction of the unit and not to the array's wiring. A bench on the extracted netlist therefore sees c1 about 4.5 % above the kit's model. Whether the model's (w + 0.15 um)(l + 0.15 um) already holds that capacitance was not examined. Note that b has the two outer channels, next to the dummy rows, so its plates carry about 15 fF more to the dummy net than those of a.

Tests
~~~~~

``tests/test_layout_mim_array.py`` draws the 8 by 8 array at 11.165 um, the 2 by 2 array at 2 um and a 6 by 2 array at 5.005 um. It checks the unit count and the grid of positions, the checkerboard and the equal centroids, the dummies on every place of the ring, every shape on the 5 nm grid, the net of each unit's plates against the pins (by a net extraction of capm, via3, met3 and met4 in ``klayout.db``), the pins' layers, and the two capacitors' totals from the kit's model within 0.1 %. It also checks the sizes for 8.19 pF against the neighbouring sides on the grid, the least side of 2 um and the refusal of a unit just below it, the schematic lines, and the refusal of odd, too small or garbled counts, off-grid or garbled sides, and missing or garbled capacitances and nets. One ngspice run at tt holds the schematic lines to the sizes. The file runs in about 4 s.
