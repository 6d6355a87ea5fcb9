# Behavioural loop

`loop.py` holds the divider loop as a few continuous-time states, built only from blocks that the Verilog-A model can also carry: a multiplier, one load pole, a tanh limit, real lag poles with the lattice zero on the first, and the coupling high-pass. The first lag pole is the lag stage's input RC, which also loads DIV. No pure delay is used. A delay, where one is wanted, is a first-order all-pass.

| Block | Model |
|---|---|
| RF drive at the mixer | linear, x = a cos(2 pi f_in t), or limited, x = limit tanh(a cos(2 pi f_in t) / limit), with a proportional to the input amplitude |
| mixer | i = x tanh(v_lo / v_switch), in units of I_tail |
| load pole (DIV) | tau_load dy/dt = -y + I_tail R_L i - r (y - u), with u the voltage on the lag stage's input RC |
| lag stage, followers | gain and one or two real poles, the first with an optional right half-plane zero, (1 - s z) / (1 + s p), as the lattice at the lag stage's input gives; the first is the input RC, p du/dt = y - u |
| delay | first-order all-pass (1 - s d/2) / (1 + s d/2), off by default |
| coupling | high-pass at the C_c, R_lo corner |

Signals are differential voltages. The states are integrated with a fixed-step fourth-order Runge-Kutta method, with at least 48 steps an input period and a step no longer than the inverse of the fastest rate of the loop linearised at the crest of the drive. The run is deterministic and has no random seed.

## Parameters

| Field | Unit | Default | Meaning |
|---|---|---|---|
| gain | | 1.9 | regeneration gain L at 2.4 GHz input and 400 mVpp |
| load_pole | s | 0.16 of 833 ps | time constant of R_L with the DIV capacitance |
| lag_poles | s | two of 0.16 of 833 ps | lag-stage time constants, none to two |
| lag_zero | s | 0 | right half-plane zero of the first lag pole, 0 for none |
| lag_load | | 0 | r, R_L over the lag stage's input resistance: how hard the first lag pole's RC loads DIV, 0 for not at all |
| delay | s | 0 | all-pass delay |
| coupling_corner | Hz | 75 MHz | C_c, R_lo high-pass corner, 0 for none |
| switching_voltage | V | 0.15 | LO voltage that steers the quad, as in tanh(v_lo / v_switch) |
| load_swing | V | 0.7 | I_tail R_L |
| rf_drive | | limited | linear or limited |
| rf_peak | | 8 | peak of a at 400 mVpp, in units of full steering |
| rf_limit | | 1 | limit of the limited drive, in units of full steering |

The gain is the quantity that the regeneration bench prints: the output-frequency component returned to the LO gates over that of a small test tone on them. The DIV to LO gain (lag stage, followers and coupling together) is derived from it by `path_gain`. That gain is held when the amplitude or the scale changes, so L then follows the fundamental of the RF drive and the loop's magnitude at f_out. `loop_gain` gives L at any input frequency, amplitude and scale.

## Division and band

`divides(parameters, f_in, amplitude, seed)` starts with `seed` volts on DIV and every other state at zero, runs 600 input periods and judges the last 80 with the edge rule of the measurement code. The run is divided when each of the last 20 output cycles lies within 2% of two input periods and their mean peak-to-peak swing is at least 20 times the seed. Near the upper edge the divided swing shrinks toward zero, so this swing floor is part of that edge.

`band(parameters, amplitude, scale)` multiplies every time constant, the coupling corner included, by `scale`. It sweeps 61 input frequencies from 0.6 to 6 GHz, takes the widest run of divided points and bisects both of its edges to 1%. The edges returned are the divided ends of the final brackets. A window that touches either end of the sweep, or no divided point at all, raises `BandError`. Because every time constant is scaled, the window at a scale is the window at scale 1 divided by the scale, within the bisection tolerance.

## Command line

    python3 -m model.loop [--parameters FILE.json] [--amplitude 0.4] [--seed 1e-3]

Without a file the defaults are run at ff_hot (x0.81), tt (x1) and ss_hot (x1.31). The table gives the window edges, their ratio, L at 2.4 GHz for that row and whether 1.8 to 2.6 GHz is covered. A row without a window makes the command exit with 1, and a missing or unreadable file with 2.

