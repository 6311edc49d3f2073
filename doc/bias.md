# Bias and trim DAC

## Bias

The bias block turns the 100 uA reference into three NMOS gate bias lines referred to vss, and it sets the cascode gate of the gain stage. The reference lands on a diode of 10 NMOS units (`sg13_lv_nmos w=1u l=0.26u ng=1`), so `vn` is the gate voltage at which one unit sinks 10 uA. The follower sink and the trim DAC are built from the same unit and take `vn` directly.

The gate biases of the common-gate device M1 and the main device M2 come from diode-connected replicas. The replica of M1 (XMCG) has two 2.5 um fingers and is 1/36 of the 180 um M1. M1 has the lumped Ls (10 nH) in its source, whose Q = 10 model also puts 25 ohm in series at DC. XMCG therefore returns to vss through an rsil of 36 times that value (XRCGS, w=1u l=129u), so its VGS copies M1 under the source drop. The replica of M2 (XMMAIN) is a single 3 um finger, 1/40 of the 120 um M2. A PMOS mirror feeds each replica a fixed multiple of the reference, so the core currents follow the reference over process and temperature.

The mirror reference branch is four NMOS units under a cascode (XMC). A unit gains about 7 % of its current per 100 mV of drain voltage, and without the cascode its drain would follow the PMOS diode over the whole supply range. The cascode holds the drain (node `x`) between 0.29 V and 0.34 V at every corner, which is as high as the PMOS diode leaves room for at 1.08 V. The cascode gate comes from its own branch of one unit, a 1:1 PMOS mirror and a two-device stack. This branch is not self-biased, so no start-up circuit is needed. In the stack, XMV1 runs in strong inversion and XMV2 in weak inversion, and their opposite temperature coefficients keep `x` flat.

The replica currents are not exactly 1/36 and 1/40 of the core currents, because the drain voltages differ. At tt, M1 at 1.1 V carries about 1.1 times 36 times its replica current, and M2 at 0.45 V about 0.84 times 40 times. The extra current that M1 gains from its drain voltage also drops across Ls and comes off its VGS, so the source resistance keeps this factor low. The mirror outputs are 11 units into the M1 replica and 13 units into the M2 replica, where one PMOS unit (`sg13_lv_pmos w=16u l=1u ng=8`) carries the current of one NMOS unit at 0.3 V drain. With these counts M1 runs at 3.79 mA at tt. M1 was widened from 144 um and its current raised to hold NF at ss_hot, so its target is now about 3.8 mA.

| Pin | Direction | Function |
|---|---|---|
| `iref` | in | 100 uA reference from vdd |
| `vn` | out | gate bias of the NMOS unit |
| `vb_cg` | out | gate bias of M1 (about 3.8 mA) |
| `vb_main` | out | gate bias of M2 (4.0 mA) |
| `vb_cas` | out | cascode gate of M3, clamped near 1.1 V |
| `vdd` | supply | 1.08 V to 1.32 V |
| `vss` | supply | ground |

| Branch | Devices | Current at tt |
|---|---|---|
| Reference diode | 10 units | 100 uA (the reference) |
| Cascode bias | 1 unit, 1:1 PMOS mirror, XMV1 on XMV2 | 2 x 11 uA |
| Mirror reference | 4 units under XMC, 4 PMOS units | 35 uA |
| M1 replica | 11 PMOS units into XMCG and XRCGS | 98 uA |
| M2 replica | 13 PMOS units into XMMAIN | 116 uA |
| Cascode gate clamp | XRKF into XMK1 on XMK2 | about 5 uA |

The block draws 0.27 mA from `vdd` at tt and 0.28 mA at most over the corners. This figure counts every branch except the reference itself, and with the reference it is 0.37 mA.

### Cascode gate

