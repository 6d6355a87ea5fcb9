Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and the faults they could show were fixed in the plan. A second review of the plan followed. This table keeps the faults, what was done about each and the test or run that covers it. Runs named here use the schematic with junction areas and estimated wire loads and configuration ``signoff/orrmill.toml``. The headroom, regeneration and power-down runs were made on the tree of commit 0d75c23 with the bench step limits of the following commit, before the reference buffers got their overshoot sink. The wake stages and CPU times come from the full CI run of commit 13c4230.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run, and where it stands
   * - DR-1
     - serious
     - A constant-gm core in strong inversion lets I R swing from 0.62 to 1.60 of typical, and the stack was budgeted at its easiest corner.
     - Bias core toward weak inversion, stack budgeted at ss_hot.
     - Headroom table below. The bias core still runs in moderate inversion, and the tail current goes from 0.54 (ss_cold) to 1.64 (ff_hot) of typical, so the fix is incomplete. Band and lock rows at ss_hot are in ``signoff/pending``.
   * - DR-2
     - serious
     - Crest swings were budgeted too small, so no V_locm kept the RF pair and the quad saturated at ss_cold.
     - RF crest set by the limiter, LO amplitude by C_c against the quad's gates.
     - Headroom table below, ss_cold at 1200 mVpp. The limiter now drives the RF pair hard, so its on device is meant to enter triode at the crest.
   * - DR-3
     - serious
     - The regeneration gain at 150 mVpp came to about 1.
     - Higher gain and a limiting input buffer.
     - Regeneration runs below, and the lock_150mv rows. Met at tt; the slow corners do not divide.
   * - DR-4
     - serious
     - The references could not charge the coupling nodes at enable, and the wake overran 40 ns at ss_hot.
     - Buffered references, precharge, kick after BIAS_OK, serial budget of 35 ns.
     - ``wake`` bench at every corner, which prints the stage times (table below). The references still move by up to 150 mV during the precharge, listed under bias_startup.
   * - DR-5
     - serious
     - Power-down pulled every mirror gate low and turned the pfet mirror fully on.
     - nfet gates to VSSA, pfet gates to VDDA, start-up disabled by EN, series switches in the reference strings.
     - ``powerdown`` row at ff_hot (0.55 uA), and the bench at every corner below.
   * - DR-6
     - serious
     - The sequencer's shortest wait was one reference period, and READY ignored the bias.
     - READY after the synchroniser, two cycles and COUNT, and only with BIAS_OK.
     - The sequencer is not built yet (``signoff/pending``).
   * - DR-7
     - serious
     - The full run overran CI's time on 2 cores.
     - Transients under 45 s, short fault benches.
     - CPU times below. ``.ci/run`` prints the time of each stage.
   * - DR-8
     - serious
     - A swing deck stepping the amplitude down from lock measures hold-in, not lock.
     - Every transient starts in power-down with the input running and raises EN.
     - ``swing`` bench runs three transients, each from enable. pytest cases in ``tests/test_benches.py`` and ``tests/test_waveform.py`` check that an output that never divides gives no figure.
   * - DR-9
     - minor
     - The static bench passed a divider that never divided, and a dead output could read a settle time of zero.
     - No output, no figure, and the hold starts after 20 divided cycles.
     - pytest cases for the residual and settle measures on outputs that never divide.
   * - DR-10
     - minor
     - The output buffer's pair on DIV put the pole near 1.4 GHz.
     - Pre-stage of at most 15 fF a side.
     - The pre-stage uses 6 um devices. The AC run at ss_hot and the extracted DIV capacitance follow with the layout.
   * - DR-11
     - minor
     - The third harmonic on DIV can add crossings at 1.8 GHz, ff_hot.
     - Pole placed, third harmonic recorded.
     - Not run yet. The loop's third-harmonic path turned out to limit the band, see ``doc/failures.rst``.
   * - DR-12
     - minor
     - MUTE released on a reference edge can leave a runt first pulse.
     - Retimed release or a note in the datasheet.
     - With the sequencer, not built yet.
   * - R2-1
     - serious
     - A loop of multiplier, one pole and tanh cannot leave y = 0 and has no upper lock edge, so the model cannot be compared with the transistors.
     - The model's loop closes through the feedback path's coupling high-pass and measured delay, both from block benches at the same corner.
     - The model is not built yet. The rule stands in its ``signoff/pending`` row.
   * - R2-2
     - serious
     - The kick seeds nothing at one phase of the input, and EN has no fixed phase to the input.
     - The ``wake`` bench steps EN through eight phases of one input period and reports the largest settle time.
     - At tt the eight phases settle in 13.0 to 15.4 ns, so no null was seen there.
   * - R2-3
     - serious
     - MUTE and READY change on the same edge, so the first output pulse after READY may be short.
     - MUTE is released one reference cycle before READY, and a co-simulated wake run fails unless every output cycle after READY is divided and within 1 dB of settled swing.
     - The sequencer is not built yet. The rule stands in its ``signoff/pending`` row.

