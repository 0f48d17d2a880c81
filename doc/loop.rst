Loop synthesis
==============

The loop is a third-order, single-bit, continuous-time loop with feedforward compensation. Three active-RC integrators carry the states, a passive capacitor network at the comparator input forms their weighted sum, and one resonator resistor from the third integrator's output into the second integrator places a pair of NTF zeros in the band. The return-to-zero DAC pulse opens on the falling edge of ``clk`` and closes on the next rising edge, so its duty is 0.5 and both its edges come from the clock. It starts 19.5 ns after the comparator samples, well after the 5 ns in which the latch output is valid. The full scale, the NTF, the loop's coefficients and every resistor and capacitor of the loop are chosen by ``jolif build`` in ``jolif/ntf.py``, ``jolif/loop.py`` and ``jolif/sizing.py``. Figures in this section were written by ``build/venv/bin/python -m jolif build designs/ifsdm.toml`` into ``build/loop/synthesis.json`` and ``build/loop/sizing.json`` unless another run is named.

Full scale
----------

0 dBFS is the declared full-scale IF input, 1.25 V differential amplitude, written in volts in ``designs/ifsdm.toml``. Every bench takes its levels from that value. When the design file has none, ``jolif build`` chooses the largest amplitude on a 50 mV grid for which each input pin stays 0.375 V above ``vss`` at the 0 dBFS peak (vcm = 1.0 V), which gives 1.25 V, and appends it to the design file.

The DAC-equivalent amplitude is Vdac = full scale / k, where (2/pi) Vdac / Rin = d Vref / Rdac for the input series resistance Rin (resistor and switch), the DAC resistance Rdac, the duty d and the differential reference Vref. ``refp`` and ``refn`` are centred on ``vcm`` at 2.0 V and 0 V, the widest reference that stays inside the supply.

NTF
---

``ntf.synthesize`` gives Butterworth and inverse-Chebyshev highpass NTFs of order 2 to 5 for an oversampling ratio and an out-of-band gain. Both come from the scipy prototypes with their gain constant set to 1, which makes the first impulse-response sample 1. The Butterworth NTF keeps every zero at z = 1 and its cutoff is searched for the gain. The inverse-Chebyshev NTF keeps its stopband edge at the band edge and its stopband depth is searched for the gain, which spreads the zeros over the band.

The single-bit loop is simulated by ``ntf.simulate`` in state space, many runs at once: x[n+1] = A x[n] + bu u[n] + bv v[n], y[n] = c x[n] + d u[n], v[n] = sign(y[n]). A limiter clamps a state after its update, and a run counts as unstable once a state reaches its bound or the quantiser input reaches 100. The peaks are taken before the clamp, so a limiter that conducts marks its run. ``ntf.ntf_model`` gives the loop of unit STF for an NTF alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Stimulus
     - Reading
   * - maximum stable amplitude (MSA)
     - a tone at bin 11 of 8192 clocks at 71 levels from 0.30 to 1.00 of the DAC amplitude
     - the highest level at and below which every run stayed bounded
   * - two-tone IM3
     - two tones at -6 dBFS each at bins 73 and 87 of 32768 clocks, eight fixed pairs of starting phases
     - the worse product against its nearer tone (``measure.im3_dbc``, Hann window), its power averaged over the eight runs
   * - quantisation noise
     - one tone at -6 dBFS at bin 37 of 16384 clocks
     - in-band power less three bins at the tone, against a sine at the DAC amplitude

Choice of gain and k
--------------------

The RC products of the loop move with the kit's resistor and capacitor corners. ``sizing.rc_factors`` reads them from the kit (``res_xhigh_po_0p35`` by an ngspice operating point, ``cap_mim_m3_1`` from its model parameters) as 1.294 at ss_hot and 0.749 at ff_cold against tt. Every rate of the loop is divided by the factor at each corner, so the resonator frequency moves as the factor's inverse.

