Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand on the plan, the kit's process data and its model cards, and reported only
faults that they could show. The plan carries every fix below. Each serious finding has a run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With V+ read as the gate voltage of the pMOS that carries I+, the linearised half-LPF has a
       pole at +1/tau and runs to a rail within 348 us.
     - serious
     - V+ is the source-gate voltage across a capacitor returned to vdda, so I+ grows with V+.
     - ``make block BENCH=lpf_step`` (a +1 nA differential step must settle to +1 nA with
       tau = 348 us at tt); the step and ac benches of the channel.
   * - 2
     - A long sg13_lv nMOS diode at I-tau sits at a few millivolts when hot, so its copy carries
       many times I-tau and CF runs far above 2400 Hz.
     - serious
     - Sub-nanoamp lines are pMOS; every diode-connected and translinear device keeps Vgs and Vds of
       4 UT or more at ff_hot; nMOS sinks are series stacks of short devices.
     - ``make block BENCH=bias`` at every corner (line ratios to iref, Vgs over UT of each diode);
       ``make block BENCH=env`` (smallest translinear gate; the envelope's maximum cell keeps 2.9 UT at
       ff, 70 C, listed in signoff/pending); the ac
       bench at ff_hot.
   * - 3
     - With consecutive extrema, the nominal resonator reads 0.495 against the 0.5 limit and b = 21
       fails.
     - serious
     - ring_ratio is the second peak above the final value over the first (0.25 nominal), with the
       final value the mean of the last 1 ms.
     - step bench at every corner; unit test of the measurement on an analytic step
       (zeta = 0.218 reads 0.246 for both polarities, a record with a missing peak fails).
   * - 4
     - The tone is applied before enable, so the wake run has no silent part; a rise taken from an
       assumed pedestal passes early at ff_hot or never settles at ss_cold.
     - serious
     - t_env is taken on the envelope current itself, against the mean of the last 1 ms of a run of
       6 ms or more after enable. Only the tone bench uses the rise, against its own silent segment.
     - wake bench at every corner; unit test of the settling measurement (synthetic rise with
       ripple, a doubled rise, a short record and a garbled file).
   * - 5
     - After activity the capacitors keep their quiescent voltages, so the output copies keep
       drawing 13.7 nA at ff_hot in power-down; an unprecharged smoother needs 11 ms.
     - serious
     - act low clamps every filter and smoother capacitor to vdda; the smoother is precharged too.
     - pd bench, started from the state that 1 ms of activity with the tone leaves; wake bench,
       started from power-down.
   * - 6
     - From capacitors at vss a class AB pair needs 14 to 16 ms to reach Iq, against a first bound
       of 10 ms.
     - serious
     - Precharge is the normal path; the startup row bounds the abnormal one at 30 ms from either
       rail.
     - startup bench at every corner, from vss and from vdda.
   * - 7
     - The vdda-domain complements sit high in power-down, so each inverter's nMOS leaks up to
       1.5 nA at ff_hot.
     - minor
     - Stacked pull-downs in every vdda-domain driver; power-down counted path by path.
     - pd bench at ff_hot; ``make block BENCH=ctl CORNER=ff_hot``.
   * - 8
     - Precharge replicas left on would add 90 nA and bring active power to 261 nW.
     - minor
     - Replicas draw current only while pre_en is high, and each is built from the unit fingers of
       the taps it copies.
     - power bench at tt; ``make block BENCH=lpf_step`` prints the capacitor level at the end of
       precharge against its resting level at each corner.

Review of the first cut
-----------------------