A parameter file holds one set for each corner it names (tt, ss_cold, ss_hot, ff_hot), with the fields above in SI units and `lag_poles` as a list. A set that comes from block benches already holds its corner's time constants, so it runs at scale 1 unless it gives its own `scale`.

    {"tt": {"gain": 1.9, "load_pole": 1.33e-10, "lag_poles": [1.33e-10, 1.33e-10]},
     "ss_hot": {"gain": 1.2, "load_pole": 1.75e-10, "lag_poles": [1.75e-10, 1.75e-10], "coupling_corner": 57e6}}

The table for the defaults takes about 15 s on one core.

## Results

Defaults at 400 mVpp from a 1 mV seed (`python3 -m model.loop`):

| Corner | Scale | L at 2.4 GHz | Low | High | Ratio |
|---|---|---|---|---|---|
| ff_hot | 0.81 | 2.52 | 1.791 GHz | 4.330 GHz | 2.42 |
| tt | 1.00 | 1.90 | 1.450 GHz | 3.506 GHz | 2.42 |
| ss_hot | 1.31 | 1.20 | 1.098 GHz | 2.680 GHz | 2.44 |

The window keeps this width only over a narrow range of gain, shown by band searches with the default time constants. At tt its upper edge falls below 3.4 GHz when L is under about 1.8, and from an L of about 2 a parasitic oscillation that is not locked to half the input frequency splits it. A linear RF drive gives a wider window at 400 mVpp (2.71 to 1 at an L of 2) but carries the input amplitude into L, so the drive is limited.

## Orbit stability

`stability.py` tells a clean divided state from one that beats. `multipliers(parameters, f_in, amplitude, scale)` runs the loop from a 1 mV seed for 300 input periods, then finds the divided orbit by Newton shooting over two input periods, so an orbit that the run keeps leaving is found too. The Floquet multipliers are the eigenvalues of the orbit's monodromy matrix over those two periods, taken by finite differences of the same Runge-Kutta steps (200 an input period), the perturbed copies run side by side. A multiplier outside the unit circle means the divided state is not kept: a complex pair there gives a lasting beat of the output period, at the pair's angle per output period. `OrbitError` is raised when the shooting does not converge or the orbit is at rest.

    python3 -m model.stability [--input 2.4e9] [--amplitude 0.4] [--scale 1]

prints the largest multiplier and its beat frequency against L and the coupling corner, in about 40 s on one core. At 2.4 GHz, 400 mVpp and scale 1:

| L | 50 MHz | 100 MHz | 150 MHz | 300 MHz | 450 MHz |
|---|---|---|---|---|---|
| 1.6 | 0.98, 143 MHz | 0.88, 201 MHz | 0.78, 244 MHz | 0.54, 332 MHz | 0.35, 388 MHz |
| 1.9 | 1.37, 123 MHz | 1.22, 189 MHz | 1.08, 236 MHz | 0.75, 330 MHz | 0.51, 391 MHz |
| 2.2 | 1.62, 95 MHz | 1.44, 174 MHz | 1.28, 225 MHz | 0.89, 326 MHz | 0.61, 390 MHz |

The pair is the slow offset mode of `doc/failures.rst` (slow beat of the output period at the slow corners): a higher corner damps it.

## Start from rest

`start_multipliers(parameters, f_in, amplitude, scale)` gives the Floquet multipliers over one input period of the loop linearised at rest (tanh taken as its slope at zero). A real multiplier below -1 is a seed at half the input frequency that grows, so the loop starts dividing by itself. A real multiplier above 1, or a complex pair outside the unit circle, is a mode at or near the input frequency with the quad held to one side, and with no multiplier outside the circle the state at rest is stable. `start_window` sweeps 61 input frequencies from 0.6 to 6 GHz and bisects both ends of the widest run that starts to 0.5 %. Its edges lie within 2 % of the divided band that `band` finds by running the loop (pytest case), so the band's edges are where a small seed stops growing.

    python3 -m model.stability --start [--amplitude 0.4] [--scale 1]

prints the start window against L and the lag zero, as a share of the first lag pole, in about 10 s on one core. At 400 mVpp and scale 1, default poles:

| L | no zero | zero 0.5 | zero 0.8 |
|---|---|---|---|
| 1.6 | 1.369 to 3.247 GHz | 1.169 to 3.125 GHz | 1.062 to 3.051 GHz |
| 1.9 | 1.443 to 3.523 GHz | 1.209 to 3.407 GHz | 1.088 to 3.390 GHz |
| 2.2 | 1.507 to 3.768 GHz | 1.244 to 3.678 GHz | 1.109 to 3.714 GHz |

