First integrator's opamp ifsdm_opamp1
=====================================

Opamp 1 holds the virtual ground of the first integrator, where the mixer's commutated input current and the DAC's return-to-zero pulses meet. It is a fully differential two-stage Miller opamp on the 5 V devices. A PMOS input pair drives NMOS loads, and NMOS common-source outputs run against PMOS current sources. Each Miller capacitor meets its first-stage node through an NMOS in triode (gate at ``vdd``), whose on-resistance moves the capacitor's right-half-plane zero into the left half plane. A common-mode loop of two PMOS pairs compares each output with ``vcm`` and sets the first-stage loads, so the outputs sit at ``vcm`` with no resistor in the loop. The input pair has its bodies at its tail, in one n-well. All bias currents are mirrored from the current that the testbench sinks at ``ibias``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - virtual-ground nodes, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - integrator outputs, common mode at ``vcm``, at most 0.8 V from it on each side
   * - ``vcm``
     - input
     - common-mode reference of the outputs
   * - ``ibias``
     - input
     - 10 uA sunk by the testbench
   * - ``vdd``, ``vss``
     - supply
     - analog supply and ground

Sizing
------

``jolif/sizing.py`` sizes the opamp from the gm/ID tables (see *gm/ID tables*). Each device role has an inversion level and a length, and its width follows from the current and the current density that the tables give at tt. The device keeps that density at the other corners.

.. list-table::
   :header-rows: 1

   * - Role
     - Devices
     - gm/ID (1/V)
     - L (um)
   * - input pair
     - xm1, xm2
     - 14
     - 2
   * - first-stage loads and their mirror
     - xm3, xm4, xm15
     - 4
     - 4
   * - output drivers
     - xm5, xm6
     - 8
     - 1
   * - PMOS mirrors (bias, tail, output sources, common-mode tails)
     - xmb, xm0, xm7 to xm10
     - 8
     - 1
   * - common-mode pairs
     - xm11 to xm14
     - 10
     - 1

The rules are these:

* The pair's gm is set so that its thermal noise, with that of the loads, takes half of the opamp's -94 dB noise share at the hottest corner, because the flicker noise of the thick-oxide devices takes much of the other half. The opamp's differential noise reaches the virtual grounds through the input and DAC resistors in parallel, so it counts (1 + Rin/Rdac)^2 times in power against the input resistors' current gain, 4.56 times with the loop's resistors. The pair is then made wide enough that its gm meets this figure at the corner where its gm per width is least.
* The loads run at a low gm/ID and the longest tabulated length, because their flicker noise, referred to the input by the ratio of their gm to the pair's, dominated the noise of a first sizing (loads at gm/ID 8 and 2 um) in exploratory ``.noise`` runs that are not kept.
* Each output branch is biased at the peak current that one output must deliver, divided by 0.7, so that 30 % of the bias is left at the peak. The peak is the DAC pulse current and the input current at a 0 dBFS peak, which flow into the integration capacitor, the same slope driven into the output's load and Miller capacitors, and the next stage's current at 70 % of the 0.8 V swing, at the corner with the lowest input resistance.
* The Miller capacitor sets the unity-gain frequency of the opamp's first stage to 2.5 fs at the corner with the least pair gm. The nulling device's on-resistance at tt is (1 + CL/Cc)/gm of the driver.

The integrator around the opamp comes from the loop synthesis (see Loop synthesis): DAC resistors of 25.31 kohm, a return-to-zero pulse of duty 0.5, an integration capacitor of 8.39 pF and a second-integrator input resistance of 62.90 kohm on each side, with 1 pF of further load on each output as an allowance for the summing capacitor, the comparator and the wiring. The sizing output records them (``loop``), and every check below takes them from there, with the resistors scaled at each corner as the input resistance is.

Sizes from ``make build`` (``build/opamp1/sizing.json``):

.. list-table::
   :header-rows: 1

   * - Device
     - W / L / fingers (um)
   * - xm1, xm2
     - 209.99 / 2 / 22
   * - xm3, xm4
     - 8.085 / 4 / 1
   * - xm5, xm6
     - 42.825 / 1 / 5
   * - xm7, xm8
     - 102.96 / 1 / 11
   * - xm0
     - 33.38 / 1 / 4
   * - xmb, xm9, xm10
     - 7.41 / 1 / 1
   * - xm11 to xm14
     - 5.87 / 1 / 1
   * - xm15
     - 3.59 / 4 / 1
   * - xmz1, xmz2
     - 1.515 / 0.5 / 1
   * - xcc1, xcc2
     - MiM, 18.24 um by 18.24 um, 0.67 pF

The first stage carries 22.5 uA per side and each output branch 138.9 uA, for a peak output current of 97.2 uA at ff_cold. The layout (``jolif/layout/opamp1.py``) is 110.09 um by 41.25 um, 4541.2 um2 from its bounding box, with every transistor in its own tap ring and the input pair side by side in one n-well at ``tail``. It is clean in signoff's DRC, LVS and extraction, and ``python -m jolif.layout.guard_rings`` finds a closed ring of the right type around each of its 19 transistors.

Checks
------

