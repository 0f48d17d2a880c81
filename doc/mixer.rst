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

The input series resistance, switch included, comes from the loop synthesis (see Loop synthesis): the input and DAC resistor pairs share the -92 dB resistor noise budget, which at the 1.25 V full scale and k = 0.70 (a DAC-equivalent amplitude of 1.7857 V) gives 28.78 kohm per side. The tone comes down with the commutation gain 2/pi, while the white noise current of each resistor passes with its full density, so the two sides add 8kT/R in the band. The switch's on-resistance at tt is taken out of that figure before the resistor length is set, and the resistor and switch are chosen again until neither moves.

The resistor width is the narrowest that keeps the resistor's own HD3 term 20 dB below the specification's limit at every corner. The switch width is the smallest multiple of 50 nm (or the kit minimum of 0.42 um) that meets two bounds at every corner, with the LO high level at each corner's supply:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Reason
   * - HD3 at full scale
     - -90 dB
     - 10 dB below the -80 dB limit
   * - IM3 of two tones at -6 dBFS each
     - -92 dBc
     - the mixer's share of the IM3 budget against the -84 dBc stretch row

Both the switch's own term and the whole cell must meet each bound. The switch and the resistor have opposite signs, and asking the switch term to meet the bounds alone keeps the design from resting on their cancellation. The IM3 bound is the binding one, because the switch's I|I| law puts its IM3 about 8 dB above its baseband HD3.

The width search scales one swept finger of 5 um to each trial width, because the single-finger law scales with width, so each corner is swept once for the whole search. The chosen width is then swept directly, with its own finger count, and stepped up until the direct law meets both bounds. At the chosen width of 6.15 um (two fingers of 3.075 um) the scaled law reads Ron 2.8 %, 3.4 % and 3.1 % below the direct one at tt, ss_hot and ff_cold and the switch terms within 0.85 dB, in a run of ``mixer.scaled_estimates`` against the build's estimates that is not kept. ``tests/test_mixer.py::test_scaled_law_against_a_direct_sweep`` holds them to 3 % and 1 dB, so it is a listed miss (``miss:test:scaled_law_against_a_direct_sweep``); the direct sweep sets the width. Every estimate takes its sizes from the sizing output it describes, and the sizing output records the values its estimates were made for, so ``mixer.check`` refuses sizes changed after sizing.

The schematic switches carry the drain and source areas and perimeters that the layout draws (``nfet_junctions`` in ``jolif/geometry.py``), the same figures that the extraction reports. Without them the schematic's ``ap`` and ``an`` nodes hold almost no capacitance while both switches are off in the LO gap, and ngspice's time step stalled at the end of an LO edge at tt with the present switch.

HD3 and IM3 estimate
--------------------

One side of the mixer is the input resistor in series with the on-switch, driven by the IF tone against an ideal virtual ground. The switch law is the static current of the kit device against the voltage across it, swept in ngspice with the source at ``vcm`` and the gate at the corner supply. Its odd part holds the channel's cubic term and an I|I| term from the lateral field, and the latter dominates for small switches, so the swept law is used whole rather than a Taylor series around zero. The resistor law is R0 (1 + rho2 V^2) across the body, where rho2 = bp2 bq2^2 Efac^2 / 2 follows from the expansion of the kit model's voltage coefficient for small V, and R0 is the kit model's resistance at the corner. The series loop is solved on a phase grid of 256 points, and the third Fourier coefficient of the current gives HD3 at IF.

Commutation multiplies the IF current by a square wave whose third harmonic is a third of its fundamental. The tone at the LO frequency plus the baseband frequency comes down with the fundamental, and its third harmonic with the LO's third harmonic, so baseband HD3 is the IF figure less 9.54 dB.

The even part of the switch law cancels between the two sides in the output current, but the second harmonic that it leaves in each side's current passes through it again and adds to the third, so the estimate keeps the whole law.

For IM3 the same loop is solved with two tones of -6 dBFS each on bins 9 and 10 of a 512-point grid. The products at 2fa - fb and 2fb - fa come down with the LO's fundamental, as the tones do, so the worse of the two against its tone is the baseband IM3 without correction. For a cubic law the IM3 of two tones at half the amplitude is 3/4 of the IF HD3 at full amplitude, 7.0 dB above the baseband HD3, and the tests check both relations on a known cubic.

