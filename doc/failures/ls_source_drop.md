# M1 starved by the DC resistance of Ls

With the first bias generator M1 ran at 2.4 mA instead of 3.5 mA, and NF read 5.95 dB at tt.

- Cause: the lumped inductor model puts its Q = 10 series resistance at DC too, so Ls (6.4 nH at the time) had 16 ohm in M1's source. The drop of about 40 mV comes off VGS, while the diode-connected replica in the bias block had its source at vss.
- Fix: the replica has a source rsil of 36 times the DC resistance of Ls (`XRCGS`, 25 ohm for the present 10 nH), so its VGS copies M1 under the same drop. M1 now runs at 3.79 mA at tt in the bias bench (180 um M1 with 25 ohm in its source). Note that rsil and the coil's metal follow different corners, so the match is exact only at tt.
