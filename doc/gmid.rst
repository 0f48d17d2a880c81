gm/ID tables
============

The opamps are sized from tables of the thick-oxide devices (``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``) that ``jolif/gmid.py`` sweeps in ngspice at each corner of the specification. The build writes one table a device and corner to ``build/gmid/``, and reuses a table whose record (format version, device, corner, grid and a hash of the model files) matches.

Sweep
-----

One deck a device and corner holds one instance of 10 um and one finger for every length, all on the same nodes. The drain and bulk sources step through the grid, and the gate is swept at each step. Every instance's operating point is read from ngspice's device parameters of the kit's BSIM4 instance inside its subcircuit.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Length (um)
     - 0.5, 0.6, 0.8, 1, 1.25, 1.5, 2, 3, 4, on the edges of the model's length bins
   * - abs(VDS) (V)
     - 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.65, 1.9, 2.2
   * - VSB (V)
     - 0, 0.4, 0.8, 1.2
   * - abs(VGS) (V)
     - 0 to 2.5 in 10 mV steps

Stored per um of width are the drain current, the impact-ionization current, gm, gds, Cgg, Cgs and Cgd, with gm/ID, gm/gds, the transit frequency gm/(2 pi Cgg) and the threshold. pfet quantities are magnitudes.

The kit's subcircuit places the diffusion resistances outside the intrinsic device, so gm and gds are taken to the terminals with the source and drain resistances fitted from the internal voltages that the device reports. The drain current is the channel current that the source carries. The model adds an impact-ionization current from drain to bulk, which at high abs(VDS) reaches several per cent of the drain current for the pfet, and whose slope exceeds the channel's gds several times at ff_cold. The stored gds is therefore the drain's, taken from two further sweeps at VDS plus and minus 5 mV. Cgg, Cgs and Cgd hold the intrinsic and overlap capacitances, without junctions.

Lookup
------

A point is looked up by gm/ID, by overdrive or by current density at a length, abs(VDS) and VSB inside the grid. A device sized at tt keeps its current density at the other corners, not its gm/ID, so the sizing evaluates it there by density. A gm/ID above the largest that the curve reaches coming down from strong inversion is refused, as is a length, VDS or VSB outside the grid. Between grid points the lookup is multilinear in log length, VDS and VSB. Off the grid lengths it is less exact (gm/gds up to about 25 % low for the pfet at ff_cold between 2 um and 3 um at high abs(VDS), where the model's length bins differ), so devices are sized on grid lengths.

Check
-----

At three fixed points a table (0.5 um at 0.4 V and gm/ID 10, 1 um at 0.8 V with 0.4 V of body bias and gm/ID 13, 3 um at 1.65 V with 0.8 V of body bias and gm/ID 7), the table must agree with a direct ngspice ``.op`` in drain current and with AC runs in gm and gds within 1 %. ``tests/test_gmid.py`` runs the check on all six tables. The worst deviation was 0.074 % (nfet at ff_cold, drain current).
