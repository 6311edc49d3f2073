# Model cubic from widely spaced block tones

The first model fit took the gain stage's cubic from a two-tone at 3.95 and 4.05 GHz, so that a 20 ns window is coherent and each block run stays near 3.5 minutes. At tt and code 4 it predicted IIP3 of +2.19 dBm on the lower product and -0.31 dBm on the upper one, against +2.27 and +1.27 dBm from the whole-LNA two-tone at 3.99 and 4.01 GHz (runs/trim_tt.csv). The error of 1.58 dB on the worse product is over the 1.5 dB of the `model_iip3` row.

- Cause: near the trimmed null the residual cubic is a small difference of two large terms, and it moves quickly with the frequency of the product. The block products sit at 3.85 and 4.15 GHz, while the specified tones put them at 3.97 and 4.03 GHz. Correcting each product by the block's small-signal gain at its own frequency moved the upper product the wrong way (-0.56 dBm), so the gain slope is not the cause.
- Fix: the fit carries the complex cubic along a straight line between the two block products to the products of the specified tones. With the same block runs this gave +1.25 and +0.71 dBm at code 4, -3.16 and -3.22 dBm at code 0 and -2.05 and -2.30 dBm at code 15, against the transistors' -2.69 and -1.61 dBm at codes 0 and 15 (worse products). The model reads about 0.5 dB pessimistic at these three codes.
- Not done: block runs at the specified 20 MHz spacing need a 100 ns window, four times the cost of the 20 ns window at each code.

These figures come from a trial `model` run at tt on the tree that preceded the commit of the model (folder build/exp, not kept). The figures of record are in the README and the datasheet.
