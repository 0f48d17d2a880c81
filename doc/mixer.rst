Mixer cell ifsdm_mixer
======================

The mixer converts the IF input to baseband currents in the first integrator's virtual-ground nodes. Each input line drives one ``res_xhigh_po`` resistor, and four ``nfet_g5v0d10v5`` switches commutate the two resistor currents between ``outp`` and ``outn`` at the LO rate (*Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio Receivers*, section 4.3.1). The switches carry no bias current, so the mixer draws no power of its own.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - IF input, common mode at ``vcm``
   * - ``lop``, ``lon``
     - input
     - non-overlapping LO phases, high level at ``vdd``
   * - ``outp``, ``outn``
     - output
     - currents into the virtual-ground nodes of the first integrator
   * - ``vss``
     - supply
     - substrate, switch bodies and guard rings

In the schematic each resistor's ``r1`` terminal faces the switches, where the node stays near ``vcm``, because the kit's resistor model scales the body with the potential of ``r1`` against the substrate. The extracted netlist need not keep that order. A hand calculation from the model's substrate parameters (sub2, sub3 and sub5 of ``sky130_fd_pr__res_xhigh_po``) puts that term at about 5e-4 of the resistance per volt, so the order changes the even-order distortion of each side, which cancels between the sides.

Sizing
------

The tool sizes the cell in ``jolif/mixer.py`` from the declared full scale and the corners of the specification.

``vcm`` is placed at 1.0 V, the floor of its window, because the switch overdrive at ss_hot (3.0 V LO high level, 125 C, body effect from a source at ``vcm``) and the headroom of the first opamp's PMOS input pair both improve as ``vcm`` falls.

The input resistance follows from the noise share of the input pair, -95 dB against the DAC-equivalent amplitude in the 200 kHz band at 27 C, half of the -92 dB resistor budget. The tone comes down with the commutation gain 2/pi, while the white noise current of each resistor passes with its full density, so the two sides add 8kT/R in the band. Until the loop synthesis fixes the full-scale ratio, k is taken as 0.8, so the provisional 1.25 V full scale gives a DAC-equivalent amplitude of 1.5625 V and at most 23.6 kohm per side, switch included. The switch's on-resistance at tt is taken out of that figure before the resistor length is set, and the resistor and switch are chosen again until neither moves.

The resistor width is the narrowest that keeps the resistor's own HD3 term 20 dB below the specification's limit at every corner. The switch width is the smallest multiple of 50 nm (or the kit minimum of 0.42 um) for which both the switch's own term and the combined estimate stay 10 dB below the limit at every corner, with the LO high level at each corner's supply. Asking the switch term to meet the bound alone keeps the design from resting on a cancellation between the switch and the resistor, which have opposite signs.

HD3 estimate
------------

One side of the mixer is the input resistor in series with the on-switch, driven by the IF tone against an ideal virtual ground. The switch law is the static current of the kit device against the voltage across it, swept in ngspice with the source at ``vcm`` and the gate at the corner supply. Its odd part holds the channel's cubic term and an I|I| term from the lateral field, and the latter dominates for small switches, so the swept law is used whole rather than a Taylor series around zero. The resistor law is R0 (1 + rho2 V^2) across the body, where rho2 = bp2 bq2^2 Efac^2 / 2 follows from the expansion of the kit model's voltage coefficient for small V, and R0 is the kit model's resistance at the corner. The series loop is solved on a phase grid of 256 points, and the third Fourier coefficient of the current gives HD3 at IF.

Commutation multiplies the IF current by a square wave whose third harmonic is a third of its fundamental. The tone at the LO frequency plus the baseband frequency comes down with the fundamental, and its third harmonic with the LO's third harmonic, so baseband HD3 is the IF figure less 9.54 dB.

The even part of the switch law cancels between the two sides in the output current, but the second harmonic that it leaves in each side's current passes through it again and adds to the third, so the estimate keeps the whole law.

Bench mixer_hd3
---------------

The bench holds the cell with an ideal virtual ground at ``vcm`` on both outputs and an ideal LO that swings to ``{vdd}`` with 20 ps edges and a 20 ps gap, its transitions 3Ts/4 after the clock edges. The IF tone is the declared full scale, on the LO frequency plus bin 4 of a 1024-clock record (100 kHz), after 16 clocks of start-up. The post script integrates the differential output current over each clock period, as the first integrator does, and reads HD3 from a coherent Hann-windowed spectrum of the 1024 charges.

The ideal LO keeps the bench on the cell's own distortion. Exploratory transients of the schematic cell with LO edges of 0.1 ns and a 0.2 ns gap, whose scripts are not kept in the repository, showed a further term that depends on the edges and the gap rather than on the switch law (-89.0 dB against -101.0 dB with 10 ps edges and a 20 ps gap, for 4 um switches and ideal 50 kohm resistors at ss_hot). No run of the project repeats it. It belongs to the LO driver, which must bound it, and it stays on the pending list under ``plan:cell:lo_driver``.

Results
-------

Sizes from ``make build`` on ``designs/ifsdm.toml``:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Switches
     - ``nfet_g5v0d10v5``, w = 4.05 um, l = 0.5 um, one finger, each in a closed p-tap ring
   * - Resistors
     - ``res_xhigh_po_2p85``, l = 31.79 um, one body with one bend
   * - ``vcm``
     - 1.0 V
   * - Cell
     - 420.68 um2 (``signoff run signoff/ifsdm.toml``)

HD3 at the declared full scale, in dB. The estimate and its switch and resistor terms come from ``make build`` (``build/mixer/sizing.json``), the schematic transient from ``tests/test_mixer.py::test_estimate_against_transient`` (``build/mixer/estimate_vs_transient.json``), and the extracted figure from ``signoff run signoff/ifsdm.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron (ohm)
     - R0 (kohm)
     - Switch term
     - Resistor term
     - Estimate
     - Schematic transient
     - Extracted cell
   * - tt
     - 804
     - 22.8
     - -95.9
     - -107.0
     - -98.5
     - -100.4
     - -97.1
   * - ss_hot
     - 1459
     - 26.2
     - -90.1
     - -107.0
     - -91.2
     - -90.9
     - -90.7
   * - ff_cold
     - 516
     - 19.4
     - -99.7
     - -107.0
     - -104.1
     - -102.3
     - -103.8

The limit is -80 dB. The estimate agrees with the schematic transient within 3 dB at every corner, and the extracted cell reads within 0.2 dB of the schematic transient at ss_hot, the worst corner. The same test runs the switch term alone at ff_cold, with plain resistors of the kit's value in place of the poly bodies, and reads -103.6 dB against an estimate of -99.7 dB. That case misses its 3 dB and stays in the test suite as a listed miss (``miss:test:estimate_against_transient_ff_cold_switch``). At ff_cold the switch term is small enough that terms the static estimate leaves out, such as the charge moved at the LO edges, are of the same order.

The fault ``mixer_quarter_width`` writes the switches at 1.01 um. In the same sign-off run the extracted cell then reads -77.4 dB to -66.3 dB over the three corners and fails the row at each.
