# Trim with no leverage

With trim code 6 the first full LNA gave -1.55 dBm at tt, the 16-code record spanned 0.3 dB, and with the aux gate returned to vss it still gave -4.32 dBm. The trim could not pull any corner or mismatch sample back.

- Cause: the follower set the residue. A two-tone at tt with the inner nodes saved showed IM3 at -67 dBc on the follower's gate and -56 dBc on its source, so the gain stage was already well cancelled and the aux had nothing left to act on. The aux gate also swung only 24 mV against 28 mV on the main gate, because the 2 pF Cc5 worked against the aux gate capacitance and the end capacitance of Ra, so its cubic was about 0.65 of what an equal swing gives.
- Fix: see the three attempts below. The third is the circuit as built.

## Attempts

All runs are two-tone runs at tt on the schematic (wire loads of the core removed), made with `signoff sim` on copies of the circuit with the changed values as parameters.

| Attempt | Change | IIP3 at tt | Result |
|---|---|---|---|
| 1 | extra replica current from -40 to +400 uA, 8 aux units | -2.2 to -5.1 dBm | worse with current: the aux moves toward moderate inversion and adds gain ahead of the follower |
| 2 | 16 aux units, extra current -40 to +140 uA | -2.4 to -3.7 dBm | the larger gate capacitance behind 2 pF cut the aux swing to 20 mV, detuned the interstage and turned the residue to 145 degrees |
| 3 | Cc5 4 pF, follower at 17.6 mA into an L-match from about 40 ohm (Cout 4 pF, Lout 4 nH), R1 1.05 kohm, DAC rescaled | +2.61 dBm at the best code | the trim curve peaks inside the range, 3.6 dB above code 0 and 3.0 dB above code 15 |
| 4 | as 3, with the cascode gate clamped from the bias block (`doc/failures/m3_headroom_ff_hot.md`) and the DAC at 20 uA plus 17 uA a code | +4.19 dBm at code 5 on the schematic, +1.27 dBm at code 4 with the core extracted | the committed circuit |

In attempt 3 an ideal current sink in place of M7 gave another 2.2 dB and 1.2 dB of gain, so the drain junction capacitance of the 1360 um sink is now the largest single share of the follower's IM3. A wider follower (M4 of 1080 um) made its own IM3 small, but its gate capacitance cost 3 dB of gain at 4 GHz and 2 dB at 4.8 GHz, which the S21 row can't spare at ss_hot. A 12-unit aux raised the hot corners by up to 1.3 dB but cost 1 dB of gain and 3 dB of IIP3 at tt.

## Aims left

- The stretch IIP3 of +3 dBm at tt is met on the schematic (+4.19 dBm, `runs/trim_tt_schematic.csv`) and missed with the core extracted (+1.27 dBm, `runs/trim_tt.csv`). The row is judged on the extracted core.
- The aim of -3 dBm at every corner and crossing, which keeps 2 dB for extraction, is missed. With the core extracted it is missed at ss_cold (-3.62 dBm) and ss_hot (-3.76 dBm) in the CI run named in the README, and at the slow-cold crossing at 1.32 V (-3.45 dBm) and the fast-hot crossing with wcs passives (-4.88 dBm) in `runs/crossings.txt`. Every other corner and crossing holds it, and all of them hold the -5 dBm limit. The hot corners are limited by the follower and the CG stage, not by the aux current (V2 in `doc/design_review.rst`).