The cascode gate used to sit at `vddf` through its rsil, so `mid` (M2's drain and M3's source) rose with the supply. At the fast-hot crossing with wcs passives that left M3 with 55 mV of saturation margin (`doc/failures/m3_headroom_ff_hot.md`), and it moved M5's drain against the replica's, so the aux current at one code followed the supply. `vb_cas` is now fed from the bias rail through 5 kohm (XRKF) and clamped by a copy of one M3 finger (XMK1, 1 um) stacked on a narrow diode (XMK2, 0.5 um). At 1.08 V the clamp carries almost nothing and the gate sits near the rail, as before. At 1.2 V and 1.32 V the clamp holds it at 1.12 V and 1.20 V, so `mid` no longer follows vdd. The line leaves through 2 kohm and 4.2 pF, half the others' capacitor, and the gain stage adds its own 2.1 kohm and 10 pF. The feed was 10 kohm and the capacitor 8.4 pF until the power-down mode, when a line discharged to vss took 1.5 us to come back within 1 % at ss_hot (`doc/design.md`, Modes).

### Filtering

All PMOS sources sit on a bias rail fed from `vdd` through its own rsil and cap_cmim. The PMOS gate nodes are decoupled to this rail, never to vss, so ripple on the rail moves source and gate together. The rail is fed through a 160 um PMOS switch, open in power-down, and a 110 ohm rsil, about 130 ohm together, so the drop stays under 50 mV at 0.25 mA even with the hot worst-case rsil.

Each output leaves through a 2 kohm rsil and an 8.4 pF cap_cmim to vss. The lines carry only gate current, so the resistor drop is negligible.

| Element | Size | Value at tt | Time constant |
|---|---|---|---|
| Output rsil | w=0.5u l=146u | 2.0 kohm | |
| Output cap_cmim | 75 um x 75 um | 8.4 pF | 17 ns at tt, 11 ns to 25 ns over the corners |
| Rail rsil | w=2u l=31u | 110 ohm, and about 20 ohm of switch | |
| Rail cap_cmim | 60 um x 60 um | 5.4 pF | 0.7 ns at tt |

## Trim DAC

The trim DAC sets the current into `rep`, the diode-connected replica M6 of the auxiliary device (8 instances of `sg13_lv_nmos w=40u l=0.13u ng=8`, 320 um in all, placed in the core). The current is I_rep = I0 + code * dI, with code = trim3..trim0 and trim0 as the LSB.

The DAC is built from `vn` units. A base branch of one unit is always on, and the binary branches of 1, 2, 4 and 8 units each pass through a series NMOS switch gated by their pin. Every unit has its own switch (`w=2u l=0.13u`), so all branches see the same drop. The summed current is pulled from a PMOS diode of 24 units (`w=2u l=1u`), and 16 more units of the same PMOS source I_rep into `rep`, a gain of 2/3. The PMOS units are narrow on purpose. Their large VSG holds the sum node not far above `vn`, so the NMOS units run close to 10 uA.

| Pin | Direction | Function |
|---|---|---|
| `rep` | out | current into the M6 replica |
| `vn` | in | unit gate bias from the bias block |
| `trim0` to `trim3` | in | trim code, static CMOS levels (0 or vdd), trim0 is the LSB |
| `vdd` | supply | 1.08 V to 1.32 V |
| `vss` | supply | ground |

At tt, I0 is 8.2 uA and dI is 6.9 uA. The range runs from an aux device that is nearly off at code 0 to more than twice the optimum at code 15, so the 4 GHz two-tone has a clear peak in the middle of it (code 6, `runs/trim_tt.csv`). With every bit set, the DAC draws 0.28 mA at tt and 0.31 mA at ff_cold.

## Verification

The testbench `benches/bias_dc.sp` drives `iref` with an ideal 100 uA source and loads the outputs with M1 (180 um, drain at 1.1 V, 25.1 ohm in its source for Ls), M2 (drain at 0.45 V) and the 8-unit M6 replica. It steps the trim code through all 16 values with `alter` in the control block and prints every result as a `name = number` line. The deck has no model lines, and `.param vdd` can be overridden.

