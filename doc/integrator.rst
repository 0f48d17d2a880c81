First integrator ifsdm_int1
===========================

The first integrator takes the mixer's baseband currents and the return-to-zero DAC's current into the virtual grounds of opamp 1 (*Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio Receivers*, chapter 4). The cell holds an instance of ``ifsdm_mixer`` and one of ``ifsdm_opamp1``, the two integration capacitors C1 from each opamp output to the opposite input in one common-centroid MiM array, the two DAC resistors, and the DAC's switches with their drivers. The mixer's outputs, the inner ends of the DAC resistors and the top plates of C1 meet at the opamp's inputs, the summing nodes ``sump`` and ``sumn``. Each DAC resistor's outer end (``dacp``, ``dacn``) is switched to ``refp``, ``refn`` or ``vcm`` by three switches, each driven by an inverter of its own from the 3.3 V logic controls ``up``, ``down`` and ``zero``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - IF input to the mixer, common mode at ``vcm``
   * - ``lop``, ``lon``
     - input
     - non-overlapping LO phases, high level at ``vdd``
   * - ``up``, ``down``, ``zero``
     - input
     - DAC controls, 3.3 V logic, exactly one of them high at a time
   * - ``outp``, ``outn``
     - output
     - integrator outputs, common mode at ``vcm``
   * - ``refp``, ``refn``
     - input
     - DAC references, 2.0 V and 0 V
   * - ``vcm``
     - input
     - common-mode reference of the opamp and the DAC's level between pulses
   * - ``ibias``
     - input
     - 10 uA sunk by the testbench
   * - ``vdd``, ``vss``
     - supply
     - analog supply and ground; ``vss`` is also the substrate and the nfets' bodies

The ports are listed in this order in the subcircuit and in ``signoff/ifsdm.toml``.

Schematic
---------

``jolif build`` writes ``build/spice/ifsdm_int1.spice`` from ``templates/ifsdm_int1.spice.j2``. The file also holds ``ifsdm_mixer`` and ``ifsdm_opamp1``, so that it stands alone. The mixer's ``outp`` feeds ``sumn`` and its ``outn`` feeds ``sump``. ``xc1b`` runs from ``outp`` to ``sumn`` and ``xc1a`` from ``outn`` to ``sump``, each with its top plate on the summing node, where the bottom plate's larger capacitance to the substrate would raise the opamp's noise gain. They are the two capacitors of the array primitive (*Layout primitives*, MiM capacitor array), written as 32 units each with ``m``, and its 36 dummies are one further line with both plates on ``vss``. ``xrdp`` joins ``dacp`` to ``sump`` and ``xrdn`` joins ``dacn`` to ``sumn``.

The DAC logic that comes later asserts ``up`` or ``down`` from Ts/2 to Ts of each clock and ``zero`` for the rest. ``up`` is the sign that the peak-current bench of opamp 1 gives when ``outp`` lies above ``outn`` at the sampling edge.

.. list-table::
   :header-rows: 1

   * - Control high
     - ``dacp`` to
     - ``dacn`` to
   * - ``up``
     - ``refn`` (xswp_refn)
     - ``refp`` (xswn_refp)
   * - ``down``
     - ``refp`` (xswp_refp)
     - ``refn`` (xswn_refn)
   * - ``zero``
     - ``vcm`` (xswp_vcm)
     - ``vcm`` (xswn_vcm)

The switch to ``refp`` is a pfet whose n-well and body sit at ``refp``, so its threshold carries no body effect and its gate swings a full 2 V below its source. The switches to ``refn`` and ``vcm`` are nfets with their bodies at ``vss``. Seven inverters drive the six switch gates. ``up`` drives ``upb``, which holds the pfet of ``dacn`` and drives the second inverter, whose output ``upd`` holds the nfet of ``dacp``. ``down`` drives ``downb`` and ``downd`` in the same way for the other sides. ``zero`` drives ``zerob``, from which two inverters drive the two ``vcm`` switches. No break-before-make is built in, so the DAC logic must keep its controls from overlapping.

The cell holds 20 transistors of its own (6 switches and 14 in the drivers), the three lines of the MiM array and 2 resistors. With the mixer's 4 switches and the opamp's 19 transistors it holds 43 transistors in all, which signoff's LVS counts as 52 devices with the capacitors and resistors.

