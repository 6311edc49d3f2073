# No cancellation from a small aux device

With M5 as eight 2.5 um units at about 14 uA, the two-tone IIP3 did not move when the replica current was swept from 1 uA to 60 uA.

- Cause: at 0.7 uA/um the aux device's fT is below 4 GHz. Its drain current at 4 GHz is mostly Cgd feedthrough, and the IM3 that its channel makes is small and lags the main device's by 40 to 100 degrees. Its cubic then never opposes the main one. The DC estimate of about 14 uA holds for gm3, not for a 4 GHz two-tone.
- Fix: M5 and M6 are eight 40 um units (320 um each), driven through a 2 pF Cc5, with the aux at about 0.37 uA/um (15 uA a unit at tt). In a block run with ideal drive, this took the gain stage's IM3 from -57 dBc to -69 dBc at 31 mV a tone. The DAC was rescaled to a centre near 105 uA in the replica. The `aux_weak` row holds each unit's gm/ID above 20 at every corner.
