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
| | R2 beside L2 | about 280 ohm, 4.7 nH | | parallel load, so the drain loses only the coil's 12 ohm of DC drop and M3 keeps its headroom under the swing at 85 C and 1.08 V |
| `lna_core` | M2 | 120 um, 12 RF devices | 4 mA | main device in strong inversion, gm3 < 0 |
| | M5 | 8 units of 40 um | about 15 uA each | aux device in weak inversion (gm/ID 25), gm3 > 0 |
| | M6 | 8 units of 40 um | the DAC current, 8.2 uA plus 6.9 uA a code at tt | replica of M5, diode-connected, on the kit's DC model (rfmode 0) since it sits at DC |
| | M3 | 160 um, 16 RF devices | 4.1 mA | cascode, wide for a low VGS at 1.08 V |
| `buffer` | Cc4, Rg | 9.4 pF, 10 kohm | | follower gate coupled from the gain stage, biased at vdd |
| | M4 | 720 um, 24 RF devices | 14.5 mA | follower |
| | Lch, Cx | 3 nH, 10 pF | | choke and capacitor that keep the sink off the RF node |
| | M7 | w=1120u l=0.26u | 14.5 mA | sink from the `vn` reference, behind the choke |
| | Cout, Lout | 4 pF, 4 nH | | L-match from about 40 ohm to 50 ohm, and a high-pass for supply ripple |
| | Cr, Lr | 3 pF, 6 nH | | second high-pass for supply ripple, nearly transparent in the band |
| `lna` | Rf, Cf | 5 ohm, 60 pF | | filtered load rail `vddf` for M1 and the gain stage |
| | Rdec, Cdec | 3 ohm, 38 pF | | supply decoupling, damped against the bond wire |

The kit's RF model carries a fixed gate resistance of about 40 ohm for each instance, so every wide signal-path device is a set of parallel RF devices. M5 and M6 are separate instances, so that each unit draws its own mismatch sample.

## Linearity

The main device's cubic is compressive, and so are the CG stage's and the follower's. The aux device, driven through a 4 pF Cc5 at the main gate's swing, adds an expansive cubic that cancels the main one and pre-distorts against the rest of the chain. The trim code sets how far the aux goes. The 16-code record at tt has its best code, 6, at +3.23 dBm, 6.5 dB above code 0 and 2.8 dB above code 15 (`runs/trim_tt.csv`). How the aux first got this leverage (Cc5 of 4 pF, the follower on an L-match from about 40 ohm, a DAC whose code 0 leaves the aux nearly off) is in `doc/failures/flat_trim.md`.

### Where the residue sits

`make block-map` splits the residual cubic by block at tt, ss_cold, ss_hot, ss_hot_bcs and the ff_hot_wcs crossing. It takes each block's complex cubic from a block two-tone (the CG into the gain stage's linear input, the gain stage driven from the CG's output impedance with the buffer as its load, the buffer driven from the gain stage's output impedance), refers it to the source EMF, and sets the sum beside the whole LNA's two-tone and the in-situ split of its inner nodes. The map of the circuit before the rework below is `runs/block_map_start.txt`, and it showed three things:

- The CG stage alone is nearly linear (k3 of about -0.3 1/V^2 at every corner). The large quadrature share on the CG's output in the LNA, up to -7.6j at ss_cold, is the gain stage's input (the charge of the main and aux gates) acting on the CG tank.
- The gain stage over-cancels at tt and turns compressive at the hot corners (-4.9 1/V^2 at ss_hot, -7.6 at ff_hot_wcs), where M3 runs short of headroom under the output swing and the aux cubic falls roughly as (n UT)^-3.
- The buffer added -3.3 to -5.9 1/V^2 at every corner, most of it from its sink.

The sum of the three block runs misses the whole LNA by 17 to 70 % of its k3, which the record splits at each cut. The block runs stand for their neighbours by linear networks and use tones 100 MHz apart, so the map locates the residue rather than adding up to the last 0.5 dB.

### Rework

- The sink M7 sits behind a 3 nH choke on a node held by 10 pF, so its output conductance and junction no longer load the follower's source (`doc/failures/follower_sink.md`). The follower now runs at 14.5 mA.
- R2 sits beside L2 instead of in series with it, which gives M3 about 0.15 V more headroom at the hot, low-supply corners.
- The DAC step went from about 17 to 6.9 uA, so the best code at tt sits in the middle of the range.

The map of the reworked circuit (`runs/block_map.txt`, trim code 6) gives, in situ at ss_hot, -1.63 -1.30j 1/V^2 on the CG's output, -3.22 +2.79j in the gain stage and -1.69 +0.61j in the buffer, against -1.83 -2.43j, -2.93 +2.95j and -3.15 -1.45j before. The buffer's share fell by about half at every corner, and the whole LNA gained 2.0 dB at tt, 3.2 dB at ss_cold, 0.6 dB at ss_hot and 2.2 dB at the ff_hot_wcs crossing. The gain stage stays compressive at ss_hot, so the hot corners are still the ones closest to the aim of -3 dBm (`doc/failures/hot_corner_margin.md`). A 12-unit aux raised them by up to 1.3 dB in an earlier circuit but cost 1 dB of gain and 3 dB of IIP3 at tt, since its drain and gate capacitance turned the residue by 60 degrees.