A zero at 0.8 of the first lag pole moves the low edge down by about a quarter and the high edge by 4 %, which is why the lag stage's input is a lattice (`doc/failures.rst`, band edge decided by the kick at ff_hot). At scale 0.81, as at ff_hot, the defaults without a zero start from 1.78 GHz at L = 1.9, and below that a multiplier above 1 grows instead (+1.55 at 1.7 GHz).

## Fit and model bench

The command bench `model` (`python3 -m model.bench [--workers N] [--fit-only]`) fits the loop to block runs on the drawn core at the corner that signoff sets, and then finds the upper lock edge of the whole circuit at 400 mVpp around the model's. Its decks are in `decks/` and include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every block run sees the extracted core and the other cells as signoff simulates them. At most N simulations run side by side (default 2), each on one thread. With `--fit-only` (bench `model_fit`) the command stops after the model's window. Any ngspice error, a missing raw file or a measurement that fails ends the command with 1. A missing signoff environment ends it with 2.

### Block runs

| Deck | Circuit | Analysis | Read |
|---|---|---|---|
| `return.sp` | the macro with DIV brought out, input through the buffer from the 50 ohm source and the 1 pF MIM capacitors, EN high from the operating point, a 10 mV floating source at f_out across DIV | transient, 5 ns and then 4 output periods, 8 ps steps at most | DIV, LO, the RF gates and the test source's current over the last 4 output periods |
| `impedance.sp` | the same, input static, 1 A AC into DIVP and out of DIVN | operating point, AC from 1 MHz to 20 GHz | DIV's impedance Z, the DIV to LO path H, DIV's common mode |
| `kick.sp` | the divide bench's circuit, input static | transient from power-down until 3 ns after KICK passes VDDA / 2 | EN, KICK and DIV |
| `edge.sp` | the divide bench's circuit at `fin` and 400 mVpp | transient from power-down, 2 ps steps, 6 ps at most | the input and output pins |

The return deck runs at 1.8, 2.4 and 2.6 GHz at 400 mVpp and at 2.4 GHz at 150 and 1200 mVpp. The macro with DIV brought out is `orrmill` of `cells/orrmill.sp` with DIVP and DIVN added to its ports, made by the command from that file, so its wire loads follow the cell. The floating source holds the differential DIV and leaves its common mode to the loads. The standard cells come from the kit's `sky130_fd_sc_hd` netlist.

