# Low-gain model at ss_cold

The model's low-gain IIP3 misses the transistors' by more than 1.5 dB at ss_cold, while it holds at the other four corners. The model reads about +10.5 dBm at -20 dBm a tone where the transistors read +8.3 dBm.

- Cause: in low gain the CG sees the full -20 dBm a tone and the later stages 9 and 12.5 dB less, so the CG's compressive cubic and the gain stage's residue are of the same size. At ss_cold they nearly cancel, and the sum of the two block runs keeps less of the interaction between the blocks than the whole LNA has, the part that the block map found to be 17 to 70 % of the high-gain cubic. A small error in either block then becomes a large error in the sum.
- Attempts, each a `model` run at ss_cold with the core extracted:
  1. The high-gain fit codes (0, 4 and 15) and the low-gain block tones at 3.9 and 4.1 GHz: 2.43 dB (clean-clone sign-off run of 2026-12-25 on commit dab2154).
  2. The law through codes 0, 6 (the committed code) and 15: 2.19 dB, and at ss_hot_bcs 1.18 dB against 1.36. This is the committed fit.
  3. As 2, with the low-gain block runs at the high-gain tones (3.95 and 4.05 GHz), window and step: 2.52 dB.
- Fix: none yet. `model_iip3_lo` is printed as a stretch row and stands in `signoff/pending` with its best figure. A fit that carries the interaction, for example a block run of the CG and gain stage together in low gain, was not tried, and it would add a two-tone to every corner of the `model` bench.

The three attempts ran with the earlier reference feed, which gave the pin 96.9 uA at ss_cold (`reference_feed.md`). With 100 uA into the pin the committed fit (attempt 2) gives 2.38 dB at ss_cold (sign-off run of 2026-12-26 on commit 8848e92).

Attempts 2 and 3 ran with `signoff sim signoff/lna.toml model --corner ss_cold --samples 0` on copies of the working tree.