Switches and drivers
--------------------

``jolif/int1.py`` sizes the switches with l = 0.5 um. A switch's on-resistance is read at each corner from two ngspice operating points 2 mV either side of its source, with the gate at the corner's supply for an nfet and at 0 V for the pfet. The limit is 2 % of the DAC resistor at the same corner. The width search scales the resistance of a 10 um switch as 1/w to the worst corner, then steps the width up by 2 % until the direct runs meet the limit at every corner. Widths are split into fingers of at most 5 um on the 5 nm grid.

Every inverter has an nfet of the same width and a pfet 2.5 times wider, both with l = 0.5 um. The nfet width is taken from a ladder that starts at the kit's 0.42 um and grows by 15 % a step. Its first width passes when, in a transient of all switches and drivers through one sequence of ``zero``, ``up``, ``zero``, ``down`` and ``zero`` with the DAC resistors to a virtual ground at ``vcm``, every switch gate moves from 10 % to 90 % of the supply within 1 % of the clock period (0.39 ns) at every corner. The controls rise and fall in 0.1 ns to the corner's supply, which is the logic's high level (3.0 V at ss_hot, 3.6 V at ff_cold).

Sizes from ``make build`` (``build/int1/sizing.json``):

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L / fingers (um)
   * - xswp_refp, xswn_refp
     - pfet switch to ``refp``
     - 27.12 / 0.5 / 6
   * - xswp_refn, xswn_refn
     - nfet switch to ``refn``
     - 5.78 / 0.5 / 2
   * - xswp_vcm, xswn_vcm
     - nfet switch to ``vcm``
     - 9.91 / 0.5 / 2
   * - xupb_p to xzeron_p (7)
     - inverter pfets
     - 4.89 / 0.5 / 1
   * - xupb_n to xzeron_n (7)
     - inverter nfets
     - 1.955 / 0.5 / 1
   * - xc1a, xc1b
     - integration capacitors
     - MiM array of 8 by 8 units of 11.295 um, 32 units and 8.383 pF each at tt
   * - xc1d
     - dummies of the array, on ``vss``
     - 36 units of 11.295 um
   * - xrdp, xrdn
     - DAC resistors
     - ``res_xhigh_po_2p85``, l = 35.315 um, one bend, 25.31 kohm at tt

On-resistance of each switch and the limit, at each corner (ohm, and in % of the DAC resistor):

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC resistor (kohm)
     - Limit
     - To ``refp``
     - To ``refn``
     - To ``vcm``
   * - tt
     - 25.31
     - 506.3
     - 432.9 (1.71 %)
     - 376.7 (1.49 %)
     - 322.3 (1.27 %)
   * - ss_hot
     - 29.09
     - 581.8
     - 556.3 (1.91 %)
     - 581.0 (1.997 %)
     - 581.5 (1.999 %)
   * - ff_cold
     - 21.52
     - 430.3
     - 336.1 (1.56 %)
     - 276.1 (1.28 %)
     - 206.9 (0.96 %)

The nfets are set by ss_hot, where the switch to ``vcm`` sees only 2.0 V of gate drive. The slowest gate edge is 0.265 ns at tt, 0.364 ns at ss_hot and 0.202 ns at ff_cold, each on a pfet gate (``upb``, ``downb``), which also carries the second inverter.

Layout
------

``jolif/layout/int1.py`` draws the cell into ``build/gds/ifsdm_int1.gds``, with the mixer and the opamp drawn by their own functions into the same layout and placed as instances of ``ifsdm_mixer`` and ``ifsdm_opamp1``. The cell is 132.95 um by 250.41 um as ``make build`` draws it, 33292 um2 in signoff's figure, of which the MiM array takes about 133 um by 141 um.