The source holds DIV, so the mixer's current at f_out is the current that DIV's loads draw (V_DIV / Z, with Z from the AC run at f_out) less the current that the source gives. The regeneration gain is L = |Z I_mixer| / |V_DIV|. The lag at f_out is taken from the return run. The lag at 3 f_out and the ratio |H(3 f_out)| / |H(f_out)| are taken from the AC run, because a tone at 3 f_out on DIV would return to f_out through the mixer (3 f_out less the RF's 2 f_out) and corrupt the conversion. Lags are continuous from the coupling's lead at 1 MHz, and the transient's lag is placed on the branch of the AC lag. The coupling corner is fitted to H from 5 MHz to 1 GHz as a gain, a first-order high-pass and two real poles. I_tail R_L is twice DIV's common-mode drop from VDDA. The kick's time is KICK rising through half its peak, counted from EN rising through half its final value, and its step is the extreme of the differential DIV after it.

The regeneration gain was checked against the `regeneration` bench, which breaks the loop at the LO gates, on the schematic at tt (commit c574840). The regeneration deck carries 18 fF of wire load on each DIV where the macro has 8 fF, so the schematic core was given 10 fF more on each DIV for this check.

| Input | Gain, regeneration bench | Gain, broken at DIV | Lag at f_out | Lag at f_out, broken at DIV | Lag at 3 f_out | Lag at 3 f_out, AC |
|---|---|---|---|---|---|---|
| 1.8 GHz | 2.774 | 2.758 | 54.7 deg | 54.2 deg | 133.6 deg | 132.0 deg |
| 2.4 GHz | 2.088 | 2.089 | 74.4 deg | 73.8 deg | 155.4 deg | 152.4 deg |
| 2.6 GHz | 1.897 | 1.901 | 80.0 deg | 79.4 deg | 161.1 deg | 158.0 deg |

The gains agree within 0.6 %. The lag at 3 f_out of the AC run, with the input static, is 1.6 to 3.2 degrees below the regeneration bench's, which reads it from the mixer's own 3 f_out product with the input running.

### Fit

`fit.py` fits the gain, the load pole, the two lag poles, the lag stage's load on DIV (lag_load) and the lattice zero of the first lag pole together with scipy's `least_squares`, the gain, the time constants and the load on a log scale (the load from 0.001 to 20) and the zero as a share of its pole, from 0 to 0.98. DIV's impedance is R_L / (1 + s tau_load + s r p / (1 + s p)): the lag stage's input RC is a second branch on DIV, not a pole after it, so the impedance falls to about half by f_out at 2.4 GHz while its phase lags by only 35 to 45 degrees. A single load pole cannot fit both, and with one the model's upper edge at ss_cold came 13 % above the transistors' (`doc/failures.rst`, model upper edge high at ss_cold). The zero is fitted because the lattice at the lag stage's input makes the path lag more at 3 f_out than two real poles and the coupling can give: the path's lag at 3 f_out passes 180 degrees. `fit(measurements, zero=False)` holds the zero at nought. The coupling corner and I_tail R_L are measured. The switching voltage is held at 0.15 V, because the path gain that follows from L cancels it. The RF drive is limited with rf_limit held at 1, because the RF pair steers no more than its tail and conversion ratios show only rf_peak / rf_limit, and rf_peak is fitted to the mixer's conversion at 150 and 1200 mVpp against that at 400 mVpp.

The residuals fall into four groups, and each group weighs as much as any other however many points it holds, so that no single reading sets the upper edge.

| Group | Residuals | One standard deviation |
|---|---|---|
| regeneration | L at 1.8, 2.4 and 2.6 GHz, as a log ratio | 3 % |
| path | lag of H at f_out and 3 f_out of each input, and log of \|H(3 f_out)\| / \|H(f_out)\| | 3 deg, 5 % |
| impedance | \|Z\| / \|Z(1 MHz)\| and the lag of Z against the loaded load pole, at 16 frequencies from f_out / 2 to 3 f_out of the inputs and at f_out and 3 f_out of each | 5 %, 3 deg |
| loop | \|Z H\| against its value at 1.2 GHz, and the lag of Z H, against the loaded load pole times the path, at 12 output frequencies from 0.4 to 2 GHz and at three times each | 5 %, 3 deg |

The loop group carries the loop between the mixer's current and the LO gates, on which alone the divided state depends, beyond the inputs that the return runs cover. The fit starts from the phases at 1.2 GHz, with equal and with unequal lag poles, a load of 0.3 and of 1.5, and a zero of nought and of 0.7 of its pole, and keeps the best of the eight. The remaining misfit lies in the path at 3 f_out, where the fitted model lags 6 to 29 degrees less than the AC run (the followers' and gates' own poles); an all-pass delay fitted there as well brings every residual within its standard deviation but puts the model's upper edge 12 % below the transistors' at tt and ss_cold (a probe fit, not kept, to the model bench's block runs at tt and ss_cold of commit 702c483), so it is not fitted. Data that are missing, of unequal lengths or not finite raise `FitError`. Each corner's set is written to `build/model/parameters.json` in the format of `load_parameters`, under a lock, because the corners run side by side.

### Starts and judging