For each out-of-band gain from 1.25 to 1.55 in steps of 0.05, the NTF is realised, scaled and simulated at the three corners with its limiters. A gain whose loop at some corner is not stable up to the scaling level, or does not leave its limiters within 256 clocks of an overload (``ntf.recovery``: a tone at -6 dBFS of a 0.7 full scale for 2048 clocks, at twice the DAC amplitude for 2048, then at -6 dBFS again), is unusable. For the others ``ntf.k_limit`` gives the largest k of the grid 0.55 to 0.85 (steps of 0.01) at and below which every corner keeps two -6 dBFS tones below -84.5 dBc and an MSA of at least -4 dBFS. The 0.5 dB inside the -84 dBc limit leaves room for the netlisted loop, whose values sit on the grid and whose input switch moves with the corner. ``ntf.choose`` takes the largest k that some gain reaches and then the largest gain that reaches it. A design that reaches no k is refused with its best figures. In one run the IM3 of a single-bit loop moves by about 2 dB rms with the tones' starting phases, so every figure is averaged over eight phase pairs, and a k counts only when every smaller k of the grid passes too.

At every usable gain ss_hot has the best IM3 and MSA of the three corners and is the last to leave its limiters after an overload, so on the design's own loop only the recovery can make it the limiting corner. ``tests/test_ntf.py`` builds the corner models of the design's gain and RC factors and runs ``ntf.choose`` on them at k = 0.60 with the recovery limit one clock below ss_hot's 18 clocks (14 at tt and 9 at ff_cold). The gain is refused for ss_hot alone, with ss_hot first or last among the corners, and chosen when ss_hot is left out.

.. list-table:: Gain table of the design (IM3 at the chosen k = 0.70)
   :header-rows: 1

   * - Gain
     - k
     - MSA tt / ss_hot / ff_cold
     - IM3 at k = 0.70, tt / ss_hot / ff_cold (dBc)
     - Clocks to leave the limiters after overload
   * - 1.25
     - none
     - 0.89 / 0.93 / 0.79
     - -84.0 / -85.6 / limiter
     - 13 / 18 / 6
   * - 1.30
     - 0.66
     - 0.87 / 0.91 / 0.78
     - -86.2 / -87.7 / -83.4
     - 12 / 17 / 8
   * - 1.35
     - 0.70
     - 0.86 / 0.92 / 0.77
     - -87.7 / -90.2 / -84.8
     - 14 / 18 / 9
   * - 1.40
     - 0.68
     - 0.84 / 0.91 / 0.73
     - -89.3 / -90.8 / -84.8
     - 15 / 22 / 11
   * - 1.45 to 1.55
     - none
     - ff_cold stable only to 0.68, 0.59 and 0.53 before scaling
     -
     -

The chosen NTF has an out-of-band gain of 1.35, zeros at z = 1 and at exp(+-j 0.042513) (173.2 kHz), and poles at 0.7382 and 0.8622 exp(+-j 0.26429). The full-scale ratio is k = 0.70, so Vdac = 1.7857 V. At the low gains the noise floor fills the IM3 bins, and at the high gains the ff_cold loop, whose rates are a third faster, loses stability first. The choice is cached in ``build/loop/synthesis.json`` under its inputs and the text of both modules. On this 8-core machine, with the gm/ID tables cached, ``time build/venv/bin/python -m jolif build designs/ifsdm.toml`` took 49 s (154 s of processor time) with the choice and 31 s (49 s) with the choice from its cache, the rest of the synthesis and sizing, the checks of the netlisted loop and the layouts included.

Continuous-time realisation
---------------------------

``loop.realise`` builds the loop in clock periods. The integrators form a chain with unit rates, each complex NTF zero pair at angle theta becomes the pole pair +-j theta of two integrators closed by a resonator entry, and an odd order leaves the first integrator alone at z = 1. The loop filter is linear in the comparator weights (feedforward) or the DAC weights (feedback), so one sampled pulse response per weight gives them by least squares against the loop filter 1/NTF - 1 over 2048 samples. Each response comes from an exact discretisation by one matrix exponential of the augmented state matrix over the pulse window. The invariant is that the sampled pulse response reproduces the NTF's loop filter within 1e-6 of its peak over at least 2048 samples. The tolerance was first written as 1e-7 and set to 1e-6 when the fifth-order cases read 1.3e-7 to 3.7e-7 from rounding, before any case had passed. ``tests/test_loop.py`` holds it for both topologies, both styles, orders 2 to 5 and duties of 0.5, 0.75 and 1.0. The design's loop misses by 3.9e-11. A resonator entry 0.1 % off passes a 40-sample comparison and fails the 2048-sample one, and a DAC of the wrong sense or a pulse over the whole clock fails. A pulse in the first half of the clock cannot be entered, so it is not tested.

