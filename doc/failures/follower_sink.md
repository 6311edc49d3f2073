# Follower IM3 set by its sink

With the sink M7 (1360 um, l = 0.26 um) on the follower's source, the buffer added about -3.2 -1.2j 1/V^2 to the residual cubic at ss_hot and -3.5 -1.6j at tt (in-situ split of the two-tone, `runs/block_map_start.txt`). That was the largest share at tt and ss_cold and about a third of it at ss_hot, where IIP3 was -3.78 dBm.

- Cause: the sink itself. M7 runs at vds of 0.40 V at ss_hot against a vdsat of 0.19 V, where its output conductance is about 10 mS (100 ohm beside a 40 ohm load) and moves with the drain swing, and its 0.25 pF drain junction hangs on the same node. An ideal 17.6 mA source in its place raised IIP3 to -1.74 dBm at ss_hot and +2.84 dBm at tt and left the follower's own share under -0.6 1/V^2. A sink of 1120 units (14.5 mA) changed nothing (-3.82 dBm), so the follower's current is not what limits. A sink at l = 0.5 um with twice the width made it worse (-6.11 dBm), and a cascode of 320 um over M7 with an ideal 0.72 V gate gave only -3.59 dBm, because M7 fell into triode under it at 1.08 V.
- Fix: M7 moves behind a 3 nH choke onto its own node, held by a 10 pF MIM capacitor, so the RF node no longer sees its conductance or junction. In a buffer two-tone driven from 60 ohm at ss_hot, k3 fell from 0.16 to 0.05 1/V^2 and the gain into 50 ohm stayed within 1.2 dB. The choke drops about 0.11 V, which leaves M7 0.09 V over vdsat at ss_hot. The sink now carries 14.5 mA (1120 units), and power at tt fell from 31.3 to 26.7 mW.

All runs were two-tones at 3.99 and 4.01 GHz, -30 dBm a tone, with the core extracted and the inner nodes saved, made with `signoff sim` on copies of the circuit at trim code 4 of the earlier DAC. The buffer two-tones used a scratch deck of the buffer and bias block at 3.95 and 4.05 GHz. None of these copies is committed.