Headroom
--------

Drain-source voltage above saturation voltage, the least over the last four input periods, from the ``headroom`` bench at 2.4 GHz (``signoff sim signoff/orrmill.toml headroom --schematic``). At ss_cold and ss_hot the loop does not divide, so those columns show the stack without the divided swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Tail
     - RF pair
     - Quad
     - Follower sinks
   * - tt
     - 400 mVpp
     - 103 mV
     - -59 mV
     - 18 mV
     - 125 mV
   * - tt
     - 1200 mVpp
     - 120 mV
     - -67 mV
     - -45 mV
     - 109 mV
   * - ss_hot
     - 400 mVpp
     - 72 mV
     - -113 mV
     - 344 mV
     - 150 mV
   * - ss_hot
     - 1200 mVpp
     - 86 mV
     - -131 mV
     - 325 mV
     - 150 mV
   * - ss_cold
     - 400 mVpp
     - 48 mV
     - -37 mV
     - 841 mV
     - 454 mV
   * - ss_cold
     - 1200 mVpp
     - 55 mV
     - -45 mV
     - 830 mV
     - 454 mV
   * - ff_hot
     - 400 mVpp
     - 213 mV
     - -121 mV
     - -354 mV
     - -3 mV
   * - ff_hot
     - 1200 mVpp
     - 223 mV
     - -144 mV
     - -453 mV
     - -27 mV

The RF pair is switched by the limiter, so its on device is in triode at the crest at every corner. At ff_hot the bias sets VLOCM to 1.63 V and the tail current to 1.64 of typical, which drives the quad deep into triode.

Regeneration gain
-----------------

Open-loop gain at the output frequency, loop broken at the LO gates with a 20 mVpp test tone, 2.4 GHz and 400 mVpp input (``regeneration`` bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain
     - 1.57
     - 1.40
     - 1.51
     - 1.18

A gain above one is not enough for this loop. The third harmonic of the output returns to the output frequency through the mixer, so the divided state needs a large start and exists only where the large-signal loop holds it. The slow corners have a gain near that of tt and still do not divide.

Wake stages
-----------

From the ``wake`` bench, worst of the eight enable phases, full CI run of commit 13c4230.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias ready
     - Kick
     - Lock
     - Settled
     - LO common mode within 10 mV
   * - tt
     - 8.6 ns
     - 12.0 ns
     - 14.1 ns
     - 15.4 ns
     - 20.8 ns
   * - ss_cold
     - 20.7 ns
     - 26.1 ns
     - none
     - none
     - 40.6 ns
   * - ss_hot
     - 11.3 ns
     - 15.6 ns
     - none
     - none
     - 27.8 ns
   * - ff_hot
     - 4.5 ns
     - 7.1 ns
     - 12.6 ns
     - 13.5 ns
     - 11.9 ns

At ss_cold and ss_hot the core does not divide, so no lock or settle time is measured. Before the reference buffers got their overshoot sink, the LO common mode took 39.5 ns at tt.

Power-down
----------

Mean VDDA current from 150 to 200 ns with EN low and the input running (``powerdown`` bench, run at every corner outside CI): 1.6 nA at tt, 0.2 nA at ss_cold, 20 nA at ss_hot and 0.55 uA at ff_hot.

CPU time
--------

Wall time of each ngspice run in the full CI run of commit 13c4230, with eight runs side by side on eight cores: function 42 s on average (48 s at most), divide 41 s (49 s), swing 37 s a transient, wake 44 s a transient, static 48 s (57 s), power-down 52 s, start-up 25 s, stability under 1 s. The whole run took 99 core-minutes and 880 s. The function bench first took 59 s with a 4 ps step. KLU and a 6 ps step brought it to about 30 s with the ratio unchanged to 1e-5. In the first full run static (140 ns record) took up to 93 s and power-down 71 s, so static got a 10 ps step and a 132 ns record, and power-down a 20 ps step. A function transient alone takes about 30 s, but under full load several benches still pass 45 s a transient, so the 45 s aim is not met yet. The plan to get there is shorter records for divide and wake once the lock time is known at every corner.

Measurement tests
-----------------

``make test`` runs the pytest cases of the measurement code: sinusoids of known ratio and swing (a swing off by a factor of 2 or of the square root of 2 fails), a 3-to-1 divider that must read 3, swapped differential polarity, worst-case picks in both orders, truncated and garbled raw files that must fail, and outputs that never divide, which must give no ratio, residual or settle time.
