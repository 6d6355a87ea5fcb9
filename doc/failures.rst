Design failures
===============

Each note gives what failed, its cause and the fix. Runs are at the typical corner on the schematic unless a note says otherwise.

Open-loop gain above one, yet no division
-----------------------------------------

With a single-stage input buffer the loop divided at 2.4 GHz but not at 2.6 GHz or at 150 mVpp, although the open-loop regeneration gain was 1.43 at 2.6 GHz. A stronger or longer kick did not help either, so the divided state did not exist there at all.

Cause: with RC loads the output third harmonic is only about 2 times below the fundamental on DIV. Mixed with the input it returns to the output frequency as a second, linear path (output to 3 f_out and back), measured at a gain of about 2 with a lag near 90 degrees. That path is as strong as the regenerative one, so the small-signal state is stable and the loop needs a large start. The buffer also left the RF pair only partly switched at 150 mVpp (plus and minus 120 mV at the RF gates), which weakens the regeneration further.

Fix: a two-stage limiting input buffer that switches the RF pair fully from 150 mVpp up (about 620 mVpp differential at the RF gates at 150 mVpp), and source followers whose body is tied to their source (own p-well), which raises their gain at 1.2 GHz from 0.84 to 0.89 with the coupling load (AC run at tt). The loop then divides from 1.4 to 2.6 GHz at 400 mVpp and at 150, 400 and 1200 mVpp at 2.4 GHz.

Stack collapse with 830 ohm loads
---------------------------------

The first mixer used 830 ohm loads at 1.6 mA, so DIV sat at 1.18 V at typical. Because every I R follows absolute temperature, I R grows by 1.26 at 105 C and DIV would sit near 0.78 V at 1.62 V, leaving no room for the quad and the RF pair.

Fix: 540 ohm loads at 2.0 mA, which hold the divided state at 2.6 GHz with DIV at 1.28 V at typical.

Division lost after the kick at 150 mVpp
----------------------------------------

The whole circuit divided briefly after the kick at 150 mVpp and then stopped, while the same core with ideal bias kept dividing. The reference VLOCM overshot by about 120 mV after the precharge, and DIV had 8 fF more wire load on each side than the core's own bench.

Cause: the loop sat at the edge of its divided state, where 4 fF on DIV was enough to lose it. The reference overshoot then pushed it out, and nothing restarts a loop that has stopped.

Fix: the body-tied followers above, and a sink against overshoot in each reference buffer (next note).

Bench time
----------

The function bench took 59 s for 70 ns. KLU and a 6 ps step limit cut it to about 30 s with the same ratio to 1e-5, and the records were shortened to what the measurements need.

LO common mode never settled
----------------------------

The wake measurement found no time at which the LO common mode stayed within 10 mV of its final value, because the running loop puts a ripple of several tens of mV on it at twice the output frequency. The common mode is now averaged over one output period before the band is applied.

Reference overshoot after the precharge
---------------------------------------

VLOCM rose 140 mV above its value after the precharge and took until 45 ns after EN to settle within 2 mV. When the follower sinks turn on, their outputs fall by about 1.2 V and push the LO gates below ground through the coupling capacitors. The VLOCM buffer then drives its pass device fully on, and because it could sink only the 20 uA of its sense branch, the output overshot and recovered slowly.

Fix: a copy of the sense device at its own current density feeds a mirror that sinks at the output. It draws little at rest and turns on hard as soon as the output rises above its value. VLOCM now settles in 23.7 ns at tt, which still misses the 20 ns of the specification.
