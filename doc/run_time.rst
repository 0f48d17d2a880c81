Run time of the top
===================

Signoff runs the extracted top 18 times in units of one 2048-clock run with its start-up, and CI must end within 100 minutes on a machine with 2 cores. Machines differ in speed by about two times, so the budget of one run is a ratio against a kept reference deck, timed side by side with it on one machine at the same corner, and not a number of seconds. The top is not drawn yet. Its run time is measured on a timing proxy, ``ifsdm_proxy``, a schematic-level deck of the whole modulator that ``jolif/proxy.py`` writes from ``templates/proxy.sp.j2`` with the sizes of ``make build``. The proxy holds the cells drawn so far as they are sized, and every other part as a working transistor circuit of 5 V devices at its planned device count, so that ngspice meets the edges and the time-step control that the top will give it. The reference is this proxy as it stood when the budget was set, kept in ``benches/reference/`` (The reference).

.. list-table:: Run-time budget
   :header-rows: 1

   * - Budget
     - Value
   * - One 2048-clock run of the extracted top with start-up, at the worst corner
     - at most 40 % of the reference's CPU time at the same corner, side by side on one machine (goal 25 %)
   * - Time points per clock
     - at most 80

The proxy
---------

The mixer cell (``build/spice/ifsdm_mixer.spice``) and opamp 1 (``build/spice/ifsdm_opamp1.spice``) are included as built. The first integrator's capacitors C1 are ``cap_mim_m3_1`` at the sized side, and its DAC resistors, R2, Rres and R3 are ``res_xhigh_po`` bodies at the sized width and length, one body for each arm. C2, C3 and the summing capacitors are ``cap_mim_m3_1`` at their sized sides. The remaining parts are placed as follows:

* Opamps 2 and 3 are copies of the opamp 1 topology. Every mirror keeps its current density, so each width follows its current. The first stage takes a quarter of opamp 1's current, the outputs an eighth, and the reference and the common-mode sensing half. The Miller capacitor takes a quarter of opamp 1's area, which keeps the unity-gain frequency, and the nulling device is lengthened for the smaller output gm.
* The bias block copies the 10 uA at ``ibias`` into an NMOS mirror that sinks 5 uA from the reference of each of opamps 2 and 3.
* The limiters are one NMOS diode on each side, from the virtual ground of integrators 2 and 3 to the output, which clamps the output as it falls. Their thresholds are not designed. The third limiter is four times wider than the second.
* The summing network holds its far plates on the integrator outputs until the comparator has decided. Both plates of every summing capacitor are then held at ``vcm`` until the comparator resets on the falling clock edge, as the second design review asks.
* The comparator is a clocked latch with a PMOS input pair, which decides at any level of the summing nodes, and its outputs set a NOR set-reset latch whose output is ``out``.
* The DAC drives ``dp`` and ``dn`` to ``refp`` (2.0 V) and ``refn`` (0 V) while ``clk`` is low and to ``vcm`` (1.0 V) while it is high, so each pulse runs from Ts/2 to Ts. Two NOR gates and series PMOS pairs gated by ``clk`` and the data drive the switches.
* The LO driver is the NAND scheme of *Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio Receivers*, section 4.4.5. Each NAND output passes through its output buffer and one inverter to the other NAND, and an inverter makes the complementary input phase.

.. list-table:: Device counts of ifsdm_proxy (``proxy.PARTS``, checked by ``tests/test_proxy.py``)
   :header-rows: 1

   * - Part
     - Transistors
     - Resistor bodies
     - MiM capacitors
   * - mixer (built cell)
     - 4
     - 2
     - 0
   * - opamp 1 (built cell)
     - 19
     - 0
     - 2
   * - C1 and DAC resistors
     - 0
     - 2
     - 2
   * - opamp 2
     - 19
     - 0
     - 2
   * - opamp 3
     - 19
     - 0
     - 2
   * - R2, Rres, R3, C2, C3
     - 0
     - 6
     - 4
   * - limiters
     - 4
     - 0
     - 0
   * - summing network
     - 20
     - 0
     - 6
   * - comparator and latch
     - 21
     - 0
     - 0
   * - DAC logic and switches
     - 16
     - 0
     - 0
   * - LO driver
     - 18
     - 0
     - 0
   * - bias
     - 4
     - 0
     - 0
   * - total
     - 144
     - 10
     - 18

