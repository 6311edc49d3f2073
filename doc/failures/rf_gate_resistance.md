# CG gain lost to the RF model's gate resistance

The first cut drew M1 as one `sg13_lv_nmos` of 72 fingers with `rfmode=1`, and the CG gave about half of its planned gain from the source node.

- Cause: the kit's RF model carries a fixed gate resistance of about 40 ohm for each instance (`rgo`), which does not fall with the finger count. With the gate decoupled to ground, this resistance sits in series with Cgs and lifts the CG gate at 4 GHz.
- Fix: every wide signal-path device is drawn as parallel RF devices (`m=8` for M1, M2 and M3, `m=16` and up for the follower), which brings the gate resistance to a few ohms. The kit's own `m` is used here, because these devices need no separate mismatch draws.