``loop.discretise`` gives the sampled model of the realised loop with the input held over each clock and the DAC charge in its window. The simulation of that model and the simulation of the NTF's own loop of unit STF give SQNRs within 0.5 dB for a tone of 0.4 (``loop.check_sqnr``, 82.94 dB against 82.70 dB at gain 1.4 in ``tests/test_loop.py``).

The summing network is realised as a plain weighted sum of the three states with no reset. If its capacitors are precharged to ``vcm`` each clock, as the integrators' pending row plans, the comparator sees each state's change since the precharge instead, and the realisation must take that in.

The states are scaled for a tone at 0.7 of the DAC amplitude, near the full scale, at the corner where each swings most: the first to 0.3 of its linear swing (0.8 V a side, so 1.6 V differential) and the others to half of it. The first integrator is kept low because its swing sets the error of its virtual grounds under the DAC steps, which grows as C1 shrinks (74 mV differential with the first integrator at half its swing and C1 of 5.0 pF, enough to move the DAC charge of single pulses by 6 %). ``loop.peaks`` finds each state's largest value between the samples in 16 steps a clock. The summing weights are then normalised to a sum of 1, because the comparator sees only the sign. Limiters clamp the third state at 85 % and the second at 95 % of the swing, so the third limits first, and the first integrator stops at the opamp's swing. An MSA counts a level stable only while no state reaches its limit.

The plan scaled the states to 70 % of the swing at the maximum stable input. Scaled there, where the states run away, the loop's last summing weight grew to about half of the sum, and after an overload its clamped third state held the comparator: the loop did not leave its limiters at tt from an overload at the DAC level, nor at ff_cold from 0.9 of it (``tests/test_loop.py`` keeps that loop as a case). Scaled near full scale, it leaves them within 9 to 18 clocks of an overload at twice the DAC amplitude, and its states take at most 55 % of the swing at 0 dBFS. Scaled, the loop is

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value (per clock)
   * - input and DAC into x1
     - 0.11501
   * - x1 into x2, x2 into x3
     - 0.62101, 0.10039
   * - resonator, x3 into x2
     - -0.01800
   * - summing weights of x1, x2, x3
     - 0.50091, 0.21589, 0.28319

Passive values
--------------

The input and DAC resistor pairs share the -92 dB resistor noise budget at 27 C. Each pair adds 8kT/R of differential current noise in the band, so the in-band noise over the signal is 8kT B (1/Rin + 1/Rdac) Rin^2 / ((2/pi) Vdac)^2 / 2, and the full-scale definition ties Rdac to Rin. ``sizing.noise_resistances`` solves both. The budget is met at 27 C. At ss_hot, where the resistors are 16 % higher and the temperature 33 % higher, the same pairs reach about -90.1 dB, while opamp 1's share is sized at the hottest corner. The mixer is then sized for Rin, switch included (see Mixer cell ifsdm_mixer), and the DAC resistors take the input resistor's width so that the two track over the corners.

Each rate of the scaled loop is T/(RC) per unit of the 1.6 V differential swing, which fixes one element of each pair. The second and third integrators use 1 pF capacitors, the summing network 0.5 pF in all, and the loop's own resistors the 0.35 um ``res_xhigh_po``. Resistor lengths come from two ngspice operating points of the kit's model at tt, and MiM capacitors are squares from the kit's area and edge growth, every size on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Element (per side)
     - Value
     - Device
   * - input resistor and switch, Rin
     - 28.78 kohm
     - ``res_xhigh_po_2p85``, l = 39.4 um, and the mixer switch (w = 6.15 um, two fingers)
   * - DAC resistor, Rdac
     - 25.31 kohm
     - ``res_xhigh_po_2p85``, l = 35.315 um
   * - first integrator, C1
     - 8.39 pF
     - ``cap_mim_m3_1``, 64.605 x 64.605 um as one plate
   * - x1 into the second integrator, R2
     - 62.90 kohm
     - ``res_xhigh_po_0p35``, l = 8.56 um
   * - resonator, Rres
     - 2.170 Mohm
     - ``res_xhigh_po_0p35``, l = 294.34 um
   * - second and third integrators, C2 and C3
     - 1.00 pF
     - ``cap_mim_m3_1``, 22.21 x 22.21 um
   * - x2 into the third integrator, R3
     - 389.1 kohm
     - ``res_xhigh_po_0p35``, l = 52.81 um
   * - summing capacitors of x1, x2, x3
     - 250.5, 107.9, 141.6 fF
     - ``cap_mim_m3_1``, 11.04, 7.195 and 8.265 um squares