The proxy holds 144 transistors and 10 resistor bodies against the planned budget of about 110 transistors and 12 bodies. The opamps take 57 transistors and the summing network's precharge 20.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Form
     - Value
   * - IF input (``vip``, ``vin``)
     - sine on each pin around ``vcm``
     - 0.442 V per side, -3 dBFS of the declared 1.25 V full scale, at 12.8625 MHz (the LO plus bin 5 of 2048 clocks)
   * - input resistor pair (``vnin``)
     - Gaussian ``trrandom`` in series with ``inp``, ahead of the mixer
     - 8kTR at 27 C of the 28.78 kohm series resistance
   * - DAC resistor pair (``vndac``)
     - Gaussian ``trrandom`` in series with ``dp``
     - 8kTR at 27 C of 25.31 kohm
   * - opamp 1 input noise (``vnop``)
     - Gaussian ``trrandom`` in series with opamp 1's ``inp``
     - 13 nV/sqrt(Hz)
   * - ``clk``
     - PWL from ``noise.jittered_clock``, seed 1
     - 25.6 MHz, 100 ps ramps, 4.5 ps rms on every edge, first rising edge at Ts/2
   * - ``lo``
     - PWL from ``noise.jittered_clock``, seed 2
     - 12.8 MHz, 100 ps ramps, 4.5 ps rms on every edge, transitions 3Ts/4 after the rising edges of ``clk``
   * - supply, references, bias
     - fixed sources
     - ``vdd`` = ``{vdd}`` from ``kit.model_header``, ``refp`` 2.0 V, ``refn`` 0 V, ``vcm`` 1.0 V, 10 uA sunk at ``ibias``

The noise densities are placeholders of the right form until the noise sizing is checked against ``.noise``. The input level stands near the peak-SNDR level until the tool chooses that level.

Noise sources
-------------

Every noise source is a Gaussian ``trrandom`` source of zero mean, and the deck states its seed in ``.options seed=1``. A source holds each sample for a step T, so for a one-sided density N its samples take an rms of sqrt(N/(2T)), and its density stays flat well inside fs. The following was found from ngspice 45 itself on small decks, each kept as a test in ``tests/test_proxy_noise.py``:

* ``.options seed`` fixes the draw. Two runs of one seed give the same samples, and another seed gives others. ``trnoise`` does not repeat under the option (the listed miss ``proxy_trnoise_seed``).
* The source holds each sample until the next, and the time point on a change still reads the sample before it. ``trnoise`` interpolates between its samples.
* Every sample change is a break point. A resistor run for 1 us with a 100 ns largest step takes 25 accepted time points without a source, and 103, 234 and 454 with a sample every 50, 20 and 10 ns, the same as ``trnoise``.
* The draw follows the break points, not the time steps. Under ``reltol=1e-4``, ``trtol=1`` and ``reltol=1e-2``, ``trtol=50`` an RC deck takes different points and sees the same samples, so a seed gives the same noise at every setting.
* Two grids whose instants meet stop the run. With the DAC and opamp sources on a grid of Ts and the input's on Ts/4, ngspice stops at 3Ts with a time step too small, so every source of a deck shares one grid, and ``proxy.noise_sources`` refuses a deck that does not.

``proxy.noise_sources`` also refuses a ``trnoise`` source, a ``trrandom`` source that is not Gaussian with zero mean and a positive rms and step, and noise without exactly one integer seed. ``proxy.deck`` applies it to every deck that it writes.

