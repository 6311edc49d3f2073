# pommel-front

pommel-front is a single-ended 3.1 to 4.8 GHz low-noise amplifier for a UWB receiver on IHP SG13G2. It runs from the 1.2 V rail that it shares with the digital baseband (1.08 to 1.32 V, -20 to 85 C) and is built for an input third-order intercept of -5 dBm at every corner. Its linearity comes from derivative superposition in the gain stage: an auxiliary device in weak inversion (gm3 > 0) sits beside the main device in strong inversion (gm3 < 0) and their drain currents are summed. A diode-connected replica of the auxiliary device sets its gate bias, and a 4-bit trim on pins sets the replica current. Inductors are lumped models with a Q of 10 at 4 GHz and lie outside the layout.

```
rfin - Cin -+- M1 (CG) -+- L1 || R1 to vddf
            |           |
            Ls          Cs -+- Lh (ripple trap)
                            +- Cc2 - M2 main --+
                            +- Cc5 - M5 aux ---+- M3 cascode - R2 + L2 to vddf
                                     ^         |
       trim[3:0] - trim DAC - M6 replica       Cc4 - M4 follower - Cout -+- rfout
                                                            M7 sink   Lout
iref - bias (mirrors, RC-filtered lines) - vb_cg, vb_main, vn
```

## Results

Every figure below is from the schematic: transistors with estimated wire loads, and no layout yet. They come from `signoff run signoff/lna.toml` as `.ci/run` runs it on a clean clone (run of 2026-12-23, trim code 6), and the table was written from that run's `spec/values.csv` by `scripts/results_table.py`. A range is the spread over mismatch samples or ripple frequencies. Every binding row is met except `model_iip3`, whose Verilog-A model is not built yet. The rows marked as extracted in the specification (`s21`, `iip3`, `iip3_mismatch`) are held on the schematic until the core is drawn. The rows `headroom`, `aux_weak`, `ripple_sideband` and `iip3_ripple` are the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `s21` | >= 7 dB | 11.09 | 10.46 | 9.14 | 12.44 |
| `iip3` | >= -5 dBm | -1.55 | -3.27 | -4.04 | -1.65 |
| `iip3_mismatch` | >= -5 dBm | -3.01 to 0.26 |  |  |  |
| `nf` | <= 5 dB | 4.27 | 3.83 | 4.79 | 3.93 |
| `s11` | <= -8 dB | -9.49 | -9.44 | -9.46 | -9.57 |
| `psr` | >= 25 dB | 41.91 | 41.20 | 41.92 | 42.38 |
| `power` | <= 32 mW | 28.54 |  |  |  |
| `model_iip3` | <= 1.5 dB |  |  |  |  |
| `function_tt` | >= 7 dB | 14.96 |  |  |  |
| `function` | >= 7 dB | 14.96 | 15.03 | 13.04 | 16.08 |
| `stability_k` | >= 1 | 69.12 | 82.21 | 89.70 | 60.72 |
| `stability_b1` | >= 0 | 0.35 | 0.34 | 0.34 | 0.36 |
| `iip3_stretch` | >= 3 dBm (stretch) | -1.55 |  |  |  |
| `nf_stretch` | <= 4 dB (stretch) | 4.27 |  |  |  |
| `headroom` | >= 50 mV | 212.10 | 105.96 | 97.19 | 213.61 |
| `aux_weak` | >= 20 1/V | 25.99 | 33.11 | 24.66 | 27.93 |
| `ripple_sideband` | <= -50 dBc | -52.76 to -51.92 | -52.38 to -51.13 | -52.75 to -51.53 | -52.43 to -51.39 |
| `iip3_ripple` | >= -5 dBm | -1.75 to -1.58 | -3.47 to -3.31 | -4.18 to -4.06 | -1.77 to -1.68 |

![S21 and S11 at the four corners](doc/plots/sparam.png) ![IIP3 against trim code at tt](doc/plots/trim.png)

The plots are written by `scripts/plots.py` from the same run and from `runs/trim_tt.csv`.

## Using the design

| Pin | Direction | Function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm, AC-coupled |
| `rfout` | out | RF output, 50 ohm, DC at ground through Lout |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground plane |
| `iref` | in | 100 uA reference current into the chip |
| `trim0` to `trim3` | in | trim code, static CMOS levels, trim0 is the LSB |

The trim code is chosen once at typical by `make trim` (transistor two-tone over all 16 codes, recorded in `runs/trim_tt.csv`) and committed in `benches/trim.inc`, which every bench includes. Ground is taken as the radio chip's ground plane, with Lout and the load returned to it. The supply is fed through 0.5 nH and 0.2 ohm in the RF benches.

## Commands

On a fresh machine, from the project root:

| What | Command |
|---|---|
| Whole LNA at typical, printing its figures | `make lna` |
| Tests, as CI runs them | `bash .ci/run` |
| Measurement tests alone | `make test` |
| Budget tables | `make budget` |
| Trim search at tt | `make trim` |
| Two-tone floor on the passive networks | `make floor` |

The project needs these tools of the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` by the Makefile and by `.ci/run`.

## Sign-off

`.ci/run` installs what it uses, builds the budget tables, runs the measurement tests (`pytest tests`), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. A clean-clone run of `.ci/run` on this machine (8 cores) took 396 s (run of 2026-12-23, with an empty HOME), most of it in the two-tone transients and the planted-fault reruns.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks, `trim.inc` |
| `measure/` | measurements run after each bench |
| `budget/` | gm/ID sweeps and the cascade budget |
| `scripts/` | trim search, results table, plots |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design notes, benches, review table, failure notes, plots |
| `runs/` | records of runs made outside CI (trim search, floor, step check, crossings) |
| `tests/` | measurement tests and their inputs |