The opamp sits in the middle. Its inputs drop on met4 over the input pair to two met3 tracks below it, ``sump`` and ``sumn``. The mixer hangs under these tracks, centred below the input pair, with its outputs leaving its tracks on met1 at the left and climbing on met2. The DAC resistors stand on either side of the mixer, heads up, their inner heads climbing on met2 to the summing tracks. The MiM array lies at the bottom, with a met4 bus of one capacitor's top plate and a met3 bus of the other's bottom plate on each side. The bottom plates' buses reach the opamp's Miller plates, which are its outputs, on met3 down the opamp's sides. Above the array these wires turn across a gap at 1.4 um from the dummies' capm, because Magic reads capm.11 as 1.34 um. The top plates' buses rise on met4 beside the array and turn in at the height of their summing tracks. The dummies are tied to ``vss`` by a via stack from the met2 that grounds the mixer's rings.

The DAC lies above the opamp. Its nfets (the ``refn`` and ``vcm`` switches and the inverter nfets) form one row with their pins up, and its pfets one flipped row with their pins down, the inverter pfets in a well at ``vdd`` and the ``refp`` switches in a well at ``refp``, 3 um from the first. The pins rise on met2 to met3 tracks in the channel between the rows, on the side of their own row, and met4 jumpers join a net's tracks on both sides. ``vdd``, ``vss`` and ``vcm`` come up on met4 from the opamp's own tracks and strips, and ``ibias`` ends on a met4 stub just above the opamp, where it is labelled. ``dacn`` and ``vss`` run down a met2 lane left of the opamp and ``dacp`` one to its right.

No wire cuts a guard ring: every crossing of a ring is on metal, so the rings of the input pair, the mixer's switches and every DAC device stay closed. Every port is labelled on metal in the top cell, and every shape lies on the 5 nm grid.

Sign-off
--------

The cell is listed in ``signoff/ifsdm.toml`` with its ports. After ``make build``, ``signoff run signoff/ifsdm.toml --only drc,lvs,pex`` printed::

   PASS  pex          3 of 3 items passed, 3 s
   PASS  lvs          6 of 6 items passed, 4 s
   PASS  drc          3 of 3 items passed, 20 s
   figures: ifsdm_mixer.area_um2=518.31 ifsdm_opamp1.area_um2=4541.2 ifsdm_int1.area_um2=33292
   SIGNOFF PARTIAL ifsdm (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults

LVS matches 52 devices and 15 ports of ``ifsdm_int1``. The DRC covers the kit's KLayout deck and Magic's full rules, without density and antenna rules. ``build/venv/bin/python -m jolif.layout.guard_rings build/gds/ifsdm_int1.gds ifsdm_int1 --each``, which ``.ci/run`` runs, printed ``guard_rings: 43 of 43 devices in ifsdm_int1 ringed``.

In the extracted netlist (``build/signoff/ifsdm/netlists/ifsdm_int1.spice``) of the cell with the earlier 8.19 pF capacitors (units of 11.165 um), ``sump`` carries 576 fF of wiring capacitance and ``sumn`` 593 fF, against 58 fF at each input of the opamp alone. Of this, 365 fF runs from each capacitor's top plate to its own bottom plate, which adds 4.5 % to C1 as extracted and which Magic reports for a single MiM of the same area as well. The two summing nodes are 79 fF apart, mostly between the two top plates in the array. To ``vss`` ``sumn`` carries 70 fF and ``sump`` 53 fF. The capacitor on ``sumn`` has the array's two outer channels next to the dummies, which gives it about 15 fF more to them, and the rest of the difference was not traced. A further 18 fF on each side couples the met4 drop over the input pair to the drain node of that side's pair device (``sump`` to ``xn``, ``sumn`` to ``xp``), and 38 fF each to the pair's tail. No simulation of the extracted cell is run yet, and wire resistance is not extracted.

Tests
-----

``tests/test_int1.py`` checks the ports and their order against the signoff configuration, the device count and the connections of the netlist, which reference each control sends each side to, the kit rules and the recorded on-resistance and edges of the sizes with cases just inside and just past each limit, the width and driver searches with stand-in laws, the readers of ngspice's output with garbled, missing and repeated lines, and the on-resistance of the sized switches in ngspice at every corner. ``tests/test_layout_int1.py`` draws the cell at the present sizes and two others and checks the grid, the instances of the mixer and the opamp, the labels, the capacitors, the guard rings of every device, and that a gap cut into one ring of a flattened copy fails that device alone.