## Cascode gate

The cascode gate comes from the bias block's `vb_cas`, a 5 kohm feed from the bias rail clamped by a copy of an M3 finger on a narrow diode (`doc/bias.md`). At 1.08 V the clamp is off and the gate sits near the rail, and at 1.2 V and above it holds the gate near 1.1 V. So `mid` no longer rises with vdd, M3 keeps its headroom at the fast-hot crossing, and M5's drain stays closer to the replica's over the supply range. The least vds - vdsat of the signal-path devices is set by M2 at the hot corners.

## Supply

The load rail `vddf` feeds L1 and the gain stage load through 5 ohm, and the follower's drain and gate bias sit on vdd. Supply ripple reaches the output only through the output network, which is two high-pass sections in a row (Cout with Lout, then Cr with Lr). The second section is nearly transparent in the band and takes the 1 to 200 MHz rejection from about 28 dB to over 50 dB, worst at 200 MHz. Ripple that modulates the 4 GHz signal is held off the gain-stage gates by the ripple trap, and the `ripple_sideband` and `iip3_ripple` rows check the signal with 10 mV on vdd.

## Modes

Two static CMOS pins set the mode. The trim code found at tt in high gain is held in low gain.

| Pin | High | Low |
|---|---|---|
| `en` | on | power-down, under 5 uA at tt and 50 uA at every corner with the reference feed counted |
| `gain_lo` | low gain, about 12.5 dB under high gain at 4 GHz | high gain |

### Power-down

In power-down no node that is fed through a resistor from a supply is pulled against that resistor. The follower's gate stays on its 10 kohm feed at vdd, and the follower is turned off at its sink instead. M7's gate is isolated from `vn` by a transmission gate and grounded, so the long `vn` line and the DAC units only lose their charge slowly through the reference diode. The iref pin is opened by a transmission gate rather than sunk, so the reference feed, a PMOS mirror on the chip's rail, simply stops. One device alone would pass the 0.5 V of the reference diode poorly at ss and -20 C, where it pushed the pin to 0.98 V and the feed into triode. The bias rail is opened at vdd, and the cascode clamp is opened at the rail and at its foot, so `vb_cas` and M3's gate keep their charge and never have to wake through the clamp feed. Should they leak away in a long power-down, the feed (5 kohm into 4.2 pF, then 2.1 kohm into 10 pF) brings them back within 1 % in under 1 us at ss_hot. With the earlier 10 kohm and 8.4 pF that took 1.5 us. `vb_cg` and `vb_main` are fed by mirrors and are grounded, because held up by their capacitors they would keep M1 and M2 running from `vddf`. The DAC's output mirror is pulled to vdd.

Behind the pass gate M7's gate no longer sits on the 8.4 pF of `vn`, so a 2.4 pF capacitor holds it against supply ripple coupled through M7's Cgd. Without it the 200 MHz ripple sideband at ss_cold read -50.2 dBc, and with it -50.9 dBc (ripple bench at 30 and 200 MHz on copies of the working tree).

Every PMOS switch next to a held line has its well on vdd. With the clamp feed switch's well on the bias rail, the rail fell in power-down and the switch's drain junction discharged `vb_cas` from 1.11 V to 1.00 V in 2 us.

On wake-up the mirrors recharge `vb_cg`, `vb_main`, `vn` and the aux gate line. The slowest is the aux gate (20 kohm onto 4 pF), which comes within 1 % of its on value 456 ns after `en` rises at tt and 653 ns at ss_hot (sign-off run of 2026-12-26 on commit 8848e92). From lines discharged to vss the cascode gate is last, at 790 ns at ss_hot (`runs/wake.txt`, made with the earlier reference feed).

### Low gain

The step is taken by two switched series RC shunts to vss, one on the CG output and one on the gain stage's output. The first takes 8.0 to 9.4 dB ahead of M2 and the second the rest ahead of the follower, so the later stages' noise rises by less than it would with the whole step at the CG load. Each shunt is a 3 pF capacitor, a p+ poly resistor (about 55 and 75 ohm) and a 20 um NMOS switch. The switch sits at the vss end, so in high gain its capacitance is seen only through the small resistor and costs no gain. The resistors are p+ poly because its value moves by under 2 % from -20 to 85 C, where silicided poly moves by about 30 %. With silicided poly the step ran from 9.9 dB at ss_hot to 14.8 dB at ff_cold, and with p+ poly it runs from 11.2 dB (ss_hot) to 13.6 dB (ff_cold) in the sign-off run. The CG's input impedance is set by gm1 and not by its load, so S11 stays under -9.8 dB in low gain in the sign-off run.

In low gain the CG's own cubic is a large share of the residue, since the CG sees the full -20 dBm a tone while the later stages see 9 and 12.5 dB less. The least low-gain IIP3 is at ss_hot, where the gain stage's residue is compressive and adds to the CG's.
