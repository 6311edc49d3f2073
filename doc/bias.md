# Bias and trim DAC

## Bias

The bias block turns the 100 uA reference into three NMOS gate bias lines referred to vss. The reference lands on a diode of 10 NMOS units (`sg13_lv_nmos w=1u l=0.26u ng=1`), so `vn` is the gate voltage at which one unit sinks 10 uA. The follower sink and the trim DAC are built from the same unit and take `vn` directly.

The gate biases of the common-gate device M1 and the main device M2 come from diode-connected replicas. The replica of M1 (XMCG) has two 2.5 um fingers and is 1/36 of the 180 um M1. M1 has the lumped Ls (10 nH) in its source, whose Q = 10 model also puts 25 ohm in series at DC. XMCG therefore returns to vss through an rsil of 36 times that value (XRCGS, w=1u l=129u), so its VGS copies M1 under the source drop. The replica of M2 (XMMAIN) is a single 3 um finger, 1/40 of the 120 um M2. A PMOS mirror feeds each replica a fixed multiple of the reference, so the core currents follow the reference over process and temperature.

The mirror reference branch is four NMOS units under a cascode (XMC). A unit gains about 7 % of its current per 100 mV of drain voltage, and without the cascode its drain would follow the PMOS diode over the whole supply range. The cascode holds the drain (node `x`) between 0.29 V and 0.34 V at every corner, which is as high as the PMOS diode leaves room for at 1.08 V. The cascode gate comes from its own branch of one unit, a 1:1 PMOS mirror and a two-device stack. This branch is not self-biased, so no start-up circuit is needed. In the stack, XMV1 runs in strong inversion and XMV2 in weak inversion, and their opposite temperature coefficients keep `x` flat.

The replica currents are not exactly 1/36 and 1/40 of the core currents, because the drain voltages differ. At tt, M1 at 1.1 V carries about 1.1 times 36 times its replica current, and M2 at 0.45 V about 0.84 times 40 times. The extra current that M1 gains from its drain voltage also drops across Ls and comes off its VGS, so the source resistance keeps this factor low. The mirror outputs are 11 units into the M1 replica and 13 units into the M2 replica, where one PMOS unit (`sg13_lv_pmos w=16u l=1u ng=8`) carries the current of one NMOS unit at 0.3 V drain. With these counts M1 runs at 3.79 mA at tt. M1 was widened from 144 um and its current raised to hold NF at ss_hot, so its target is now about 3.8 mA.

| Pin | Direction | Function |
|---|---|---|
| `iref` | in | 100 uA reference from vdd |
| `vn` | out | gate bias of the NMOS unit |
| `vb_cg` | out | gate bias of M1 (about 3.8 mA) |
| `vb_main` | out | gate bias of M2 (4.0 mA) |
| `vdd` | supply | 1.08 V to 1.32 V |
| `vss` | supply | ground |

| Branch | Devices | Current at tt |
|---|---|---|
| Reference diode | 10 units | 100 uA (the reference) |
| Cascode bias | 1 unit, 1:1 PMOS mirror, XMV1 on XMV2 | 2 x 11 uA |
| Mirror reference | 4 units under XMC, 4 PMOS units | 35 uA |
| M1 replica | 11 PMOS units into XMCG and XRCGS | 98 uA |
| M2 replica | 13 PMOS units into XMMAIN | 116 uA |

The block draws 0.27 mA from `vdd` at tt and 0.28 mA at most over the corners. This figure counts every branch except the reference itself, and with the reference it is 0.37 mA.

### Filtering

All PMOS sources sit on a bias rail fed from `vdd` through its own rsil and cap_cmim. The PMOS gate nodes are decoupled to this rail, never to vss, so ripple on the rail moves source and gate together. The rail resistor is 130 ohm, so the drop stays under 50 mV at 0.25 mA even with the hot worst-case rsil (42 mV at ss_hot).

Each output leaves through a 2 kohm rsil and an 8.4 pF cap_cmim to vss. The lines carry only gate current, so the resistor drop is negligible.

| Element | Size | Value at tt | Time constant |
|---|---|---|---|
| Output rsil | w=0.5u l=146u | 2.0 kohm | |
| Output cap_cmim | 75 um x 75 um | 8.4 pF | 17 ns at tt, 11 ns to 25 ns over the corners |
| Rail rsil | w=2u l=36u | 130 ohm | |
| Rail cap_cmim | 60 um x 60 um | 5.4 pF | 0.7 ns at tt |

## Trim DAC

The trim DAC sets the current into `rep`, the diode-connected replica M6 of the auxiliary device (8 instances of `sg13_lv_nmos w=40u l=0.13u ng=8`, 320 um in all, placed in the core). The current is I_rep = I0 + code * dI, with code = trim3..trim0 and trim0 as the LSB.