The transistor runs start from power-down with the input running and raise EN at 5 ns, as the divide bench does, and the kick seeds them. Each record ends 15 ns after the kick plus 44 input periods, so that the judged 20 output cycles and a few spare follow the loop's settling. The model starts from rest with the input running. A differential seed of the size of the kick's DIV step (signed) is put on DIV at the kick's time after enable, with the drive at its crest, and the model's record has the same length from its start. Both are judged by `measure.waveform.divide_ratio`, the transistors on OUTP - OUTN against INP - INN and the model on DIV against its drive, and a run is divided when the ratio lies within 1.999 to 2.001. A run that gives no ratio is not divided. The window at 400 mVpp, whose upper edge is held against the transistors, comes from the compiled Verilog-A model in ngspice (`va.deck`, one run folder a case under the bench's folder, at most N runs side by side), seeded and judged as above. The windows at the other amplitudes and the split come from the same equations in `model.loop.simulate`, many cases side by side, because the split alone takes about a thousand runs. At the fitted sets the two give the same edges at 400 mVpp to the fourth digit (3.3099 GHz at ss_cold and 3.7857 GHz at tt, commit b6c296a).

### Model window and split

The model's window at each amplitude is the widest run of divided points of 61 input frequencies from 0.6 to 6 GHz, with both edges refined to 1 % by 7 points a bracket each round. The edges reported are the divided ends. The window splits at the least gain, from the fitted gain up to 2.5 times it (or down from it when it is split there) and refined to 1 %, at which the divided points of the sweep form more than one run. `split_margin_pct` is 100 (split_gain - gain) / split_gain. When the window holds together up to 2.5 times the fitted gain, neither figure is printed and the command says so on stderr.

### Transistor edge

The upper edge is searched in rounds of N runs side by side. The first round places its runs from the model's edge divided and multiplied by 1.04 (one run at the model's edge when N is 1). Once a divided and an undivided frequency bracket the edge, each round spreads its runs evenly (geometrically) inside the bracket, which then shrinks by N + 1. A round that leaves the edge unbracketed moves on from its outermost run by a step that squares from round to round (8 %, 17 %, 36 %). The search ends when the bracket is within 1 %, and gives up after 12 rounds. `transistor_high_ghz` is the divided end of the bracket, and `upper_edge_error_pct` is 100 |model - transistor| / transistor. The search assumes that the circuit divides everywhere below its edge. Within the judged record that is not always so: at ss_cold the circuit divides at 3.08 and from 3.19 to 3.30 GHz but not at 3.11 GHz, where the kick's transient dies away and the loop regrows too late (`doc/failures.rst`, model upper edge high at ss_cold), so a search that starts far above the edge can bracket such a hole.

### Figures

| Figure | Meaning |
|---|---|
| impedance_ohm, impedance_drop_ghz, impedance_lag45_ghz | \|Z\| at 1 MHz, its -3 dB point and the -45 degree point of its phase |
| load_swing_mv, coupling_corner_mhz | I_tail R_L, the coupling corner |
| regeneration_F, regeneration_2400_A | L at F MHz input and 400 mVpp, and at 2.4 GHz and A mVpp |
| lag_fout_F_deg, lag_3fout_F_deg | DIV to LO lag at f_out and 3 f_out |
| rf_fundamental_*_mv, rf_peak_*_mv | differential RF at the mixer's gates, its fundamental and its peak |
| kick_ns, kick_step_mv | the kick's time after enable and its DIV step |
| gain, load_pole_ps, lag_pole_1_ps, lag_pole_2_ps, lag_zero_ps, lag_load, rf_peak | fitted parameters |
| fit_* | the fitted model's error against each reading, in the unit of its name |
| split_gain, split_margin_pct | gain at which the window splits, and how far the fitted gain lies below it |
| model_low_ghz, model_high_ghz, model_low_A_ghz, model_high_A_ghz | the model's window at 400 mVpp and at A mVpp |
| transistor_high_ghz, transistor_runs, upper_edge_error_pct | the whole circuit's upper edge, the runs it took, and the model's error (row `model_agreement`) |