``tests/test_opamp1.py`` places the built opamp, read from ``build/spice/ifsdm_opamp1.spice`` and held against its sizing record ``build/opamp1/sizing.json``, in its integrator at each corner: the input and DAC resistors in parallel (R0 + Ron of the mixer at that corner, and the DAC resistor scaled with it) from each input to ``vcm``, the integration capacitor from each output to the opposite input, and the next stage's resistance and 1 pF on each output. The loop gain is measured by voltage and current injection at the break between each output and its capacitor, and combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The tool's figures come from the tables at each corner: the two-stage gain under the output load, the frequency at which gm1/(2 pi f Cc), the output pole, the nulling zero and the capacitive feedback factor give a loop gain of one, and the phase there. The input-referred noise is measured by ``.noise`` with the resistors noiseless, and the power is the supply current at the operating point times the corner's supply. The figures are written to ``build/opamp1/checks.json``.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain, measured / tool (dB)
     - Unity-gain frequency, measured / tool (MHz)
     - Phase margin, measured / tool (degrees)
     - Noise at 200 kHz, measured / thermal estimate (nV/sqrt(Hz))
     - In-band noise (dB)
     - Power (mW)
   * - tt
     - 76.2 / 75.6
     - 53.5 / 59.4
     - 59.5 / 73.3
     - 12.9 / 9.5
     - -94.6
     - 1.14
   * - ss_hot
     - 73.6 / 73.2
     - 45.6 / 54.4
     - 71.2 / 84.7
     - 15.0 / 11.8
     - -93.7
     - 1.04
   * - ff_cold
     - 74.9 / 73.7
     - 67.2 / 68.0
     - 50.7 / 67.8
     - 11.4 / 7.8
     - -95.3
     - 1.25

The gain agrees within 3 dB and the unity-gain frequency within 30 % at every corner. The phase margin agrees within 15 degrees at tt (13.9 degrees) and ss_hot and misses by 17.2 degrees at ff_cold, a listed miss (``miss:test:opamp1_margin_ff_cold``), because the estimate leaves out the junction capacitance of the output devices. The noise at 200 kHz lies 2.1 dB to 3.3 dB above the thermal estimate, because the estimate leaves out flicker noise and the model's excess thermal noise, so that check is a listed miss at every corner (``miss:test:opamp1_noise_against_estimate``). Integrated from 12.5 kHz (the lowest bin of a 2048-clock record) to 200 kHz, the opamp's noise reaches -93.7 dB at ss_hot against its -94 dB share, 0.3 dB over. The power lies within the 1.25 mW share (scaled with the supply) at every corner. With the loop's 8.39 pF integration capacitor the output's capacitive share of the peak current is smaller than with the 3 pF assumed before, so the class-A outputs now fit, by 0.12 mW at ff_cold.

The same checks are run on a netlist whose two Miller capacitors are written at 12.9 um by 12.9 um, half their sized area, while the record keeps 18.24 um by 18.24 um and 0.665 pF. ``tests/test_opamp1.py`` writes these figures to ``build/opamp1/halved_miller.json``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Unity-gain frequency, halved / tool (MHz)
     - Over the built cell's
     - Phase margin, halved / tool (degrees)
   * - tt
     - 82.2 / 59.4
     - 1.53
     - 30.5 / 73.3
   * - ss_hot
     - 67.1 / 54.4
     - 1.47
     - 39.9 / 84.7
   * - ff_cold
     - 102.8 / 68.0
     - 1.53
     - 23.1 / 67.8

The phase margin falls outside its 15 degree agreement at every corner, so the halved capacitors fail the checks. The unity-gain frequency rises to about 1.5 times the built cell's, not twice, and at ss_hot it stays 23 % above the tool's figure, inside the 30 % agreement (``miss:test:opamp1_halved_miller_unity_ss_hot``). The case first written, a rise to more than 1.5 times the tool's figure, misses at tt and ss_hot (``miss:test:opamp1_halved_miller_unity_rise``). The netlist and layout of the built cell are also held against the record by ``python -m jolif.layout.built``.

Peak current
------------

``tests/test_opamp1_peak.py`` runs the schematic opamp in its integrator with the mixer cell, a return-to-zero DAC and two IF tones at -6 dBFS each (a 0 dBFS envelope peak), 2048 clocks after 16 of start-up, at every corner (``jolif/peak.py``). The DAC resistors are the loop's, scaled with R0 + Ron of the corner, their ideal switches connect ``refp`` or ``refn`` (2.0 V or 0 V) from Ts/2 to Ts after each rising clock edge, and a comparator on the integrator's output, sampled on the clock, chooses the sign, so the loop is first order. The integration capacitor is the kit's MiM of the loop's 8.39 pF, and each output carries the second integrator's input resistance and 1 pF. Before any ratio is read, each tone must lie within 3 dB of the level that the declared full scale predicts. The figures are written to ``build/opamp1/peak.json``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least current over bias, xm5 / xm6 / xm7 / xm8
     - Peak output current, outp / outn (uA)
     - Swing, outp (V)
     - IM3 of the loop (dBc)
   * - tt
     - 0.38 / 0.40 / 0.98 / 0.98
     - 110.5 / 107.4
     - 0.24
     - -84.4
   * - ss_hot
     - 0.48 / 0.50 / 0.99 / 0.99
     - 91.8 / 89.5
     - 0.19
     - -88.0
   * - ff_cold
     - 0.26 / 0.28 / 0.98 / 0.98
     - 132.7 / 129.6
     - 0.33
     - -79.9

At tt and ss_hot every output branch keeps at least 30 % of its bias. At ff_cold the output nfets keep 25.9 % and 28.0 %, a listed miss (``miss:test:opamp1_peak_headroom_ff_cold``). The bench's peak of 133 uA exceeds the sizing's 97 uA, because current spikes on the ideal LO and DAC edges add to the currents that the sizing counts. The IM3 of the loop is read from the loop's converted charge with the quantisation error removed by a fitted two-tap response of the DAC, and it follows how far the output nfets dip. It lies above the first integrator's -92 dBc share at every corner, so the first integrator is not yet fit for the modulator's IM3 share with this class-A output stage.
