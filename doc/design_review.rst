Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and the faults they could show were fixed in the plan. The plan was reviewed three more times: after the first circuit (S1 rows), after its revision (P2 rows) and after the core was drawn (D3 rows). This table keeps every fault, what was done about it and the test or run that covers it.

Runs named here were made with configuration ``signoff/orrmill.toml``; each table names the commit of its run. "Drawn core" means the divider core extracted from its layout (capacitance only) with the other blocks as schematics. "Schematic" means every block as a schematic, with the benches' estimated wire loads.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 32

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run, and where it stands
   * - DR-1
     - serious
     - A constant-gm core in strong inversion lets I R swing from 0.62 to 1.60 of typical, and the stack was budgeted at its easiest corner.
     - Bias core toward weak inversion, stack budgeted at ss_hot.
     - Headroom table below, at every corner. The core still runs in moderate inversion (3.4 uA/um), but with its drains, the distribution and the line references repaired the mixer's I_tail R_L spans 0.81 to 1.25 of tt (bias scaling table below). Band and lock rows are met at every corner on the drawn core.
   * - DR-2
     - serious
     - Crest swings were budgeted too small, so no V_locm kept the RF pair and the quad saturated at ss_cold.
     - RF crest set by the limiter, LO amplitude by C_c against the quad's gates.
     - Headroom table below at 400 and 1200 mVpp. The quad keeps 8 mV or more above saturation where the LO crosses zero (least at ff_hot and 1200 mVpp) and 149 mV or more at its crest at every corner. The RF pair is switched, so its on device is in triode at the crest by design.
   * - DR-3
     - serious
     - The regeneration gain at 150 mVpp came to about 1.
     - A limiting input buffer and a loop gain set with the behavioural loop.
     - Regeneration table below; lock_150mv and lock_150mv_mismatch rows, met at every corner on the drawn core (worst 1.99998, ss_hot).
   * - DR-4
     - serious
     - The references could not charge the coupling nodes at enable, and the wake overran 40 ns at ss_hot.
     - Buffered references, precharge, kick after BIAS_OK, serial budget of 35 ns.
     - ``wake`` row, met at every corner on the drawn core (31.9 ns at ss_cold, worst of eight phases); stage times below. The bias outputs still settle after 20 ns (``bias_startup`` in ``signoff/pending``).
   * - DR-5
     - serious
     - Power-down pulled every mirror gate low and turned the pfet mirror fully on.
     - nfet gates to VSSA, pfet gates to VDDA, start-up disabled by EN, series switches in the reference strings.
     - ``powerdown`` row at ff_hot, 0.36 uA.
   * - DR-6
     - serious
     - The sequencer's shortest wait was one reference period, and READY ignored the bias.
     - READY after the synchroniser, two cycles and COUNT, and only with BIAS_OK.
     - ``sequencer`` bench (``sequencer_bench``, ``sequencer_reset``): the RTL against a reference model over ten EN-to-CLK phases, every COUNT, BIAS_OK early, late, at the clock edge and never, EN dropped in a count, BIAS_OK lost after READY and held low for 5 us, EN held high for 5 us after READY, with READY at least 50 ns after EN; no failure in 29,043 checks, and no unknown output after EN first falls. The planted fault ``sequencer_early_ready`` (READY with the release) fails it.
   * - DR-7
     - serious
     - The full run overran CI's time on 2 cores.
     - Transients under 45 s, short fault benches.
     - ``.ci/run`` prints the time of each stage; the README records the last full run.
   * - DR-8
     - serious
     - A swing deck stepping the amplitude down from lock measures hold-in, not lock.
     - Every transient starts in power-down with the input running and raises EN.
     - ``swing`` bench, three transients each from enable; pytest cases on outputs that never divide.
   * - DR-9
     - minor
     - The static bench passed a divider that never divided, and a dead output could read a settle time of zero.
     - No output, no figure, and the hold starts after 20 divided cycles.
     - pytest cases for the residual and settle measures. The input now stops 60 ns after EN, so that 20 divided cycles come first at the slowest wake (ss_cold).
   * - DR-10
     - minor
     - The output buffer's pair on DIV put the pole near 1.4 GHz.
     - Pre-stage of at most 15 fF a side.
     - The input stage loads DIV with 8.7 to 9.7 fF a side at 1.2 GHz (output buffer block bench). DIV carries 30.7 fF of drawn wiring (extraction of the core at commit 1fc321b). ``load_pole`` bench on the drawn core: the load pole (-45 degrees of DIV's impedance) is at 1.73 GHz at ss_hot (load pole table below).
   * - DR-11
     - minor
     - The third harmonic on DIV can add crossings at 1.8 GHz, ff_hot.
     - Pole placed, third harmonic recorded.
     - The load pole is now placed at about 0.12 of the output period. ``harmonic`` bench at 1.8 GHz on the drawn core: DIV's third harmonic is 5.4 dB below its fundamental at ff_hot (7.4 dB at tt), and the output divides (ratio 2.0000).
   * - DR-12
     - minor
     - MUTE released on a reference edge can leave a runt first pulse.
     - Retimed release or a note in the datasheet.
     - The release is retimed inside the macro (``cells/mute_retimer.sp``): a comparator on the output buffer's gain-stage gates clocks a flip-flop, behind a first latch on the falling edge, that releases the buffer's mute on the edge where OUTP goes high. ``mute`` bench, release 50 ns after EN, divider core extracted from its layout, commit 8fc17d7: the first output cycle is 1.9996 (tt), 1.9985 (ss_cold), 2.0035 (ss_hot) and 1.9998 (ff_hot) against 1.98 to 2.02 (``mute_first_cycle``); before the retimer it was 2.0482 at ss_hot (CI run of commit b6c296a). ``make mute-sweep``, eight release times over one output period, same commit: 1.9984 to 1.9985 at ss_cold and 2.0035 at ss_hot. One of the sixteen runs (ss_hot, release 50.521 ns) stopped at its last time point with ngspice's "timestep too small" and gave no figure, as the same run did at commit 2b0ce91, where the deck run 0.1 ns longer read 2.0033. ``make cosim-sweep``, co-simulated wake at ss_cold over eight CLK delays, same commit: the first cycle after the release is 1.9984 to 1.9985 (2.0259 at one delay in eight before the retimer) and after READY 2.0000 to 2.0001. At 2.6 GHz and 150 mVpp the first cycle after the release is 2.0014 at ss_cold and 2.0246 at ss_hot, 1.1 dB low (``doc/failures.rst``, first cycle after the release at the band top); the datasheet gives it. The retimer costs 0.39 mW at tt (``function`` bench, 16.57 mW against 16.18 mW in the CI run of commit b6c296a), 0.21 mA, under the 0.3 mA allowed for it, and 0.8 uA of the power-down current at ff_hot (1.17 uA against 0.36 uA).
   * - DR-13
     - serious
     - The sequencer's five-bit count wrapped 32 reference edges after EN and BIAS_OK, muting the output and dropping READY while EN stayed high.
     - Count held at 31 (``doc/failures.rst``).
     - ``sequencer`` bench, EN held 5 us after READY; planted fault ``sequencer_count_wrap``.
   * - DR-14
     - serious
     - A held input decayed slowly through the gate bias and the DC-coupled buffer imbalanced the RF port, so the loop ran free past 50 ns.
     - 3 kOhm a side across the pins.
     - ``idle_slow_high_supply`` row, idle crossings below.
   * - R2-1
     - serious
     - A loop of multiplier, one pole and tanh cannot leave y = 0 and has no upper lock edge, so the model cannot be compared with the transistors.
     - The model's loop closes through the lag poles and the coupling high-pass, taken from block benches at the same corner.
     - ``model/loop.py`` carries that loop (table below); its pytest case shows a one-pole loop never divides. The Verilog-A model is not built yet.
   * - R2-2
     - serious
     - The kick seeds nothing at one phase of the input, and EN has no fixed phase to the input.
     - The ``wake`` row runs each of eight enable phases of one input period as a run of its own and takes the worst.
     - Eight phases at ss_cold settle in 29.1 to 31.9 ns on the drawn core.
   * - R2-3
     - serious
     - MUTE and READY change on the same edge, so the first output pulse after READY may be short.
     - MUTE released one reference cycle before READY, checked by a co-simulated wake run.
     - ``wake_cosim`` bench and the project row ``cosim_wake``: the whole circuit with the sequencer in d_cosim (Icarus), CLK from a 40 MHz source through a buf_2, every output cycle after READY within 1.98 to 2.02 input periods and 1 dB of the settled swing, at least 20 judged. At every corner READY comes 99.8 to 99.9 ns after EN, the first cycle after READY reads 2.0000 to 2.0001 and no cycle fails (circuit and sequencer of commit 6f95392, and again with the retimed release at commit 8fc17d7, where the first cycle after the release reads 1.9985 to 2.0035). The ``function`` bench runs with the sequencer acting, so its rows judge the muted start as well.
   * - S1-1
     - serious
     - The loop divided only on about 30 degrees of parasitic lag, so ss_cold never divided and 4 fF more on DIV lost the state.
     - A lag stage between DIV and the followers and three designed poles of about equal weight (on the drawn core the load pole at about 0.12, the lag stage's input and output poles at about 0.17 and 0.19 of the output period), sized with the behavioural loop.
     - Regeneration table below (lag from DIV to the LO gates 38 to 101 degrees at f_out); seed run below, which divides at every corner with the kick removed; band and lock rows.
   * - S1-2
     - serious
     - The bias core runs in moderate inversion and the mirrors lose current: the mixer's I_tail R_L was 0.56 of tt at ss_cold and 1.53 at ff_hot.
     - Tails mirrored at matched drain voltage (a cascode on each line reference), core and distribution lengthened against VDDA. The core stays in moderate inversion: a core at a quarter of the current density read the same 0.64 of tt at ss_cold in the bias probe.
     - Bias scaling table below: 0.81 to 1.25 of tt over the corners, 0.93 and 1.06 at tt with 1.62 and 1.98 V. The mechanism and the fix are in ``doc/failures.rst`` (tail current follows VDDA); the start-up cost is bias_startup attempt 6.
   * - S1-3
     - serious
     - V_locm is built up from ground and rises with current, so the quad sat 354 mV in triode at ff_hot.
     - V_locm referred to VDDA.
     - The core's block bench divides from a 1 mV seed with VLOCM anywhere from VDDA - 0.35 V to VDDA - 0.55 V at every corner, and the bias gives VDDA - 0.46 V (tt), - 0.40 V (ss_cold), - 0.33 V (ss_hot) and - 0.47 V (ff_hot) (bias probe). The headroom table gives the quad at the LO crossing and crest at every corner. The VLOCM replica is still built up from VSSA, not referred to VDDA.
   * - S1-4
     - serious
     - The charge pushed from the EN edge through MIM capacitors scales with VDDA while the bias lines barely move.
     - A start-up that does not rest on coupled charge.
     - Not fixed; the wake capacitors were resized for the repaired bias (bias_startup attempt 6). Crossing runs below give the start-up at tt with 1.62 and 1.98 V. ``bias_startup`` in ``signoff/pending``.
   * - S1-5
     - serious
     - MUTE was a DC source in every bench.
     - A mute bench from power-down on, released 50 ns after EN.
     - ``mute`` bench with three project rows (muted output under 20 mVpp, first cycle divided, first cycle within 1 dB). The output buffer was redesigned for it (``doc/failures.rst``). The muted output and the first cycle's swing are met at every corner on the drawn core; the muted output moves by 13.2 mVpp at ss_cold, the worst corner. The first cycle's length missed at ss_cold and ss_hot until the release was retimed (next row, DR-12).
   * - S1-6
     - minor
     - The reference buffers' stability was not shown.
     - A stability bench for each buffer, at rest and during the precharge.
     - ``buffer_stability`` bench and ``buffer_margin`` row (45 degrees), met at every corner. VICM and VRFCM have 75 to 135 degrees; VLOCM has 58 to 84 at rest and 49 to 67 with the precharge closed, since the precharge switches were lengthened (``doc/failures.rst``).
   * - S1-7
     - minor
     - The load flip-flop's D was tied low, so nothing showed that the CML levels clock it.
     - The load flip-flop wired as a toggle.
     - ``flipflop`` bench and ``flipflop_toggle`` row, judged against four input periods by the ratio rule; met at every corner on the drawn core and at every crossing. The output levels did not clock it before the output buffer was redesigned (``doc/failures.rst``).
   * - S1-8
     - minor
     - Comments that the netlist contradicted, and too small source areas on multi-finger bias devices.
     - Sizes or comments corrected.
     - The bias comments were corrected against a tt simulation, and again for the repaired bias (currents of the replicas, the buffers' sinks and the detector), and the areas of xhdr, xhdrq, xrdy_p, xsense and xcsink fixed. The core's comments were written with this design; the pole capacitors name their value without the drawn wiring.
   * - S1-9
     - minor
     - With one wake file unreadable, per-phase times were printed under the wrong phases.
     - Phase taken from the file name.
     - pytest cases with one broken file of several and with names out of order.
   * - S1-10
     - minor
     - The function transient took 60 s and the full run 880 s on 8 cores before extraction.
     - Records trimmed, the wake row split into one run a phase.
     - ``.ci/run`` stage times; the README gives those of the last full run.
   * - P2-1
     - serious
     - Every time constant moves with the corners, so the window must be 2.3 to 1 at tt.
     - Three equal-weight poles, a limited RF drive and a regeneration gain near 2.
     - Behavioural loop table (2.42 to 1 at every scale) and the transistor band table below. On the drawn core 1.8 to 2.6 GHz divides at every corner (band row, worst 2.00006 at ss_cold and 2.2 GHz, full run of commit 1fc321b).
   * - P2-2
     - serious
     - A passive lag element drops the loop gain below one and needs more current than the followers sink.
     - An active lag stage between DIV and the followers.
     - Regeneration table below, at every corner and at 1.8, 2.4 and 2.6 GHz, with the stage in the loop.
   * - P2-3
     - serious
     - Moving V_locm trades the quad's margin against the RF pair's one for one.
     - Levels from the headroom bench, I_tail R_L cut, V_locm referred to VDDA.
     - Headroom table below at the LO crossing and crest. I_tail R_L is 0.86 V at tt (420 ohm). V_locm as for S1-3.
   * - P2-4
     - serious
     - The wake budget took ss_hot as the slow corner, but ss_cold runs 2.0 to 2.4 times tt.
     - Every stage budgeted at ss_cold and at tt with 1.62 V.
     - ``wake`` met at every corner (stage times below); ``bias_startup`` misses (``signoff/pending``); start-up at tt with 1.62 and 1.98 V in the crossing runs.
   * - P2-5
     - serious
     - Benches that can pass a broken circuit.
     - Lag measured from DIV to the LO gates and the mixer's delay at its RF gates; a seeded kick-free run; the flip-flop judged against four input periods; mute released at 50 ns.
     - ``regeneration``, seed run, ``flipflop`` and ``mute`` benches, each measure with pytest cases of known answer.
   * - D3-1
     - serious
     - At ff_hot and 1.8 GHz the loop did not start from a small signal, and the kick decided: the kick's step passed the DC-coupled lag stage and followers, held the quad to one side, and the loop came to rest. One enable phase in eight never divided at 400 mVpp, two at 1200 mVpp, and none with the input after enable.
     - The lag stage's input is a lattice (each lag input capacitor to the other side's DIV), whose right half-plane zero widens the window so that a small seed starts at every band point; poles retrimmed; a weaker kick (``doc/failures.rst``, band edge decided by the kick at ff_hot).
     - ``band`` row at four enable phases and ``band_150mv``, met at every corner on the drawn core; seed run and late-input run at 1.8, 2.2 and 2.6 GHz, 150, 400 and 1200 mVpp, every corner, all dividing (tables below); band map with an enable-phase sweep at each edge (below).
   * - D3-2
     - serious
     - At ss_hot and 150 mVpp the band ended between 2.5 and 2.6 GHz, and the regeneration gain at 2.6 GHz was about 1.25 to 1.4 on the drawn core against 1.5.
     - Mechanism first (mixer gm/I against I_tail R_L, slower poles, follower sinks near triode), then the lag tail at 1.2 mA and faster lag poles.
     - ``band_150mv`` (1.8 and 2.6 GHz at 150 mVpp, every corner), met; ss_hot reads 1.54 at 2.6 GHz on the drawn core (regeneration table below). The target spread of 1.5 to 2.0 is missed at ff_hot, 1.39 (``regeneration-spread`` in ``signoff/pending``, ``doc/failures.rst``).
   * - D3-3
     - serious
     - The model's upper edge is ill-conditioned where it is fitted, and DIV's impedance is not one pole.
     - Gain, load pole, both lag poles, the lag stage's input RC as a load on DIV and the lattice zero fitted together to the drawn core's regeneration gain and lags at 1.8, 2.4 and 2.6 GHz, DIV's impedance, the DIV to LO path and the RF drive; the model prints its distance from the window split; model and transistors started by the kick's step and judged by the same ratio rule (``model/README.md``).
     - ``model`` bench and ``model_agreement`` row at every corner (model agreement table below); ``model_fit_band`` row with its planted fault.
   * - D3-4
     - serious
     - CI time: a serial bracket of the transistor edge, a fault that reruns it, and the band phases overrun CI's time.
     - The transistor edge found in rounds of two runs side by side around the model's prediction; the model fault aimed at the fit-only bench ``model_fit``.
     - ``.ci/run`` stage times in the README.
   * - D3-5
     - minor
     - 2.4 GHz is 60 times 40 MHz, so a co-simulated wake with a fixed CLK delay releases MUTE at one or two output phases only.
     - A CLK-delay sweep over one output period at ss_cold outside CI.
     - ``make cosim-sweep``: eight CLK delays over 833 ps at ss_cold. With the retimed release (commit 8fc17d7) the first cycle after the release reads 1.9984 to 1.9985 and the first cycle after READY 2.0000 to 2.0001, and no cycle after READY fails. Before it (circuit and sequencer of commit 6f95392) the first cycle after the release read 2.0259 at 1104 ps, the one release phase in eight that the mute row also missed.
   * - D3-6
     - minor
     - Device comments that did not match simulated values (the lag stage's load 921 ohm against 1.08 kohm, the mixer load 443 ohm against 420).
     - Comments of the divider core's devices set from a simulation of the values they state, at rest at tt.
     - ``values`` bench of ``signoff/records/records.toml`` (outside CI), whose rows hold each stated value to within 5 %, all met at commit 28c20f7. The comments of the input buffer, output buffer and bias were not checked again in this step.


Loop design
-----------

A loop whose only dynamics are one real pole cannot divide, and the first circuit divided only on its parasitic lag. The loop now has three designed poles: the mixer's load pole (R_L with a MIM capacitor to VDDA), the lag stage's input section (a 1 kohm series resistor into the pair's gate, with a MIM capacitor from the gate to the other side's DIV) and its output pole (the lag stage's load with a MIM capacitor). The lag stage's gain makes up what the poles take, and the regeneration gain is held near 2, because the behavioural loop loses part of its window to a parasitic state above about 2 and its upper edge below about 1.8. The RF port is driven by the limiting input buffer, because a linear drive carries the input amplitude into the loop gain.

The lag stage and the followers are DC coupled, so the loop also carries a slow differential offset: an offset on the LO gates moves the quad's switching instants against the RF current and returns as an offset on DIV. The coupling high-pass (C_c with R_lo to VLOCM) closes that slow loop, and with its corner near 140 MHz it beat the output period at ss_cold (``doc/failures.rst``, slow beat of the output period). For the differential signal the corner now sits near 310 MHz: a 2.33 kohm resistor from each LO gate to a shared mid net lies in parallel with R_lo (2.9 kohm), which alone still sets the common-mode load of the VLOCM buffer. In the behavioural loop the divided orbit's largest Floquet multiplier is then 0.75 at L = 1.9 and 0.89 at L = 2.2, against 1.22 and 1.44 with a 100 MHz corner (``python3 -m model.stability``, table in ``model/README.md``).

The behavioural loop (``python3 -m model.loop``, 400 mVpp, 1 mV seed, default parameters: load pole and two lag poles at 0.16 of the 833 ps output period, L of 1.9, limited drive, 75 MHz coupling corner) gives this window with every time constant scaled as at the hot corners:

.. list-table::
   :header-rows: 1

   * - Scale
     - L at 2.4 GHz
     - Low edge
     - High edge
     - Ratio
   * - 0.81 (ff_hot)
     - 2.52
     - 1.791 GHz
     - 4.330 GHz
     - 2.42
   * - 1.00 (tt)
     - 1.90
     - 1.450 GHz
     - 3.506 GHz
     - 2.42
   * - 1.31 (ss_hot)
     - 1.20
     - 1.098 GHz
     - 2.680 GHz
     - 2.44

The window holds 1.8 to 2.6 GHz at both scales, but only over a narrow range of gain and pole shape: moving one pole alone by 10 % breaks the coverage. On the drawn core its lower edge sat on 1.8 GHz at ff_hot and its upper edge on 2.6 GHz at ss_hot and 150 mVpp (D3-1, D3-2).

The band's edges are where a small seed stops growing. Linearised at rest, the loop's period-doubling Floquet multiplier lies below -1 inside the window, and at the lower edge a mode at the input frequency, with the quad held to one side, takes over (``python3 -m model.stability --start``; its start window lies within 2 % of the divided band, pytest case). The lag stage's input is therefore a lattice: the capacitor at each of the pair's gates goes to the other side's DIV, so the section is (1 - s R C_x) / (1 + s R (C + C_x)) and its right half-plane zero adds lag at the output frequency without the loss of a pole. With the zero at 0.8 of the pole the behavioural loop's start window at L = 1.9 widens from 1.44 to 3.52 GHz to 1.09 to 3.39 GHz. The lattice loads DIV with about twice its crossed capacitance, so the load pole capacitors were cut from 8.3 to 5 um. The model of the third step carries the zero and is fitted to the drawn core (model agreement table below).

Divide bench on the drawn core, started from enable with the kick, commit b6b06cb (``signoff sim signoff/orrmill.toml divide --samples 0`` at every corner). The 400 mVpp columns give the worst of the four enable phases of the ``band`` row, the 150 mVpp columns the ``band_150mv`` row:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.8 GHz
     - 2.2 GHz
     - 2.6 GHz
     - 1.8 GHz, 150 mVpp
     - 2.6 GHz, 150 mVpp
   * - tt
     - 2.0000
     - 2.0000
     - 2.0000
     - 2.0000
     - 2.0000
   * - ss_cold
     - 1.9998
     - 1.9999
     - 2.0000
     - 1.9998
     - 2.0000
   * - ss_hot
     - 2.0000
     - 2.0000
     - 2.0000
     - 1.9999
     - 2.0000
   * - ff_hot
     - 2.0000
     - 2.0000
     - 2.0000
     - 2.0000
     - 2.0000

The same run divides at 1.4, 1.6, 2.8 and 3.0 GHz at tt (``band_wide``), and at 2.4 GHz and 100 mVpp at every corner (``lock_100mv``, worst 1.9999). Before the lattice, at commit 1fc321b, every band point also read within 0.0001 of 2 from the band row's single enable phase, while at ff_hot and 1.8 GHz one phase in eight never divided (D3-1).

Band map
--------

``make band`` on the drawn core at commit 28c20f7 (divide bench, from enable with the kick, 60 ns): the divided band at each corner and amplitude, found at enable phase 0 on a 0.2 GHz grid from 1.0 to 4.0 GHz and bisected to 0.05 GHz at each edge, then run from all eight enable phases at the innermost divided point of each edge and at the first undivided point outside it. Each edge cell gives the edge, how many phases divide there, and how many divide at the point outside. The picture ``doc/band_map.png`` is written by the same command. The sweep took 96 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude
     - Lower edge
     - Upper edge
   * - tt
     - 150 mVpp
     - 1.10 GHz (6 of 8; 0 of 8 at 1.05)
     - 3.25 GHz (8 of 8; 0 of 8 at 3.30)
   * - tt
     - 400 mVpp
     - 1.15 GHz (8 of 8; 0 of 8 at 1.10)
     - 3.65 GHz (8 of 8; 0 of 8 at 3.70)
   * - tt
     - 1200 mVpp
     - 1.15 GHz (7 of 8; 0 of 8 at 1.10)
     - 3.70 GHz (8 of 8; 0 of 8 at 3.75)
   * - ss_cold
     - 150 mVpp
     - 1.60 GHz (8 of 8; 1 of 8 at 1.55)
     - 2.90 GHz (8 of 8; 7 of 8 at 2.95)
   * - ss_cold
     - 400 mVpp
     - 1.35 GHz (1 of 8; 2 of 8 at 1.30)
     - 3.30 GHz (8 of 8; 0 of 8 at 3.35)
   * - ss_cold
     - 1200 mVpp
     - 1.50 GHz (2 of 8; 0 of 8 at 1.45)
     - 3.35 GHz (7 of 8; 0 of 8 at 3.40)
   * - ss_hot
     - 150 mVpp
     - 1.10 GHz (7 of 8; 0 of 8 at 1.05)
     - 2.65 GHz (8 of 8; 0 of 8 at 2.70)
   * - ss_hot
     - 400 mVpp
     - 1.10 GHz (5 of 8; 3 of 8 at 1.05)
     - 2.95 GHz (8 of 8; 0 of 8 at 3.00)
   * - ss_hot
     - 1200 mVpp
     - 1.10 GHz (8 of 8; 3 of 8 at 1.05)
     - 3.00 GHz (6 of 8; 0 of 8 at 3.05)
   * - ff_hot
     - 150 mVpp
     - 1.45 GHz (5 of 8; 0 of 8 at 1.40)
     - 3.15 GHz (8 of 8; 0 of 8 at 3.20)
   * - ff_hot
     - 400 mVpp
     - 1.50 GHz (5 of 8; 3 of 8 at 1.45)
     - 3.70 GHz (8 of 8; 0 of 8 at 3.75)
   * - ff_hot
     - 1200 mVpp
     - 1.50 GHz (2 of 8; 2 of 8 at 1.45)
     - 3.80 GHz (8 of 8; 0 of 8 at 3.85)

With the mute retimer (commit 8fc17d7), which loads the output buffer's gain-stage gates, the four edges below were run again from all eight phases at the innermost divided point and the first point outside (divide bench): 8, 6, 8 and 8 of 8 phases divide at 1.60 GHz (ss_cold, 150 mVpp), 1.50 GHz (ff_hot, 400 mVpp), 2.65 GHz (ss_hot, 150 mVpp) and 2.95 GHz (ss_hot, 400 mVpp), and 2, 4, 0 and 0 of 8 at 1.55, 1.45, 2.70 and 3.00 GHz. With the input buffer's differential termination (commit 2f675f4) the same points give 8, 7, 8 and 8 of 8, and 2, 3, 0 and 0 of 8. The rest of the map was not run again.

At the worst corners the band runs from 1.60 GHz (ss_cold) to 2.65 GHz (ss_hot) at 150 mVpp and from 1.50 GHz (ff_hot) to 2.95 GHz (ss_hot) at 400 mVpp, so 1.8 to 2.6 GHz is covered at every amplitude, with 2 % to spare at ss_hot and 150 mVpp. The upper edges hold from nearly every phase and no phase divides beyond them, except at ss_cold and 150 mVpp, where 7 of 8 phases still divide at 2.95 GHz, 0.05 GHz above the edge found at phase 0, so that edge is set by the phase it was searched at. The lower edges are ragged. Below the window in which a small seed grows, the divided state still exists, and the kick reaches it from some enable phases and not others, so 1 to 8 phases divide at the lower edge and up to 3 below it. The band points themselves start from a small seed and from every phase (band row, seed and late-input runs above), so the kick sets the time there and not whether the loop divides.

Regeneration
------------

Regeneration gain on the drawn core, from the block runs of the ``model`` bench (commit 28c20f7, 400 mVpp): the loop is broken at DIV by a small test tone at f_out, the mixer's conversion is the current at f_out that DIV's loads do not take, and the gain is that conversion times DIV's impedance times the path from DIV to the LO gates. On the schematic at tt this method agrees with the ``regeneration`` bench, which breaks the loop at the LO gates, within 0.6 % at 1.8, 2.4 and 2.6 GHz (``model/README.md``). The lags run from DIV to the LO gates, the one at 3 f_out from an AC run with the input static.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Gain
     - Lag at f_out (deg)
     - Lag at 3 f_out (deg)
   * - tt
     - 1.8 GHz
     - 2.48
     - 83
     - 194
   * - tt
     - 2.4 GHz
     - 1.97
     - 110
     - 223
   * - tt
     - 2.6 GHz
     - 1.83
     - 118
     - 231
   * - ss_cold
     - 1.8 GHz
     - 2.50
     - 103
     - 215
   * - ss_cold
     - 2.4 GHz
     - 1.93
     - 132
     - 242
   * - ss_cold
     - 2.6 GHz
     - 1.78
     - 140
     - 249
   * - ss_hot
     - 1.8 GHz
     - 2.21
     - 109
     - 223
   * - ss_hot
     - 2.4 GHz
     - 1.67
     - 139
     - 249
   * - ss_hot
     - 2.6 GHz
     - 1.54
     - 147
     - 256
   * - ff_hot
     - 1.8 GHz
     - 1.82
     - 62
     - 168
   * - ff_hot
     - 2.4 GHz
     - 1.48
     - 87
     - 199
   * - ff_hot
     - 2.6 GHz
     - 1.39
     - 94
     - 207

At 2.4 GHz and 150 and 1200 mVpp the gain reads 1.72 and 2.00 (tt), 1.76 and 1.94 (ss_cold), 1.43 and 1.69 (ss_hot) and 1.17 and 1.53 (ff_hot). The target of 1.5 to 2.0 at 2.6 GHz is met at tt, ss_cold and ss_hot and missed at ff_hot (1.39); the mechanism and the resizes tried are in ``doc/failures.rst`` (regeneration gain low at ff_hot). The lattice's lag shows in the lag at f_out, 94 to 147 degrees at 2.6 GHz against 62 to 101 before it. The loop divides from a small seed at every band point all the same (seed run below).

Model agreement
---------------

The ``model`` bench fits the loop model to block runs on the drawn core at each corner and finds the whole circuit's upper edge at 400 mVpp around the model's (``model/README.md``). CI run of commit b6c296a; edges in GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fitted gain
     - Lag load
     - Model window
     - Transistor edge
     - Error
   * - tt
     - 1.98
     - 0.74
     - 1.299 to 3.786
     - 3.674
     - 3.0 %
   * - ss_cold
     - 1.93
     - 0.80
     - 0.911 to 3.310
     - 3.296
     - 0.4 %
   * - ss_hot
     - 1.67
     - 0.75
     - 0.843 to 2.908
     - 2.945
     - 1.3 %
   * - ff_hot
     - 1.50
     - 0.67
     - 1.643 to 3.953
     - 3.739
     - 5.7 %

Every corner is within the 8 % of ``model_agreement``. In the CI run of commit bfc3045, with the mute retimer in the macro, the fits are the same and the transistor edges read 3.674 (tt), 3.324 (ss_cold), 2.971 (ss_hot) and 3.739 GHz (ff_hot), errors of 3.0, 0.4, 2.1 and 5.7 %. With DIV's impedance fitted as one pole, the CI run of commit 702c483 read 13.2 % at ss_cold; the lag stage's input RC is now a load on DIV in the model (``doc/failures.rst``, model upper edge high at ss_cold). The model's window lies below the transistors' band map at the lower edge at every corner (for example 0.911 against 1.35 GHz at ss_cold), because the lower edge of the whole circuit is set by the kick and the enable phase as much as by the loop (band map above); only the upper edge is held against the transistors.

Headroom
--------

Drain-source voltage above saturation voltage, the least over the last four input periods, 2.4 GHz, schematic, commit 1fc321b (``headroom`` bench with ``--schematic --at amp=0.4,1.2``). The quad is taken where the LO crosses zero and at its crests, the other devices throughout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Tail
     - RF pair
     - Quad at LO crossing
     - Quad at LO crest
     - Follower sinks
   * - tt
     - 400 mVpp
     - 62 mV
     - 2 mV
     - 700 mV
     - 449 mV
     - 116 mV
   * - tt
     - 1200 mVpp
     - 81 mV
     - -5 mV
     - 686 mV
     - 440 mV
     - 114 mV
   * - ss_cold
     - 400 mVpp
     - 44 mV
     - -24 mV
     - 794 mV
     - 545 mV
     - 155 mV
   * - ss_cold
     - 1200 mVpp
     - 55 mV
     - -31 mV
     - 788 mV
     - 554 mV
     - 155 mV
   * - ss_hot
     - 400 mVpp
     - 39 mV
     - -105 mV
     - 461 mV
     - 151 mV
     - -66 mV
   * - ss_hot
     - 1200 mVpp
     - 56 mV
     - -122 mV
     - 452 mV
     - 149 mV
     - -66 mV
   * - ff_hot
     - 400 mVpp
     - 116 mV
     - -16 mV
     - 107 mV
     - 202 mV
     - 38 mV
   * - ff_hot
     - 1200 mVpp
     - 136 mV
     - -32 mV
     - 8 mV
     - 192 mV
     - 34 mV

The RF pair is switched by the limiter, so its on device is in triode at the crest at every corner. The quad keeps 8 mV or more above saturation at the LO crossing and 149 mV or more at its crests at every corner. The crossing margin is least at ff_hot and 1200 mVpp; it was 165 mV there at commit f430836, before the coupling corner was raised, which moves the LO's zero crossing against DIV, and with the bias of commit cafdfd1 the quad went 68 mV into triode there. The follower sinks leave saturation at the lag stage's troughs at ss_hot (66 mV), where they limit the LO swing, and keep 34 mV at ff_hot.

Load pole
---------

``load_pole`` bench on the drawn core, commit f430836: 1 A of differential AC current into DIV with the input static and the macro enabled, so that DIV carries R_L, its pole capacitors, the quad's drains, the lag stage's input RC, the output buffer's input stage and the drawn wiring. Its phase reaches -45 degrees at the frequency given below; its magnitude falls slowly from well below that, so its -3 dB point lies about half as high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential resistance at 10 MHz
     - -45 degrees
     - -3 dB
   * - tt
     - 673 ohm
     - 2.39 GHz
     - 1.24 GHz
   * - ss_cold
     - 812 ohm
     - 1.79 GHz
     - 0.91 GHz
   * - ss_hot
     - 834 ohm
     - 1.73 GHz
     - 0.89 GHz
   * - ff_hot
     - 514 ohm
     - 3.47 GHz
     - 1.89 GHz

``harmonic`` bench on the drawn core at 1.8 GHz and 400 mVpp: DIV's third harmonic is 7.4 dB below its fundamental at tt and 5.4 dB below at ff_hot, and both runs divide (ratio 2.0000).

Bias scaling
------------

The mixer's I_tail R_L from an operating-point probe of the bias with a copy of the mixer tail held at 0.3 V and a res_high_po copy of R_L, and the differential RF drive at the mixer's gates from the regeneration runs at 2.4 GHz and 400 mVpp (schematic, commit f430836). The probe is not in the repository; its circuit is the ``bias`` cell with those two copies, run at each corner's models.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_tail R_L, commit cafdfd1
     - I_tail R_L, commit f430836
     - Against tt
     - RF drive (peak to peak)
   * - tt
     - 0.862 V
     - 0.856 V
     - 1.00
     - 1.04 V
   * - ss_cold
     - 0.517 V
     - 0.693 V
     - 0.81
     - 0.84 V
   * - ss_hot
     - 0.890 V
     - 0.983 V
     - 1.15
     - 1.07 V
   * - ff_hot
     - 1.238 V
     - 1.067 V
     - 1.25
     - 1.20 V
   * - tt, 1.62 V
     - 0.728 V
     - 0.797 V
     - 0.93
     -
   * - tt, 1.98 V
     - 1.002 V
     - 0.911 V
     - 1.06
     -

The plan asks for 0.75 to 1.3 of tt. Commit f430836 holds it by drains that do not follow VDDA (the core's nfets at L = 0.5 um, its pfet mirror and every pfet source on PD at L = 1 um) and by a cascode on each line reference, which holds the reference's drain at 0.09 to 0.19 V over the corners, as the tails sit (``doc/failures.rst``, tail current follows VDDA). The core still runs at 3.4 uA/um, and its own current spans 0.71 (ss_cold) to 1.43 (ff_hot) of tt in the same probe; the I_tail R_L spread is narrower because R_L follows the resistor corner of R_s.

Seed run
--------

``make seed`` applies ``benches/seed.patch`` to a copy of the tree: the kick device is removed from the core's netlist and its layout, the core is drawn again, and a 1.2 uA differential current step on DIV (about 1 mV across the mixer loads) 30 ns after enable seeds the loop, in a 110 ns divide run on the drawn core. It runs outside CI. Commit b6b06cb, every band point, amplitude and corner; each cell gives the ratio over the last 20 cycles and when the first divided cycle came:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - 150 mVpp
     - 400 mVpp
     - 1200 mVpp
   * - tt
     - 1.8 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - tt
     - 2.2 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - tt
     - 2.6 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_cold
     - 1.8 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_cold
     - 2.2 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_cold
     - 2.6 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_hot
     - 1.8 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_hot
     - 2.2 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ss_hot
     - 2.6 GHz
     - 2.0000, 10.3 ns after
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ff_hot
     - 1.8 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ff_hot
     - 2.2 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed
   * - ff_hot
     - 2.6 GHz
     - 2.0000, before the seed
     - 2.0000, before the seed
     - 2.0000, before the seed

Every run divides. In most the loop started before the seed, from the imbalance that the enable transient leaves on DIV, which is far smaller than 1 mV, and was dividing 5 to 30 cycles before it. At ss_hot, 2.6 GHz and 150 mVpp, the slowest point, it started 10.3 ns after the seed. Before the lattice, at commit c574840, ff_hot at 1.8 GHz did not divide from the seed at 400 and 1200 mVpp.

Late input
----------

``make late`` applies ``benches/late.patch`` to a copy of the tree: the input starts 40 ns after enable, after the kick has come and gone, as when the oscillator starts after the macro, in a 100 ns divide run on the drawn core with the kick in place. It runs outside CI. Commit 28c20f7; each cell gives the ratio over the last 20 cycles and the time from the input's start to the first divided cycle:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - 150 mVpp
     - 400 mVpp
     - 1200 mVpp
   * - tt
     - 1.8 GHz
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
   * - tt
     - 2.2 GHz
     - 2.0000, 2.1 ns
     - 2.0000, 2.1 ns
     - 2.0000, 1.1 ns
   * - tt
     - 2.6 GHz
     - 2.0000, 1.8 ns
     - 2.0000, 1.8 ns
     - 2.0000, 1.8 ns
   * - ss_cold
     - 1.8 GHz
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
   * - ss_cold
     - 2.2 GHz
     - 2.0000, 2.1 ns
     - 2.0000, 2.1 ns
     - 2.0000, 1.2 ns
   * - ss_cold
     - 2.6 GHz
     - 2.0000, 2.6 ns
     - 2.0000, 1.8 ns
     - 2.0000, 1.8 ns
   * - ss_hot
     - 1.8 GHz
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
     - 2.0000, 2.5 ns
   * - ss_hot
     - 2.2 GHz
     - 2.0000, 3.0 ns
     - 2.0000, 2.1 ns
     - 2.0000, 2.1 ns
   * - ss_hot
     - 2.6 GHz
     - 2.0000, 23.4 ns
     - 2.0000, 4.9 ns
     - 2.0000, 4.1 ns
   * - ff_hot
     - 1.8 GHz
     - 2.0000, 2.4 ns
     - 2.0000, 2.4 ns
     - 2.0000, 2.4 ns
   * - ff_hot
     - 2.2 GHz
     - 2.0000, 2.9 ns
     - 2.0000, 3.0 ns
     - 2.0000, 2.9 ns
   * - ff_hot
     - 2.6 GHz
     - 2.0000, 3.3 ns
     - 2.0000, 1.7 ns
     - 2.0000, 1.7 ns

Every run divides, starting by itself within 5 ns of the input except at ss_hot, 2.6 GHz and 150 mVpp (23.4 ns). At commit c574840 ff_hot at 1.8 GHz never divided with the input after enable (D3-1).

Crossing runs
-------------

Each block's shortest bench once at the crossings of the specification's ranges, on the schematic, with ``signoff/crossings/crossings.toml`` (outside CI), on the tree of commit 1fc321b.

.. list-table::
   :header-rows: 1

   * - Crossing
     - function ratio
     - bias start-up
     - flip-flop ratio
   * - ss, 1.62 V, -40 C, passives nominal
     - 2.0000
     - 41.5 ns
     - 4.000
   * - ff, 1.62 V, 105 C, passives low
     - 2.0000
     - 28.4 ns
     - 4.000
   * - tt, 1.62 V, 27 C
     - 2.0000
     - 32.1 ns
     - 4.000
   * - tt, 1.98 V, 27 C
     - 2.0000
     - 26.7 ns
     - 4.000
   * - ss, 1.62 V, 105 C, passives low
     - 2.0000
     - 32.6 ns
     - 4.000
   * - ff, 1.98 V, 105 C, passives high
     - 2.0000
     - 35.2 ns
     - 4.000

Every function and flip-flop run is within its limits, the function ratio within 0.00003 of 2 and the flip-flop ratio within 0.00004 of 4. At ff with the passives high the function bench read 2.0014 with the bias of commit cafdfd1 and 1.9993 at commit f430836, before the coupling corner was raised; it reads 2.0000 now. The start-up misses 20 ns at every crossing, as at the locked corners (``bias_startup``); its times are those of commit f430836, since the bias has not changed.

The idle row at the crossings of 1.62 and 1.98 V with -40 and 105 C, at typical, slow and fast transistors with their corners' passives (typical, high and low), on the drawn core: ``static`` bench with ``--corner tt,ss_cold,ff_hot``, ``--at temp=-40,105``, VDDA and VCCD set together, both polarities, commit 2f675f4. Worst residual of the two polarities, in mV, against 20 mV:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tt
     - ss, passives high
     - ff, passives low
   * - 1.62 V, -40 C
     - 0.00007
     - 0.0036
     - 0.00002
   * - 1.62 V, 105 C
     - 0.00003
     - 0.0008
     - 0.000009
   * - 1.98 V, -40 C
     - 0.0001
     - 0.0023
     - 0.00006
   * - 1.98 V, 105 C
     - 0.00006
     - 0.0074
     - 0.000006

Every crossing is quiet. Before the termination the slow transistors at 1.98 V read 55.9 mV (-40 C) and 61.5 mV (105 C) at the positive peak (``doc/failures.rst``, loop running free after a held input). The ``idle_mismatch`` samples, run at the other sign-off corners with ``--samples 10`` on the same commit, read at most 0.056 mV (ss_cold), 0.090 mV (ss_hot) and 0.0002 mV (ff_hot). The passives were not crossed against the transistors for this row.

Wake stages
-----------

From the ``wake`` bench on the drawn core, eight enable phases each, CI run of commit b6c296a. Times from EN; lock is the first of the divided cycles and settled the first within 1 dB of the settled swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias ready
     - Kick
     - Lock
     - Settled
     - LO common mode within 10 mV
   * - tt
     - 8.9 ns
     - 12.4 ns
     - 10.7 to 11.5 ns
     - 11.7 to 13.9 ns
     - 19.5 to 19.6 ns
   * - ss_cold
     - 20.9 to 21.0 ns
     - 26.3 ns
     - 24.6 to 25.4 ns
     - 27.4 to 29.2 ns
     - 37.6 to 37.8 ns
   * - ss_hot
     - 11.0 ns
     - 15.3 ns
     - 16.0 to 17.6 ns
     - 16.2 to 18.4 ns
     - 25.1 to 25.2 ns
   * - ff_hot
     - 5.1 ns
     - 7.7 ns
     - 6.8 to 7.9 ns
     - 7.6 to 7.9 ns
     - 12.8 to 12.9 ns

At tt and ss_cold the loop locks before the kick from every phase, started by the imbalance that the enable transient leaves. At ss_hot it locks 0.7 to 2.3 ns after the kick, and at ff_hot from 0.9 ns before it to 0.2 ns after.

Power-down
----------

Mean VDDA current from 150 to 200 ns with EN low and the input running (``powerdown`` row): 0.36 uA at ff_hot, CI run of commit b6c296a.

Planted faults
--------------

Each is a patch in ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration
     - Caught by
   * - ``bias_string_switch.patch``: the gate of the switch that opens the output buffer's gate-bias string in power-down is wired to VDDA
     - ``signoff/orrmill.toml``
     - ``powerdown`` row, 101.96 uA at ff_hot against 5 uA (CI run of commit b6c296a)
   * - ``layout_lo_via.patch``: the via1 at the start of the LO stack beside the quad is left out
     - ``signoff/core.toml``
     - LVS, with LOP and LON unmatched
   * - ``model_lag_load.patch``: the lag stage's load resistors drawn 10 um long instead of 7 um, the core redrawn
     - ``signoff/orrmill.toml``
     - ``model_fit_band`` row, the fitted model's upper edge at 400 mVpp 2.518 GHz at ss_hot against at least 2.6 GHz, 2.908 GHz without the fault (CI run of commit b6c296a)

Measurement tests
-----------------

``make test`` runs the pytest cases of the measurement code and of the behavioural loop: sinusoids of known ratio and swing (a swing off by a factor of 2 or of the square root of 2 fails), a 3-to-1 divider that must read 3, swapped differential polarity, worst-case picks in both orders, truncated and garbled raw files that must fail, outputs that never divide, which must give no ratio, residual or settle time, phase labels taken from wake file names, known lags for the regeneration figures, a 4-to-1 toggle against 3-to-1 and 6-to-1 for the flip-flop, known phase margins for the buffer stability measure, a one-pole loop that must never divide, the start window of the behavioural loop against its divided band and a lattice zero that must widen it, the state equations against the loop's response with a lag zero, the Verilog-A model against the behavioural loop (a one-pole loop that never divides, ratio and swing at 2.4 GHz, verdicts just inside and outside both band edges, the delay, linear drive and lag zero), the model fit on data made by the model itself (parameters recovered within 1 %, gain moved both ways by the measured regeneration, missing and garbled data), the transistor bracket search on a synthetic edge, and the band map's edge search on synthetic maps with a fake signoff that fails in each way it can.
