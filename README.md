# pommel-front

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

## Results

The table comes from `signoff run signoff/lna.toml` as `.ci/run` runs it on a clean clone (run of 2026-12-26 on commit 959e30d, trim code 6, SIGNOFF PASS, see Sign-off; the run on commit 8848e92 the same day, with the same circuits and benches, gave the same values), written from that run's `spec/values.csv` by `scripts/results_table.py`. The core (M2, M3, M5, M6) is extracted by Magic with capacitance only, and every bench runs on that netlist with the other four blocks on their schematics, so the rows that the specification marks as extracted (`s21`, `iip3`, `iip3_mismatch`, `iip3_stretch`) are taken on the extracted core. `nf`, `s11`, `psr`, `power` and the function rows come from the same runs. A range is the spread over mismatch samples (8 at tt) or ripple runs (30 with 200 MHz, and 50 with 200 MHz). `ss_hot_bcs` is the crossing of slow devices at 85 C and 1.08 V with low-corner passives, kept as a fifth corner. Every row is taken with `en` high and `gain_lo` low, except the mode rows.

The rows from `headroom` on are the project's own. `iref_current` and `iref_current_mismatch` hold the benches' reference feed to 99 to 101 uA into the `iref` pin. `iip3_aim`, `power_aim`, `s22` and `psr_aim` are aims past the specification on figures that the benches already print. `power_aim` and `psr_aim` are met and gate CI. `iip3_aim` is now met at the five corners, but the crossings were not run again with the modes, and `s22` misses at every corner, so both stay stretch rows in `signoff/pending` (`doc/failures/hot_corner_margin.md`, `doc/failures/output_match.md`). `model_iip3` is the gap between the Verilog-A model's IIP3 and the transistors' at 3.99 and 4.01 GHz, with the model fitted at each corner from block runs (doc/model.md), and `model_iip3_floor` is the project's own row on the model alone. `model_iip3_lo` is the same gap in low gain at -20 dBm a tone. It misses at ss_cold after three recorded attempts (`doc/failures/model_low_gain_cold.md`), so it is a stretch row and stands in `signoff/pending`. The mode rows (`off_current` to `nf_lo`) come from the power-down transient, the low-gain sweep of the S-parameter deck, the low-gain noise run and the model bench's transistor two-tone in low gain. With its planted fault the fitted model fell to between -13.1 and -14.8 dBm at all five corners in this run, the sink left on in power-down drew 13.0 to 14.8 mA, and the CG's low-gain switch left open gave a step of 3.0 to 4.0 dB (`runs/ci_cost.csv`).

