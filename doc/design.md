# Design

The LNA is a common-gate input stage, a cascode gain stage linearised by derivative superposition, and a source-follower output stage with an L-match to 50 ohm. A bias block turns the 100 uA reference into every gate bias, and a 4-bit DAC sets the replica current that biases the auxiliary device. Every inductor is the lumped model in `circuits/lumped_inductor.spice`, an ideal coil in series with 2 pi 4 GHz L / 10.

## Signal path

| Block | Device or element | Size | Bias at tt | Reason |
|---|---|---|---|---|
| `cg_stage` | Cin | 8.9 pF | | series coupling, small against the 50 ohm source at 3.1 GHz |
| | Ls | 10 nH | 25 ohm at DC | shunt match at M1's source, resonates Cgs1 low in the band |
| | M1 | 180 um, 10 RF devices | 3.8 mA | gm1 Rs near 1.8, above 1.35 at 85 C for NF |
| | Cg | 2.4 pF | | holds M1's gate at RF ground |
| | L1 parallel R1 | 2.8 nH, 1.05 kohm | | parallel tank, so the load sets gain without a DC drop, and R1 is large against the coil's own loss for NF |
| `gain_stage` | Cs, Lh | 2.9 pF, 3.8 nH | | ripple trap, shorts supply ripple on the CG output at the gates |
| | Cc2, Rb | 2 pF, 4.9 kohm | | main gate coupling and bias |
| | Cc5, Ra | 4 pF, 20 kohm | | aux gate coupling at the main gate's swing, and the replica's VGS with no DC flow |
| | Rcas, Ccas | 2.1 kohm, 10 pF | | cascode gate from `vb_cas`, RF ground |
| | R2 + L2 | 39 ohm, 3.7 nH | | shunt-peaked load |
| `lna_core` | M2 | 120 um, 12 RF devices | 4 mA | main device in strong inversion, gm3 < 0 |
| | M5 | 8 units of 40 um | about 15 uA each | aux device in weak inversion (gm/ID 25), gm3 > 0 |
| | M6 | 8 units of 40 um | the DAC current, 31 + 13.3 uA a code at tt | replica of M5, diode-connected, on the kit's DC model (rfmode 0) since it sits at DC |
| | M3 | 160 um, 16 RF devices | 4.1 mA | cascode, wide for a low VGS at 1.08 V |
| `buffer` | Cc4, Rg | 9.4 pF, 10 kohm | | follower gate coupled from the gain stage, biased at vdd |
| | M4 | 720 um, 24 RF devices | 17.6 mA | follower |
| | M7 | w=1360u l=0.26u | 17.6 mA | sink from the `vn` reference |
| | Cout, Lout | 4 pF, 4 nH | | L-match from about 40 ohm to 50 ohm, and a high-pass for supply ripple |
| `lna` | Rf, Cf | 5 ohm, 60 pF | | filtered load rail `vddf` for M1 and the gain stage |
| | Rdec, Cdec | 3 ohm, 38 pF | | supply decoupling, damped against the bond wire |

The kit's RF model carries a fixed gate resistance of about 40 ohm for each instance, so every wide signal-path device is a set of parallel RF devices. M5 and M6 are separate instances, so that each unit draws its own mismatch sample.

## Linearity

The main device's cubic is compressive, and so are the CG stage's and the follower's. The aux device, driven through a 4 pF Cc5 at the main gate's swing, adds an expansive cubic large enough to cancel the main one and to pre-distort against the follower. With the inner nodes of a tt two-tone saved (schematic, code 5), the CG output carries IM3 at -60 dBc, the gain stage output at -64 dBc with the residue turned expansive, and the follower's source at -68 dBc, so the follower's own cubic is partly cancelled by what the gain stage sends it. The trim code sets how far the aux goes, and the 16-code record at tt has its best code inside the range (`runs/trim_tt.csv`, and `runs/trim_tt_schematic.csv` for the same search on the schematic).

Three changes gave the aux this leverage (`doc/failures/flat_trim.md`):

- Cc5 went from 2 pF to 4 pF. With 2 pF the aux gate swung 24 mV against 28 mV at the main gate, which cost a factor of 0.65 on its cubic.
- The follower works into an L-match from about 40 ohm (Cout 4 pF, Lout 4 nH) at 17.6 mA, so its current swing and its share of the IM3 fell.
- The DAC was rescaled so that code 0 leaves the aux nearly off and code 15 takes it to almost three times the optimum.

At the hot corners the aux cubic falls roughly as the current over (n UT)^3, and more aux current there does not restore it, because the residue is then set by the follower and the CG stage. A 12-unit aux raised the hot corners by up to 1.3 dB but cost 1 dB of gain and 3 dB of IIP3 at tt, since its drain and gate capacitance turned the residue by 60 degrees. The hot corners are therefore the ones closest to the limit.

## Cascode gate

The cascode gate comes from the bias block's `vb_cas`, a 10 kohm feed from the bias rail clamped by a copy of an M3 finger on a narrow diode (`doc/bias.md`). At 1.08 V the clamp is off and the gate sits near the rail, and at 1.2 V and above it holds the gate near 1.1 V. So `mid` no longer rises with vdd, M3 keeps its headroom at the fast-hot crossing, and M5's drain stays closer to the replica's over the supply range. The least vds - vdsat of the signal-path devices is set by M2 at the hot corners.

## Supply

The load rail `vddf` feeds L1 and the gain stage load through 5 ohm, and the follower's drain and gate bias sit on vdd. Supply ripple reaches the output only through the L-match, which is a second-order high-pass below the band. With the L-match now working from about 40 ohm its corner sits lower than before, and the 1 to 200 MHz rejection is about 28 dB, worst at 200 MHz. Ripple that modulates the 4 GHz signal is held off the gain-stage gates by the ripple trap, and the `ripple_sideband` and `iip3_ripple` rows check the signal with 10 mV on vdd.