Bench mixer_hd3
---------------

The bench holds the cell with an ideal virtual ground at ``vcm`` on both outputs and an ideal LO that swings to ``{vdd}`` with 20 ps edges and a 20 ps gap, its transitions 3Ts/4 after the clock edges. It runs at a reltol of 1e-6, because at 1e-5 the figure moved by up to 3.6 dB at tt with any small change of the netlist (see *Extracted against schematic*). The IF tone is the declared full scale, on the LO frequency plus bin 4 of a 1024-clock record (100 kHz), after 16 clocks of start-up. The post script integrates the differential output current over each clock period, as the first integrator does, and reads HD3 from a coherent Hann-windowed spectrum of the 1024 charges.

Before it prints HD3, the post script checks that the tone arrived. The deck carries the declared full scale ``vfs`` and the series resistance per side that the sizing aims at, ``rseries`` (the 28.78 kohm noise bound, which no fault patch of the sizing changes). The tone's charge per clock must lie within 3 dB of (2/pi) vfs / rseries times the clock period and the integrate-and-dump gain at the tone. In the run folders of ``signoff run signoff/ifsdm.toml``, read again with ``measure.run_levels``, the extracted cell's tone lies 0.01 dB, -1.30 dB and +1.46 dB from that level at tt, ss_hot and ff_cold, because the resistors move with the corner. ``tests/test_benches.py`` reads the committed deck and checks the LO timing: both phases at 2/fclk, half an LO period apart, never overlapping, each transition's middle 3Ts/4 after a clock edge within 1 ps, and the high level at ``{vdd}``.

The ideal LO keeps the bench on the cell's own static distortion. Real edges and a real gap add a term that depends on them rather than on the switch law. ``tests/test_lo_edges.py`` runs the bench's stimulus on the schematic cell with LO edges of 0.1 ns and a 0.2 ns gap against the ideal LO at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 ns edges, 0.2 ns gap (dB)
     - Ideal LO (dB)
   * - tt
     - -110.3
     - -114.1
   * - ss_hot
     - -103.2
     - -103.1
   * - ff_cold
     - -103.4
     - -132.9

At tt and ff_cold the edge term stands well above the cell's static term. At ss_hot it does not stand 3 dB above it, so that case is a listed miss (``miss:test:lo_edge_term_at_ss_hot``). The term belongs to the LO driver, which must bound it, and it stays on the pending list under ``plan:cell:lo_driver``.

Results
-------

Sizes from ``make build`` on ``designs/ifsdm.toml``:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Switches
     - ``nfet_g5v0d10v5``, w = 6.15 um, l = 0.5 um, two fingers, each switch in a closed p-tap ring
   * - Resistors
     - ``res_xhigh_po_2p85``, l = 39.4 um, one body with one bend
   * - ``vcm``
     - 1.0 V
   * - Cell
     - 518.31 um2 (``signoff run signoff/ifsdm.toml``)