The benches feed `iref` through a cascoded PMOS mirror from the vdd pin (`benches/reference.inc`), which an opened pin stops. In this run the pin took 99.94 to 100.06 uA at the five corners and 99.72 to 100.13 uA over the eight mismatch samples at tt (rows `iref_current` and `iref_current_mismatch`), so every row and the model's fit are at the 100 uA of the pin table.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| `s21` | >= 7 dB | 11.22 | 10.79 | 9.92 | 12.02 | 9.87 |
| `iip3` | >= -5 dBm | 2.63 | -0.65 | -2.97 | -2.02 | -1.17 |
| `iip3_mismatch` | >= -5 dBm | -1.96 to 7.02 |  |  |  |  |
| `nf` | <= 5 dB | 3.68 | 3.25 | 4.14 | 3.35 | 4.55 |
| `s11` | <= -8 dB | -9.42 | -9.37 | -9.45 | -9.40 | -10.47 |
| `psr` | >= 25 dB | 53.27 | 51.73 | 52.40 | 54.60 | 55.17 |
| `power` | <= 32 mW | 26.76 |  |  |  |  |
| `model_iip3` | <= 1.5 dB | 0.33 | 0.60 | 0.23 | 0.41 | 0.39 |
| `function_tt` | >= 7 dB | 16.77 |  |  |  |  |
| `function` | >= 7 dB | 16.77 | 16.82 | 15.65 | 17.22 | 14.48 |
| `stability_k` | >= 1 | 40.71 | 47.03 | 33.20 | 34.99 | 48.25 |
| `stability_b1` | >= 0 | 0.41 | 0.38 | 0.30 | 0.51 | 0.45 |
| `iip3_stretch` | >= 3 dBm (stretch) | 2.63 |  |  |  |  |
| `nf_stretch` | <= 4 dB (stretch) | 3.68 |  |  |  |  |
| `headroom` | >= 50 mV | 223.06 | 107.63 | 103.41 | 338.36 | 115.66 |
| `aux_weak` | >= 20 1/V | 26.86 | 34.29 | 25.23 | 29.36 | 25.23 |
| `iref_current` | >= 99 and <= 101 uA | 100.03 | 99.94 | 99.98 | 100.06 | 99.98 |
| `iref_current_mismatch` | >= 99 and <= 101 uA | 99.72 to 100.13 |  |  |  |  |
| `ripple_sideband` | <= -50 dBc | -51.35 to -51.34 | -50.97 to -50.96 | -51.29 to -51.29 | -51.35 to -51.35 | -51.71 to -51.70 |
| `iip3_ripple` | >= -5 dBm | 2.78 to 2.85 | -0.88 to -0.81 | -3.02 to -3.00 | -1.91 to -1.87 | -1.33 to -1.28 |
| `model_iip3_floor` | >= -5 dBm | 2.30 | -0.06 | -3.20 | -2.43 | -1.56 |
| `model_iip3_lo` | <= 1.5 dB (stretch) | 0.43 | 2.38 | 0.64 | 0.53 | 1.10 |
| `iip3_aim` | >= -3 dBm (stretch) | 2.63 | -0.65 | -2.97 | -2.02 | -1.17 |
| `power_aim` | <= 28 mW | 26.76 |  |  |  |  |
| `s22` | <= -10 dB (stretch) | -4.24 | -3.83 | -4.17 | -4.21 | -4.36 |
| `psr_aim` | >= 35 dB | 53.27 | 51.73 | 52.40 | 54.60 | 55.17 |
| `off_current` | <= 50 uA | 1.07 | 0.61 | 1.32 | 0.89 | 1.19 |
| `off_current_tt` | <= 5 uA | 1.07 |  |  |  |  |
| `wake_time` | <= 1000 ns | 455.53 | 451.10 | 652.54 | 311.95 | 432.67 |
| `s21_lo` | >= 9 and <= 15 dB | 12.64 | 11.93 | 11.20 | 13.57 | 11.85 |
| `s11_lo` | <= -8 dB | -9.98 | -9.87 | -9.99 | -9.97 | -11.13 |
| `stability_k_lo` | >= 1 | 254.71 | 269.80 | 257.07 | 250.32 | 279.50 |
| `stability_b1_lo` | >= 0 | 0.65 | 0.62 | 0.64 | 0.63 | 0.67 |
| `iip3_lo` | >= 5 dBm | 7.91 | 8.57 | 5.97 | 7.58 | 7.05 |
| `nf_lo` | <= 10 dB | 7.51 | 6.65 | 7.89 | 7.17 | 8.75 |

Stretch rows at tt: `iip3_stretch` 2.63 dBm against +3 dBm, missed, and `nf_stretch` 3.68 dB against 4 dB, met, both on the extracted core.

`signoff run signoff/lna_core.toml` on the same run found no DRC violation, an LVS match, and `s21_core` at least 9.92 dB (ss_hot) at every corner on the extracted core, SIGNOFF PASS. The configuration lists the drawn core alone, and its S-parameter deck includes the other four blocks, which stay on their schematics. The layout is 45.5 x 29.3 um. LU.b is 3.5 um against 20 um, and the least space beside a wide line is 0.40 um on Metal1, 0.45 um on Metal2 and 0.40 um on Metal3 (`make rules`, `doc/layout.md`).

Records outside CI, all with the core extracted and at trim code 6. The wake-up record and the trim search were made on the circuit with the modes, the wake-up record on its final form, and both with the earlier, uncascoded reference feed (`doc/failures/reference_feed.md`). The others were made on the circuit before the modes (commits f51e106 to 448026d, each record names its own) and were not run again, so their figures describe that circuit:

