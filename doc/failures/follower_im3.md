# Follower dominates the IM3

Once the gain stage was cancelled, the whole LNA still read IM3 near -46 dBc at the output, and the follower's source showed 6 dB more IM3 than its gate.

- Cause: the follower drove an 11 ohm L-match, so its current swing was near 20 % of the bias and its loop gain gm R was only about 2. The plan's +6 dBm share for the follower does not hold at this output level.
- Fix: the L-match now works from about 25 ohm (Cout 1.6 pF, Lout 2 nH), which cuts the current swing and raises the local feedback at a cost of about 1 dB of gain, and M4 runs at about 15 mA (720 um). With these changes, IIP3 at tt moved from -6.8 dBm to about -2.4 dBm before the last retune. The follower still sets most of the residual cubic, so more cancellation from the aux device, or less gain ahead of the follower, is the next lever.
