# Design

The LNA is a common-gate input stage, a cascode gain stage linearised by derivative superposition, and a source-follower output stage with an L-match to 50 ohm. A bias block turns the 100 uA reference into every gate bias, and a 4-bit DAC sets the replica current that biases the auxiliary device. Every inductor is the lumped model in `circuits/lumped_inductor.spice`, an ideal coil in series with 2 pi 4 GHz L / 10.

## Signal path

| Block | Device or element | Size | Bias at tt | Reason |
|---|---|---|---|---|
| `cg_stage` | Cin | 8.9 pF | | series coupling, small against the 50 ohm source at 3.1 GHz |
| | Ls | 10 nH | 25 ohm at DC | shunt match at M1's source, resonates Cgs1 low in the band |
| | M1 | 180 um, 10 RF devices | 3.8 mA | gm1 Rs near 1.8, above 1.35 at 85 C for NF |
| | Cg | 2.4 pF | | holds M1's gate at RF ground |
| | L1 parallel R1 | 2.8 nH, 700 ohm | | parallel tank, so the load sets gain without a DC drop |
| `gain_stage` | Cs, Lh | 2.9 pF, 3.8 nH | | ripple trap, shorts supply ripple on the CG output at the gates |
| | Cc2, Rb | 2 pF, 4.9 kohm | | main gate coupling and bias |
| | Cc5, Ra | 2 pF, 20 kohm | | aux gate coupling, and the replica's VGS with no DC flow |
| | Rcas, Ccas | 2.1 kohm, 10 pF | | cascode gate at vddf, RF ground |
| | R2 + L2 | 39 ohm, 3.7 nH | | shunt-peaked load |
| `lna_core` | M2 | 120 um, 12 RF devices | 4 mA | main device in strong inversion, gm3 < 0 |
| | M5 | 8 units of 40 um | about 15 uA each | aux device in weak inversion (gm/ID 25), gm3 > 0 |
| | M6 | 8 units of 40 um | about 12 uA each, the DAC current | replica of M5, diode-connected |
| | M3 | 160 um, 16 RF devices | 4.1 mA | cascode, wide for a low VGS at 1.08 V |
| `buffer` | Cc4, Rg | 9.4 pF, 10 kohm | | follower gate coupled from the gain stage, biased at vdd |
| | M4 | 720 um, 24 RF devices | 15 mA | follower, about 25 ohm with its load |
| | M7 | w=1160u l=0.26u | 15 mA | sink from the `vn` reference |
| | Cout, Lout | 1.6 pF, 2 nH | | L-match from about 25 ohm to 50 ohm, and a high-pass for supply ripple |
| `lna` | Rf, Cf | 5 ohm, 60 pF | | filtered load rail `vddf` for M1 and the gain stage |
| | Rdec, Cdec | 3 ohm, 38 pF | | supply decoupling, damped against the bond wire |

The kit's RF model carries a fixed gate resistance of about 40 ohm for each instance, so every wide signal-path device is a set of parallel RF devices. M5 and M6 are separate instances, so that each unit draws its own mismatch sample.

## Linearity

The main device's cubic is compressive. The aux device, driven through Cc5 at about the main swing, adds an expansive cubic that cancels most of it at 4 GHz. The follower adds a compressive cubic of its own, and what is left at the output is compressive at every corner and every code (`cubic_sign` = -1). The trim search at tt (`runs/trim_tt.csv`) is flat to 0.3 dB over the 16 codes, with its best at code 6, because the follower term dominates the residue. More cancellation from the aux device, or less swing at the follower, is the lever for the stretch IIP3 of +3 dBm.

The aux current was found by the 4 GHz two-tone. M5 carries about 20 % more than its replica at tt, because its drain sits higher, and the trim absorbs this. A DC gm3 null predicts about 14 uA for the aux device, but at that current a 20 um device is too slow, and its cubic neither grows with current nor opposes the main one (`doc/failures/slow_aux_device.md`).

## Supply

The load rail `vddf` feeds L1 and the gain stage load through 5 ohm, and the follower's drain and gate bias sit on vdd. Supply ripple reaches the output only through the L-match, which is a second-order high-pass below the band, so the 1 to 200 MHz rejection is above 41 dB. Ripple that modulates the 4 GHz signal is held off the gain-stage gates by the ripple trap, and the `ripple_sideband` and `iip3_ripple` rows check the signal with 10 mV on vdd.