- Wake-up (`runs/wake.txt`, `make wake`): the power-down bench at every corner gave off currents within 0.01 uA of this sign-off run's and wake times 10 to 12 ns longer. From every bias line discharged to vss at ss_hot the LNA is back within 1 % in 790 ns, with the cascode gate last, and after 50 us off at ss_hot the held lines are within 1.6 mV of their on values and the off current is 0.52 uA.
- Trim search (`runs/trim_tt.csv`, `make trim`), run with the low-gain shunts and the earlier reference feed but before the sink gate capacitor and the 5 kohm clamp feed: code 6 stays best at +2.52 dBm, +2.49 dBm at code 5 and +2.16 dBm at code 7. On the circuit before the modes it was +3.23 dBm, and with the aux gate returned to vss in a copy of that circuit IIP3 at tt fell to -4.71 dBm (`runs/aux_off_tt.txt`).
- Block map (`runs/block_map.txt`, `make block-map`): the residual cubic split by block at tt, ss_cold, ss_hot, ss_hot_bcs and the ff_hot_wcs crossing. The CG alone is nearly linear, the gain stage stays compressive at the hot corners, and the buffer's share is about half what it was before the rework (`runs/block_map_start.txt`). The design note gives the figures (`doc/design.md`).
- Mismatch (`runs/mismatch_tt.txt`, `runs/mismatch_ss_hot.txt`): 30 fixed-seed samples at tt give IIP3 from +0.25 dBm with a mean of +3.82 dBm and a standard deviation of 1.96 dB. At ss_hot, the corner with the least nominal IIP3 (-3.14 dBm), 8 samples give -4.13 dBm at least, a mean of -3.31 dBm and a standard deviation of 0.53 dB, so every sample holds -5 dBm.
- Temperature (`runs/temperature_ss_1v08_wcs.txt`, `make temperature`): at ss devices, 1.08 V and wcs passives, IIP3 is -0.48, -2.00, -2.60 and -3.14 dBm at -20, 27, 50 and 85 C, while the aux unit's current rises from 4.6 to 5.9 uA and its gm/ID falls from 34 to 25 1/V.
- Crossings (`runs/crossings.txt`, `make crossings`): every binding row is met at the five crossings. The closest IIP3 is -3.14 dBm at ss devices, -20 C and 1.32 V with wcs passives, where the residue is expansive. `iip3_aim` misses there by 0.14 dB and `s22` misses at every crossing, and `psr_aim` holds (51.2 dB at least).
- Tone level (`runs/levels_tt.csv`, `make levels`): IIP3 is +3.55, +3.23 and +1.78 dBm at -35, -30 and -25 dBm a tone. The worse IM3 product rises 3.13 dB/dB from -35 to -30 dBm and 3.58 dB/dB from -30 to -25 dBm, against 3 for a pure cubic, so higher odd orders still grow with level.
- Band spot check (`runs/spot_tt.csv`, `make spot`): IIP3 is +4.97, +3.23 and +0.17 dBm at 3.1, 4.0 and 4.8 GHz, with a gain of 14.06, 16.79 and 11.66 dB. The top band edge is now the lowest of the three.
- Model sweep (`runs/model_sweep.csv`, `make model-sweep`): at code 6 the model puts the least IIP3 near 4.3 GHz at every corner (+2.28 dBm at tt, -4.05 dBm at ss_hot). At tt it reads +5.14, +3.12 and +3.06 dBm at 3.1, 4.0 and 4.8 GHz against the transistors' +4.97, +3.23 and +0.17 dBm, so it does not follow the transistors' fall at the top band edge.
- Floor (`runs/floor_tt.txt`, `make floor`): the method's IM3 on the passive networks, now with the sink choke and both output sections, is -207.6 dBc.

