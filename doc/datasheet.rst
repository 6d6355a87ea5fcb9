Orrmill divide-by-two prescaler
===============================

Orrmill is a regenerative (Miller) divide-by-two prescaler for the 2.4 GHz synthesizer of a short-range radar chip, a hard macro in SKY130 at 1.8 V. A Gilbert-cell mixer multiplies the buffered input by its own output, which returns to the mixer's LO port through a lag stage, source followers and MIM coupling capacitors. The output drives the clock pins of sky130_fd_sc_hd flip-flops through a CML buffer with a mute input, whose release is retimed to the output inside the macro. The macro is switched off between chirps, and a wake sequencer on the chip's 40 MHz reference holds the output muted after enable and raises READY once it is divided and settled.

At the worst corner after extraction the macro divides from 1.60 to 2.65 GHz at 150 mVpp and from 1.50 to 2.95 GHz at 400 mVpp. The lower edge is set by ss_cold at 150 mVpp and by ff_hot at 400 mVpp, the upper one by ss_hot. These edges come from the band map (``make band`` at commit 28c20f7, divide bench, divider core extracted from its layout, edges to 0.05 GHz at enable phase 0, with an eight-phase sweep at each edge). The loop has not changed since; the mute retimer, added later, loads the output buffer's gain-stage gates. With it (commit 8fc17d7) the four edges that set these figures were run again from all eight enable phases at the innermost divided point and the first point outside: 8, 6, 8 and 8 of 8 phases divide at 1.60 GHz (ss_cold, 150 mVpp), 1.50 GHz (ff_hot, 400 mVpp), 2.65 GHz (ss_hot, 150 mVpp) and 2.95 GHz (ss_hot, 400 mVpp), against 8, 5, 8 and 8 in the band map, and 2, 4, 0 and 0 of 8 at the points outside, against 1, 3, 0 and 0. With the input buffer's differential termination (commit 2f675f4) the same runs give 8, 7, 8 and 8 of 8 at the four edges and 2, 3, 0 and 0 of 8 outside. At 2.65 GHz, ss_hot and 150 mVpp the loop grows more slowly there, to 30 to 195 mV of output by 60 ns against 58 to 408 mV at phases 0, 3 and 4 before it.

.. image:: band_map.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VCCD, VSSD
     - supply
     - digital supply of the sequencer, 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input, biased inside through 5 kOhm from VICM, 6 kOhm across the pins, driven through external coupling capacitors
   * - OUTP, OUTN
     - output
     - divided CML output, static with OUTP high while muted, both high in power-down
   * - EN
     - input
     - 1 runs the macro, 0 powers it down and clears the sequencer at once
   * - CLK
     - input
     - 40 MHz reference clock
   * - COUNT[3:0]
     - input
     - reference cycles added before READY, static while EN is high
   * - READY
     - output
     - the output is divided and settled
   * - MUTE, BIAS_OK
     - internal
     - between the analog top and the sequencer

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA and VCCD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Input frequency
     - 1.8 to 2.6 GHz (specified band)
   * - Input amplitude
     - 150 to 1200 mVpp differential, open-circuit voltage of a 100 ohm differential source through 1 pF in each line
   * - Load
     - the CLK pin of one sky130_fd_sc_hd__dfxtp_1 on VCCD at each output
   * - CLK
     - 40 MHz, from a sky130_fd_sc_hd buffer

The corners of every run are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C), with the passives at their matching extremes. Mismatch rows use ten fixed samples at tt.

Operation
---------

EN high starts the bias. When its references have settled the bias raises BIAS_OK, precharges the coupling nodes for about 3 ns and fires a short differential kick into the loop, which then divides as long as the input drives it. The sequencer synchronises EN and BIAS_OK to CLK, releases MUTE two reference cycles plus COUNT after it sees both, and raises READY one cycle later; both hold for as long as EN and BIAS_OK stay high. Inside the macro the mute retimer holds the output muted until the next edge where OUTP goes high, so the output starts with a whole cycle; MUTE rising mutes at once. From READY on every output cycle is divided and within 1 dB of the settled swing. EN low mutes the output and clears READY at once, and powers the macro down.

.. list-table::
   :header-rows: 1

   * - Event
     - Time from EN
   * - BIAS_OK
     - 5.8 ns (ff_hot) to 21.0 ns (ss_cold)
   * - divided and within 1 dB (MUTE low, ``wake`` row, worst of eight enable phases)
     - 8.4 ns (ff_hot) to 29.3 ns (ss_cold)
   * - MUTE released, COUNT = 0
     - one reference cycle before READY; the output follows within one output period
   * - READY, COUNT = 0
     - 75 ns plus BIAS_OK's time plus up to one reference cycle: about 81 to 106 ns at ff_hot and 96 to 121 ns at ss_cold, by the phase of CLK; each unit of COUNT adds 25 ns. The co-simulated wake reads 99.8 to 99.9 ns at every corner with CLK's first edge at EN (CI run of commit bfc3045).

