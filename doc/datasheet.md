# pommel-front datasheet

pommel-front is a single-ended 3.1 to 4.8 GHz low-noise amplifier for a UWB receiver on IHP SG13G2. It runs from the 1.2 V rail that it shares with the digital baseband (1.08 to 1.32 V, -20 to 85 C) and is built for an input third-order intercept of -5 dBm at every corner. Its linearity comes from derivative superposition in the gain stage: an auxiliary device in weak inversion (gm3 > 0) sits beside the main device in strong inversion (gm3 < 0) and their drain currents are summed. The aux device is driven hard enough to cancel the main device's cubic and to pre-distort against the follower's. A diode-connected replica of the aux device sets its gate bias, and a 4-bit trim on pins sets the replica current. The core (M2, M3, M5 and M6) is drawn, checked and extracted. Inductors are lumped models with a Q of 10 at 4 GHz and lie outside the layout.

```
rfin - Cin -+- M1 (CG) -+- L1 || R1 to vddf
            |           |
            Ls          Cs -+- Lh (ripple trap)
                            +- Cc2 - M2 main --+
                            +- Cc5 - M5 aux ---+- M3 cascode - R2 || L2 to vddf
                                     ^         |       ^
       trim[3:0] - trim DAC - M6 replica       |       vb_cas (clamped)
                                               Cc4 - M4 follower - Cout -+- Cr -+- rfout
                                                          |             Lout    Lr
                                                          Lch - M7 sink (Cx)
iref - bias (mirrors, RC-filtered lines, cascode clamp) - vb_cg, vb_main, vb_cas, vn
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm, AC-coupled |
| `rfout` | out | RF output, 50 ohm, DC at ground through Lout |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | ground plane of the radio chip |
| `iref` | in | reference current, 100 uA into the pin |
| `trim0` | in | trim code bit 0 (LSB), static CMOS level, low at code 6 |
| `trim1` | in | trim code bit 1, static CMOS level, high at code 6 |
| `trim2` | in | trim code bit 2, static CMOS level, high at code 6 |
| `trim3` | in | trim code bit 3, static CMOS level, low at code 6 |
| `en` | in | enable, static CMOS level, high for on and low for power-down |
| `gain_lo` | in | gain select, static CMOS level, high for low gain |

The trim code is set once and held. Code 6 is the committed code (`benches/trim.inc`), chosen by the transistor two-tone at tt over all 16 codes with the core extracted.

## Operating conditions

The part works from 1.08 to 1.32 V and from -20 to 85 C. Every row is judged at the corners below, and the passives column gives the kit's resistor, capacitor and HBT corners.

| Corner | Process | VDD (V) | Temp (C) | res / cap / hbt |
|---|---|---|---|---|
| `tt` | tt | 1.2 | 27 | typ / typ / typ |
| `ss_cold` | ss | 1.08 | -20 | wcs / wcs / wcs |
| `ss_hot` | ss | 1.08 | 85 | wcs / wcs / wcs |
| `ff_cold` | ff | 1.32 | -20 | bcs / bcs / bcs |
| `ss_hot_bcs` | ss | 1.08 | 85 | bcs / bcs / bcs |

Every row is taken with the RF source, the load and Lout all returned to the radio chip's ground plane, with no inductance between them and vss. A ground return of 0.2 nH between the source's ground and vss was seen to fail the input match and the stability factor, in runs that are not among the project's records.

## Specification

The figures come from the sign-off run of 2026-12-26 on commit 959e30d (lna PASS, lna_core PASS, signoff 1.6c), at trim code 6. Least and greatest are taken over every corner, mismatch sample and swept parameter of the row. The netlist column says whether the figure is taken with the core (M2, M3, M5, M6) extracted by Magic and the other blocks on their schematics, on the schematic alone, or on the Verilog-A model.

| Row | What | Limit | Least | Greatest | Over | Netlist | Verdict |
|---|---|---|---|---|---|---|---|
| `s21` | S21, least from 3.1 to 4.8 GHz (extracted core) | >= 7 dB | 9.87 | 12.02 | 5 corners | core extracted | met |
| `iip3` | IIP3, two tones at 3.99 and 4.01 GHz of -30 dBm each, 50 ohm source (extracted core) | >= -5 dBm | -2.97 | 2.63 | 5 corners | core extracted | met |
| `iip3_mismatch` | IIP3 in each mismatch sample at typical (extracted core) | >= -5 dBm | -1.96 | 7.02 | 8 samples at tt | core extracted | met |
| `nf` | noise figure at 4 GHz from .noise, 290 K source | <= 5 dB | 3.25 | 4.55 | 5 corners | core extracted | met |
| `s11` | S11, greatest from 3.1 to 4.8 GHz | <= -8 dB | -10.47 | -9.37 | 5 corners | core extracted | met |
| `psr` | supply rejection, 10 mV tone on VDD from 1 to 200 MHz against the 50 ohm load | >= 25 dB | 51.73 | 55.17 | 5 corners | core extracted | met |
| `power` | supply power, from a transient | <= 32 mW | 26.76 | 26.76 | tt | core extracted | met |
| `model_iip3` | Verilog-A model IIP3 against the transistors at 4 GHz | <= 1.5 dB | 0.23 | 0.60 | 5 corners | model | met |
| `function_tt` | whole LNA in transient, 4 GHz tone through 50 ohm, gain to the 50 ohm load | >= 7 dB | 16.77 | 16.77 | tt | core extracted | met |
| `function` | whole LNA in transient at every corner | >= 7 dB | 14.48 | 17.22 | 5 corners | core extracted | met |
| `stability_k` | Rollett factor K, least from 0.1 to 20 GHz | >= 1 | 33.20 | 48.25 | 5 corners | core extracted | met |
| `stability_b1` | stability measure B1, least from 0.1 to 20 GHz | >= 0 | 0.30 | 0.51 | 5 corners | core extracted | met |
| `iip3_stretch` | IIP3 at typical (extracted core) | >= 3 dBm (stretch) | 2.63 | 2.63 | tt | core extracted | missed |
| `nf_stretch` | noise figure at typical | <= 4 dB (stretch) | 3.68 | 3.68 | tt | core extracted | met |
| `headroom` | least vds - vdsat of M1, M2, M3, M4, M5 and M7 over the 4 GHz transient | >= 50 mV | 103.41 | 338.36 | 5 corners | core extracted | met |
| `aux_weak` | gm/ID of one aux unit at the operating point, which holds M5 in weak inversion | >= 20 1/V | 25.23 | 34.29 | 5 corners | core extracted | met |
| `iref_current` | current into the iref pin from the benches' reference feed, at the operating point | >= 99 and <= 101 uA | 99.94 | 100.06 | 5 corners | core extracted | met |
| `iref_current_mismatch` | current into the iref pin in each mismatch sample at typical | >= 99 and <= 101 uA | 99.72 | 100.13 | 8 samples at tt | core extracted | met |
| `ripple_sideband` | largest sideband of the 3.99 and 4.01 GHz tones with two 10 mV ripple tones on vdd | <= -50 dBc | -51.71 | -50.96 | 5 corners x 2 `ripple_mhz` | core extracted | met |
| `iip3_ripple` | IIP3 with two 10 mV ripple tones on vdd | >= -5 dBm | -3.02 | 2.85 | 5 corners x 2 `ripple_mhz` | core extracted | met |
| `model_iip3_floor` | IIP3 of the model fitted from block runs, at 4 GHz and the committed code | >= -5 dBm | -3.20 | 2.30 | 5 corners | model | met |
| `model_iip3_lo` | model's low-gain IIP3 against the transistors', -20 dBm a tone | <= 1.5 dB (stretch) | 0.43 | 2.38 | 5 corners | model | missed |
| `iip3_aim` | IIP3 at 3.99 and 4.01 GHz, -30 dBm a tone, 2 dB over the limit (extracted core) | >= -3 dBm (stretch) | -2.97 | 2.63 | 5 corners | core extracted | met |
| `power_aim` | supply power at typical, from a transient | <= 28 mW | 26.76 | 26.76 | tt | core extracted | met |
| `s22` | S22, greatest from 3.1 to 4.8 GHz | <= -10 dB (stretch) | -4.36 | -3.83 | 5 corners | core extracted | missed |
| `psr_aim` | supply rejection, 10 mV on vdd from 1 to 200 MHz, 10 dB over the limit | >= 35 dB | 51.73 | 55.17 | 5 corners | core extracted | met |
| `off_current` | vdd current with en low, iref feed counted, averaged over the 100 ns that end 200 ns before en rises | <= 50 uA | 0.61 | 1.32 | 5 corners | core extracted | met |
| `off_current_tt` | vdd current with en low at typical, iref feed counted | <= 5 uA | 1.07 | 1.07 | tt | core extracted | met |
| `wake_time` | from en rising after 2 us off until the supply current and every bias line stay within 1 % of their on values | <= 1000 ns | 311.95 | 652.54 | 5 corners | core extracted | met |
| `s21_lo` | gain step at 4 GHz, high-gain S21 less low-gain S21 | >= 9 and <= 15 dB | 11.20 | 13.57 | 5 corners | core extracted | met |
| `s11_lo` | S11 in low gain, greatest from 3.1 to 4.8 GHz | <= -8 dB | -11.13 | -9.87 | 5 corners | core extracted | met |
| `stability_k_lo` | Rollett K in low gain, least from 0.1 to 20 GHz | >= 1 | 250.32 | 279.50 | 5 corners | core extracted | met |
| `stability_b1_lo` | B1 in low gain, least from 0.1 to 20 GHz | >= 0 | 0.62 | 0.67 | 5 corners | core extracted | met |
| `iip3_lo` | IIP3 in low gain, 3.99 and 4.01 GHz at -20 dBm a tone, high-gain trim code held (extracted core) | >= 5 dBm | 5.97 | 8.57 | 5 corners | model | met |
| `nf_lo` | noise figure in low gain at 4 GHz | <= 10 dB | 6.65 | 8.75 | 5 corners x 1 `gain_lo` | core extracted | met |
| `s21_core` (lna_core) | S21, least from 3.1 to 4.8 GHz, with the core drawn and extracted and the other blocks on their schematics | >= 7 dB | 9.92 | 12.02 | 4 corners | core extracted | met |

## Curves

S21, S11 and S22 at every corner, with the band shaded and the limits dashed:

![S-parameters at every corner](plots/sparam_corners.png)

Noise figure over the band from `.noise` with a 290 K source (the `nf` row is the 4 GHz point):

![Noise figure at every corner](plots/nf_band.png)

## Modes

Two static pins set the mode, at CMOS levels like the trim pins:

| Mode | `en` | `gain_lo` | Operation |
|---|---|---|---|
| High gain | high | low | Normal operation. The rows without `_lo` in their names are judged in this mode. |
| Low gain | high | high | A series RC to vss (3 pF, about 55 ohm, 20 um NMOS switch) on the CG output takes 8 to 9 dB ahead of M2, and a second one (about 75 ohm) on the gain stage output takes the rest ahead of the follower. The trim code found in high gain is held. |
| Power-down | low | either | The iref pin is opened, vb_cg and vb_main are grounded, the gate of the sink M7 is parted from vn and grounded, and the DAC mirror is turned off. The bias rail and the cascode clamp are opened at their supply ends, so vb_cas keeps its charge. |

The power-down rows come from the power bench, which takes `en` low for 2 us and then high again, with the reference fed through a cascoded PMOS mirror from the supply pin, so that an open `iref` pin stops the feed. The off current counts that feed. The wake time runs from `en` rising until the supply current and every bias line stay within 1 % of their values at the operating point.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | Netlist | Verdict |
|---|---|---|---|---|---|---|---|---|
| `off_current` | <= 50 uA | 1.07 | 0.61 | 1.32 | 0.89 | 1.19 | core extracted | met |
| `off_current_tt` | <= 5 uA | 1.07 |  |  |  |  | core extracted | met |
| `wake_time` | <= 1000 ns | 455.53 | 451.10 | 652.54 | 311.95 | 432.67 | core extracted | met |
| slowest signal |  | `v(xdut.xgain.g_aux)` | `v(xdut.xgain.g_aux)` | `v(xdut.xgain.g_aux)` | `v(xdut.xgain.g_aux)` | `v(xdut.xgain.g_aux)` |  |  |

In the low-gain rows, `s21_lo` is the gain step at 4 GHz, the high-gain S21 less the low-gain S21, both taken from the same run of the S-parameter bench.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | Netlist | Verdict |
|---|---|---|---|---|---|---|---|---|
| `s21_lo` | >= 9 and <= 15 dB | 12.64 | 11.93 | 11.20 | 13.57 | 11.85 | core extracted | met |
| `s11_lo` | <= -8 dB | -9.98 | -9.87 | -9.99 | -9.97 | -11.13 | core extracted | met |
| `iip3_lo` | >= 5 dBm | 7.91 | 8.57 | 5.97 | 7.58 | 7.05 | model | met |
| `nf_lo` | <= 10 dB | 7.51 | 6.65 | 7.89 | 7.17 | 8.75 | core extracted | met |
| S21 at 4 GHz, high gain (dB) |  | 16.76 | 16.83 | 15.66 | 17.20 | 14.47 | core extracted |  |
| S21 at 4 GHz, low gain (dB) |  | 4.12 | 4.89 | 4.47 | 3.64 | 2.63 | core extracted |  |

Supply current and the 3 slowest lines at tt and ss_hot against the time from `en` rising (`spec/power/CORNER/power.dat` of the run). The dotted line marks the wake time and the dashed line the limit.

![Wake-up at tt and ss_hot](plots/wake.png)

S21, S11 and NF at tt in both modes, from `sparam.s2p`, `sparam_lo.s2p` and the low-gain noise run of the same run, with the low-gain limits dashed:

![High and low gain](plots/low_gain.png)

Two further cases are kept as records in `runs/wake.txt` (written by `scripts/wake.py` on 2026-12-25 16:34 UTC at commit 2ab6a6d with uncommitted changes that the record lists, core extracted) and gate nothing. With every bias line shorted to vss for the last 200 ns of the off time at ss_hot, the wake time is 790 ns, which holds the 1000 ns limit, and `v(xdut.xgain.g_cas)` is the slowest signal. After 50 us off at ss_hot, the off current is 0.52 uA and the wake time 733 ns, and when `en` rises vb_cas is +1.6 mV and g_cas +1.6 mV from their on values.

## Linearity

IIP3 at tt and 4 GHz against the trim code, from the transistor two-tone with the core extracted (`runs/trim_tt.csv`) and from the model (`runs/model_sweep.csv`). The best transistor code is 6 at 2.52 dBm, and the dotted line marks the committed code 6.

![IIP3 against trim code](plots/iip3_trim.png)

IIP3 of the model across the band at every corner, with the committed code as the line and the spread over all codes shaded. The triangles are the transistor spot checks at tt (`runs/spot_tt.csv`).

![IIP3 across the band](plots/iip3_band.png)

## Block map

The residual cubic of the whole LNA split by block with the core extracted, from `runs/block_map.csv` (written by `scripts/block_map.py` on 2026-12-25 13:01 UTC at commit 448026d, no uncommitted change in circuits, benches, measure or signoff). Each cubic is k3 of y = G (x + k3 x^3) in 1/V^2, referred to the source EMF and taken at the worse IM3 product of the whole LNA at that corner. A block's share comes from its own block run, driven from the impedance of the block before it, and the whole LNA's from its two-tone.

| Corner | Product (GHz) | cg_stage | gain_stage | buffer | Sum | Whole LNA | abs(sum - whole) / abs(whole) |
|---|---|---|---|---|---|---|---|
| `tt` | 3.97 | -0.31 +0.02j | 2.66 +0.71j | -2.73 +0.84j | -0.38 +1.57j | 0.66 +1.44j | 66 % |
| `ss_cold` | 4.03 | -0.44 +0.01j | -0.77 -2.27j | -3.09 +1.01j | -4.30 -1.25j | -3.05 -2.14j | 41 % |
| `ss_hot` | 4.03 | -0.33 -0.00j | -4.80 +1.86j | -2.46 +0.89j | -7.59 +2.74j | -6.55 +2.10j | 18 % |
| `ss_hot_bcs` | 3.97 | -0.33 +0.03j | -2.97 +1.11j | -1.69 +0.45j | -4.99 +1.60j | -4.14 +1.65j | 19 % |
| `ff_hot_wcs` | 4.03 | -0.29 -0.01j | -3.32 +2.62j | -2.95 +1.03j | -6.55 +3.64j | -5.40 +2.95j | 22 % |

The IIP3 that each cubic would give alone (dBm):

| Corner | cg_stage | gain_stage | buffer | Sum | Whole LNA |
|---|---|---|---|---|---|
| `tt` | 10.25 | 0.83 | 0.68 | 3.16 | 3.23 |
| `ss_cold` | 8.78 | 1.44 | 0.11 | -1.28 | -0.48 |
| `ss_hot` | 10.02 | -1.89 | 1.05 | -3.84 | -3.14 |
| `ss_hot_bcs` | 9.98 | 0.21 | 2.81 | -1.97 | -1.27 |
| `ff_hot_wcs` | 10.68 | -1.03 | 0.29 | -3.52 | -2.67 |

The shares in situ are read between the probe nodes of the whole-LNA two-tone, so they add up to the whole LNA exactly. The plot chains them from the origin at each corner, and the dashed arrow is the whole LNA.

![Shares of the residual cubic in situ](plots/block_map.png)

## Mismatch

The two-tone at tt over 30 fixed-seed mismatch samples with the core extracted (`runs/mismatch_tt.csv`). The summary is the record's own (`runs/mismatch_tt.txt`).

![IIP3 over mismatch samples](plots/iip3_mismatch.png)

| Figure | Value |
|---|---|
| samples with a figure | 30 of 30 |
| seeds | 1 to 30, fixed, one a sample, read from each run's deck |
| least iip3_dbm | 0.25 dBm (sample 14) |
| mean iip3_dbm | 3.82 dBm |
| standard deviation of iip3_dbm | 1.960 dB (n - 1) |
| iip3_dbm without mismatch | 3.23 dBm |

The same two-tone at ss_hot over 8 fixed-seed samples with the core extracted (`runs/mismatch_ss_hot.csv`, written by `scripts/mismatch.py` on 2026-12-25 13:27 UTC at commit 448026d, with uncommitted changes in signoff/pending). Its samples are in the histogram above, and the summary with the tt record beside it is the record's own (`runs/mismatch_ss_hot.txt`).

| Figure | ss_hot | tt (runs/mismatch_tt.csv) |
|---|---|---|
| samples with a figure | 8 of 8 | 30 of 30 |
| seeds | 1 to 8, fixed, one a sample, read from each run's deck | 1 to 30 |
| least iip3_dbm | -4.13 dBm (sample 4) | 0.25 dBm (sample 14) |
| mean iip3_dbm | -3.31 dBm | 3.82 dBm |
| standard deviation of iip3_dbm | 0.533 dB (n - 1) | 1.960 dB (n - 1) |
| iip3_dbm without mismatch | -3.14 dBm |  |
| every sample at least -5 dBm | met, 0 of 8 under |  |

## Crossings

Crossings of process, supply, temperature and passives outside the sign-off corners, from `runs/crossings.txt` with the core extracted. They are records and gate nothing.

| Crossing | Process | VDD (V) | Temp (C) | res | cap | hbt |
|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 | -20 | wcs | wcs | wcs |
| ff_hot_bcs | ff | 1.08 | 85 | bcs | bcs | bcs |
| ff_hot_wcs | ff | 1.08 | 85 | wcs | wcs | wcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs | bcs | bcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs | wcs | wcs |

| Row | Limit | ss_cold_1v32 | ff_hot_bcs | ff_hot_wcs | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| `s21` | >= 7 dB | 13.12 | 10.48 | 10.43 | 11.15 | 12.68 |
| `iip3` | >= -5 dBm | -3.14 | -0.43 | -2.67 | 2.79 | -1.25 |
| `nf` | <= 5 dB | 3.34 | 4.48 | 4.10 | 3.82 | 3.23 |
| `s11` | <= -8 dB | -8.82 | -9.94 | -8.97 | -10.21 | -8.58 |
| `psr` | >= 25 dB | 51.23 | 54.79 | 52.03 | 54.53 | 51.23 |
| `function` | >= 7 dB | 18.60 | 14.99 | 16.10 | 15.44 | 18.64 |
| `stability_k` | >= 1 | 37.67 | 41.54 | 28.13 | 44.63 | 35.39 |
| `stability_b1` | >= 0 | 0.33 | 0.46 | 0.31 | 0.50 | 0.35 |
| `headroom` | >= 50 mV | 277.54 | 138.06 | 117.01 | 116.84 | 286.83 |
| `aux_weak` | >= 20 1/V | 33.85 | 22.56 | 22.56 | 34.28 | 29.40 |
| `psr_aim` | >= 35 dB | 51.23 | 54.79 | 52.03 | 54.53 | 51.23 |

Every row bound at every corner is met at the 5 crossings.
Rows bound at tt alone and the stretch rows are left out.

## Temperature

The two-tone and the operating point at ss, 1.08 V, res wcs, cap wcs, hbt wcs over temperature, with the core extracted (`runs/temperature_ss_1v08_wcs.txt`, written by `scripts/temperature.py` on 2026-12-25 13:01 UTC at commit 448026d, no uncommitted change in circuits, benches, measure or signoff). No row is judged at these temperatures, so the table is a record. The aux figures are the gm/ID and drain current of one aux unit.

| Temp (C) | IIP3 (dBm) | Gain (dB) | Cubic phase (deg) | Aux gm/ID (1/V) | Aux unit current (uA) |
|---|---|---|---|---|---|
| -20 | -0.4821 | 16.93 | -144.9 | 34.29 | 4.566 |
| 27 | -1.998 | 16.57 | 174.4 | 29.64 | 5.105 |
| 50 | -2.603 | 16.26 | 167.4 | 27.74 | 5.409 |
| 85 | -3.144 | 15.67 | 162.2 | 25.23 | 5.853 |

## Tone level and band spot checks

The transistor two-tone at tt at three tone levels (`runs/levels_tt.csv`), with the low and high IM3 products, the IM3 slopes between levels and the model's IIP3 beside it:

| Tone (dBm) | IIP3 (dBm) | IIP3 low (dBm) | IIP3 high (dBm) | IM3 (dBc) | `im3_slope_db_per_db` | `im3_tone_slope_db_per_db` | Model IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| -35.00 | 3.55 | 3.55 | 5.67 | -77.10 |  |  | 3.11 |
| -30.00 | 3.23 | 3.23 | 4.75 | -66.46 | 3.13 | 2.13 | 3.12 |
| -25.00 | 1.78 | 1.78 | 2.34 | -53.56 | 3.58 | 2.58 | 3.12 |

The transistor two-tone at tt at spot frequencies across the band (`runs/spot_tt.csv`), with the model's IIP3 at each:

| Frequency (GHz) | IIP3 (dBm) | IIP3 low (dBm) | IIP3 high (dBm) | Gain (dB) | Model IIP3 (dBm) |
|---|---|---|---|---|---|
| 3.10 | 4.97 | 5.34 | 4.97 | 14.06 | 5.14 |
| 4.00 | 3.23 | 3.23 | 4.75 | 16.79 | 3.12 |
| 4.80 | 0.17 | 0.17 | 0.40 | 11.66 | 3.06 |

## Layout

Only the core (M2, M3, M5 and M6) is drawn. The cell is 45.5 x 29.3 um with its substrate ring, 1335 um2 by signoff's count.

![lna_core layout](plots/layout.png)

| Check | Status | Result |
|---|---|---|
| KLayout DRC | pass | no violation |
| netgen LVS | pass | 18 devices and 6 ports match |
| Magic extraction | pass | 276.7 fF and 0 resistors of wiring in the run's lna_core.spice |

The two rule measurements of `layout/rules.py` on the same GDS:

| Rule | Measured | Limit |
|---|---|---|
| LU.b, N+ active to the nearest p+ tap | 3.50 um | at most 20 um |
| M1.e, Metal1 wider than 0.3 um | 0.40 um | at least 0.22 um |
| M2.e, Metal2 wider than 0.39 um | 0.45 um | at least 0.24 um |
| M3.e, Metal3 wider than 0.39 um | 0.40 um | at least 0.24 um |

The rules M1.f, M2.f, M3.f, M4.e, M4.f, M5.e, M5.f, TM2.bR find no line wide enough to measure.
Extraction found 276.7 fF of wiring capacitance.

## Behavioural model

The Verilog-A model is fitted at every corner to the transistor benches at code 6 (`spec/model/CORNER/model_params.json` of the run). The model and the transistors at 4 GHz:

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| IIP3 (dBm), model | 2.30 | -0.06 | -3.20 | -2.43 | -1.56 |
| IIP3 (dBm), transistors | 2.63 | -0.65 | -2.97 | -2.02 | -1.17 |
| S21 (dB), model | 11.25 | 10.82 | 9.95 | 12.04 | 9.85 |
| S21 (dB), transistors | 11.22 | 10.79 | 9.92 | 12.02 | 9.87 |
| NF (dB), model | 3.68 | 3.25 | 4.14 | 3.35 | 4.55 |
| NF (dB), transistors | 3.68 | 3.25 | 4.14 | 3.35 | 4.55 |
| IIP3 error (dB) | 0.33 | 0.60 | 0.23 | 0.41 | 0.39 |

Fitted parameters, SI units:

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| `rin_series` | 25.99 | 25.66 | 25.78 | 26.3 | 28.59 |
| `rin_shunt` | 12.45 | 11.28 | 13.52 | 11.15 | 13.58 |
| `lin_shunt` | 7.373e-11 | 6.928e-11 | 8.097e-11 | 6.461e-11 | 7.629e-11 |
| `cin_shunt` | 1.913e-11 | 2.062e-11 | 1.742e-11 | 2.173e-11 | 1.791e-11 |
| `rout_series` | 17.39 | 16.13 | 17.57 | 16.73 | 18.97 |
| `rout_shunt` | 3.881e+14 | 6.065e+10 | 3.918e+10 | 572.8 | 2.046e+22 |
| `lout_shunt` | 1.051e+14 | 338.8 | 3.104 | 280.8 | 1355 |
| `cout_shunt` | 2.553e-12 | 3.036e-12 | 3.482e-12 | 1.964e-12 | 2.27e-12 |
| `gain` | 23.77 | 22.66 | 22.97 | 23.13 | 18.36 |
| `f_low` | 2.497e+09 | 2.527e+09 | 2.506e+09 | 2.463e+09 | 2.527e+09 |
| `q_low` | 1.814 | 1.777 | 2.107 | 1.517 | 1.847 |
| `f_high` | 4.11e+09 | 4.077e+09 | 4.119e+09 | 4.097e+09 | 4.179e+09 |
| `q_high` | 2.708 | 2.836 | 2.758 | 2.643 | 2.643 |
| `k3_real0` | -49.2 | -86.78 | -81.77 | -28.52 | -59.91 |
| `k3_real1` | 1.547e+06 | 2.19e+06 | 1.299e+06 | 1.67e+06 | 1.007e+06 |
| `k3_real2` | -8.451e+09 | -1.366e+10 | -6.777e+09 | -9.638e+09 | -5.163e+09 |
| `k3_quad0` | 23.28 | 26.82 | 26.56 | 14.61 | 15.68 |
| `k3_quad1` | -3.955e+05 | -1.201e+06 | -3.348e+05 | -5.389e+05 | -1.856e+05 |
| `k3_quad2` | 2.151e+09 | 8.1e+09 | 1.802e+09 | 3.07e+09 | 9.82e+08 |
| `irep_base` | 9.102e-06 | 7.751e-06 | 8.508e-06 | 9.847e-06 | 8.508e-06 |
| `irep_step` | 6.94e-06 | 5.951e-06 | 6.189e-06 | 7.739e-06 | 6.19e-06 |
| `noise_density` | 1.796e-19 | 1.475e-19 | 2.197e-19 | 1.521e-19 | 2.639e-19 |
| `idd_base` | 0.02199 | 0.02009 | 0.02076 | 0.02309 | 0.0203 |
| `idd_step` | 2.496e-05 | 1.933e-05 | 2.089e-05 | 2.963e-05 | 2.1e-05 |
| `riref` | 4819 | 6366 | 5492 | 4411 | 5492 |
| `lo_rin_series` | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| `lo_rin_shunt` | 27.69 | 27.43 | 28.01 | 27.59 | 30.45 |
| `lo_lin_shunt` | 1.678e-08 | 1.333e-08 | 9.85e-09 | 4.294e-08 | 1.576e-08 |
| `lo_cin_shunt` | 2.711e-13 | 2.788e-13 | 3.066e-13 | 2.41e-13 | 2.518e-13 |
| `lo_rout_series` | 12.09 | 12.22 | 13.55 | 10.51 | 13.23 |
| `lo_rout_shunt` | 306.5 | 1312 | 1.563e+24 | 199.7 | 262.7 |
| `lo_lout_shunt` | 3.566e-09 | 3.047e-09 | 2.692e-09 | 4.014e-09 | 3.631e-09 |
| `lo_cout_shunt` | 2.521e-12 | 2.969e-12 | 3.272e-12 | 2.046e-12 | 2.274e-12 |
| `lo_gain` | 7.992 | 7.595 | 7.407 | 8.733 | 6.463 |
| `lo_f_low` | 1.786e+09 | 1.743e+09 | 1.792e+09 | 1.86e+09 | 1.905e+09 |
| `lo_q_low` | 1.393 | 1.165 | 1.25 | 1.697 | 1.504 |
| `lo_f_high` | 4.128e+09 | 4.11e+09 | 4.124e+09 | 4.139e+09 | 4.175e+09 |
| `lo_q_high` | 1.371 | 1.49 | 1.555 | 1.225 | 1.413 |
| `lo_k3_real0` | -5.81 | -12.62 | -13.36 | -2.919 | -8.833 |
| `lo_k3_real1` | 2.194e+05 | 3.465e+05 | 2.443e+05 | 1.95e+05 | 1.733e+05 |
| `lo_k3_real2` | -1.132e+09 | -2.006e+09 | -1.229e+09 | -1.052e+09 | -8.572e+08 |
| `lo_k3_quad0` | 2.612 | 2.282 | 2.248 | 2.01 | 1.692 |
| `lo_k3_quad1` | 7660 | -2.571e+04 | 1.345e+04 | -555.4 | 1.394e+04 |
| `lo_k3_quad2` | -3.533e+07 | 2.234e+08 | -5.607e+07 | 7.211e+06 | -6.318e+07 |
| `lo_noise_density` | 4.799e-19 | 3.709e-19 | 5.418e-19 | 4.324e-19 | 7.578e-19 |
| `idd_off` | 1.06e-06 | 6.069e-07 | 1.32e-06 | 8.869e-07 | 1.184e-06 |

## Assumptions

- Every inductor is a lumped model with a Q of 10 at 4 GHz and lies outside the layout.
- The supply is fed through 0.5 nH and 0.2 ohm in the RF benches, and the source and load are 50 ohm.
- Only the core is extracted, with capacitance only. The other four blocks are on their schematics.

## Source of this datasheet

Written by `scripts/datasheet.py` on 2026-12-26 05:43 UTC from the sign-off run of 2026-12-26 on commit 959e30d, tree: commit 959e30d, no uncommitted change in circuits, benches, measure or signoff.

Verdicts of the run:

- `lna`: PASS (signoff 1.6c; lock pass, spec pass, faults pass)
- `lna_core`: PASS (signoff 1.6c; lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass)

The 25 inputs of the run that git tracks are those of commit 959e30d, and each matches the tree. The layout figures come from the GDS that the run read.

Records read:

- `runs/trim_tt.csv`, first line `# written by scripts/trim.py on 2026-12-25, lna_core extracted, the other blocks on their schematics, from:`
- `runs/model_sweep.csv`, first line `# Model two-tone IIP3 across the band and the 16 trim codes at every corner, -30 dBm a tone, 2026-12-25 13:32 UTC`
- `runs/mismatch_tt.csv`, first line `# Two-tone at tt over mismatch, lna_core extracted, trim code 6, 2026-12-25 13:10 UTC`
- `runs/mismatch_tt.txt`, first line `# Two-tone IIP3 at tt over mismatch, lna_core extracted, trim code 6, 2026-12-25 13:10 UTC`
- `runs/crossings.txt`, first line `# Crossings with lna_core extracted, trim code 6, 2026-12-25 13:01 UTC`
- `runs/block_map.csv`, first line `# Block map of the residual cubic, lna_core extracted, trim code 6, 2026-12-25 13:01 UTC`
- `runs/mismatch_ss_hot.txt`, first line `# Two-tone IIP3 at ss_hot over mismatch, lna_core extracted, trim code 6, 2026-12-25 13:27 UTC`
- `runs/mismatch_ss_hot.csv`, first line `# Two-tone at ss_hot over mismatch, lna_core extracted, trim code 6, 2026-12-25 13:27 UTC`
- `runs/temperature_ss_1v08_wcs.txt`, first line `# Temperature sweep at ss, 1.08 V, res wcs, cap wcs, hbt wcs, lna_core extracted, trim code 6, 2026-12-25 13:01 UTC`
- `runs/wake.csv`, first line `# Power-down and wake-up at every corner, from discharged lines and after 50 us off at ss_hot, lna_core extracted, trim code 6, 2026-12-25 16:34 UTC`
- `runs/levels_tt.csv`, first line `# Transistor two-tone at tt against tone level, lna_core extracted, trim code 6, 3.99 and 4.01 GHz, 2026-12-25 13:19 UTC`
- `runs/spot_tt.csv`, first line `# Transistor two-tone at tt across the band, lna_core extracted, trim code 6, -30 dBm available a tone, 2026-12-25 13:27 UTC`