The first cut changed the architecture (class A log-domain halves behind geometric-mean
splitters, and an envelope that re-splits the differential output), so it was reviewed again by
working the changed circuits by hand, reading the netlists, benches and measurement code, reading
waveforms of the step, wake, power-down and compression runs, and running the benches off the
three corners. Findings 15 and 17 belong to the real-number model and the datasheet, which take
each LPF's parameters as loaded in the core; neither is built yet, and both stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Each splitter node sits 4.4 UT below vdda at ff_hot and the k and s mirror stacks sit at
       different drains, so a common-mode sink raises LPF1's gain at rest, b runs near 23, and the
       output compresses by 1 dB at 16 to 23 mV: 53.3 dB of dynamic range at ff_hot.
     - serious
     - The splitter diode takes its gate from a pMOS follower on s, so s sits a follower drop
       lower. Each k and s mirror has two cascodes, and a pMOS cascode on vq holds the k taps near
       the voltage of s.
     - ``make block BENCH=lpf_step CORNER=ff_hot`` (7 nA of common tap current, final_common_na);
       the core_ac block bench prints splitter_headroom_ut at ff_hot and at ff, 70 C, 1.08 V; the
       dr bench at every corner on the extracted core (dynamic_range row), which also needed the
       splitter wiring drawn short (doc/notes/layout-splitter-wiring.md).
   * - 10
     - The leaves took w and l from parameters of their caller and LPF2's splitter carried m on a
       subcircuit, so netgen could not compare the core.
     - serious
     - Literal sizes in separate LPF1 and LPF2 leaves, capacitors as separate instances, no m on
       any subcircuit. The drawn core keeps the schematic's finger widths, because short nMOS
       fingers of 0.15 to 1.2 um differ in threshold and LVS compares only total width.
     - LVS of coch_core in signoff/core.toml; the ``core_capacitor_half`` fault.
   * - 11
     - The quiescent output current spread 0.40 to 6.7 times its nominal over 30 samples (sigma
       of its logarithm 0.55), hidden because offset_pct divided by each sample's own current.
     - serious
     - offset_pct divides by the design Iq (0.4 Iref at the run's temperature). The level-shift
       sinks are gone, the Iq sinks are 16-high stacks of 1.2u/0.13u, and each Iq line is a copy
       of its sink finger for finger.
     - offset bench, 30 samples at ss_cold: the offset_sigma row and the project row iq_spread
       (sigma of ln of Iq over the design Iq); tests/test_offset.py.
   * - 12
     - At the test tone the envelope rose 7.7% over its pedestal, so a run without the tone
       already sat inside the 1 dB band and the envelope row passed with a dead detector.
     - serious
     - The envelope's re-split runs at Iu/4, so the rectified tone dominates the pedestal. t_env
       is taken on the rise over a second transient without the tone in the same deck.
     - wake bench at every corner (t_env_ms and the ratio of the rise to the no-tone pedestal,
       the no-tone record from its own ngspice process); tests/test_wake.py (known answer,
       swapped records, missing, short or garbled no-tone record).
   * - 13
     - With the channel off, the ideal reference sink pulled iref to -1.27 V, a state that
       silicon never has.
     - serious
     - The PTAT current reaches iref through a cascoded mirror of kit nMOS on its own bench
       supply.
     - wake bench (it wakes from the state after a 20 ms power-down sleep pass, which is written
       whole at 150 us and checked against the rails within 10 mV); pd bench (current with the
       reference on and the channel off).
   * - 14
     - Newton guesses fitted as a quadratic in vdd sent ss at 1.32 V to ff_hot's guess and the ac
       bench into a dead state.
     - serious
     - Every bench that needs the active operating point takes its guess from a power-on
       transient through precharge in the same run; the fitted guesses are retired. With the
       extracted core, and at ss_cold, Newton needs up to 5000 iterations from that guess (itl1).
     - ac, dr, step, tone, power, wake and pd benches at every corner; ``make crossings`` runs the
       ac at ss, 0 C, 1.32 V (which needs an 8 ms settling pass on the extracted core) and at ff,
       70 C, 1.08 V; doc/crossings.md also holds the supply sweep at tt.
   * - 15
     - Power grows with level through the b taps (about 410 nW at the tt compression input).
     - minor
     - Power against input level belongs in the datasheet, from the model with a transistor spot
       check.
     - ``make model-curves`` (doc/model_level.png: model at tt with transistor spot checks at 2.8,
       14 and 35 mV, 228, 412 and 809 nW); doc/datasheet.md.
   * - 16
     - The splitters' Iq sinks hung far above the drain at which vbn is set, so the lines ran 21%
       to 36% above PTAT when hot.
     - minor
     - Each LPF has its own Iq line whose sinks copy it through the same cascode pair; the
       envelope's Iq sink is a cascoded nU copy of the vbn diode.
     - ``make block BENCH=lpf_step`` (ratio_g1 and ratio_g2 against PTAT), the bias and env block
       benches at every corner.
   * - 17
     - The core's loop gain and second time constant depart from the section's (29 and 1.4 tau).
     - minor
     - The model takes tau1, tau2 and b from each LPF as loaded in the core.
     - The model bench at every corner (block runs on the extracted core with its b loop opened;
       cf_err_pct 3.53, 3.19 and 3.76 at tt, ss_cold and ff_hot); the datasheet's response plot
       shows the model beside the extracted core.
   * - 18
     - The test tone sat at 2 kHz, the 4 CF tone followed the CF tone without silence,
       compression was taken on resistor loads, start-up ran only with every capacitor at one
       rail, and most of the figures' code had no test.
     - minor
     - The tone sits at the CF of an ac pass in the same deck (tone, power, wake, pd); each tone
       of the selectivity bench follows its own silence; compression is taken with the diode
       loads of the next stage; start-up adds a case with the p lines at vss and the n lines at
       vdda, each case an ngspice process of its own.
     - the benches at every corner; tests/test_measure.py has a known answer for every bench's
       figures. On the extracted core at ff_hot the split start-up case swings through LPF2's
       splitter for about 2 ms before it settles (doc/notes/core-startup-splitter-swing.md).
   * - 19
     - ienv dipped to -0.2 nA at the bias_en edge, and coch_ctl drew 15.4 nA while active at
       ff_hot.
     - minor
     - A switch gated by pre holds the envelope's output copy off through precharge. The active
       current was gate current of the act-driven footers, not driver leakage, so the footers are
       0.15 um wide.
     - wake bench waveform; ``make block BENCH=ctl CORNER=ff_hot`` (active_na 0.93 nA, was 15.4).

Review of the release candidate
-------------------------------

The channel was reviewed again before any release, by reading the circuits, the layout script, the
extraction, the benches, the measurement code, the model, the sequencer and the documents, and by
running benches off the three corners. The findings below are those that the operating point, the
loops and the cost of CI answer; the others wait for the layout, envelope and document work and are
not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - In the split start-up at ff_hot on the extracted core, LPF2's splitter nodes and vq swung at
       about 107 kHz for 1.7 ms and the run got through only at vntol = 10 uV; no run showed the
       common-mode loops stable.
     - serious
     - The swing is a relaxation of LPF2's vq: with the b taps at 30 to 50 times Iq2 the k
       cascode on vq drives the k taps into triode, and the pair's gates couple s2 back into vq,
       which only the reference diode holds. Nine cap_cmim units (10.7 pF) from vq to vdda removed
       it, but were withdrawn because vq then recovered from power-down so slowly that the wake's
       envelope settled in 4.27 ms at ss_cold; the swing stays in signoff/pending.
     - startup bench (still at vntol = 10 uV) at every corner; the loops bench (5% common-mode
       steps of the transconductor's, LPF1's, LPF2's and the envelope's splitters and of the bias
       bank's shifter, at rest and under a 30 mV tone at CF, steps of 0.2 us or less, ten ring-ratio
       rows of 0.5 or less) at every corner; ``make overload`` (with the capacitor in place, no
       splitter swing at ten times the compression point, and the envelope's recovery of 3.45 and
       3.89 ms against 3 ms is listed in signoff/pending).
   * - 22
     - Every bench ran an 8 ms power-on transient before its analysis, Newton still needed gmin
       stepping off the corners, and the state with no current in the core that it landed in was
       never shown to be one the circuit rests in.
     - serious
     - That state is ngspice's transient fallback with the supplies at 0 V: from every node at
       0 V the channel reaches its live state within 2.71 ms at ss_cold and 2.02 ms at ff_hot, and
       no loop of the core has a solution without current, so no start-up aid was added. Newton
       fails on the envelope and the bias lines rather than landing anywhere, and reaches the
       PRECHARGE state; the ac, dr, step and loops benches and the CF pass of tone, power, pd and
       wake take their live point from that operating point, 1.5 ms of SETTLE and the operating
       point from there. The offset samples read the end of 4 ms from 0 V, the core alone takes
       its point from ``op``, and the startup bench keeps its power-on transient, because its
       split case at ff_hot stopped in LPF2's swing from the live point's guess.
     - ``make dead-state``; the ac bench at the three corners and the six crossings
       (doc/crossings.md); the ac and offset figures fail off the live state
       (tests/test_measure.py, tests/test_offset.py); doc/notes/channel-dead-state.md.
   * - 24
     - The wake, power and power-down tone was 2.80 mV at every corner, taken once from an ss_cold
       run, 21.9 dB below compression at tt.
     - minor
     - Each of these benches finds the 1 dB compression point in its own deck (a short bracketing
       search at CF with the next-stage loads) and sets its tone 20 dB below it.
     - wake, power and pd benches, which print compression_mv and tone_mv and fail when the tone is
       more than 0.2 dB off; unit tests of the search's figures.
   * - -
     - Compression was read in first-order Gear against a compressed 2 mV tone, about 14% high.
     - minor
     - Second-order Gear at 1 us steps against the ac gain at CF; the row fails at ss_cold and
       ff_hot, pending.
     - dr bench; ``make dr-step``.

Review of the plan for the release
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Taking every bench's point from ``op`` fails if the state without current is merely
       unstable, because Newton lands on an unstable equilibrium as readily as on a stable one.
     - serious
     - No such state exists in the powered channel, but Newton does land elsewhere: from a guess,
       5 of 30 offset samples reached states with 140 to 310 times the design Iq. Every operating
       point is checked against the design Iq, and the offset samples take the end of a transient,
       a state that the circuit rests in.
     - the ac and offset figures' live-state check; the dead-state run.
   * - 32
     - Dropping the settling passes alone does not bring CI's simulations to 90 run-minutes.
     - serious
     - The live point replaces the power-on transients, the offset samples run 4 ms in steps of
       up to 5 us, the compression search takes a reference and two or three tones, the clock stops
       once the sequencer rests, and the wake and step records are shorter.
     - the run folders of the clean-clone CI run, in the README.
   * - 34
     - ienv carries a spike as PRECHARGE ends, one clock period before ready (226 nA at tt,
       266 nA at ff_hot), and a few nanoamps as bias_en rises, while the datasheet said that ienv
       is held at zero through precharge.
     - minor
     - The datasheet states that ienv is valid once ready is high and gives both edges at each
       corner; the circuit is unchanged.
     - wake bench at every corner (ienv_before_ready_max_na, ienv_before_ready_min_na and
       ienv_max_lead_us); tests/test_wake.py (known spike, the larger of two in either order, a
       spike after ready ignored, windows it cannot read).