.. image:: wake.png

BIAS_OK and the wake time come from the ``wake`` bench, and the curve from the ``wake_cosim`` bench at tt, both in the CI run of commit bfc3045.

The retimer compares the output buffer's gain-stage gates, which carry the output's phase while the output is held, and clocks a flip-flop on the edge where OUTP goes high. The held output is already high there, so the first rising edge comes about one output period after the release, after the buffer has woken. The release comes at the first such edge after a falling edge that saw MUTE low, one to two output periods after MUTE falls. While EN is low MUTE passes straight, so a macro enabled with MUTE low starts unmuted.

.. list-table::
   :header-rows: 1

   * - First cycle after the release, input periods (1.98 to 2.02)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 2.4 GHz, 400 mVpp, release 50 ns after EN (``mute`` bench)
     - 1.9996
     - 1.9985
     - 2.0035
     - 1.9998
   * - 2.4 GHz, 400 mVpp, eight release times over one output period (``make mute-sweep``)
     - not run
     - 1.9984 to 1.9985
     - 2.0035 (7 of 8; one run stopped in ngspice)
     - not run
   * - 2.4 GHz, 400 mVpp, co-simulated wake over eight CLK delays (``make cosim-sweep``)
     - not run
     - 1.9984 to 1.9985
     - not run
     - not run
   * - 2.6 GHz, 150 mVpp, release 50 ns after EN (``mute`` bench)
     - not run
     - 2.0014
     - 2.0246, 1.1 dB low
     - not run

