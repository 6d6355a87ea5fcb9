# Behavioural loop

`loop.py` holds the divider loop as a few continuous-time states, built only from blocks that the Verilog-A model can also carry: a multiplier, one load pole, a tanh limit, real lag poles and the coupling high-pass. No pure delay is used. A delay, where one is wanted, is a first-order all-pass.

| Block | Model |
|---|---|
| RF drive at the mixer | linear, x = a cos(2 pi f_in t), or limited, x = limit tanh(a cos(2 pi f_in t) / limit), with a proportional to the input amplitude |
| mixer | i = x tanh(v_lo / v_switch), in units of I_tail |
| load pole (DIV) | tau_load dy/dt = -y + I_tail R_L i |
| lag stage, followers | gain and one or two real poles |
| delay | first-order all-pass (1 - s d/2) / (1 + s d/2), off by default |
| coupling | high-pass at the C_c, R_lo corner |

Signals are differential voltages. The states are integrated with a fixed-step fourth-order Runge-Kutta method, with at least 48 steps an input period and a step no longer than the inverse of the fastest rate of the loop linearised at the crest of the drive. The run is deterministic and has no random seed.

## Parameters

| Field | Unit | Default | Meaning |
|---|---|---|---|
| gain | | 1.9 | regeneration gain L at 2.4 GHz input and 400 mVpp |
| load_pole | s | 0.16 of 833 ps | time constant of R_L with the DIV capacitance |
| lag_poles | s | two of 0.16 of 833 ps | lag-stage time constants, none to two |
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