A source ahead of the mixer is commutated with the IF current. A sample held across an LO transition is taken with both signs, so a source held for a clock from the falling clock edge reaches baseband about 6 dB low. The deck therefore keeps one of two grids (``Settings.noise``). Their cost was read by ``PYTHONPATH=. build/venv/bin/python -m jolif.proxy --corner tt --lever LEVER`` under ``taskset -c 4-7``, at load averages of 6 to 11, and the counts of time points do not depend on the load.

.. list-table:: Noise grids, accepted time points at tt with reltol 1e-3, 2 ns steps and KLU, 128 clocks after 32 of start-up
   :header-rows: 1

   * - Grid (``--lever``)
     - Samples
     - Input resistors' source
     - Accepted time points per clock
   * - none (``combined_no_noise``)
     - no noise source
     - none
     - 101.7
   * - ``quarter`` (``combined``, the reference)
     - every Ts/4 from 0
     - ahead of the mixer, in series with ``inp``
     - 119.5
   * - ``clock`` (``clock_noise``)
     - every Ts from 3Ts/4
     - behind the mixer, between its ``outp`` and ``g1p``
     - 104.5

On the quarter grid the instants at 0, Ts/4 and Ts/2 of each clock fall inside the 100 ps ramps of ``clk`` and ``lo``, 30 to 51 ps from the nearest PWL corner, because the corners carry the jitter of their edges. The instant at 3Ts/4 lies more than 9 ns from any corner. No instant lands on a corner, so each is a break point of its own, and the grid adds 17.8 accepted points a clock, about 4.5 a sample change. The clock grid changes once a clock at 3Ts/4, where no edge falls, and adds 2.9 points a clock. An exact landing on an existing break point cannot be written, because the edges are jittered and two instants that meet in ngspice's arithmetic stop the run (above). The clock grid holds its samples across the LO transitions, so it takes the input resistors' noise behind the mixer, where the loop takes it without commutation.

``tests/test_proxy_noise.py`` draws the reference's three sources for 131072 clocks (1024 bins in the band) in ngspice, integrates each over every clock where the loop takes it, and reads its density in the band. The input source is commutated at the switch instants of a short proxy run at tt, where the switches open 0.2 to 0.3 ns and close 0.5 to 0.6 ns after the middle of an LO transition. Each source reads within 0.5 dB of its density, a source at twice or half its rms fails, and the input source held for a clock from the falling clock edge reads between 5.5 and 7 dB low. The same holds for the sources of the clock grid behind the mixer, while the input source of that grid, commutated as if it sat ahead of the mixer, reads more than 20 dB low, because each of its samples is held across an LO transition near its middle. Two runs of the proxy with one seed give the same bitstream and the same waveforms to the last digit, and another seed moves the states.

The reference
-------------

``benches/reference/proxy.sp`` is the proxy of 2048 clocks after 32 of start-up with ``reltol=1e-3``, a time step and a largest step of 2 ns, KLU and trap, the combined settings of Levers. ``benches/reference/generate.py`` wrote it from ``templates/proxy.sp.j2`` and ``benches/reference/sizes.json``, the design's sizes that it took from ``make build`` with ``--sizes-from-build`` (C1 of 8.386 pF, R2 of 62.90 kohm, Rres of 2.170 Mohm, R3 of 389.1 kohm, 144 transistors and 10 resistor bodies). Against the combined deck that the proxy wrote before (``--lever combined --clocks 2048``), the three noise sources are Gaussian ``trrandom`` sources of the same rms on the same Ts/4 grid, drawn from ``.options seed=1``, where they were ``trnoise`` sources, and the title line names the generator. Nothing else changed, and the deck takes about the 120 accepted time points a clock of the combined runs in Levers. The file holds no model lines. The command writes ``kit.model_header`` of the corner after the title line, so one file serves every corner. ``tests/test_reference.py`` checks that the generator still writes the kept file from the kept sizes and that the file, with each corner's model lines, is the proxy deck of that corner, so a change of the template that would move the reference fails there.