Estimates at the declared full scale from ``make build`` (``build/mixer/sizing.json``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron (ohm)
     - R0 (kohm)
     - HD3 switch / resistor / cell (dB)
     - IM3 switch / resistor / cell (dBc)
   * - tt
     - 541
     - 28.24
     - -106.6 / -110.4 / -114.9
     - -98.5 / -103.3 / -105.4
   * - ss_hot
     - 982
     - 32.45
     - -100.2 / -110.4 / -103.2
     - -92.2 / -103.3 / -94.7
   * - ff_cold
     - 349
     - 24.00
     - -110.4 / -110.4 / -139.9
     - -102.3 / -103.3 / -119.2

With the LO of the ``mixer_hd3`` bench (20 ps edges and 20 ps gaps) the switches see gaps of 44.9 ps, 46.6 ps and 43.1 ps at tt, ss_hot and ff_cold, and each transition moves -0.031 %, -0.056 % and -0.019 % of the pulse charge, most of it the switch node's -2 a Cp x. With 0.1 ns edges and 0.2 ns gaps the figures are -0.010 %, -0.026 % and -0.003 %, because the longer gap lets the switch node relax through Rin. Both transitions are equal in either LO, so the alternating part is zero and the errors are a DAC gain change.

Bench charge_errors
-------------------

``templates/charge_errors.sp.j2`` holds the mixer cell and opamp 1 in the first integrator, with the MiM integration capacitors, the next stage's load, the DAC resistors of the corner switched by ideal return-to-zero switches from ``refp``, ``refn`` and ``vcm``, ``ibias`` and the input at ``vcm``. The LO is a PWL pair with its own gap, or overlap, at each transition. The DAC signs run +, +, -, - so that each transition meets pulses of both signs and the integrator stays near ``vcm``. ``charge_errors.deck`` takes the cells as text, so the extracted first integrator can take their place. Every case runs against the same deck with lop held high, and the error of each window (from one pulse's start to the next) is the differential half of the difference of the charges into the two capacitors, against the held run's pulse. Each capacitor's own figure is kept beside it and differs from the differential half by up to 0.28 % of the pulse (ff_cold, 2 ns gap), but only the differential half enters the loop. The run holds 8 measured clocks after 2 clocks of start-up at a reltol of 1e-5, about 2 s per run. Before it reads a charge, ``charge_errors.read`` checks that each DAC resistor carries its pulse within 5 % with the right sign, that each capacitor takes it within 20 %, that the virtual grounds part by less than 0.1 V, that the outputs stay off the rails and that both LO phases sit at their levels between the transitions.

Two cases are run at every corner, with 20 ps LO edges. In the first the rising transition overlaps by 0.5 ns (LO gap -0.5 ns) and the falling one keeps the bench's 20 ps gap. In the second the rising transition has a 2 ns gap, long enough that the input resistor's lost leak outweighs the switch node's charge, and the falling one overlaps by 0.2 ns. Expressions against the bench, each transition in % of the pulse charge per side, from ``build/venv/bin/python -m pytest tests/test_charge_errors.py`` (``build/mixer/charge_errors_bench.json``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Rising, expression / bench
     - Falling, expression / bench
     - Alternating, expression / bench
   * - tt
     - 0.5 ns overlap rising
     - -1.398 / -1.462
     - -0.0307 / -0.0355
     - -0.684 / -0.713
   * - tt
     - 0.2 ns overlap falling
     - +0.0769 / +0.0837
     - -0.684 / -0.734
     - +0.380 / +0.409
   * - ss_hot
     - 0.5 ns overlap rising
     - -1.497 / -1.561
     - -0.0558 / -0.0668
     - -0.721 / -0.747
   * - ss_hot
     - 0.2 ns overlap falling
     - +0.0980 / +0.0987
     - -0.659 / -0.690
     - +0.378 / +0.394
   * - ff_cold
     - 0.5 ns overlap rising
     - -1.304 / -1.193
     - -0.0192 / -0.0180
     - -0.642 / -0.587
   * - ff_cold
     - 0.2 ns overlap falling
     - +0.0688 / +0.0763
     - -0.706 / -0.701
     - +0.387 / +0.389

The comparison holds each transition to 25 % of the bench's figure plus 2e-5 of the pulse charge. Every transition agrees within 17 %. The overlaps agree within 10 % and the 2 ns gaps within 10 %. The 20 ps gaps, where the switch node's charge dominates, read 13 % and 17 % low at tt and ss_hot and 6 % high at ff_cold. The expressions leave out the channel charge of the switches, which also depends on x and is the likely remainder there. At the time the expressions were written (C1 of 8.19 pF), the bench's figure for the 0.5 ns overlap at ff_cold differed between pulses of opposite sign by 0.13 % of the pulse (12 % of the error), which a linear half circuit cannot show. The tests require an expression scaled by 2 or by 0.5, and one with its transitions swapped, to fail the comparison at every corner and case, and a half-driven DAC, a dead LO and an opamp without bias to fail the bench's own checks. The comparison on the extracted first integrator follows below.

