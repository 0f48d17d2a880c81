Design review
=============

The plan of the modulator was reviewed before any design work began. The
reviewers had no part in the plan and worked only from the requirements and the
plan itself. They looked for failures in normal operation, at limits, errors and
mode changes, and in the budgets, by reading and by short hand calculations
(discrete-time loop simulations, single-device ngspice operating points and
ngspice timing of small decks). Each finding was confirmed before the plan was
changed, and no limit, row, corner or fault was eased to close a finding.

First review
------------

Table 1 gives each finding with the fix carried into the plan and the test or
run of this project that covers it. The figures in its failing cases are the
reviewers' own calculations, not runs of this project.

.. list-table:: Table 1. First review of the plan
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0 dBFS at the DAC level, two tones at -6 dBFS each reach a 0 dBFS
       envelope peak, above the stable limit of the single-bit loop (about
       -1.75 dBFS at an out-of-band gain of 1.5). The ideal loop diverges
       within 650 to 1700 clocks, and a lower gain or clipping leaves IM3
       between -61 and -47 dBc. Limiting the third integrator could not lower
       the order, because the feedforward sum was formed at its output.
     - high
     - 0 dBFS is declared at k times the DAC-equivalent amplitude. The tool
       chooses k (about 0.8) and the out-of-band gain (about 1.3 to 1.4) so
       that the ideal loop holds two -6 dBFS tones below -84 dBc at every RC
       corner. The feedforward sum moves to a passive network at the
       comparator input, and limiters across C2 and C3 restore the loop after
       overload. Dynamic range is measured against the same full scale.
     - Discrete-time two-tone IM3 and MSA in ``jolif/ntf.py`` at every RC
       corner (not built yet). The ``twotone`` and ``stability`` benches at
       three corners (not built yet).
   * - R2
     - With the LO at fs/2 and its edges at a fixed phase, a charge error that
       is equal at both LO transitions only changes the DAC gain. The planned
       symmetric 1 ns overlap moved SNDR by about 0.2 dB, so that fault could
       not fail ``sndr_peak``. Only the difference between the two transitions
       folds the noise around fs/2 into the band. A one-sided 1 ns overlap
       limits SNDR to about 47 dB, and 50 ps to 100 ps of asymmetry limits it
       to 73 dB to 67 dB.
     - high
     - The overlap fault follows the overlapping LO scheme of
       *Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio
       Receivers*, section 4.3.3, in which one transition overlaps and the
       other keeps its gap. Its length is set from the SNDR the tool predicts.
       ``jolif/mixer.py`` computes the error of each transition and the
       alternating part, and bounds the rise and fall asymmetry allowed in
       the LO driver. The symmetric overlap stays as a listed case that is
       expected to miss.
     - Per-transition charge-error expressions in ``jolif/mixer.py`` against
       simulated DAC-charge integrals (not built yet). The ``modulator`` bench
       with the one-sided overlap fault ``lo_overlap_stretched``, and with the
       symmetric overlap listed as an expected miss (not built yet).
   * - R3
     - The resonator resistor was fed from the third integrator output, which
       also carried the feedforward sum, so it fed back the first and second
       states as well. The NTF zeros moved inside the unit circle (radius
       0.997) and in-band noise rose by 0.7 dB to 0.9 dB, which a 40-sample
       impulse-invariance comparison did not detect.
     - medium
     - The feedforward sum is formed in a separate network, and the resonator
       sees only the third state. ``jolif/loop.py`` models the topology as
       built, and impulse invariance is compared over at least 2048 samples.
     - Eigenvalues of the realised state matrix and an ``.ac`` notch check of
       the loop-filter netlist (not built yet).
   * - R4
     - With ``vcm`` at 1.65 V the mixer switches keep only about 0.25 V of
       overdrive at ss_hot, where the LO high level is 3.0 V. Ron rises from
       644 ohm at tt to 2.8 kohm, and a switch sized for -95 dB at tt gives
       about -80 dB at ss_hot before the voltage coefficient of res_xhigh_po
       is added. A bench with a fixed 3.3 V LO would hide this.
     - high
     - The switch is sized at ss_hot with the LO high level at that corner's
       supply, ``vcm`` is 1.0 V, and the ideal LO of the ``mixer_hd3`` bench
       swings to ``{vdd}``.
     - Built. ``tests/test_mixer.py::test_estimate_against_transient``
       compares the HD3 estimate of ``jolif/mixer.py`` with an ngspice
       transient of the schematic cell at tt, ss_hot and ff_cold, within
       3 dB, and the switch term alone at ff_cold. The ``mixer_hd3`` row of signoff checks the extracted cell at
       three corners, and the fault ``mixer_quarter_width`` must fail that
       row.
   * - R5
     - Run time did not close. A 30-inverter chain took 3.6 min per 2048
       clocks, one res_xhigh_po body costs about as much as six transistors,
       and the planned top (about 190 transistors and at least 10 bodies)
       would take 8 min to 16 min per run. About 25 runs of the top would not
       fit in 120 core-minutes of CI.
     - high
     - Recounted to about 19 run-equivalents. One 2048-clock run must take at
       most 3 min on one core, and the top is held to about 110 transistors and
       12 resistor bodies (one bent body per resistor arm, common-mode loops
       without resistors, capacitance-only extraction, one ``trnoise`` source
       per noisy pair). Own checks add no transistor-level run of the top to
       CI.
     - Timing proxy of the top, run before layout (``jolif/proxy.py``, see
       *Run time of the top*). It misses the budget at every corner, which
       stays under ``plan:check:run_time``. The seconds of each check, which
       CI already prints.
   * - R6
     - Every path of the feedforward loop passes integrator 1, so doubling
       its DAC resistor halves the full-scale feedback. A fault rebuild that
       regenerated the benches from the patched sizes would halve the dBFS
       scale with it, and ``msa_dbfs`` would still pass.
     - medium
     - Stimulus levels are taken from the full scale declared in volts,
       never from the sized resistors. A fault patch changes only the cell
       netlist and layout.
     - Built. The stimulus in volts comes from ``designs/ifsdm.toml``, and
       ``tests/test_faults.py`` checks that the patched build of
       ``mixer_quarter_width`` leaves every bench deck byte-identical. The
       ``first_resistor_doubled`` fault comes later (not built yet).
   * - R7
     - At 1.0 mW opamp 1 cannot deliver its peak output current. The DAC
       pulse, the input current at a 0 dBFS peak and the next-stage loads need
       115 uA to 125 uA per side at ss_hot, against about 116 uA left in a
       class-A output branch. The branch cuts off and slews on envelope peaks,
       which degrades IM3.
     - medium
     - Opamp 1 is sized from its peak output current with 30 % headroom at
       ss_hot, or given a class-AB output, at about 1.25 mW. The other shares
       are trimmed, and the total is stated at ff_cold with every share
       scaled (about 2.6 mW against 3 mW).
     - ``tests/test_opamp1_peak.py``: opamp 1 in its integrator with the
       mixer, a return-to-zero DAC and a 0 dBFS two-tone envelope at every
       corner. The output branches keep 30 % of their bias at tt and ss_hot
       and miss at ff_cold (26.9 %), where the bench's peak exceeds the
       sizing's. The power then exceeds the 1.25 mW share (1.51 mW at tt),
       so a class-AB output is still needed (listed misses).
   * - R8
     - The jitter share was optimistic. Each return-to-zero pulse has two
       independent edges, so 4.5 ps rms gives about 84.8 dB rather than
       86 dB. The noise total becomes -82 dB to -83 dB and the dynamic range
       about 81 dB at k = 0.8.
     - low
     - ``jolif/noise.py`` counts two edges per pulse plus the LO term, and the
       tool chooses the DAC duty and resistor values with it. ``make long``
       confirms the dynamic range at 8192 clocks.
     - Jitter estimate with two edges per pulse against a run of the
       behavioural model (not built yet).

