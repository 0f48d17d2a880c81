Built cells against their sizing records
========================================

Every size that ``jolif build`` writes into a netlist or a layout comes from a sizing record that the build writes beside them, and every check of a cell's performance reads one or the other. ``python -m jolif.layout.built`` holds the netlist and the layout of each built cell against its record, so that a size changed on its way from the record to the cell cannot pass unseen. It reads the build folder (``build`` unless another is named) and checks three cells:

.. list-table::
   :header-rows: 1

   * - Cell
     - Records
     - Netlist and its subcircuits
     - Layout
   * - ``ifsdm_mixer``
     - ``build/mixer/sizing.json``
     - ``build/spice/ifsdm_mixer.spice``: ``ifsdm_mixer``
     - ``build/gds/ifsdm_mixer.gds``
   * - ``ifsdm_opamp1``
     - ``build/opamp1/sizing.json``
     - ``build/spice/ifsdm_opamp1.spice``: ``ifsdm_opamp1``
     - ``build/gds/ifsdm_opamp1.gds``
   * - ``ifsdm_int1``
     - all three
     - ``build/spice/ifsdm_int1.spice``: ``ifsdm_mixer``, ``ifsdm_opamp1``, ``ifsdm_int1``
     - ``build/gds/ifsdm_int1.gds``, with the mixer and the opamp inside

The records give each instance its model and sizes. The mixer's four switches share ``switch`` and its two input resistors share ``resistor``. The opamp's transistors are named in ``devices`` and both Miller capacitors take ``miller``. The integrator's switches and drivers take ``devices`` by their role, the three lines of the C1 array take ``c1`` (``units`` for each capacitor and ``dummies`` for the ring), and both DAC resistors take ``rdac``.

Netlist
-------

Each subcircuit of a netlist file is compared with the record instance by instance name. A transistor must carry the record's ``w``, ``l`` and ``nf``, a MiM capacitor its ``w``, ``l`` and ``m``, and a resistor the model of its width tag and its ``l``. A missing ``m`` or ``nf`` counts as 1, as in SPICE. Lengths agree when they lie on the same point of the 5 nm grid, so a length one grid step away fails. An instance missing from the netlist, an instance that the record does not hold, another model, a subcircuit missing from the file and a subcircuit that does not belong in it each fail, naming the instance or subcircuit.

Layout
------

The layout is measured with ``klayout.db`` on the flattened cell. The MOS devices are found as in the guard-ring check: each diffusion island under poly is one device, typed by its implant and well. Its gates must cross a rectangular diffusion, and every finger must have the same width and length, which with the finger count give the device's total width. A device outside ``hvi`` is no ``g5v0d10v5`` device. Each ``res_xhigh_po`` body marker must be a strip of one width, and its length is taken as Magic extracts a bent body, with each corner square counting half its width. Each ``capm`` plate is one MiM unit and must be a rectangle, measured by its two sides, either way round.

The drawn devices are compared with the record's as multisets, because a layout carries no instance names. A capacitor of m units counts m times. A bent resistor body can only be drawn in whole grid steps per leg, so the length it must measure is the one that ``leg_length`` draws for the record's length, and each leg one grid step longer or shorter fails. A device of the record with no drawn match is named, and a drawn device with no match in the record is placed by its centre. A device that cannot be classified fails with the reason. Two devices whose sizes are swapped between their places still form the same multiset, which only LVS sees.

Each sizing record must also agree with itself. The recorded capacitance of the Miller capacitor (``miller.c``) and of the C1 array (``c1.capacitance``) must lie within 1e-9 of what its plates give, and the array's unit and dummy counts must be those of its columns and rows. A record changed after sizing in its sides alone therefore fails.

Results
-------

A missing file, record key or cell, and a file that cannot be read, print ``cannot check`` and end with exit status 2. A difference ends with status 1, and a clean build with status 0. ``build/venv/bin/python -m jolif.layout.built``, run on the present build after ``make build``, printed:

.. code-block:: text

   ok    ifsdm_mixer netlist: 6 devices as the sizing records have them
   ok    ifsdm_mixer layout: 6 devices as the sizing records have them
   ok    ifsdm_opamp1 netlist: 21 devices as the sizing records have them
   ok    ifsdm_opamp1 layout: 21 devices as the sizing records have them
   ok    ifsdm_int1 netlist: 54 devices as the sizing records have them
   ok    ifsdm_int1 layout: 149 devices as the sizing records have them
   built: 6 of 6 views match their sizing records

Note that the DAC resistors of ``ifsdm_int1`` are recorded at 35.315 um and drawn in two legs of 15.985 um, which Magic extracts as 35.32 um. The record's length lies halfway between two lengths that a one-bend body can take, so the check accepts the longer one that ``leg_length`` draws, and the netlist keeps 35.315 um.

With both Miller capacitors of ``ifsdm_opamp1`` written at 12.9 um by 12.9 um (half the area of the sized 18.24 um by 18.24 um) into the netlist and the layout, and the record left as sized, the check fails both views:

.. code-block:: text

   FAIL  ifsdm_opamp1 netlist: xcc1 of ifsdm_opamp1 has w = 12.9 um in the netlist, 18.24 um in the record
   FAIL  ifsdm_opamp1 layout: MiM unit 18.24 x 18.24 um of xcc1, xcc2 is drawn 0 times for 2 in the record

With the record's sides halved as well, the record fails against itself (``miller.c is 665.395 fF, but its plates give 332.82 fF``).

``tests/test_built.py`` holds the cases: a small drawn cell with each kind of device one grid step off in each direction, a finger more at the same width, another resistor width and another device type, a device missing and a device too many, swapped places in either order, each layout that cannot be classified, garbled and missing netlists, layouts and records, the recorded capacitances just inside and just past 1e-9, and on the built cells the halved Miller capacitors, one grid step in each kind of netlist parameter, two transistors' sizes swapped, edits of the built layouts and missing files.