Records made on the circuit before the buffer and load rework (trim code 4 of the earlier DAC, commit d5933a3 and earlier) that were not run again: the band minimum at 4.3 GHz (`runs/spot_4300.txt`), the step check (`runs/step_check.txt`, which set the 8 ps trapezoidal step), the model step check (`runs/model_step_check.txt`), the replica on the DC model (`runs/replica_dc_model.txt`), the model's out-of-band check (`runs/model_out_of_band.txt`), the faulted model fit (`runs/model_fault.txt`) and the schematic trim search (`runs/trim_tt_schematic.csv`). Their figures describe that circuit.

- What extraction moved against the schematic is in `doc/extraction.md`.

![S21 and S11 at the five corners](doc/plots/sparam.png) ![IIP3 against trim code at tt](doc/plots/trim.png) ![core layout](doc/plots/layout.png) ![wake-up at tt and ss_hot](doc/plots/wake.png)

The S21 and trim plots are written by `scripts/plots.py` from the same run and from the trim record, and the layout plot by `make layout-plot`. `doc/datasheet.md` and its plots were written by `scripts/datasheet.py` from that same run (`--signoff` its `build/signoff`, `--gds` its GDS).

## Using the design

| Pin | Direction | Function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm, AC-coupled |
| `rfout` | out | RF output, 50 ohm, DC at ground through Lout |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground plane |
| `iref` | in | 100 uA reference current into the chip from a source on vdd, opened in power-down |
| `trim0` to `trim3` | in | trim code, static CMOS levels, trim0 is the LSB |
| `en` | in | on when high, power-down when low, static CMOS level |
| `gain_lo` | in | low gain when high, about 12.5 dB under high gain at 4 GHz at tt, static CMOS level |

Mode changes are static, and every row but `wake_time` is taken with the pins held. In power-down the LNA draws about 1 uA, counting the reference feed, and it is back within 1 % of its bias in under 1 us after `en` rises. The reference must come from a source on vdd, such as a PMOS mirror, so that the opened pin stops it. A reference that returns to ground would keep flowing. The trim code is the same in both gain modes. `doc/design.md` describes the modes.

The trim code is chosen once at typical by `make trim` (transistor two-tone over all 16 codes with the core extracted, recorded in `runs/trim_tt.csv`) and committed in `benches/trim.inc`, which every bench includes. The replica current is about 8 uA plus 6.9 uA a code at tt, so code 0 leaves the aux nearly off. Every row is taken with the RF source, the load and Lout all returned to the radio chip's ground plane, with no inductance between them and vss. A ground return of 0.2 nH between the source's ground and vss was seen to fail the input match and the stability factor (S11 above -8 dB at typical, K below 1 at ss devices, 85 C and 1.32 V) in runs that are not among the project's records, and no row is taken with any inductance there. The supply is fed through 0.5 nH and 0.2 ohm in the RF benches.

### Behavioural model

`model/lna.va` is a Verilog-A model with the same pins, for receiver benches (doc/model.md). It is fitted at each corner from block runs by the `model` bench, which writes the corner's `.model` card to `lna_fit.inc` and every parameter to `model_params.json` in its run folder (`build/signoff/lna/spec/model/CORNER/`), and the datasheet lists them. To use it in a bench:

```
.include model/lna_model.spice      * subcircuit lna around the Verilog-A instance
.include lna_fit.inc                * .model lna_fit lna ... of one corner
Xlna rfin rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo lna
.control
pre_osdi build/model/lna.osdi       * from make model
...
```

The model follows the transistors' ports, gain, band shape, 4 GHz noise, supply current and IIP3 at 4 GHz and -30 dBm a tone for any trim code, at the 100 uA reference at which it is fitted. Its IIP3 does not follow the reference current, while near the cancellation the transistors' IIP3 moves steeply with it: at ss_cold it read +0.46 dBm with 96.9 uA into the pin (sign-off run of 2026-12-25 on commit 93e70a8) and -0.65 dBm with 100 uA (the run above), 1.1 dB apart (`doc/failures/reference_feed.md`). It does not follow the transistors' IIP3 away from 4 GHz, nor their IM3 slope above -30 dBm, and it rejects no supply ripple. Its gain peaks in band at every corner, but below 1 GHz and above 12 GHz it falls off more slowly than the transistors (up to 20 dB more gain at 100 MHz, `runs/model_out_of_band.txt`). `make model-sweep` fits it at every corner and records its IIP3 over the band and the 16 codes in `runs/model_sweep.csv`, with its figures beside the transistors' in `runs/spot_tt.csv` and `runs/levels_tt.csv`.

