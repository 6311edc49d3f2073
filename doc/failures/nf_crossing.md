# NF at the slow-hot crossing with low-corner passives

NF read 5.25 dB at ss devices, 85 C and 1.08 V with bcs passives, over the specification's 5 dB, while the locked corners kept 0.21 dB of margin.

- Cause: the bcs rsil corner lowers R1 by about 27 %, so the CG tank gain ahead of the gain stage falls where M1's gm is already low, and R1's own noise current rises. At tt the output noise was 41 % source, 22 % M1, 13 % R1 and L1 and 9 % M2.
- Fix: R1 went from 700 ohm to 1.05 kohm (rsil w=2u l=300u), and the crossing is kept as the fifth corner `ss_hot_bcs` of `signoff/lna.toml`. The CI run of 2026-12-24 gives 4.77 dB there, 3.89 dB at tt and 4.39 dB at ss_hot, with the core extracted.
- Left: the aim of 4.7 dB at every corner and crossing is missed at `ss_hot_bcs` by 0.07 dB. Only the R1 change was tried. A larger R1 raises the swing at the gain stage and the follower, and the hot corners have about 1.2 dB of IIP3 margin, so the next step would be more M1 current within the 0.7 mW of power left at tt.
