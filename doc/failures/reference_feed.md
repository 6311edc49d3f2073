# Reference feed at the ss corners

The benches' reference feed gave the `iref` pin 96.9 uA at ss_cold and 97.3 uA at ss_hot and ss_hot_bcs, against the 100 uA that the pin table states (99.4 uA at tt, 100.1 uA at ff_cold). Every bench and every block run of the model fit takes the same feed, so the rows, the model's parameters and the ss-corner figures of the datasheet all belonged to about 97 uA. The model row passed because it compared a fit at 97 uA with transistors at 97 uA.

- Cause: the feed was a plain PMOS mirror (w=16u l=2u, 4 fingers) in strong inversion. Its diode ran at 0.92 V source-drain at ss_cold, while the output, with the pin at 0.63 V under a 1.076 V pin rail, ran at 0.44 V, and channel-length modulation took the 3 %. Near the cancellation the transistors' IIP3 moves by about a third of a dB per percent of reference at ss_cold, and the model's IIP3 does not depend on the reference.
- Fix: a cascoded mirror. The mirror devices are eight times wider (w=128u l=2u, 16 fingers), so their vsg is 0.50 to 0.60 V, and a cascode of the same size on each branch holds both at about 0.25 V source-drain. The cascode gates sit 0.25 V below the mirror gates, across a 2.5 kohm resistor in the input branch. The output is still a PMOS mirror from the chip's rail, which an opened pin stops.
- The row `iref_current` holds the pin to 99 to 101 uA at every corner on the op bench, and `iref_current_mismatch` in the eight mismatch samples at tt that the two-tone rows run.

Runs, each `signoff sim signoff/lna.toml op` on the working tree with the core extracted:

| Feed | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | 8 samples at tt |
|---|---|---|---|---|---|---|
| plain mirror | 99.43 | 96.90 | 97.29 | 100.12 | 97.29 | 99.26 to 99.89 |
| cascoded mirror, mirror at 0.15 V (1.5 kohm, cascode w=64u l=1u) | 100.28 | 99.68 | 99.86 | 100.44 | | |
| cascoded mirror, committed | 100.04 | 99.94 | 99.98 | 100.06 | 99.98 | 99.72 to 100.13 |

All figures are uA into the pin. At 0.15 V the mirror devices sat near the edge of saturation, where the few mV between the two cascodes' sources gave up to 0.4 %. A DC sweep of the committed feed alone into a voltage source, on the kit's models at 1.08 V, held 99 uA up to 0.78, 0.73 and 0.74 V on the pin at ss -20 C, ss 85 C and ff 85 C, against the 0.64 V at most that the LNA puts on it (ss_cold, the op bench with the pin voltage printed in a trial run).

With 100 uA into the pin, the `model` bench at ss_cold gave the transistors -0.65 dBm and the refitted model -0.06 dBm, 0.60 dB apart, where the sign-off run of 2026-12-25 on commit 93e70a8 had +0.46 dBm, +1.19 dBm and 0.73 dB at 96.9 uA. The transistors lost 1.1 dB to 3.2 % more reference. The two-tone on the extracted core read +2.63, -2.97, -2.02 and -1.17 dBm at tt, ss_hot, ff_cold and ss_hot_bcs, against +2.34, -2.73, -2.03 and -0.98 dBm at the plain mirror's currents in that sign-off run. The `model_iip3_lo` gap at ss_cold became 2.38 dB, against 2.19 dB at 96.9 uA. The sign-off run named in the README gives the figures at 100 uA.

The first clean-clone CI run of the cascoded feed (commit 8c4ed6a) voided every run of the supply deck, whose own zero-volt source is named VPIN, as the feed's sense source then was. The sense source is now VFEED. The supply deck ran at tt with `signoff sim` before the next CI run, and every other deck had run without an error in the voided one.
