# Output match against follower linearity

The aim of S22 at most -10 dB across the band is missed. The follower's source impedance is about 8 ohm, and the L-match from about 40 ohm leaves S22 at -3.6 to -4.4 dB over the corners.

- Cause: a lossless network that shows 50 ohm at `rfout` must show the follower a load near its own 8 ohm, so for the same output power the follower's current swing rises about 2.2 times and its IM3 with it. A two-section high-pass match (1.8 pF, 0.65 nH, then 1.0 pF, 1.6 nH) gave S22 of -12.3 dB and S21 of 11.1 dB at tt, but IIP3 fell to -3.49 dBm at tt and -5.30 dBm at ss_hot, with the buffer's share at -8.4 -2.5j 1/V^2. With 1.3 pF in the second section IIP3 was -3.93 and -5.74 dBm (its S22 was not run), and with 1.6 pF S22 was -8.6 dB. A series resistor that raises the source to 50 ohm would cost about 5 dB of S21 by hand estimate, which ss_hot cannot spare, so it was not run.
- Fix: none that keeps IIP3. The L-match from about 40 ohm stays, with the choke-fed sink (`follower_sink.md`) and a second high-pass section for supply rejection. `s22` is printed as a stretch row and stands in `signoff/pending` with its best figure. A matched output needs an output stage whose source impedance is near 50 ohm by feedback rather than by a lossless network, for example a common-source stage with shunt feedback.

The runs were S-parameter and two-tone runs at tt and ss_hot on copies of the circuit at trim code 4 of the earlier DAC, with the choke-fed sink in place, made with `signoff sim`.