The DAC is built from `vn` units. A base branch of 10 units is always on, and the binary branches of 1, 2, 4 and 8 units each pass through a series NMOS switch gated by their pin. Every unit has its own switch (`w=2u l=0.13u`), so all branches see the same drop. The summed current is pulled from a PMOS diode of 40 units (`w=2u l=1u`), and 22 more units of the same PMOS source I_rep into `rep`. The PMOS units are narrow on purpose. Their large VSG holds the sum node between 0.58 V and 0.68 V at tt, not far above `vn`, so the NMOS units run close to 10 uA, and it still leaves them more than 200 mV in saturation at 1.08 V.

| Pin | Direction | Function |
|---|---|---|
| `rep` | out | current into the M6 replica |
| `vn` | in | unit gate bias from the bias block |
| `trim0` to `trim3` | in | trim code, static CMOS levels (0 or vdd), trim0 is the LSB |
| `vdd` | supply | 1.08 V to 1.32 V |
| `vss` | supply | ground |

At tt, I0 is 62.9 uA, dI is 5.56 uA (5.3 % of the centre current) and the centre (code 7.5) is 105.1 uA. With every bit set, the DAC draws 0.41 mA at tt and 0.45 mA at ff_cold. At ff_cold the input branch takes 0.29 mA of this and `rep` the other 0.16 mA.

## Verification

The testbench `benches/bias_dc.sp` drives `iref` with an ideal 100 uA source and loads the outputs with M1 (180 um, drain at 1.1 V, 25.1 ohm in its source for Ls), M2 (drain at 0.45 V) and the 8-unit M6 replica. It steps the trim code through all 16 values with `alter` in the control block and prints every result as a `name = number` line. The deck has no model lines, and `.param vdd` can be overridden.

Saturation is checked as vds - vdsat for one instance of every group of identical devices. The bias devices are checked at code 0 and the DAC devices at code 15, where the sum node is lowest. The DAC switches run in triode by design and are left out. `op_valid` is 0 if any of the 17 operating points has a bias line or `rep` outside 0.2 V to vdd.

We ran the four corners from the project root on 2026-12-23 with `signoff sim signoff/lna.toml bias_dc --corner tt,ss_cold,ss_hot,ff_cold`, which supplies each corner's models, temperature and vdd.

### Bias results

| Result | Target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `op_valid` | 1 | 1 | 1 | 1 | 1 |
| `i_m1_ma` | 3.8 +- 15 % | 3.785 | 3.465 | 4.174 | 3.451 |
| `i_m2_ma` | 4.0 +- 15 % | 3.885 | 3.611 | 3.680 | 4.129 |
| `i_vdd_ma` | 0.6 or less | 0.272 | 0.259 | 0.260 | 0.284 |
| `rail_drop_mv` | under 50 | 35.1 | 32.5 | 45.1 | 27.1 |
| `vn_v` | | 0.470 | 0.546 | 0.501 | 0.436 |
| `vb_cg_v` | | 0.686 | 0.749 | 0.736 | 0.636 |
| `vb_main_v` | | 0.655 | 0.721 | 0.681 | 0.625 |
| `sat_margin_min_mv` | over 50 | 132.3 | 74.6 | 105.3 | 145.5 |

M1 runs from 3.45 mA (ff_cold) to 4.17 mA (ss_hot), and M2 within -9.7 % to +3.2 % of 4.0 mA. The least saturation margin is at ss_cold, in the PMOS output that feeds the cascode stack.

### Trim DAC results

| Result | Target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `i_rep_code0_ua` | about 64 | 62.88 | 54.26 | 56.86 | 69.53 |
| `i_rep_code7_ua` | | 102.4 | 88.04 | 92.08 | 113.5 |
| `i_rep_code8_ua` | | 107.9 | 92.81 | 97.02 | 119.8 |
| `i_rep_code15_ua` | about 146 | 146.2 | 125.7 | 130.8 | 162.8 |
| `i_rep_lsb_ua` | about 5.5 | 5.557 | 4.763 | 4.932 | 6.219 |
| `i_rep_step_min_ua` | over 0 | 5.402 | 4.638 | 4.750 | 6.086 |
| `dnl_max_lsb` | under 0.5 | 0.028 | 0.026 | 0.037 | 0.021 |
| `i_dac_vdd_ma` (code 15) | | 0.409 | 0.355 | 0.368 | 0.453 |

## Notes

- The reference node is driven by a current source into a diode that is off at the first guess. Without help, Newton can run `iref` and `vn` to absurd voltages and still report convergence, which we saw with an earlier sizing at ff_cold. The testbench therefore sets `.nodeset v(iref)=0.45 v(vn)=0.45` and reports `op_valid`. A testbench of the whole LNA should do the same.
- The absolute I_rep moves from -14 % to +11 % of typical over the corners, because the DAC units are not cascoded and the sum node follows vdd. The trim code absorbs this, and the step stays at 5 % of the centre current at every corner.
- The testbench is nominal. Mismatch between the units, which sets the real DNL at the step from code 7 to code 8, is not simulated here.
- XRCGS follows the rsil corner (421 ohm at ff_cold, 768 ohm at ss_hot), while RLS in the testbench is a fixed 25.1 ohm. The replica therefore matches the source drop of M1 only near tt, and M1's current moves more over the corners than M2's.
- The testbench holds the M1 drain at 1.1 V at every corner, including those at 1.08 V.