## Commands

On a fresh machine, from the project root:

| What | Command |
|---|---|
| Whole LNA at typical, printing its figures | `make lna` |
| Tests, as CI runs them | `bash .ci/run` |
| Measurement tests alone | `make test` |
| Budget tables | `make budget` |
| Trim search at tt, core extracted, commits the code | `make trim` |
| Same search with every block on its schematic | `.venv/bin/python scripts/trim.py --schematic` |
| Two-tone at tt with the aux biased off in a copy | `make aux-off` |
| 30 fixed-seed mismatch samples of the two-tone at tt | `make mismatch` |
| 8 fixed-seed mismatch samples at another corner or crossing | `make mismatch CORNER=ss_hot COUNT=8` |
| Two-tone and operating point at -20, 27, 50 and 85 C at one process and supply | `make temperature` (defaults ff, 1.08 V, wcs; the record here ran `scripts/temperature.py --process ss --vdd 1.08 --res wcs --cap wcs --hbt wcs`) |
| Residual cubic split by block at five corners | `make block-map` |
| Two-tone at tt at -35, -30 and -25 dBm a tone, with IM3 slopes | `make levels` |
| Two-tone at tt at 3.1, 4.0 and 4.8 GHz | `make spot` |
| Two-tone and ripple at tt and ss_hot with the committed step beside the replaced one | `make step-check` |
| Every bench at the crossings | `make crossings` |
| Power-down and wake-up at every corner, from discharged lines and after 50 us off at ss_hot | `make wake` |
| Two-tone floor on the passive networks | `make floor` |
| Core layout into `build/gds/lna_core.gds` | `make layout` |
| LU.b and wide-metal spacing measured on the GDS | `make rules` |
| Aux and replica fingers counted in the extracted core | `make units` |
| Layout plot | `make layout-plot` |
| Verilog-A model into `build/model/lna.osdi` | `make model` |
| Model fitted at every corner, its IIP3 over the band and 16 codes | `make model-sweep` |
| Datasheet and its plots from `build/signoff` and the records, into `build/datasheet` | `make datasheet` |
| Core-minutes of every simulation of a sign-off run, into `build/ci_cost.csv` | `.venv/bin/python scripts/ci_cost.py --wall-seconds N` |

The two-tone bench takes three parameters through `--at`: `centre_mhz` (default 4000), `spacing_mhz` (20) and `tone_dbm`, the available power of each tone from 50 ohm (-30, which is 20 mV of EMF). For example, `signoff sim signoff/lna.toml twotone --corner tt --samples 0 --at tone_dbm=-35,-25` runs two levels. The deck writes the tones and level that it ran into `tones.txt` in its run folder, and the post measures at those values. Without that file, or with a garbled one, the post fails. The 100 ns window is coherent only while the tones sit on a 10 MHz grid, so keep `centre_mhz` on that grid and `spacing_mhz` at 20. The `twotone` and `noise` decks take `gain_lo` (0 or 1) the same way, and the `power` deck takes `off_us` (2), `wake_us` (1.5) and `discharged` (0 or 1). The ripple bench takes `ripple_mhz` and `ripple2_mhz`, two 10 mV tones on vdd in one run, writes them into `ripples.txt`, and its post refuses a pair whose sidebands fall on each other or on the IM3 products.

The project needs these tools of the machine: ngspice 45 with the kit's OSDI models, OpenVAF for the model, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, gdstk) are installed into `.venv` by the Makefile and by `.ci/run`.

## Sign-off

