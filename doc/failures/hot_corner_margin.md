# IIP3 aim at the hot, low-supply corners

The aim of -3 dBm at every corner is missed at ss_hot by about 0.14 dB (-3.14 dBm at trim code 6 in the runs below), and by the same amount at the crossing of ss devices, -20 C and 1.32 V with wcs passives (-3.14 dBm, `runs/crossings.txt`). Every other corner and crossing holds it.

- Cause: at 85 C and 1.08 V the residue is compressive and nearly real. The block map of the starting circuit (`runs/block_map_start.txt`) put it in three places. The gain stage read -4.9 1/V^2 at ss_hot in its block run, because M3 ran out of headroom under the output swing and the aux cubic falls roughly as (n UT)^-3. The buffer read -3.4, because of its sink (`follower_sink.md`). The gain stage's nonlinear input on the CG's output impedance read -2.5 -3.5j in the same runs. The trim is chosen at tt, where the aux needs less current than at ss_hot, and the DAC's current at one code is 11 % lower at ss_hot than at tt (`doc/bias.md`).

## Attempts

| Attempt | Change | tt | ss_hot | ff_hot_wcs | Result |
|---|---|---|---|---|---|
| 1 | sink behind a 3 nH choke, second output high-pass, follower at 14.5 mA | +4.90 | -3.16 | -4.85 | the buffer's share fell to about -2.0 +0.6j, but the gain stage still compressed at the hot corners (code 4 of the earlier DAC) |
| 2 | as 1, with R2 beside L2 instead of in series, so M3 keeps about 0.15 V more headroom | +2.90 | -2.84 | -2.40 | the aim held at every corner (code 2 of the earlier DAC, -0.20, -1.97 and -0.88 dBm at ss_cold, ff_cold and ss_hot_bcs), but code 15 read only 1.3 dB under the best code, so the trim range no longer straddled the optimum |
| 3 | as 2, DAC rescaled to about 7 uA plus 6.7 uA a code and trimmed again | +3.23 | -3.14 | -2.67 | the committed circuit. The best code (6) sits at a slightly lower replica current than code 2 of the earlier DAC, and ss_hot misses the aim |
| 4 | as 3, R2 of about 160 or 210 ohm instead of 280 ohm | +2.75, +3.29 | -3.02, -3.10 | | too little for the gain given up (S21 at ss_hot 10.13 and 10.39 dB), so it was dropped |

Every figure is a two-tone at 3.99 and 4.01 GHz, -30 dBm a tone, with the core extracted. Attempts 1, 2 and 4 ran on copies of the circuit with `signoff sim`, attempt 3 on the committed tree. With the aux current raised by three codes of the earlier DAC at ss_hot, attempt 2 gave -0.47 dBm there and -0.78 dBm at ff_hot_wcs, so the hot corners want about twice the tt optimum.

## Left

- At the cold crossing at 1.32 V the residue is expansive (the aux over-cancels, cubic phase -32 degrees), the opposite of ss_hot, so a larger code would help one and hurt the other. Both point the same way in temperature.
- The next lever is a replica current that rises with temperature, or DAC units that hold their current at 1.08 V (cascoded as the bias block's reference branch is), which would give back the 11 % that the DAC loses at ss_hot. Neither was built.
- `iip3_aim` is printed as a stretch row and stands in `signoff/pending` with its best figure.
