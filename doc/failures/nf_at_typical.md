# NF over 5 dB at typical

After the gain stage and follower were reworked for linearity, NF read 5.95 dB at tt, then 5.41 dB with M1's bias mended.

- Cause: the CG tank was loaded by R1 (370 ohm), the coil losses of L1 and the ripple trap's shunt coil, so the CG gain ahead of M2, M3 and the aux device was too low, and their noise showed in the total.
- Fix: R1 is 700 ohm. NF at tt fell to 4.93 dB with IIP3 at -3.25 dBm, and the later M2 and M3 rework moved IIP3 back up. NF at ss_hot still read 5.28 dB, so M1 was then widened to 180 um and its replica fed 22 % more current (about 3.8 mA in M1), with Ls retuned for the match (7.2 nH, later 10 nH with Cin 8.9 pF). NF at ss_hot became 4.83 dB and S11 at ff_cold -8.8 dB.