A deck is timed against the reference by::

    PYTHONPATH=. build/venv/bin/python -m jolif.proxy --corner CORNER --ratio DECK

The deck takes the reference's form. It begins with a title line, holds no ``.lib``, ``.temp``, kit ``.include`` or ``vdd`` parameter, runs one ``tran`` and prints ``rusage`` with ``tranpoints`` and ``traniter``, and its noise sources pass ``proxy.noise_sources``. A relative ``.include`` is read from the deck's own folder. Both decks run at once on one ngspice thread each, under a limit of 7200 s (``--max-seconds``), and the command prints for each deck its CPU seconds, its time points per clock, its accepted time points per clock and its Newton iterations per point, and the ratio of the deck's CPU seconds to the reference's. Time points are ngspice's ``tranpoints``, which count the rejected points too, over the simulated clocks (the ``tran`` stop time over Ts). Newton iterations per point are ``traniter`` over ``tranpoints``. The command refuses, with exit code 2 and a message, a deck or reference that it cannot read, a corner that does not exist, a run that fails or passes its time limit, and an ``rusage`` block that it cannot parse. It writes ``build/proxy/ratio_CORNER/result.json``.

.. list-table:: The reference against itself at tt, 2048 clocks after 32 of start-up (``--corner tt --ratio benches/reference/proxy.sp``)
   :header-rows: 1

   * - Deck
     - CPU (s)
     - Time points per clock
     - Accepted time points per clock
     - Newton iterations per point
   * - ``--ratio`` deck
     - 632.0
     - 134.03
     - 119.44
     - 3.73
   * - reference
     - 642.9
     - 134.03
     - 119.44
     - 3.73

The run was made under ``taskset -c 4-7`` on an 8-core machine that other work shared, at a load average of 10.5, and printed a ratio of 0.983. Both runs took the same points and iterations, so the 1.7 % between their seconds is the machine's spread. The reference runs at 119.44 accepted points a clock (134.03 with the rejected ones), against the 80 of the budget.

trtol on the reference
----------------------