Runs at commit 8fc17d7, divider core extracted from its layout. At the band top, at ss_hot and 150 mVpp, the first cycle after the release is 0.25 % outside its bound and its swing 0.1 dB outside: the release lands 58 ps before the output's next falling edge, which the buffer's wake delays (``doc/failures.rst``). That cycle lies before READY; from READY on every cycle is held to its row. Without input the output stays held, since nothing clocks the release, and it starts with a whole cycle when the input comes: with the input applied 15 ns after the release at ss_cold, the first cycle is 1.9991 input periods and 0.16 dB above the settled swing (the ``mute`` deck with the source's start moved, commit 8fc17d7). The retimer draws 0.21 mA at tt and adds 0.8 uA to the power-down current at ff_hot.

Characteristics
---------------

Every row of the specification and of the project, with the worst figure over its runs and the run (corner, setting, sample) that gave it. The schematic column was not run at the commit of this table; its last full run came before the input buffer's differential termination.

.. rows: generated by doc/results.py from build/signoff/orrmill/report.json; do not edit by hand

Extracted: the full run of commit f0cc9d1, divider core extracted from its layout (capacitance only). Model: the Verilog-A model's narrowest window over the row's corners, fitted at each corner by the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Status
   * - function_tt
     - 1.999 to 2.001
     - not run
     - 2.0000 (tt)
     - window 1.141 (tt) to 3.786 GHz (tt) at 400 mVpp
     - met
   * - function
     - 1.999 to 2.001
     - not run
     - 2.0000 (tt)
     - window 1.643 (ff_hot) to 2.908 GHz (ss_hot) at 400 mVpp
     - met
   * - power
     - at most 20 mW
     - not run
     - 16.5661 mW (tt)
     - not modelled
     - met
   * - band
     - 1.999 to 2.001
     - not run
     - 1.9998 (ss_cold, fin 1.8e+09, phase 0)
     - window 1.643 (ff_hot) to 2.908 GHz (ss_hot) at 400 mVpp
     - met
   * - band_mismatch
     - 1.999 to 2.001
     - not run
     - 2.0000 (tt, fin 2.2e+09, sample 4)
     - not modelled
     - met
   * - lock_150mv
     - 1.999 to 2.001
     - not run
     - 2.0000 (ss_cold)
     - window 1.544 (ff_hot) to 2.732 GHz (ss_hot) at 150 mVpp
     - met
   * - lock_400mv
     - 1.999 to 2.001
     - not run
     - 2.0000 (ss_cold)
     - window 1.643 (ff_hot) to 2.908 GHz (ss_hot) at 400 mVpp
     - met
   * - lock_1200mv
     - 1.999 to 2.001
     - not run
     - 2.0000 (ss_cold)
     - window 1.675 (ff_hot) to 2.922 GHz (ss_hot) at 1200 mVpp
     - met
   * - lock_150mv_mismatch
     - 1.999 to 2.001
     - not run
     - 2.0000 (tt, amp 0.15, sample 9)
     - not modelled
     - met
   * - swing_flatness
     - at most 3 dB
     - not run
     - 0.1408 dB (ss_hot)
     - not modelled
     - met
   * - idle
     - at most 20 mV
     - not run
     - 0.00361 mV (ss_cold, polarity -1)
     - not modelled
     - met
   * - idle_mismatch
     - at most 20 mV
     - not run
     - 0.00389 mV (tt, polarity 1, sample 9)
     - not modelled
     - met
   * - wake
     - at most 40 ns
     - not run
     - 29.2663 ns (ss_cold, phase 2)
     - not modelled
     - met
   * - powerdown
     - at most 5 uA
     - not run
     - 1.1673 uA (ff_hot)
     - not modelled
     - met
   * - bias_startup
     - at most 20 ns
     - not run
     - 41.2797 ns (ss_cold)
     - not modelled
     - missed
   * - bias_startup_ramp
     - at most 5 mV
     - not run
     - 0.1528 mV (ss_cold)
     - not modelled
     - met
   * - bias_stability
     - at most -2 dB
     - not run
     - -7.6957 dB (ff_hot)
     - not modelled
     - met
   * - model_agreement
     - at most 8 %
     - not run
     - 5.7157 % (ff_hot)
     - as extracted
     - met
   * - sequencer_bench
     - at most 0
     - not run
     - 0 (tt)
     - not modelled
     - met
   * - sequencer_reset
     - at most 0
     - not run
     - 0 (tt)
     - not modelled
     - met
   * - sequencer_routing
     - at most 0
     - not run
     - 0 (tt)
     - not modelled
     - met
   * - sequencer_setup_slack
     - at least 0 ns
     - not run
     - 17.9564 ns (tt)
     - not modelled
     - met
   * - sequencer_hold_slack
     - at least 0 ns
     - not run
     - 0.1061 ns (tt)
     - not modelled
     - met
   * - band_wide
     - 1.999 to 2.001
     - not run
     - 2.0000 (tt, fin 1.4e+09)
     - window 1.141 (tt) to 3.786 GHz (tt) at 400 mVpp
     - stretch, printed only
   * - lock_100mv
     - 1.999 to 2.001
     - not run
     - 1.9999 (ss_hot, amp 0.1)
     - not modelled
     - stretch, printed only
   * - mute_static
     - at most 20 mV
     - not run
     - 12.0410 mV (ss_cold)
     - not modelled
     - met
   * - mute_first_cycle
     - 1.98 to 2.02
     - not run
     - 2.0035 (ss_hot)
     - not modelled
     - met
   * - mute_first_swing
     - -1 to 1 dB
     - not run
     - -0.1675 dB (ss_hot)
     - not modelled
     - met
   * - flipflop_toggle
     - 3.998 to 4.002
     - not run
     - 4.0000 (ss_cold)
     - not modelled
     - met
   * - buffer_margin
     - at least 45 deg
     - not run
     - 49.1012 deg (ss_hot)
     - not modelled
     - met
   * - idle_slow_high_supply
     - at most 20 mV
     - not run
     - 0.00736 mV (ss_hot, polarity 1, vccd 1.98, vdd 1.98)
     - not modelled
     - met
   * - band_150mv
     - 1.999 to 2.001
     - not run
     - 1.9997 (ss_cold, amp 0.15, fin 1.8e+09)
     - window 1.544 (ff_hot) to 2.732 GHz (ss_hot) at 150 mVpp
     - met
   * - model_fit_band
     - at least 2.6 GHz
     - not run
     - 2.9078 GHz (ss_hot)
     - as extracted
     - met
   * - cosim_wake
     - at most 0
     - not run
     - 0 (tt)
     - not modelled
     - met

.. end of rows

Additive phase noise (estimate)
-------------------------------

The additive phase noise is an estimate from ``.noise``, not a measurement of the switching circuit. The ``noise`` bench first runs the whole circuit at 2.4 GHz and 400 mVpp and reads the slope of OUTP - OUTN and of the mixer's RF gates at their zero crossings. It then holds the input static with EN high, so that every block rests at its balanced point, which is where the output crosses, and runs ``.noise`` (with the sparse solver, since KLU breaks ``.noise``) from 1 MHz to 20 GHz at the output and at the RF gates. Each noise density is integrated over that range and divided by its slope to give an RMS timing error of every edge. The errors of the output and of the RF gates are taken as independent and white, sampled at two edges per output cycle, so the floor is L = (2 pi f_out)^2 (sigma_out^2 + sigma_rf^2) / (2 f_out).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output noise (mV RMS)
     - Output slope (V/ns)
     - Output jitter (fs)
     - RF jitter (fs)
     - Floor (dBc/Hz, estimate)
   * - tt
     - 19.7
     - 36.0
     - 548
     - 164
     - -141.1
   * - ss_cold
     - 22.4
     - 27.0
     - 831
     - 195
     - -137.6
   * - ss_hot
     - 15.7
     - 24.1
     - 650
     - 217
     - -139.5
   * - ff_hot
     - 14.3
     - 45.4
     - 315
     - 143
     - -145.5

Runs: ``signoff sim signoff/orrmill.toml noise --corner C`` at commit 6f95392, divider core extracted from its layout. The estimate leaves out the noise that the loop itself converts while it switches, the flicker noise that the mixer folds to the output, and the finite bandwidth of each stage in large-signal operation; the last makes it pessimistic, since the output stage is at its balanced point only during each crossing.

Behavioural model
-----------------

``model/orrmill.va`` is a Verilog-A model of the loop for OpenVAF: a multiplier, the load pole with the lag stage's input RC as a load, a tanh limit, the lag stage's two poles with the lattice zero, and the coupling high-pass, all as continuous-time states with no events. Its ports are INP and INN (read, no current) and DIVP and DIVN (the divided output at ground common mode). The ``model`` bench fits it to block runs on the extracted core at each corner and holds its upper edge at 400 mVpp against the whole circuit's. CI run of commit bfc3045; edges in GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Load pole (ps)
     - Lag poles (ps)
     - Lag zero (ps)
     - Lag load
     - Model window
     - Transistor edge
     - Error
   * - tt
     - 1.98
     - 75.8
     - 144.6, 113.0
     - 119.1
     - 0.74
     - 1.299 to 3.786
     - 3.674
     - 3.0 %
   * - ss_cold
     - 1.93
     - 99.1
     - 190.5, 146.1
     - 148.9
     - 0.80
     - 0.911 to 3.310
     - 3.324
     - 0.4 %
   * - ss_hot
     - 1.67
     - 104.5
     - 211.6, 163.4
     - 154.3
     - 0.75
     - 0.843 to 2.908
     - 2.971
     - 2.1 %
   * - ff_hot
     - 1.50
     - 52.6
     - 109.9, 81.9
     - 91.6
     - 0.67
     - 1.643 to 3.953
     - 3.739
     - 5.7 %

The model's lower edge is where a small seed stops growing; the whole circuit's lower edge also depends on the kick and the enable phase, so only the upper edge is held to the transistors (``model_agreement``, at most 8 %).

Curves
------

Band edges against input amplitude, from the Verilog-A model fitted at each corner (lines) and from the transistor band map (crosses). The model's sets come from the ``model`` bench in the CI run of commit b6c296a, the curve from ``make model-sweep``, the transistor points from ``make band`` at commit 28c20f7.

.. image:: model_sweep.png

Output swing against input amplitude at 2.4 GHz (``swing`` bench) and VDDA current at 2.4 GHz and 400 mVpp (``function`` bench), both from the CI run of commit bfc3045.

.. image:: swing.png

.. image:: supply_current.png

Layout of the divider core, drawn by ``layout/divider_core.tcl`` (74.4 by 79.65 um), with the switching quad in common centroid. The sequencer is placed and routed by the stock OpenROAD flow on sky130hd in a 60 by 60 um block (68 cells besides taps and fill).

.. image:: divider_core_layout.png

Not met
-------

The rows that are not met stand in ``signoff/pending`` with their best figures:

* ``bias_startup``: every bias output within 2 mV of its final value in at most 20 ns. It takes 16.2 ns at ff_hot, 22.7 ns at tt, 32.5 ns at ss_hot and 41.2 ns at ss_cold after six recorded attempts. The wake row, which the output's settling decides, is met at every corner all the same.
* Outside the rows: at 2.6 GHz, 150 mVpp and ss_hot the first output cycle after the mute release reads 2.0246 input periods and 1.1 dB below the settled swing (Operation, above); the rows hold it at 2.4 GHz and 400 mVpp, where it is met at every corner.
* The regeneration gain at 2.6 GHz is 1.39 at ff_hot against the design target of 1.5 to 2.0 (``regeneration-spread``); the loop starts from a small seed at every band point regardless.