Saturation is checked as vds - vdsat for one instance of every group of identical devices. The bias devices are checked at code 0 and the DAC devices at code 15, where the sum node is lowest. The DAC switches run in triode by design and are left out. `op_valid` is 0 if any of the 17 operating points has a bias line or `rep` outside 0.2 V to vdd.

We ran the four corners from the project root with `signoff sim signoff/lna.toml bias_dc --corner tt,ss_cold,ff_cold,ss_hot --samples 0`, which supplies each corner's models, temperature and vdd. The bias results are from the run of 2026-12-24. The DAC results are from the run of 2026-12-25 on commit 44531ff, after the DAC's output mirror went from 40 to 16 units, and the bias results of that run came out the same.

### Bias results

| Result | Target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `op_valid` | 1 | 1 | 1 | 1 | 1 |
| `i_m1_ma` | 3.8 +- 15 % | 3.785 | 3.465 | 4.174 | 3.451 |
| `i_m2_ma` | 4.0 +- 15 % | 3.884 | 3.611 | 3.680 | 4.128 |
| `i_vdd_ma` | 0.6 or less | 0.277 | 0.259 | 0.262 | 0.296 |
| `rail_drop_mv` | under 50 | 35.8 | 32.5 | 45.3 | 28.3 |
| `vn_v` | | 0.470 | 0.547 | 0.501 | 0.436 |
| `vb_cg_v` | | 0.686 | 0.749 | 0.736 | 0.636 |
| `vb_main_v` | | 0.655 | 0.721 | 0.681 | 0.625 |
| `vb_cas_v` | | 1.116 | 1.044 | 1.016 | 1.201 |
| `sat_margin_min_mv` | over 50 | 132.2 | 74.5 | 105.3 | 145.4 |

M1 runs from 3.45 mA (ff_cold) to 4.17 mA (ss_hot), and M2 within -9.7 % to +3.2 % of 4.0 mA. The least saturation margin is at ss_cold, in the PMOS output that feeds the cascode stack.

### Trim DAC results

| Result | Target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `i_rep_code0_ua` | about 8 | 8.19 | 7.08 | 7.48 | 9.00 |
| `i_rep_code7_ua` | | 58.33 | 49.96 | 52.60 | 64.56 |
| `i_rep_code8_ua` | | 65.29 | 55.94 | 58.82 | 72.32 |
| `i_rep_code15_ua` | about 110 | 112.4 | 96.48 | 100.5 | 125.2 |
| `i_rep_lsb_ua` | about 7 | 6.947 | 5.960 | 6.199 | 7.746 |
| `i_rep_step_min_ua` | over 0 | 6.555 | 5.642 | 5.756 | 7.396 |
| `dnl_max_lsb` | under 0.5 | 0.056 | 0.053 | 0.071 | 0.045 |
| `i_dac_vdd_ma` (code 15) | | 0.279 | 0.241 | 0.251 | 0.309 |

## Notes

- The reference node is driven by a current source into a diode that is off at the first guess. Without help, Newton can run `iref` and `vn` to absurd voltages and still report convergence, which we saw with an earlier sizing at ff_cold. The testbench therefore sets `.nodeset v(iref)=0.45 v(vn)=0.45` and reports `op_valid`. A testbench of the whole LNA should do the same.
- The absolute I_rep moves from -14 % to +11 % of typical over the corners, because the DAC units are not cascoded and the sum node follows vdd. The trim code absorbs this at tt, and the step stays between 6.0 and 7.7 uA at every corner. At ss_hot a code gives 11 % less current than at tt, which is current that the hot corners need (`doc/failures/hot_corner_margin.md`).
- The testbench is nominal. Mismatch between the units, which sets the real DNL at the step from code 7 to code 8, is not simulated here.
- XRCGS follows the rsil corner (421 ohm at ff_cold, 768 ohm at ss_hot), while RLS in the testbench is a fixed 25.1 ohm. The replica therefore matches the source drop of M1 only near tt, and M1's current moves more over the corners than M2's.
- The testbench holds the M1 drain at 1.1 V at every corner, including those at 1.08 V.