The reference was run at tt with ``trtol`` 7 (ngspice's default, the reference itself), 20 and 50 and with noise seeds 1 to 4 by::

    PYTHONPATH=. build/venv/bin/python -m jolif.proxy --corner tt --trtol 7 20 50 --seeds 1 2 3 4

which sets ``seed`` and ``trtol`` in the reference's ``.options`` line, runs four decks at once (``--workers``), reads each bitstream's SNDR and tone level and the loop check of ``proxy.check_loop``, and writes ``build/proxy/trtol_tt/result.json``. The runs were made under ``taskset -c 4-7`` on an 8-core machine that other work shared, at load averages of 7 to 11. Each seed gives the same noise at every ``trtol`` (Noise sources).

.. list-table:: trtol at tt, 2048 clocks after 32 of start-up, four seeds each, mean and range
   :header-rows: 1

   * - trtol
     - Time points per clock
     - Accepted time points per clock
     - Newton iterations per point
     - CPU (s)
     - SNDR (dB)
     - Loop check passed
   * - 7
     - 134.1 (134.0 to 134.1)
     - 119.5 (119.4 to 119.5)
     - 3.73
     - 676 (660 to 685)
     - 78.1 (77.5 to 79.3)
     - 4 of 4
   * - 20
     - 106.7
     - 99.0
     - 3.85
     - 576 (572 to 581)
     - 77.3 (76.3 to 79.0)
     - 4 of 4
   * - 50
     - 88.6
     - 86.1
     - 4.25 to 4.27
     - 521 (510 to 532)
     - 50.8 (31.9 to 73.0)
     - 0 of 4

The tone reads -2.78 dBFS in every run at ``trtol`` 7 and 20. ``trtol=20`` takes 17 % of the accepted points and 15 % of the CPU time away and keeps the loop check, with a mean SNDR 0.8 dB under the reference's, inside the spread of 1.9 dB that the seeds give at ``trtol=7``. At ``trtol=50`` the comparator missed 7 to 11 of the 2048 decisions in every run, the loop check failed, and the SNDR fell to 31.9 to 73.0 dB, so ``trtol=50`` is not a setting for the benches. No setting that keeps the loop comes down to 80 time points a clock.

Runs
----

The runs of this section and of Levers were made before the reference was kept, with ``trnoise`` sources on the quarter grid, which draw other noise in every run. Each run holds 32 clocks of start-up and 128 timed clocks. The operating point holds the six integrator outputs at ``vcm`` (``.ic``), because the integrators have no DC path, and ngspice is free from the first time point. The baseline settings are those of the opamp 1 peak bench, the project's loop bench so far, with ``method=trap``, ``reltol=1e-4``, a time step and a largest step of 0.5 ns and the default sparse solver. Every run uses one ngspice thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``). The seconds are ngspice's own transient time and the CPU time of the ngspice process. A run of 2048 clocks after the same start-up is scaled from the transient time by clock count, with the parse, the operating point and the output kept as measured.

The figures were made with the sizes of the loop as it stood before its states were scaled near full scale (C1 of 8.19 pF, R2 of 246.5 kohm, Rres of 1.855 Mohm, R3 of 455.2 kohm, opamp 1's outputs at 128 uA), which leaves the device and body counts as they are. They were made on an 8-core machine that other work shared, each run next to at most one other timed run of the proxy and, at times, the short runs of ``tests/test_proxy.py``. The load average over the minute before each run is given with it. Two runs at tt of the deck as it stood before the ``.ic`` line was added read 81.7 s and 71.1 s of transient time at load averages of 1.3 and 9.0 with the same number of time points, so differences under about 15 % are not significant. Each figure was made from the repository's root after ``make build`` by ``PYTHONPATH=. python -m jolif.proxy --corner CORNER --lever LEVER`` with the project's Python, which writes ``build/proxy/CORNER_LEVER_128/result.json``.

.. list-table:: Baseline, 128 clocks after 32 of start-up (``--lever baseline``)
   :header-rows: 1

   * - Corner
     - Load average
     - Transient (s)
     - CPU (s)
     - Time points per clock
     - 2048 + 32 clocks (s)
   * - tt
     - 5.7
     - 83.0
     - 84.2
     - 261
     - 1080
   * - ss_hot
     - 5.5
     - 83.0
     - 84.5
     - 249
     - 1080
   * - ff_cold
     - 9.5
     - 89.0
     - 90.3
     - 273
     - 1158

Every baseline run passed the loop check of ``proxy.check_loop``. In each of the 128 timed clocks the clock arrived, both comparator outputs were low before the rising edge and exactly one rose after it, ``lop`` and ``lon`` rose once a clock between them with no time point at which both stood above half the supply, and the bitstream toggled.

.. list-table:: The loop in the baseline runs
   :header-rows: 1

   * - Corner
     - Decisions
     - Ones
     - Toggles
     - Peak state x1, x2, x3 (V, differential)
     - Least output margin to a rail (V)
   * - tt
     - 128
     - 45
     - 82
     - 0.315, 0.072, 0.099
     - 0.83
   * - ss_hot
     - 128
     - 46
     - 85
     - 0.378, 0.161, 0.139
     - 0.82
   * - ff_cold
     - 128
     - 46
     - 81
     - 0.394, 0.081, 0.091
     - 0.79

The scaling was checked at tt by two runs of 2048 clocks after the same start-up (``--corner tt --lever baseline --clocks 2048``), which also read the bitstream's SNDR in the 200 kHz band and its tone level (``proxy.record_figures``, Hann window, the tone on bin 5).

.. list-table:: Runs of 2048 clocks at tt
   :header-rows: 1

   * - Lever
     - Load average
     - Transient (s)
     - CPU (s)
     - Time points per clock
     - Scaled from 128 clocks (s)
     - SNDR (dB)
     - Tone (dBFS)
   * - ``baseline``
     - 8.7
     - 1082
     - 1085
     - 261
     - 1080
     - 77.2
     - -2.77
   * - ``baseline``
     - 3.7
     - 1057
     - 1060
     - 261
     - 1080
     - 79.7
     - -2.76
   * - ``combined`` (see Levers)
     - 3.7
     - 455
     - 456
     - 120
     - 396
     - 80.8
     - -2.78

The first run was made before ``proxy.record_figures`` was written, and its two figures were read by that function from the bits that the run recorded. Every run held 2048 decisions, 1023 or 1024 ones and 1322 to 1355 toggles, with peak states under 0.35, 0.10 and 0.11 V and no LO overlap. The tone reads 0.23 dB above the -3 dBFS applied. The SNDR of the two baseline runs differs by 2.5 dB because their noise differs (see Limits of the proxy). The proxy's noise amplitudes are placeholders and its parts are not designed, so these figures say that the loop runs, not what the modulator will reach.

Levers
------

The levers of the plan were tried one at a time at tt against the baseline. ``reltol=1e-3``, the 2 ns step and KLU were then taken together at every corner, leaving out gear, which takes more points, and ``interp``, which only thins the output.

.. list-table:: Levers at tt, 128 clocks after 32 of start-up
   :header-rows: 1

   * - Lever (``--lever``)
     - Change from the baseline
     - Load average
     - Transient (s)
     - Time points per clock
     - 2048 + 32 clocks (s)
   * - ``baseline``
     - none
     - 5.7
     - 83.0
     - 261
     - 1080
   * - ``gear``
     - ``method=gear``
     - 4.0
     - 110.9
     - 329
     - 1443
   * - ``reltol_1e-3``
     - ``reltol=1e-3``
     - 8.4
     - 48.3
     - 162
     - 629
   * - ``max_step_2n``
     - time step and largest step 2 ns
     - 6.9
     - 77.5
     - 229
     - 1009
   * - ``klu``
     - ``.options klu`` (ngspice 45 here is built with KLU)
     - 6.9
     - 86.8
     - 261
     - 1131
   * - ``interp``
     - ``.options interp``
     - 8.8
     - 72.4
     - 261
     - 943
   * - ``shared_reference``
     - fewer gates, with opamps 2 and 3 mirroring opamp 1's reference and no bias block (138 transistors)
     - 6.8
     - 71.3
     - 261
     - 929
   * - ``plain_resistors``
     - the 10 bodies replaced by plain resistors of the corner's value (a measure, not a design)
     - 9.7
     - 52.4
     - 260
     - 682
   * - ``no_noise``
     - the three ``trnoise`` sources left out (a measure, not a design)
     - 7.9
     - 85.7
     - 253
     - 1115

``reltol=1e-3`` removes 38 % of the accepted time points and is the only option that helps beyond the spread. The 2 ns step removes 12 % of the accepted points but is rejected more often. Gear takes 26 % more points. KLU, ``interp`` and the shared reference leave the number of points as it is and read within the spread. Resistor bodies are already one per arm. Replacing the ten of them by plain resistors saves 37 % of the time, about as much as 85 transistors would at the proxy's cost per device, so one body costs about eight transistors here. The noise sources cost nothing measurable.

.. list-table:: Combined, ``reltol=1e-3``, 2 ns steps and KLU (``--lever combined``)
   :header-rows: 1

   * - Corner
     - Load average
     - Transient (s)
     - CPU (s)
     - Time points per clock
     - 2048 + 32 clocks (s)
   * - tt
     - 9.0
     - 30.4
     - 31.8
     - 120
     - 396
   * - ss_hot
     - 8.2
     - 35.4
     - 36.6
     - 118
     - 461
   * - ff_cold
     - 7.4
     - 41.5
     - 42.8
     - 122
     - 541

The combined runs passed the loop check at every corner. A direct run of 2048 clocks at tt (``--corner tt --lever combined --clocks 2048``) took 456 s of CPU time, 15 % above the figure scaled from 128 clocks, and read an SNDR 1.1 dB above the second baseline run, inside the 2.5 dB between the two baseline runs (Runs of 2048 clocks at tt). Whether ``reltol=1e-3`` keeps the signed-off benches accurate at 68 dB must still be shown on the extracted top.

Test suite
----------

The pytest suite must end within 8 minutes on 2 cores, which holds 960 CPU seconds. ``make test`` runs it on pytest-xdist with one worker for each core the process may use, hands out whole files with the long ngspice studies first, and builds the design once a session for every test that needs it. ``jolif.ngspice.workers`` shares the cores among the workers, so each ngspice run keeps one thread.

.. list-table:: The suite on 2 cores, each a fresh clone with an empty HOME, ``/usr/bin/time -v taskset -c 0,1 make test``
   :header-rows: 1

   * - Commit
     - Cases
     - pytest (s)
     - CPU (s)
     - Machine
   * - ``eb4fb8e``, one ngspice run a test at a time
     - 1612 passed, 33 xfailed
     - 1927
     - 3249
     - other work on the other six cores
   * - ``3ff8d1e``, shared build and pytest-xdist
     - 1953 passed, 36 xfailed
     - 1178
     - 2301
     - quiet

Single ngspice runs of the tests' own decks, one to a quiet core and timed by the CPU time of the ngspice process, took 170 CPU seconds (the opamp 1 peak bench, 2048 clocks, one corner of three), 44 to 50 (the ``mixer_hd3`` bench, each corner), 62 to 79 (its reltol 1e-7 references at ss_hot and ff_cold) and 39 (the slow LO drive at tt). With the IM3 runs, the fault build and the session's build they come to about 1,600 CPU seconds, more than the budget holds. No deck has been shown not to need its length, because the peak headroom is a minimum over 2048 clocks and the HD3 and IM3 figures are read at the bins of 1024-clock records, so none was shortened and the suite misses its budget (``plan:check:run_time``).

Limits of the proxy
-------------------

* The top is not drawn, so its ratio against the reference is not measured. The reference itself takes about 120 accepted time points a clock at tt, 1.5 times the 80 of the budget. No row, corner, sample, fault or clock count was cut.
* ngspice 45 on this machine does not repeat a ``trnoise`` draw. Two runs of the same deck with ``.options seed=1``, or with ``set rndseed`` in ``.spiceinit``, give different noise, while ``trrandom`` sources repeat with the option (``tests/test_proxy.py``, a listed miss). The runs of Runs and Levers therefore differ in their noise from run to run, although not in their number of time points.
* The quarter grid holds a sample across each switch instant for the LO driver's delay, and the density of the input source where the loop takes it was read with the delays of tt only.
* The ``trtol`` study ran at tt alone and on one tone. The settings study of the plan, with four seeds and tone phases at every corner and then on the extracted top, is not run.
* Before the ``.ic`` line was added, the combined settings at tt settled the operating point with the outputs of opamp 2 beyond the rails, the bitstream never toggled and the loop check refused the run.
* Opamps 2 and 3, the comparator, the limiters, the DAC switches and the LO driver are working circuits, not designs. Their stability, offset, thresholds and timing were only seen to let the loop run. In an exploratory run at tt that is not kept, the series PMOS switches of the DAC dropped about 30 mV at ``refp``, which the loop takes as a DAC gain error.
* The loop realisation of ``jolif/loop.py`` does not model the precharge of the summing network (``plan:cell:integrators``).
* ``tests/test_proxy.py`` renders the deck and makes its short runs from ``tests/cases/proxy/sizes.json``, the design's sizes as ``tests/cases/proxy/generate.py`` took them, which give the same deck as the build's files today. The timed runs of Runs and Levers take the build's files, and the reference its own sizes.
