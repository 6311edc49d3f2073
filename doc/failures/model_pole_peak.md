# Model gain peak out of band

The datasheet written from the CI run on commit 3d923f7 listed a low pole pair of Q 38 at 0.59 GHz (ss_hot) and of Q 687 at 1.06 GHz (ss_hot_bcs), with the model's gain at 2016 and 18500 to make up for it in band. The model's S21 followed the transistors within 0.1 dB from 3.1 to 4.8 GHz at every corner, but it peaked at 29 dB at 0.6 GHz and at 42 dB at 1.05 GHz, where the transistors give -10 dB. A receiver bench with an out-of-band blocker would have been wrong by 50 dB.

- Cause: the pole pairs were fitted on the band alone, with no bound. Inside the band a narrow pair far below it and a large gain give the same slope as a broad pair near the band edge, so the fit was free to take either.
- Fix: the pairs are fitted to the open-circuit gain from 1 to 12 GHz, with points outside the band at a hundredth of the weight of those inside. Each centre is held between half the lower band edge and twice the upper one, and each Q between 0.3 and 5, which covers the loaded Q that lumped coils of Q 10 can give. A test fits a response with the narrow pair and checks that the fit stays inside these bounds and peaks in band.
- Checked: the `model` bench at the five corners on a clean clone with the change (`runs/model_out_of_band.txt`). The peak of the model's S21 now falls between 4.05 and 4.20 GHz at every corner, the least S21 in band stays within 0.08 dB of the transistors', and `iip3_error_db` moves from 0.53 to 0.48 dB at ss_hot and from 0.97 to 0.79 dB at ss_hot_bcs, unchanged elsewhere. From 1 to 3.1 GHz the model reads up to 1.3 dB over the transistors. Below 1 GHz and above 12 GHz its two pole pairs fall off more slowly, by up to 20 dB at 100 MHz and 11 dB at 20 GHz.
