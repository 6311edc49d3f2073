# Model port fit with a vanishing series resistor

In the clean-clone CI run on commit 6d22563 the planted aux-gate fault was not caught by the `modelfit` bench. The fit on the faulted circuit put the input network's series resistor at 1e-9 ohm, and the model's two-tone then cut its 4 ps step to 0.5 ps at 13.9, 37.8 and 43.2 ns. The measurement refused the uneven grid, so the bench exited with an error instead of a low IIP3, which signoff rightly counts as no catch. The fits at the five corners without the fault had the same weakness on the output side (0.5e-12 ohm at tt) and happened to keep a uniform grid.

- Cause: the port fit left the series resistor free to fall toward zero when a parallel tank alone fits the impedance, and a near-zero resistor makes the model stiff. Swapping parameters one at a time between the faulted card and the tt card showed that the series resistor alone sets the step cuts. reltol, gmin, itl4 and the integration method did not.
- Fix: the port fit holds each series resistor at or above 0.5 ohm (commit 073c7bc). At tt the output fit's largest error moves from 2.12 to 2.17 ohm.
- Checked: the faulted `modelfit` at tt on a patched clean clone of 073c7bc, recorded in `runs/model_fault.txt`. The fit and the model's two-tone ran, and the model read -1.19 dBm, which does not fail a row held at tt. The transistors with the same fault also stay near -1.2 dBm at tt and fall to -14.23 dBm at ss_cold, so `model_iip3_floor` now holds at every corner. The whole CI was not run again on these changes.
