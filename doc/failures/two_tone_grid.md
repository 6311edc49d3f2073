# Two-tone grid not uniform

The first two-tone deck, at reltol 1e-5 with a 4 ps maximum step, wrote 34,000 points for 27,500 steps, and its IIP3 read 1.3 dB off.

- Cause: ngspice cuts the step on truncation error in step with the 20 MHz envelope. Reading such a grid as if it were uniform, or interpolating it, makes errors of its own.
- Fix: the deck raises trtol to 100, so that truncation error never cuts the 4 ps step and accuracy rests on reltol and the step, and the measurement refuses any uneven step in the window. ngspice still lands on tstop with one short step, and that one end point is dropped, never interpolated. The floor of the method is checked on the LNA's own passive networks (`make floor`).
- Later: the two-tone moved to the trapezoidal rule at a fixed 8 ps step, with trtol raised to 1e7 (doc/failures/step_and_settling.md). The grid check in the measurement is unchanged.