The project row `model_fit_band` holds `model_fit.model_high_ghz` to at least 2.6 GHz at every corner, and the planted fault `model_lag_load` (the lag stage's load resistors drawn 10 um long instead of 7 um) fails it with a figure.

### Results

Bench `model` in the CI run of commit b6c296a on a clean clone (`signoff run signoff/orrmill.toml`, 2 workers a corner, eight simulations side by side across the configuration). Time constants in ps, edges in GHz at 400 mVpp.

| Corner | Gain | Load pole | Lag poles | Lag zero | Lag load | Split gain | Model window | Transistor edge | Error | Runs | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.98 | 75.8 | 144.6, 113.0 | 119.1 | 0.74 | 1.66 | 1.299 to 3.786 | 3.674 | 3.0 % | 6 | 509 s |
| ss_cold | 1.93 | 99.1 | 190.5, 146.1 | 148.9 | 0.80 | 2.58 | 0.911 to 3.310 | 3.296 | 0.4 % | 6 | 615 s |
| ss_hot | 1.67 | 104.5 | 211.6, 163.4 | 154.3 | 0.75 | 2.26 | 0.843 to 2.908 | 2.945 | 1.3 % | 6 | 533 s |
| ff_hot | 1.50 | 52.6 | 109.9, 81.9 | 91.6 | 0.67 | 2.11 | 1.643 to 3.953 | 3.739 | 5.7 % | 8 | 597 s |

At tt the window at the fitted gain already holds a hole of one sweep point at 1.29 GHz, below its lower edge, so the split gain lies below the fitted gain there (split margin -19 %); the window's upper part is whole. At the other corners the fitted gain lies 25 to 29 % below the split. The model's windows at 150 and 1200 mVpp are 1.226 to 3.574 and 1.311 to 3.804 GHz at tt, 0.843 to 3.185 and 0.946 to 3.231 at ss_cold, 0.911 to 2.745 and 0.872 to 2.922 at ss_hot, and 1.551 to 3.489 and 1.675 to 4.010 at ff_hot. The fitted path lags 5 to 8 degrees more than the transient at f_out of 2.6 GHz and 13 to 29 degrees less than the AC run at 3 f_out. Of each corner's wall time the block runs took 57 to 72 s, the fit 1 to 2 s, the model's windows and split 28 to 52 s and the transistor search 390 to 509 s, in three or four rounds of two runs. In the CI run of commit bfc3045, with the mute retimer in the macro, the fits are the same and the transistor edges read 3.674 (tt), 3.324 (ss_cold), 2.971 (ss_hot) and 3.739 GHz (ff_hot), errors of 3.0, 0.4, 2.1 and 5.7 %. There the transistor search took 140 to 168 s a corner, with no other simulations on the machine.

With the fault planted, `model_fit.model_high_ghz` reads 2.518 GHz at ss_hot against 2.908 GHz without it (`signoff sim` of the `model_fit` bench on a patched copy of the working tree of commit b6c296a).

`tests/test_fit.py` fits data made by the model itself back to within 1 %, moves the fitted gain with the measured regeneration in both directions, rejects missing, garbled and non-finite data, reads gains, lags of either sign and quadrant and conversions from synthetic tones, finds a synthetic window split from either side, lands the bracket search within 1 % in the expected number of rounds and widens it when the first round misses, and runs the command with a broken kit include, which must exit with 1.

## Verilog-A model

`orrmill.va` holds the loop of `loop.py` as the module `orrmill`, so that ngspice can run it on a real input waveform and the measurement code can judge its DIV output as it judges the transistors. Every state is a voltage on a unit conductance, and its node equation is the state equation (tau dv/dt = input - v). DIV is the output pair itself. The two lag poles, the all-pass and the coupling high-pass are the internal nodes lag_1, lag_2, delay_state and coupling, and the internal node lo carries the coupling output to the mixer. The current that the first lag pole's RC draws from DIV, lag_load (V(DIV) - V(lag_1) / path gain), is a third term of DIV's branch. The zero of the first lag section is the direct path of `loop.py`, (1 + z/p) times the state less z/p times the section's input. The common mode of DIVP and DIVN is held at ground by a current that enters both pins alike, so it loads no differential state. The module uses no time function other than ddt and has no events of any kind. The event functions (absdelay, transition, cross, timer, idtmod, @ blocks and $bound_step) compile under OpenVAF but give wrong answers.

| Port | Direction | Signal |
|---|---|---|
| INP, INN | input | RF input, read as a differential voltage, no current drawn |
| DIVP, DIVN | output | DIV, differential, common mode at ground |

The parameters are the fields of the parameter table above, in SI units, with these exceptions:

| Parameter | Unit | Default | Meaning |
|---|---|---|---|
| lag_pole_1, lag_pole_2 | s | 133.3 ps | the entries of lag_poles, 0 for a pole that is not there |
| lag_zero | s | 0 | right-half-plane zero of the first lag section, used only with lag_pole_1 |
| lag_load | | 0 | the first lag section's load on DIV, used only with lag_pole_1 |
| limited | | 1 | 1 for the limited RF drive, 0 for the linear one |
| reference_input | Hz | 2.4 GHz | input frequency at which gain is defined |
| reference_amplitude | Vpp | 0.4 | input amplitude at which gain is defined and the drive reaches rf_peak |

The drive is a = rf_peak V(INP, INN) / (reference_amplitude / 2), so a sine of 400 mVpp has its crest at rf_peak. The DIV to LO gain is computed inside the module from gain, with the same 512-point fundamental of the drive and the same magnitude response at 1.2 GHz as `path_gain`. When a set is scaled, `va.py` passes the scaled time constants together with the loop gain at that scale (`loop_gain`), from which the module derives the unscaled path gain again, so the path gain is held as in `loop.py`. A field of `loop.Parameters` that the module does not carry raises `ModelError`.

`make model` compiles the module with OpenVAF for a generic CPU into `build/model/orrmill.osdi`. The rule fails when openvaf is missing or writes no file.

### Runs in ngspice

`va.py` writes one deck and one run folder for each case. Two sine sources in antiphase drive INP and INN from their crest at time zero, as the drive of `loop.py` starts. The seed is an initial condition of plus and minus half the seed on DIVP and DIVN, with every internal node at zero (`uic`). The run lasts 600 input periods with a step of at most 1/200 of an input period and keeps the last 80 periods of the four pins. The deck loads the compiled model with `pre_osdi` and sets one thread. A run takes about 1.3 s.

A run is divided when `divide_ratio` of DIV against the input lies from 1.999 to 2.001, the limits of the divide benches, and the mean swing of the last 20 output cycles is at least 20 times the seed. A run that gives no ratio is not divided. A compiled model that is missing, is not an ELF file, or is older than `orrmill.va` at its default place raises `ModelError` before ngspice starts. An ngspice run that exits with an error, prints an error line, writes no raw file or ends early raises `SimulationError`, and is never counted as not divided.

`band(parameters, amplitude, workers)` is the search of `loop.bands` on these runs: the same 61 frequencies, the widest divided run, both edges bisected to 1% and `BandError` at the sweep ends, with up to `workers` ngspice runs side by side. `divides(parameters, f_in, amplitude, seed)` returns the `Result` of one run. Both also take `scale`, `osdi` and `directory`, and without a directory the run folders go into a temporary directory that is removed afterwards.

`window_split(parameters, amplitude, workers)` gives the gain at which a parasitic state appears inside the window. The window is the widest divided run of the sweep at the set's own gain. The gain is raised in steps of 5% until a sweep frequency strictly inside that window is no longer divided, and the last two gains are bisected to 1%. The value returned is the lowest gain found split. `BandError` is raised when the window stays whole for 20 steps. The hole near 1.4 GHz, where the seed of the default loop dies out, lies below that window at every gain from 1.3 to 2.2, so a count of all runs of the sweep, as in the model bench's split, would call the default window split at every gain.

    python3 -m model.va --parameters FILE.json [--amplitude 0.4] [--workers 1] [--out DIR]

prints, for each corner in a parameter file of the form read by `load_parameters`, the window edges, L at 2.4 GHz, the split gain and its ratio to the set's gain. `--out` keeps the run folders. The command exits with 1 when a corner has no window, and with 2 for a missing or unreadable parameter file, a missing model or a failed run.

### Step and agreement

At 100 steps an input period the phase of the beat (below) at the end of the record differed from that of `loop.py`, and with it the ratio, by up to 1.1e-3 (2.00143 against 2.00034 at 2.785 GHz). From 200 steps on, the ratios at the seven grid points from 2.13 to 2.79 GHz agree with `loop.py` to 1e-5, and 400 steps, the Gear method or a reltol of 1e-5 move them by less than 1e-4. With the delay, the linear drive, a single lag pole, a lag zero, a 300 MHz coupling corner or a scale of 1.31, the divided swings at 1.8 and 2.9 GHz agree to 0.6% and the verdicts match.

Band edges at 400 mVpp from a 1 mV seed, default parameters unless named (`python3 -m model.va` on a file with the default sets, and `band` of both models):

| Set | Scale | `loop.band` | model, ratio rule of the benches | model, rule of `loop.py` |
|---|---|---|---|---|
| tt | 1.00 | 1.450 to 3.506 GHz | 1.450 to 2.389 GHz | 1.450 to 3.506 GHz |
| ss_hot | 1.31 | 1.098 to 2.680 GHz | 1.098 to 2.680 GHz | not run |
| ff_hot | 0.81 | 1.791 to 4.330 GHz | 1.791 to 2.655 GHz | not run |
| tt, coupling corner 300 MHz | 1.00 | 1.507 to 3.540 GHz | 1.507 to 3.540 GHz | not run |
| tt, an early fit with an all-pass delay in place of the lattice zero | 1.00 | 1.256 to 3.678 GHz | 1.256 to 3.678 GHz | not run |

With the default parameters the upper edges do not agree within 2% at tt and ff_hot, and the model is not the cause. Its own waveforms judged by the rule of `loop.py` (each of the last 20 output cycles within 2% of two input periods) give the edges of `loop.band` to the last digit, and the lower edges agree under either rule. The difference lies in the ratio rule. From about 2.1 to 2.8 GHz at tt the default loop does not settle into a clean divided state but carries a beat of seven output cycles, the offset mode of the orbit stability section, whose cycles last 1.966 to 2.023 input periods. Each cycle lies within 2%, so `loop.py` counts the run as divided. The mean over 20 cycles is not taken over a whole number of beats, however, and lies anywhere from 1.9988 to 2.0017 depending on the phase of the beat at the end of the record. At 2.482 GHz both models give 1.99893, below 1.999, so the ratio rule splits the window there and its widest run ends at 2.389 GHz. At 2.4 GHz both give 1.99901, inside the limit by 1e-5 only. At ss_hot no sweep frequency happens to fall on a failing phase. With the coupling corner at 300 MHz the orbit is stable (largest multiplier 0.75 at an L of 1.9) and the two bands agree exactly. The transistor benches judge a beat with the same rule, so the upper edge of a loop that beats depends on where its band is sampled.

Split gains of the default sets: 2.019 at tt (1.063 times the set's gain), 1.912 at ss_hot (1.006) and 2.381 at ff_hot (1.253), each in units of the gain field at the set's scale. At tt and ff_hot the window at the set's own gain has already lost its upper part to the beat, so these are splits of the remaining window. The three corners took 628 s on one core. The early fit at tt in the table (L of 2.00, a delay of 210 ps, a coupling corner of 266 MHz) has no beat, so the two rules give one window, and it splits at a gain of 4.48, 2.24 times its own (933 s on one core).

### Tests

`tests/test_va.py` compiles the model into a pytest folder and runs it in ngspice. A loop of one pole without lag poles, delay or coupling never leaves the positive side from a seed and never divides, at 1.2, 2.4 and 3.6 GHz and gains of 0.5, 3 and 10. The default loop divides at 2.4 GHz with a ratio within 0.001 of 2 and within 1e-4 of `loop.py`'s, and its swing lies within 5% of `loop.py`'s. The model divides 2% inside both edges of `loop.band` and not 2% outside them. With the delay, the linear drive or the lag zero it divides at 2.9 GHz with `loop.py`'s swing within 2%. At 2.482 GHz both models give the same ratio, which fails the ratio rule. The band search and the split search are checked on known windows without ngspice, and a missing, garbled or cut model, a failed ngspice run, an unknown parameter field and a missing parameter file must raise or exit with 2. The file takes about 45 s on one core.

The full `band` of the default set at tt is not among the tests, because it takes 90 s. It does not agree with `loop.band` (table above).

## Model sweep

`make model-sweep` (`python3 -m model.sweep`) runs `band` at ten input amplitudes, geometric from 50 to 1200 mVpp, at every corner of a parameter file (default `build/model/parameters.json`, chosen with `--parameters`). It writes the edges to `build/model/sweep.csv` and plots them against amplitude into `doc/model_sweep.png`. The table has the columns corner, amplitude_mv, low_ghz and high_ghz of the transistor band map, and a note with the reason where a window was not found, whose edges are then left empty. When the transistor band map (`build/band/edges.csv`) exists, its edges go on the same axes as crosses; without it, the plot says that no transistor points were given. A missing parameter file or model fails the target, and so does a transistor file that lacks a column or holds a field that is not a number. `WORKERS=N` runs N ngspice runs side by side. Four corners take about 70 minutes with one, less when a corner has no window, because its search ends after the grid.

`doc/model_sweep.png` was made by `make model-sweep WORKERS=3` (31 minutes) from the sets that the `model` bench fitted at each corner in the CI run of commit b6c296a, with the lag stage's input as a load on DIV, and with the transistor band map of commit 28c20f7 (`make band`; the circuit has not changed since). The upper edges of the model and of the transistors lie within 0 to 6 % of each other at 400 mVpp and within 2 to 5 % at 1200 mVpp. At 150 mVpp the model's upper edges lie 3 to 9 % above the transistors' (3.15 against 2.90 GHz at ss_cold, model at 144 mVpp), because the model's RF drive is fitted at 400 mVpp and shaped by rf_peak only. The model's lower edges lie below the transistors' at every corner but ff_hot: the model starts from a 1 mV seed at the drive's crest and shows where a small seed grows, while the transistor map starts from the kick at one enable phase and its lower edges are ragged (design review, band map). At ff_hot the model has no window at 50 and 71 mVpp.