`.ci/run` installs what it uses, builds the budget tables, runs the tests (`pytest tests`: measurements, rule measurements, records, the unit count, the model fit, the datasheet reader and the cost record), compiles the Verilog-A model (`make model`), draws the core (`make layout`), measures its rules (`make rules`), counts the aux and replica fingers in its extracted netlist (`make units`), writes the run's date and commit into `build/signoff/ci_run.txt`, runs `signoff run` on every configuration in `signoff/`, writes the datasheet of that run into `build/datasheet`, prints `signoff/pending` and writes the core-minutes of every simulation into `build/ci_cost.csv`. `signoff/lna.toml` (kind models) holds every row of the specification at the five corners, with the core extracted, and the model's rows through the `model` and `modelfit` benches. `signoff/lna_core.toml` (kind analog) lists the drawn core alone, checks it with KLayout DRC and netgen LVS, extracts it, holds `s21_core` with the other four blocks on their schematics, and plants the layout fault.

A clean-clone run of `.ci/run` on this machine (8 cores, empty HOME, nothing else running) took 2759 s, 46.0 minutes (run of 2026-12-26 on commit 959e30d), and ended with exit 0 and the lines `SIGNOFF PASS lna: 3 passed` (`spec` 30 of 30 in 1731 s, faults 5 of 5 in 860 s) and `SIGNOFF PASS lna_core: 6 passed`. Its simulations took 286.7 core-minutes, 257.0 for the rows and 29.7 for the faults (`runs/ci_cost.csv`, a copy of that run's `build/ci_cost.csv`). Both figures are over the 30 minutes and 180 core-minutes that CI is held to, and nothing was cut to bring them back. The machine ran slower that day than the day before. Three clean-clone runs were made on it that day, one after another: commit 8848e92, with the same simulations as 959e30d, took 2518 s and 258.9 core-minutes, and commit 89a37a0, whose simulations are those of commit 93e70a8 with the earlier reference feed and without the `iref_current` rows, took 2649 s and 279.5 core-minutes, where the run of 2026-12-25 on commit 93e70a8 took 1515 s and 158.6 core-minutes. These runs do not tell the cascoded feed's cost apart from the spread between runs, and the eight operating points of `iref_current_mismatch` took 0.7 and 1.0 core-minutes in the two runs that have them. The largest shares are the `model` bench (95.2, with the transistors' two-tone in both gains at every corner), the 13 two-tones (61.2), the 10 ripple runs (49.4) and the `modelfit` bench with its planted fault (57.1). On a 2-core machine of that day's speed the same simulations would take about 143 minutes plus 11 outside simulation, more than CI's 120 minutes, an estimate from the core-minutes that was not run. The record also gives each planted fault's row and figure at every corner, and all five faults fail their rows at all five corners. Each fault gets one core when five run, so the model fault's five `modelfit` runs go in turn. The fit's gain-stage two-tones run side by side, one ngspice a code.

The cost came down from 6171 s of CI (run of 2026-12-24 on commit e2a001b) in four steps. Every transient runs the trapezoidal rule at a fixed 8 ps step with KLU instead of Gear at 4 ps (`runs/step_check.txt`, `doc/benches.md`), the ripple rows carry two ripple tones a run, the aux-gate fault fails `aux_weak` on an operating-point bench instead of the two-tone, and the replica M6 takes the kit's DC model (`runs/replica_dc_model.txt`). Settings that were tried and dropped are in `doc/failures/step_and_settling.md`. Each planted fault reruns its row at every corner with the cores split between the faults, so the model fault's five `modelfit` runs go two at a time on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `layout/` | gdstk script of the core, PCell writer, rule measurements, unit count, plot |
| `benches/` | ngspice decks, `trim.inc` |
| `measure/` | measurements run after each bench |
| `budget/` | gm/ID sweeps and the cascade budget |
| `model/` | Verilog-A model, its wrapper, the block-run fit and the model bench |
| `scripts/` | trim search, results table, plots, model sweep, datasheet generator |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design notes, benches, review table, failure notes, plots |
| `runs/` | records of runs made outside CI (trim searches, aux-off, mismatch, crossings, block map, temperature sweep, wake-up, floor, step check, tone levels, band spot check) |
| `tests/` | measurement, rule, record and unit-count tests, their inputs, planted faults |