With the loop's capacitors (8.39 pF, 2 x 1 pF, 0.5 pF of summing capacitors) and opamp 1's 0.67 pF Miller capacitor, each side holds about 11.6 pF of MiM capacitance, 23 pF in all, against the plan's estimate of about 15 pF. Opamp 1 is sized with these values (see First integrator's opamp ifsdm_opamp1).

Checks of the netlisted loop
----------------------------

``sizing.built_loop`` builds the state matrix from the netlisted resistors and capacitors at a corner, with the input series resistance of the mixer's estimate there. ``sizing.check_built`` requires at every corner every pole on the axis (below 1e-4 per clock off it), an MSA of at least -4 dBFS, two-tone IM3 below the -84 dBc of the specification's stretch row at the chosen k, a recovery from overload within 256 clocks and no state above 70 % of its swing at 0 dBFS. At tt the resonator must sit within 0.5 % of the NTF zero, and the netlisted loop's sampled response within 1 % of the NTF's loop filter after the best positive gain. It reads 0.32 %. A resonator resistor 2 % long is refused by the first of these. ``tests/test_loop_sizing.py`` doubles the DAC resistor with the input held in volts: the input gain rises by 6 dB, the MSA falls by about 6 dB and the check refuses the loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - MSA
     - Two-tone IM3 at k = 0.70
     - Resonator zero
     - Quantisation noise at -6 dBFS
     - Recovery, largest swing at 0 dBFS
   * - tt
     - 0.86 (+1.79 dBFS)
     - -87.8 dBc
     - 0.04252 rad, 173.2 kHz
     - -89.7 dB
     - 14 clocks, 0.23
   * - ss_hot
     - 0.92 (+2.37 dBFS)
     - -90.0 dBc
     - 0.03288 rad, 134.0 kHz
     - -83.2 dB
     - 18 clocks, 0.16
   * - ff_cold
     - 0.77 (+0.83 dBFS)
     - -85.1 dBc
     - 0.05668 rad, 230.9 kHz
     - -85.6 dB
     - 9 clocks, 0.55

The quantisation noise misses its -92 dB budget at every corner (-89.7, -83.2 and -85.6 dB). At tt the NTF itself sets it: the ideal loop of unit STF at gain 1.35 gives -89.1 dB, and a gain of 1.5 would give about -94 dB, but the choice does not weigh the noise budget, and at 1.5 the ff_cold loop is stable only to 0.59 of the DAC amplitude. At ss_hot the resonator zero moves down to 134 kHz and every rate falls by the RC factor, which costs up to 6 dB more. ``tests/test_loop_sizing.py`` holds the budget as a listed miss.

``sizing.resonator_ac`` writes the loop filter with the netlisted kit resistors and capacitors and ideal opamps (a voltage-controlled source of gain 1e6 on each side, written from ``templates/loop_filter_ac.sp.j2``) and runs ``.ac`` from the DAC resistors to the comparator input at tt. The loop filter's gain peaks where 1/(1 + L) has its notch. The peak must lie within 0.5 % of the NTF zero and stand 40 dB above the ends of a sweep from 0.7 to 1.2 times the zero frequency, in 1999 points so that no point falls on the zero itself. It reads 173.222 kHz against 173.214 kHz, 79.3 dB deep. Each integrator leaks through 1 Tohm so that the operating point sits at ``vcm``; without it the kit resistors were linearised far from it and the second and third integrators dropped out of the response. The notch alone passes with a summing weight inverted, so a second sweep from 1 kHz to 10 MHz must have the shape of the realisation's c (sI - A)^-1 e1, each taken relative to its lowest frequency, within 0.5 dB and 5 degrees. It agrees within 0.003 dB and 0.11 degrees, and the first or third weight inverted or the second integrator's input crossed fails it. With the resonator resistors not crossed the feedback turns positive and the notch check fails.

Jitter
------

The jitter estimate of the chosen loop (see Clock jitter) is -84.79 dB for the DAC pulses at a duty of 0.5 and -89.99 dB for the LO transitions at full scale, -83.64 dB together, against a -85 dB budget for the DAC term at 50 % duty. The DAC term misses its budget by 0.21 dB, a listed miss.
