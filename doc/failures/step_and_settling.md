# Two-tone step, integration and settling

The two-tone took about 10 minutes of one core on the extracted core, at a 4 ps Gear step over 110 ns. We tried five ways to make it cheaper and kept two of them: the trapezoidal rule at 8 ps, and KLU. The figures below come from trial runs of 2026-12-25 on copies of the two-tone and ripple decks that signoff composed at tt and ss_hot on commit 2db3a3b, with only the `.option` and `tran` lines changed (folders not kept). The figures of record for the kept settings are in `runs/step_check.txt`.

| Setting | IIP3 at tt (dBm) | Outcome |
|---|---|---|
| Gear, 4 ps (replaced) | 1.266 | |
| Gear, 2 ps | 1.179 | reference |
| trapezoidal, 2 ps | 1.162 | reference |
| trapezoidal, 4 ps | 1.174 | |
| trapezoidal, 8 ps | 1.227 | kept |
| Gear, 8 ps | 1.818 | dropped |
| trapezoidal, 8 ps, window from 5 ns | 1.240 | dropped |
| Gear, 8 ps, reltol 1e-4 | 1.756 | dropped |
| trapezoidal, 10 ps | no figure | dropped |

- Gear at 8 ps damps the tones. Gain fell 0.08 dB and IIP3 read 0.55 dB high at tt, and truncation error at trtol 100 still cut the step near 10 ns, so the window was refused. The trapezoidal rule has no such damping, and at 8 ps it sits 0.07 dB from the 2 ps runs, closer than the replaced 4 ps Gear run (0.10 dB).
- Starting the window at 5 ns instead of 10 ns moved the lower IM3 product from 2.225 to 2.103 dBm while the upper one moved 0.013 dB, so the bias lines are not settled to the IM3 level by 5 ns. The window still starts at 10 ns.
- reltol 1e-4 saved 9 % of the Newton iterations and moved IIP3 by 0.06 dB against reltol 1e-5 at the same step, so reltol stays at 1e-5.
- At 10 ps rejected timepoints broke the uniform grid at 25 ns. Scaling the 4 and 8 ps trapezoidal runs as the square of the step puts 10 ps about 0.06 dB from the replaced setting at ss_hot, over the 0.05 dB allowed, so it was not pursued with a higher trtol.
- KLU in place of the default sparse solver gave the same IIP3 to 3e-6 dB and cut the run time by about 40 %, because factoring the extracted core's 12,000 equations took a third of the time.

## Truncation error cut a block run

The first `model` run with the trapezoidal rule at 8 ps failed at tt: the CG block two-tone (`benches/model_cg.sp`) showed four rejected timepoints, one at 5.25 ns inside its 20 ns window, and the measurement refused the grid.

- Cause: at trtol 100 the trapezoidal rule's truncation error estimate still cut the step now and then, where Gear's at 4 ps had not.
- Fix: every deck that holds the step raises trtol to 1e7, so that truncation error never cuts it. The same run then had no rejected timepoint and a uniform window.

## Fewer devices in the transients

The trim DAC (95 devices) and the bias block (52) sit at DC through every RF transient. We did not merge their units. Each DAC unit and each reference diode unit moves the aux current, and the kit draws a length offset once an instance, so merged units would change the mismatch that `iip3_mismatch` samples. The mirror units of M1 and M2 set the gain spread that turns into an IIP3 spread at the slow corners.