Second review
-------------

A second review of the plan found the cases in Table 2 by reading the plan and
the specification, with nothing simulated. A rule that is not built yet stays on
the pending list (``signoff/pending``) under the key given.

.. list-table:: Table 2. Second review of the plan
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status and coverage
   * - 1
     - The feedforward sum is formed by capacitors at the comparator input,
       so nothing sets the DC level of the comparator inputs. In simulation
       the operating point fixes it, but on silicon the starting charge and
       junction leakage set it (1 pA on 200 fF drifts by 5 V/s). A bias
       resistor large enough to stay out of the loop places a high-pass pole
       inside the band.
     - high
     - Both plates of every summing capacitor are precharged to ``vcm`` on
       every clock after the decision. The plates away from the comparator
       are then connected to the integrator outputs before the comparator
       samples. The loop synthesis models this phase, and the device budget
       counts its switches.
     - Not built yet (summing network, built with the integrators). Pending
       under ``plan:cell:integrators``.
   * - 2
     - The maximum stable input is judged by bounded states, which the
       limiters guarantee even after third-order operation is lost.
       ``msa_dbfs`` could read 0 dBFS for a loop that lost noise shaping at
       -8 dBFS, and the ``first_resistor_doubled`` fault (the first
       integrator's DAC resistor pair at twice its value) could escape.
     - high
     - A step counts as stable only if no limiter conducts and every
       integrator stays within its planned linear swing (70 % of 0.8 V) for at
       least one full baseband period. ``msa_dbfs`` is the last step before
       the first step that fails.
     - Not built yet (``stability`` bench). Pending under
       ``ifsdm:spec:msa``.
   * - 3
     - A modulator that stays in a limit cycle after overload passes every
       row, because no row reads ``recovery_clocks``.
     - medium
     - Linear operation at -6 dBFS must return within 256 clocks after the
       overload step. Otherwise the ``stability`` bench prints no valid
       ``msa_dbfs``, so the ``msa`` row fails.
     - Not built yet (``stability`` bench). Pending under
       ``ifsdm:spec:msa``.
   * - 4
     - At an LO other than fs/2 (fs/4, for example) a charge error that is
       equal at both LO transitions falls on every second DAC pulse and folds
       the noise around fs/2 into the band. A bound on the alternating part
       alone (half the difference between the two transitions) reads zero.
     - medium
     - The specification reader refuses an LO frequency other than half the
       sampling rate. When the charge-error module is built, it will compute
       the error of each successive DAC pulse from both transitions for the
       given LO-to-clock ratio and bound the noise it folds into the band,
       symmetric part included.
     - Refusal built in ``jolif/spec.py`` and tested by
       ``tests/test_spec.py::test_lo_at_quarter_rate``. The general bound is
       not built yet, pending under ``plan:invariant:charge_errors``.

Review of the mixer cell
------------------------

The mixer cell was checked after it landed, by independent calculation (noise
referral, the baseband HD3 relation, the HD3 measurement on a known cubic) and
by a draw of seven mutations of the cell, its bench and its sizing (seed
20261219), each run through ``signoff run`` and the tests. Table 3 gives each
finding with its repair. The failing cases are that review's own runs and
calculations on the cell as it then stood (w = 4.05 um, one finger).

.. list-table:: Table 3. Review of the mixer cell
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The ``mixer_hd3`` post script never checked the fundamental. A record
       60 dB weaker printed the same HD3, and a weak linear record with 1 pA
       of noise printed -127 dB and passed the -80 dB row.
     - high
     - The deck carries ``vfs`` and ``rseries``, and the post script fails
       when the tone's charge per clock lies more than 3 dB from
       (2/pi) vfs / rseries times the clock period and the integrate-and-dump
       gain.
     - ``tests/test_measure.py``: records 6 dB and 60 dB low and 6 dB high
       fail, cases at 2.99 dB and 3.01 dB in both directions, a deck without
       either parameter or with a garbled one fails.
   * - M2
     - The mixer's IM3 for two -6 dBFS tones is its baseband HD3 plus 7 dB to
       8 dB, so the extracted -90.7 dB at ss_hot put about -83 dBc into the
       loop, above the -84 dBc stretch row.
     - high
     - The tool estimates the two-tone IM3 from the same series loop and
       sizes the switch for at most -92 dBc and -90 dB at every corner, the
       switch term alone included. The switch grew from 4.05 um to 7.1 um.
     - ``tests/test_mixer.py``: the two-tone estimate against a two-tone
       transient of the schematic cell at three corners (within 0.8 dB), and
       on a known cubic against the hand figure.
   * - M3
     - The rule that the switch term alone meets the bound was untested,
       because the fake estimates made both terms equal.
     - medium
     - ``mixer.passes`` holds the rule, tested apart from the search.
     - ``tests/test_mixer.py``: unequal switch and cell terms in both orders
       at both corners, each term just past its bound.
   * - M4
     - Guards without a failing case: the kit minimum and the 200 um cap of
       the switch search, ``fclk > 0``, the ``nskip`` and ``kbb`` floors, the
       ``harmonic > 0`` check, the switch law's range.
     - medium
     - A case just past each. The search stopped as soon as a doubled width
       passed the cap, without trying the cap itself, so its last step is now
       clamped to the cap.
     - ``tests/test_mixer.py`` and ``tests/test_measure.py``.
   * - M5
     - Extracted and schematic HD3 differed by 3.3 dB at tt while the notes
       named only the 0.2 dB at ss_hot.
     - medium
     - Runs of both netlists with each difference applied alone showed the
       simulator's error at the bench's reltol of 1e-5, up to 3.6 dB at tt
       for any change. At 1e-6 schematic and extraction agree within 0.1 dB
       at every corner, so the bench runs at 1e-6.
     - ``tests/test_mixer_studies.py``: the bench's tolerance against one ten
       times tighter, and the extracted resistor order, at every corner (both
       listed misses at ff_cold near -121 dB).
   * - M6
     - ``jolif build`` took 47 s on 8 cores for the mixer alone, because the
       width search swept the switch again at every step and corner.
     - medium
     - The search scales one swept finger per corner, the resistor values
       are cached, and the chosen width is swept directly to confirm. The
       build takes 12 s.
     - ``tests/test_mixer.py::test_scaled_law_against_a_direct_sweep``; the
       build time in the mixer notes.
   * - M7
     - A switch drawn without its guard ring passed sign-off, and the layout
       tests caught it only on synthetic sizes.
     - low
     - ``jolif/layout/guard_rings.py`` finds every MOS device of the built GDS and
       asks for a closed tap ring of its type around it, and CI runs it on the
       built mixer with one ring per switch.
     - ``tests/test_guard_rings.py``: drawn cases with a gap, a nick, the
       wrong tap type, no ring and a shared ring fail; the mixer with one
       ring removed or cut fails at that switch.
   * - M8
     - The LO-edge term and the noise share at hot corners were known only
       from unkept runs and a hand estimate.
     - low
     - A kept test of the LO-edge term at every corner, and ``.noise`` of the
       cell at every corner.
     - ``tests/test_lo_edges.py`` (the ss_hot case is a listed miss) and
       ``tests/test_mixer_studies.py``.
   * - M9
     - The estimate swept the switch at a constant length and ignored the
       drawn one, so a switch written at l = 1.0 um after sizing passed
       sign-off at -81.9 dB with the estimate unchanged.
     - medium
     - Every estimate takes its sizes from the sizing output, which records
       what its estimates were made for, and ``mixer.check`` refuses sizes
       changed after sizing.
     - ``tests/test_mixer.py``: l, w, nf, resistor length or width changed
       after sizing fail; a doubled length raises Ron about twice.
   * - M10
     - Sign-off held only the -80 dB row, so mutations that lose the sizing
       margin passed CI.
     - medium
     - A goal in ``signoff/ifsdm.toml`` holds the extracted figure to the
       -90 dB bound plus the 3 dB agreement, -87 dB. The limits are
       untouched.
     - The goal in every sign-off run, and a test that it matches the
       sizing's bound.
   * - M11
     - The bench's LO timing was checked by nothing, so LO transitions moved
       to the clock edges passed and read 0.5 dB to 1.6 dB better.
     - low
     - ``measure.check_lo_timing`` reads the deck's LO sources.
     - ``tests/test_benches.py`` on the committed deck, with decks moved to
       the clock edges, phases not half a period apart, overlapping, missing
       or garbled, which fail.

Review of the loop synthesis
----------------------------

The loop synthesis was checked after it landed (``jolif/ntf.py``, ``jolif/loop.py``, the loop part of ``jolif/sizing.py``, ``jolif/noise.py`` and their tests and notes) by one reviewer who had no part in it, by reading and by short discrete-time and ngspice runs of its own, which are not kept, on the design as it then stood (states scaled to 70 % of the swing at each corner's MSA, C1 of 8.19 pF). Table 4 gives each finding with its repair or the reason for none.

.. list-table:: Table 4. Review of the loop synthesis
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After 2048 clocks of overload and a return to -6 dBFS the loop never
       left its limiters: at tt from the DAC level up, at ss_hot from 1.2
       times it, at ff_cold from 0.9 times it. The clamped third state, with
       about half of the summing weight, held the comparator.
     - high
     - States scaled near full scale (0.7 of the DAC amplitude): the first to
       0.3 of its swing, the others to half. The choice refuses a gain whose
       loop does not leave its limiters within 256 clocks of an overload at
       twice the DAC amplitude at every corner, and the netlisted loop is
       checked the same way. The design's loop leaves them within 9 to 18
       clocks.
     - ``tests/test_loop.py``: the loop as it was built fails the recovery
       check, the present scaling passes it at every corner; refusals of the
       check's inputs. ``sizing.check_built`` at every build.
   * - L2
     - Scaled at the edge of stability, one 0.01 step of the MSA moved a
       coefficient 1.7 times, and at 0 dBFS the second and third states used
       3 % to 13 % of their swing.
     - medium
     - Same scaling as L1. The build records each state's share of the swing
       at 0 dBFS (at most 0.55, at ff_cold) and refuses more than 0.7.
     - ``tests/test_loop.py`` and ``tests/test_loop_sizing.py``.
   * - L3
     - The choice of k = 0.70 holds for one tone pair and one set of phases;
       other phase sets read -83.9 to -85.8 dBc at ff_cold and other tone
       pairs -82.1 to -90.2 dBc. The choice also spends the -84 dBc stretch
       row on the loop, where the plan's budget gives the ideal loop -90 dBc.
     - medium
     - Not repaired. The figure is the mean over eight fixed phase pairs of
       one tone pair, held 0.5 dB inside -84 dBc. The trade against the
       -90 dBc share is stated in the loop notes.
     - Weakness left; the ``twotone`` bench at three corners is the second
       source when the top exists.
   * - L4
     - The 2048-clock ``twotone`` bench cannot resolve the discrete-time
       IM3: at 2048 clocks the product bins' noise floor lies near -87 dBc
       at tt and -84 dBc at ff_cold, and single runs scatter by 12 dB.
     - medium
     - Not repaired. ``make long`` at 8192 clocks is planned for it.
     - Pending under ``plan:bench:long`` and ``ifsdm:spec:im3``.
   * - L5
     - The quantisation-noise miss was put down to the RC corners, while the
       ideal NTF at gain 1.35 already gives -89.1 dB at tt, and the choice
       never weighs the -92 dB budget.
     - medium
     - The miss's reason and the notes now say so. The choice is unchanged.
     - ``miss:test:quantisation_noise_budget``.
   * - L6
     - The ``.ac`` check of the loop filter passed with a summing weight
       inverted or the second integrator's input crossed. Its operating
       point also sat far from ``vcm``, which dropped the second and third
       integrators out of the response once the values changed.
     - medium
     - The integrators leak through 1 Tohm to fix the operating point, and
       a second sweep from 1 kHz to 10 MHz must follow the realisation's
       response within 0.5 dB and 5 degrees.
     - ``tests/test_loop_sizing.py``: the first or third weight inverted and
       the second integrator's input crossed fail; limits just past each.
   * - L7
     - The netlisted loop's check that its poles lie on the axis could not
       fail, and its resonator frequency was recorded but not compared.
     - low
     - The resonator at tt must lie within 0.5 % of the NTF zero, and the
       realisation's resonators are checked in the synthesis.
     - ``tests/test_loop_sizing.py``: a resonator resistor 2 % long is
       refused.
   * - L8
     - The synthesis cache ignored ``jolif/measure.py``, so a changed window
       returned the old choice.
     - low
     - The key holds ``jolif/measure.py`` and the numpy and scipy versions.
     - ``tests/test_loop.py::test_cache_key_follows_the_measurement_code``.
   * - L9
     - The doubled-DAC case reads -4.03 dBFS at tt, 0.03 dB past the limit,
       and -2.92 dBFS at ss_hot.
     - low
     - Not repaired; the fault is not planted yet.
     - Pending under ``plan:fault:first_resistor_doubled``.
   * - L10
     - A gain whose loop failed at one corner aborted the whole choice.
     - low
     - Such a gain is unusable, with its reason in the table.
     - ``tests/test_ntf.py``.
   * - L11
     - The tool does not refuse an input-gain error of the netlisted loop.
     - low
     - Not repaired: a refusal would stop the build of the quarter-width
       mixer fault, whose input gain moves by 0.86 dB at ss_hot. The figure
       is recorded at every corner and a test holds the design to 0.2 dB.
     - ``tests/test_loop_sizing.py``.
   * - L12
     - The test named for a pulse at the start of the clock used a pulse over
       the whole clock, and a pulse in the first half cannot be entered.
     - low
     - The test is renamed and the notes say what is tested.
     - ``tests/test_loop.py::test_a_full_clock_pulse_misses_the_target``.
   * - L13
     - Resistor noise is sized at 27 C and opamp 1 at the hottest corner.
     - low
     - Not repaired; the loop notes and the mixer notes state the corner of
       each.
     - Weakness left.
   * - L14
     - The -84 dBc IM3 limit was written in the code.
     - low
     - It is read from the specification's stretch row.
     - ``tests/test_loop_sizing.py::test_im3_limit_from_the_specification``.

Review of the run-time and noise plan
-------------------------------------

After the loop synthesis, opamp 1, the first integrator and the timing proxy landed, the plan was changed where the proxy's measurements and the loop's figures disagreed with it (run time in CI, noise sources, the loop choice, the summing network, the first integrator's linearity), and one reviewer who had no part in the change read the requirements and the changed plan for failures against the budgets. With it came a draw of seven mutations of what had landed (seed 20261220), each run through the tests and, where it touched the built cells, ``signoff run``. Five were killed by tests, and one survived both the tests and sign-off. Table 5 gives each finding with its fix and the test, run or later issue that covers it. T1 to T5 are carried mostly by the cells and benches still to come, and the draw's findings (D1 to D4) are repaired here.

.. list-table:: Table 5. Review of the run-time and noise plan
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The count of top runs left out the symmetric-overlap entry (24 units,
       not 21), and the per-run budget of 400 s was not reached: the proxy
       read 541 s at ff_cold scaled, and a direct run took 15 % more than its
       scaled figure.
     - high
     - CI runs 18 units of the extracted top. Each fault is caught by the
       cheapest row its cause reaches, and the top-level entries on ``im3``
       and ``sndr_peak`` run at a release. The per-run budget is a ratio
       against the present proxy kept as a fixed reference (at most 40 %,
       goal 25 %), with at most 80 time points a clock.
     - The reference in ``benches/reference/`` and ``python -m jolif.proxy
       --ratio``, which read 0.983 for the reference against itself at tt
       (doc/run_time.rst). The top's own ratio and the fault entries come with
       the cells of the next issues (integrators 2 and 3, the comparator,
       DAC logic and LO driver) and the modulator at schematic level, under
       ``plan:check:run_time``.
   * - T2
     - A single-bit loop's bitstream changes with reltol, so two single runs
       cannot choose the simulator settings: two baseline runs already
       differed by 2.5 dB in SNDR.
     - high
     - Mean SNDR and IM3 over four seeds and tone phases, within 1 dB or
       within the tight settings' own spread where larger, at every corner,
       outside CI. Noise sources are seeded ``trrandom`` sources, so a seed
       gives the same noise at every setting.
     - ``tests/test_proxy_noise.py`` (two runs of one seed give the same
       bitstream). The ``trtol`` study on the reference (doc/run_time.rst).
       The study on the schematic and extracted top comes with the
       modulator at schematic level, under
       ``plan:check:simulator_settings``.
   * - T3
     - The loop alone was allowed the whole -84 dBc stretch row: at
       k = 0.70 it reads -85.1 dBc at ff_cold, which with the mixer's and
       the first integrator's -92 dBc shares sums to -83.6 dBc. The dynamic
       range came to about 79.5 dB at tt and 77 dB at ss_hot.
     - high
     - k and the out-of-band gain are chosen with the loop's IM3 added in
       power to the mixer's estimate and the first integrator's measured
       IM3, below -84.5 dBc at every RC corner, and for the highest
       worst-corner dynamic range, with the slow corner's lever named.
     - The issue on the loop choice for the worst-corner dynamic range,
       under ``plan:spec:dynamic_range`` and ``plan:spec:im3_stretch``.
   * - T4
     - Opamp 1's IM3 in the peak bench (-84.4, -88.0 and -79.9 dBc) misses
       its -92 dBc share. The plan placed the peak current at ss_hot,
       although the bodies are lowest at ff_cold, and left out the summing
       capacitors' kick at the falling clock edge.
     - medium
     - The peak is taken at ff_cold with the kick. The output stage is
       chosen with its IM3 share in view, and what it adds is paid for by a
       named cut in the device and power tables.
     - The issue on the loop choice and the first integrator's IM3 share,
       under ``plan:check:first_integrator_linearity`` and
       ``miss:test:opamp1_peak_headroom_ff_cold``.
   * - T5
     - The planned linearity check could not read its reference: with the
       mixer in the bench an ideal opamp still reads -95 dBc at ss_hot, and
       in closed loop the tones cancel at the integrator's output.
     - medium
     - Only the replayed-bitstream bench stays. The share is the difference
       between the built and an ideal opamp in it, with the same input,
       bits, mixer and seed, referred to the input, and two ideal-opamp runs
       must agree below -110 dBc.
     - The same issue, under ``plan:check:first_integrator_linearity``.
   * - D1
     - Opamp 1's Miller capacitors written at half their area into the
       netlist and the layout after sizing, with ``miller.c`` in the record
       kept at 0.665 pF, passed every test and sign-off, because the opamp's
       checks sized afresh and never saw the built cell. Only the printed
       ``int1_charge`` stretch figure moved (0.51 to 3.2).
     - high
     - ``python -m jolif.layout.built`` holds every built cell's netlist and
       GDS against its sizing record (each device's w, l, nf and m, each
       resistor body and each MiM unit), and CI runs it after the build.
       Opamp 1's gain, unity-gain and phase-margin checks read the built
       netlist.
     - ``tests/test_built.py::test_miller_capacitor_halved_after_sizing_fails``
       and the cases one grid step off in either view.
       ``tests/test_opamp1.py``: the halved capacitors fall outside the phase
       margin's agreement at every corner. The unity-gain frequency rises
       1.5 times, not 2 (``miss:test:opamp1_halved_miller_unity_rise``,
       ``miss:test:opamp1_halved_miller_unity_ss_hot``).
   * - D2
     - ``pytest.approx`` with only ``rel`` keeps an absolute tolerance of
       1e-12, larger than the charges compared (about 1e-14 C), so a hand
       charge of -7.5e-15 C accepted a computed +1.4e-14 C in the gap,
       instant-commutation and bridge tests.
     - medium
     - Every comparison of charges, times and capacitances under about
       1e-8 takes ``abs=0``.
     - Each such case runs again with its expected figure's sign turned
       round, which must fail (``tests/signs.py``), in the charge-error,
       gm/ID, integrator, MiM array, loop sizing, measurement, noise, peak
       and proxy tests.
   * - D3
     - The NTF choice's rule that every corner holds was tested only by one
       synthetic ``k_limit`` case, so a choice that skipped ss_hot was caught
       by accident.
     - medium
     - A case on the design's own loop in which ss_hot alone limits the
       choice.
     - ``tests/test_ntf.py``: with the recovery limit one clock under
       ss_hot's 18 clocks the design's gain is refused at ss_hot alone, in
       either order of the corners, and chosen when ss_hot is left out.
   * - D4
     - Two mutants (the jitter estimate with the whole clock as its pulse,
       the peak bench's least current read as the greatest) were first
       stopped by strict listed misses turning into passes, and their own
       tests sat later in the run.
     - low
     - None needed. The draw found their own tests failing on them, and
       those tests are kept.
     - ``tests/test_noise.py`` and ``tests/test_opamp1_peak.py``. The two
       mutants were not run again for this table.