The pair's cross coupling matters. The same half circuit with plain gate-drain capacitors put the 0.5 ns overlap 39 % (with the gm/ID tables' figures) and 44 % (with the op point's) above the bench at ff_cold, and the virtual ground's impedance at its resonance near 100 MHz 27 % below ngspice's ``.ac`` of opamp 1's integrator deck (848 ohm against 1155 ohm). With the cross coupling it follows that ``.ac`` within 2 % from 100 kHz to 10 GHz at ff_cold. Those runs were made with scripts that are not kept.

Extracted first integrator
^^^^^^^^^^^^^^^^^^^^^^^^^^

The signoff bench ``int1_charge`` (``benches/int1_charge.py``, ``templates/int1_charge.sp.j2``) runs the same two cases on the extracted ``ifsdm_int1`` at the corner that signoff gives. The cell is instantiated whole with its own DAC switches and drivers. Ideal PWL logic with 30 ps edges at the corner's supply drives ``up``, ``down`` and ``zero`` from the sign sequence of the schematic bench, with ``zero`` asserted in the first half of each clock. The bench applies ``refp`` = 2.0 V, ``refn`` = 0 V, ``vcm`` = 1.0 V, 10 uA sunk at ``ibias``, zero input, the schematic bench's LO and its next-stage load. Each case holds 4 measured clocks after 2 clocks of start-up, which gives every transition one pulse of each sign.

The charge of each window is read from the voltage across the integration capacitors (``sumn`` to ``outp`` and ``sump`` to ``outn``) at the pulse starts, times C1 as extracted. That C1 is the 32 MiM units at the kit's area figure for the corner plus the wiring capacitance that Magic reports between the same nets, 8.757 pF at tt against 8.383 pF for the MiM devices alone (4.5 % more). The 18 fF from each summing node to the other output is counted as well. C1 cancels in the relative errors and sets only the stimulus check. Before it reads a charge, the bench checks that ``up``, ``down`` and ``zero`` sit at their levels within 5 % of the supply in both halves of every clock, that each side's charge is the deck's pulse charge within 10 % with the right sign, that the virtual grounds part by less than 0.1 V, that the outputs stay 0.2 V off the rails and that the LO sits at its levels. The held run's steps read 0.953, 0.967 and 0.935 of the pulse charge at the least at tt, ss_hot and ff_cold.

Expressions against the extracted cell, each transition in % of the pulse charge per side, from ``signoff sim signoff/ifsdm.toml int1_charge --corner CORNER`` (``tests/fixtures/int1_charge``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Rising, expression / extracted
     - Falling, expression / extracted
     - Worst ratio
   * - tt
     - 0.5 ns overlap rising
     - -1.398 / -2.003
     - -0.0307 / -0.0711
     - 0.511
   * - tt
     - 0.2 ns overlap falling
     - +0.0769 / +0.0748
     - -0.684 / -0.939
     - 0.269
   * - ss_hot
     - 0.5 ns overlap rising
     - -1.498 / -1.988
     - -0.0558 / -0.122
     - 0.511
   * - ss_hot
     - 0.2 ns overlap falling
     - +0.0980 / +0.0806
     - -0.659 / -0.851
     - 0.224
   * - ff_cold
     - 0.5 ns overlap rising
     - -1.304 / -1.363
     - -0.0192 / -0.0353
     - 0.373
   * - ff_cold
     - 0.2 ns overlap falling
     - +0.0688 / +0.0619
     - -0.706 / -0.740
     - 0.099

The worst ratio is the greatest disagreement of a case over its two transitions, divided by the bench's figure plus four times the 2e-5 floor, so that it stays at or below 0.25 exactly when the comparison passes. The extracted cell does not reach the comparison's 25 %. Its overlaps read 4 % to 43 % above the expressions and its 20 ps gaps up to 2.3 times them, while the 2 ns gaps agree within 22 %. The same bench on the schematic cell (``--schematic``, tt) reads -1.498 % and -0.749 % for the two overlaps and has a worst ratio of 0.124. Note that the held run's virtual grounds part by 25.6 mV at the transitions in the extracted cell at tt against 21.9 mV in the schematic cell, so a linear share of the overlap error would take 17 % of it. Adding the extracted wiring of the summing nodes (about 270 fF per side in the half circuit, the pair's gate-drain wiring and the C1 wiring) to the expressions' half circuit moves the tt overlap only from -1.398 % to -1.481 %, and the rest of the difference has not been traced. The bench row ``int1_charge`` is a stretch row in ``signoff/ifsdm.toml``, so signoff runs the bench at every corner and prints its missed figure, and the failing comparison is a listed miss (``miss:test:extracted_agrees_with_the_expressions``). Expressions scaled by 2 or by 0.5, or with their transitions swapped, fail the comparison on the extracted figures at every corner and case, and a deck with ``up`` never asserted or with ``refn`` at ``vcm`` fails the stimulus checks (``tests/test_int1_charge.py``). Each corner takes 20 s to 26 s for its three runs.

Folded noise
------------

``charge_errors.folded_noise_db`` bounds the noise that the per-pulse errors fold into the band. The errors of successive pulses (``mixer.pulse_errors``, at the design's LO-to-clock ratio) are repeated in their order, their mean, a DAC gain change, is taken off, and the rest multiplies the bitstream of the chosen loop at tt for a tone at -6 dBFS (16384 clocks). The error enters at the loop's input, so its in-band power against a sine at the DAC amplitude is the noise it adds. An alternating part of a multiplies the bits by a (-1)^n and brings down the noise near fs/2, about a 64th of the bits' power times the NTF's gain near fs/2 squared, which the tests hold within 3 dB. ``jolif build`` writes the figures into ``build/mixer/charge_errors.json`` (``folding``):

.. list-table::
   :header-rows: 1

   * - LO
     - Folded noise, tt / ss_hot / ff_cold (dB)
   * - bench LO, 20 ps edges and gaps, alike at both transitions
     - below -300 (rounding only)
   * - 0.5 ns overlap at the rising transition
     - -55.8 / -55.4 / -56.4
   * - 2 ns gap rising, 0.2 ns overlap falling
     - -60.9 / -61.0 / -60.8

A one-sided overlap of 0.5 ns therefore holds the SNDR near 55 dB, and an LO that treats both transitions alike folds nothing. For a -100 dB share the alternating part may be at most 4.2e-5 of the pulse charge, which is the bound the LO driver must meet.

Smallest gap
------------

The switch phase g + 2 e threshold/V stays positive at every corner for LO gaps above -2 e times the least ratio of threshold to LO high level, 0.578 at ff_cold. With 20 ps edges the smallest gap is -23.1 ps, and with 0.1 ns edges -115.6 ps (``make build``, ``smallest_gap_s``). Measured between the 50 % points of the edges, these are -3.1 ps and -15.6 ps, so an LO whose phases cross at their 50 % points keeps every switch pair off together. The threshold is extrapolated from strong inversion, and the weak conduction below it is not counted.

Comparison with Example 4.2
---------------------------

Example 4.2 of *Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio Receivers* gives relative charge errors of 0.045 % in the overlap and 0.004 % in the gap, phases of 200 ps each, a ratio of 11.25 (21.0 dB). Its text calls the difference about 40 dB, which its own figures do not give. The book's gap error holds only the input resistors' lost leak, so the figures of this design below take out the instant commutation's switch-node term. With 200 ps phases and ideal LO edges (``make build``, ``book``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Overlap (%)
     - Gap (%)
     - Ratio
   * - book
     - 0.045
     - 0.004
     - 11.25 (21.0 dB)
   * - tt
     - -0.745
     - +0.0161
     - 46.2 (33.3 dB)
   * - ss_hot
     - -0.701
     - +0.0227
     - 31.0 (29.8 dB)
   * - ff_cold
     - -0.769
     - +0.0134
     - 57.2 (35.1 dB)

The book normalises to its own clocking, so only the ratio is compared, and it is not used as a pass mark. Here the overlap loses charge and the gap gains it. The example's switch resistance is missing from the copy of the book at hand, so the difference between the ratios is not traced further.

Build time
----------

``time build/venv/bin/python -m jolif build designs/ifsdm.toml`` on an 8-core machine took 47 s (93 s of processor time) before the width search used the scaled law, when every bisection step swept the switch at every corner and the resistor was simulated anew at each step. It takes 12 s (16 s of processor time) with one reference sweep per corner, cached resistor values and a direct sweep of the chosen width.
