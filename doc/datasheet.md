# pommel-front datasheet

pommel-front is a single-ended 3.1 to 4.8 GHz low-noise amplifier for a UWB receiver on IHP SG13G2. It runs from the 1.2 V rail that it shares with the digital baseband (1.08 to 1.32 V, -20 to 85 C) and is built for an input third-order intercept of -5 dBm at every corner. Its linearity comes from derivative superposition in the gain stage: an auxiliary device in weak inversion (gm3 > 0) sits beside the main device in strong inversion (gm3 < 0) and their drain currents are summed. The aux device is driven hard enough to cancel the main device's cubic and to pre-distort against the follower's. A diode-connected replica of the aux device sets its gate bias, and a 4-bit trim on pins sets the replica current. The core (M2, M3, M5 and M6) is drawn, checked and extracted. Inductors are lumped models with a Q of 10 at 4 GHz and lie outside the layout.

```
rfin - Cin -+- M1 (CG) -+- L1 || R1 to vddf
            |           |
            Ls          Cs -+- Lh (ripple trap)
                            +- Cc2 - M2 main --+
                            +- Cc5 - M5 aux ---+- M3 cascode - R2 + L2 to vddf
                                     ^         |       ^
       trim[3:0] - trim DAC - M6 replica       |       vb_cas (clamped)
                                               Cc4 - M4 follower - Cout -+- rfout
                                                          M7 sink   Lout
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
| `trim0` | in | trim code bit 0 (LSB), static CMOS level, low at code 4 |
| `trim1` | in | trim code bit 1, static CMOS level, low at code 4 |
| `trim2` | in | trim code bit 2, static CMOS level, high at code 4 |
| `trim3` | in | trim code bit 3, static CMOS level, low at code 4 |

The trim code is set once and held. Code 4 is the committed code (`benches/trim.inc`), chosen by the transistor two-tone at tt over all 16 codes with the core extracted.

## Operating conditions

The part works from 1.08 to 1.32 V and from -20 to 85 C. Every row is judged at the corners below, and the passives column gives the kit's resistor, capacitor and HBT corners.

| Corner | Process | VDD (V) | Temp (C) | res / cap / hbt |
|---|---|---|---|---|
| `tt` | tt | 1.2 | 27 | typ / typ / typ |
| `ss_cold` | ss | 1.08 | -20 | wcs / wcs / wcs |
| `ss_hot` | ss | 1.08 | 85 | wcs / wcs / wcs |
| `ff_cold` | ff | 1.32 | -20 | bcs / bcs / bcs |
| `ss_hot_bcs` | ss | 1.08 | 85 | bcs / bcs / bcs |

## Specification

The figures come from the sign-off run of 2026-12-25 on commit 8e4fcb4 (lna PASS, lna_core PASS, signoff 1.6c), at trim code 4. Least and greatest are taken over every corner, mismatch sample and swept parameter of the row. The netlist column says whether the figure is taken with the core (M2, M3, M5, M6) extracted by Magic and the other blocks on their schematics, on the schematic alone, or on the Verilog-A model.

| Row | What | Limit | Least | Greatest | Over | Netlist | Verdict |
|---|---|---|---|---|---|---|---|
| `s21` | S21, least from 3.1 to 4.8 GHz (extracted core) | >= 7 dB | 9.44 | 12.64 | 5 corners | core extracted | met |
| `iip3` | IIP3, two tones at 3.99 and 4.01 GHz of -30 dBm each, 50 ohm source (extracted core) | >= -5 dBm | -3.78 | 1.23 | 5 corners | core extracted | met |
| `iip3_mismatch` | IIP3 in each mismatch sample at typical (extracted core) | >= -5 dBm | -2.31 | 8.47 | 8 samples at tt | core extracted | met |
| `nf` | noise figure at 4 GHz from .noise, 290 K source | <= 5 dB | 3.47 | 4.77 | 5 corners | core extracted | met |
| `s11` | S11, greatest from 3.1 to 4.8 GHz | <= -8 dB | -10.47 | -9.38 | 5 corners | core extracted | met |
| `psr` | supply rejection, 10 mV tone on VDD from 1 to 200 MHz against the 50 ohm load | >= 25 dB | 28.03 | 29.74 | 5 corners | core extracted | met |
| `power` | supply power, from a transient | <= 32 mW | 31.30 | 31.30 | tt | core extracted | met |
| `model_iip3` | Verilog-A model IIP3 against the transistors at 4 GHz | <= 1.5 dB | 0.27 | 0.80 | 5 corners | model | met |
| `function_tt` | whole LNA in transient, 4 GHz tone through 50 ohm, gain to the 50 ohm load | >= 7 dB | 16.08 | 16.08 | tt | core extracted | met |
| `function` | whole LNA in transient at every corner | >= 7 dB | 13.70 | 17.41 | 5 corners | core extracted | met |
| `stability_k` | Rollett factor K, least from 0.1 to 20 GHz | >= 1 | 35.78 | 56.72 | 5 corners | core extracted | met |
| `stability_b1` | stability measure B1, least from 0.1 to 20 GHz | >= 0 | 0.30 | 0.32 | 5 corners | core extracted | met |
| `iip3_stretch` | IIP3 at typical (extracted core) | >= 3 dBm (stretch) | 1.23 | 1.23 | tt | core extracted | missed |
| `nf_stretch` | noise figure at typical | <= 4 dB (stretch) | 3.89 | 3.89 | tt | core extracted | met |
| `headroom` | least vds - vdsat of M1, M2, M3, M4, M5 and M7 over the 4 GHz transient | >= 50 mV | 85.93 | 272.25 | 5 corners | core extracted | met |
| `aux_weak` | gm/ID of one aux unit at the operating point, which holds M5 in weak inversion | >= 20 1/V | 24.70 | 33.23 | 5 corners | core extracted | met |
| `ripple_sideband` | largest sideband of the 3.99 and 4.01 GHz tones with two 10 mV ripple tones on vdd | <= -50 dBc | -52.08 | -50.82 | 5 corners x 2 `ripple_mhz` | core extracted | met |
| `iip3_ripple` | IIP3 with two 10 mV ripple tones on vdd | >= -5 dBm | -3.83 | 1.09 | 5 corners x 2 `ripple_mhz` | core extracted | met |
| `model_iip3_floor` | IIP3 of the model fitted from block runs, at 4 GHz and the committed code | >= -5 dBm | -4.27 | 0.59 | 5 corners | model | met |
| `s21_core` (lna_core) | S21, least from 3.1 to 4.8 GHz, with the core drawn and extracted and the other blocks on their schematics | >= 7 dB | 9.44 | 12.64 | 4 corners | core extracted | met |

## Curves

S21, S11 and S22 at every corner, with the band shaded and the limits dashed:

![S-parameters at every corner](plots/sparam_corners.png)

Noise figure over the band from `.noise` with a 290 K source (the `nf` row is the 4 GHz point):

![Noise figure at every corner](plots/nf_band.png)

## Linearity

IIP3 at tt and 4 GHz against the trim code, from the transistor two-tone with the core extracted (`runs/trim_tt.csv`) and from the model (`runs/model_sweep.csv`). The best transistor code is 4 at 1.27 dBm, and the dotted line marks the committed code 4.

![IIP3 against trim code](plots/iip3_trim.png)

IIP3 of the model across the band at every corner, with the committed code as the line and the spread over all codes shaded. The triangles are the transistor spot checks at tt (`runs/spot_tt.csv`).

![IIP3 across the band](plots/iip3_band.png)

## Mismatch

The two-tone at tt over 30 fixed-seed mismatch samples with the core extracted (`runs/mismatch_tt.csv`). The summary is the record's own (`runs/mismatch_tt.txt`).

![IIP3 over mismatch samples](plots/iip3_mismatch.png)

| Figure | Value |
|---|---|
| samples with a figure | 30 of 30 |
| seeds | 1 to 30, one a sample, read from each run's deck |
| least iip3_dbm | -2.36 dBm (sample 30) |
| mean iip3_dbm | 1.53 dBm |
| standard deviation of iip3_dbm | 2.865 dB (n - 1) |
| iip3_dbm without mismatch | 1.27 dBm |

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
| `s21` | >= 7 dB | 12.74 | 9.95 | 9.39 | 11.14 | 12.30 |
| `iip3` | >= -5 dBm | -3.45 | -2.30 | -4.88 | -1.77 | -1.46 |
| `nf` | <= 5 dB | 3.34 | 4.52 | 4.16 | 3.81 | 3.24 |
| `s11` | <= -8 dB | -8.86 | -9.97 | -8.96 | -10.31 | -8.63 |
| `psr` | >= 25 dB | 27.83 | 29.70 | 28.72 | 29.41 | 27.83 |
| `function` | >= 7 dB | 17.98 | 14.16 | 14.46 | 15.63 | 17.99 |
| `stability_k` | >= 1 | 41.83 | 43.55 | 48.22 | 46.42 | 38.35 |
| `stability_b1` | >= 0 | 0.32 | 0.31 | 0.31 | 0.30 | 0.33 |
| `headroom` | >= 50 mV | 270.71 | 127.59 | 103.37 | 112.75 | 238.11 |
| `aux_weak` | >= 20 1/V | 32.46 | 22.04 | 22.05 | 33.21 | 28.19 |

Every row bound at every corner is met at the 5 crossings.
Rows bound at tt alone and the stretch rows are left out.

## Tone level and band spot checks

The transistor two-tone at tt at three tone levels (`runs/levels_tt.csv`), with the low and high IM3 products, the IM3 slopes between levels and the model's IIP3 beside it:

| Tone (dBm) | IIP3 (dBm) | IIP3 low (dBm) | IIP3 high (dBm) | IM3 (dBc) | `im3_slope_db_per_db` | `im3_tone_slope_db_per_db` | Model IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| -35.00 | 1.81 | 3.04 | 1.81 | -73.61 |  |  | 0.64 |
| -30.00 | 1.27 | 2.27 | 1.27 | -62.53 | 3.21 | 2.22 | 0.63 |
| -25.00 | -1.94 | -1.73 | -1.94 | -46.11 | 4.27 | 3.28 | 0.61 |

The transistor two-tone at tt at spot frequencies across the band (`runs/spot_tt.csv`), with the model's IIP3 at each:

| Frequency (GHz) | IIP3 (dBm) | IIP3 low (dBm) | IIP3 high (dBm) | Gain (dB) | Model IIP3 (dBm) |
|---|---|---|---|---|---|
| 3.10 | 5.05 | 5.71 | 5.05 | 12.33 | 2.07 |
| 4.00 | 1.27 | 2.27 | 1.27 | 16.04 | 0.63 |
| 4.80 | 1.48 | 1.48 | 1.99 | 11.18 | 0.91 |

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

The Verilog-A model is fitted at every corner to the transistor benches at code 4 (`spec/model/CORNER/model_params.json` of the run). The model and the transistors at 4 GHz:

| Figure | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| IIP3 (dBm), model | 0.59 | -4.03 | -4.27 | -0.04 | -2.70 |
| IIP3 (dBm), transistors | 1.23 | -3.64 | -3.78 | 0.24 | -1.90 |
| S21 (dB), model | 11.39 | 10.96 | 9.48 | 12.69 | 9.92 |
| S21 (dB), transistors | 11.34 | 10.89 | 9.44 | 12.64 | 9.93 |
| NF (dB), model | 3.90 | 3.49 | 4.40 | 3.56 | 4.77 |
| NF (dB), transistors | 3.89 | 3.47 | 4.39 | 3.55 | 4.77 |
| IIP3 error (dB) | 0.64 | 0.38 | 0.48 | 0.27 | 0.80 |

Fitted parameters, SI units:

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| `rin_series` | 26.23 | 25.89 | 25.9 | 26.71 | 28.8 |
| `rin_shunt` | 11.74 | 10.67 | 13.19 | 10.06 | 12.93 |
| `lin_shunt` | 6.83e-11 | 6.424e-11 | 7.794e-11 | 5.608e-11 | 7.086e-11 |
| `cin_shunt` | 2.026e-11 | 2.182e-11 | 1.777e-11 | 2.452e-11 | 1.888e-11 |
| `rout_series` | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| `rout_shunt` | 19.92 | 18.06 | 18.82 | 22.03 | 22.32 |
| `lout_shunt` | 2.531e-08 | 1.317e-08 | 6.259e+08 | 5.68e-09 | 4.592e+26 |
| `cout_shunt` | 1.578e-12 | 1.64e-12 | 1.425e-12 | 1.819e-12 | 1.409e-12 |
| `gain` | 17.38 | 16.79 | 15.31 | 21.96 | 12.93 |
| `f_low` | 2.362e+09 | 2.527e+09 | 1.89e+09 | 2.583e+09 | 2.393e+09 |
| `q_low` | 1.262 | 1.352 | 1.001 | 1.677 | 1.251 |
| `f_high` | 4.101e+09 | 4.078e+09 | 4.11e+09 | 4.105e+09 | 4.168e+09 |
| `q_high` | 2.684 | 2.822 | 2.791 | 2.564 | 2.623 |
| `k3_real0` | -55.08 | -93.44 | -95.62 | -31.89 | -69.87 |
| `k3_real1` | 6.113e+05 | 9.587e+05 | 6.971e+05 | 3.958e+05 | 5.528e+05 |
| `k3_real2` | -1.927e+09 | -3.195e+09 | -2.111e+09 | -1.433e+09 | -1.669e+09 |
| `k3_quad0` | 6.986 | -3.241 | 10.77 | -4.142 | 4.557 |
| `k3_quad1` | -2.428e+05 | -5.838e+05 | -2.298e+05 | -2.342e+05 | -1.302e+05 |
| `k3_quad2` | 7.281e+08 | 2.168e+09 | 6.996e+08 | 7.453e+08 | 3.921e+08 |
| `irep_base` | 2.272e-05 | 1.936e-05 | 2.125e-05 | 2.457e-05 | 2.125e-05 |
| `irep_step` | 1.731e-05 | 1.485e-05 | 1.544e-05 | 1.931e-05 | 1.544e-05 |
| `noise_density` | 1.766e-19 | 1.454e-19 | 2.214e-19 | 1.471e-19 | 2.621e-19 |
| `idd_base` | 0.02576 | 0.02381 | 0.02432 | 0.02702 | 0.02387 |
| `idd_step` | 4.466e-05 | 3.428e-05 | 3.687e-05 | 5.345e-05 | 3.726e-05 |
| `riref` | 4697 | 5465 | 5005 | 4355 | 5005 |

## Assumptions

- Ground is the radio chip's ground plane, and the load and Lout are returned to it.
- Every inductor is a lumped model with a Q of 10 at 4 GHz and lies outside the layout.
- The supply is fed through 0.5 nH and 0.2 ohm in the RF benches, and the source and load are 50 ohm.
- Only the core is extracted, with capacitance only. The other four blocks are on their schematics.

## Source of this datasheet

Written by `scripts/datasheet.py` on 2026-12-25 08:15 UTC from the sign-off run of 2026-12-25 on commit 8e4fcb4, tree: commit 8e4fcb4, no uncommitted change in circuits, benches, measure or signoff.

Verdicts of the run:

- `lna`: PASS (signoff 1.6c; lock pass, spec pass, faults pass)
- `lna_core`: PASS (signoff 1.6c; lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass)

The 20 inputs of the run that git tracks are those of commit 8e4fcb4, and each matches the tree. The layout figures come from the GDS that the run read.

Records read:

- `runs/trim_tt.csv`, first line `# written by scripts/trim.py on 2026-12-24, lna_core extracted, the other blocks on their schematics, from:`
- `runs/model_sweep.csv`, first line `# Model two-tone IIP3 across the band and the 16 trim codes at every corner, -30 dBm a tone, 2026-12-24 23:27 UTC`
- `runs/mismatch_tt.csv`, first line `# Two-tone at tt over mismatch, lna_core extracted, trim code 4, 2026-12-24 07:02 UTC`
- `runs/mismatch_tt.txt`, first line `# Two-tone IIP3 at tt over mismatch, lna_core extracted, trim code 4, 2026-12-24 07:02 UTC`
- `runs/crossings.txt`, first line `# Crossings with lna_core extracted, trim code 4, 2026-12-24 07:15 UTC`
- `runs/levels_tt.csv`, first line `# Transistor two-tone at tt against tone level, lna_core extracted, trim code 4, 3.99 and 4.01 GHz, 2026-12-24 14:05 UTC`
- `runs/spot_tt.csv`, first line `# Transistor two-tone at tt across the band, lna_core extracted, trim code 4, -30 dBm available a tone, 2026-12-24 14:18 UTC`
