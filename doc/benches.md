# Benches

Every bench is a plain ngspice deck in `benches/` that includes `circuits/lna.spice` and `circuits/gain_stage.spice`, the committed trim code in `benches/trim.inc`, the supply fixture in `benches/rails.inc` (0.5 nH and 0.2 ohm to the vdd pin), the reference feed in `benches/reference.inc` and the mode pins in `benches/modes.inc` (`en` high, `gain_lo` low). The source and load are 50 ohm. `signoff` supplies the models, temperature, vdd and mismatch seed of each corner, and runs the matching module of `measure/` after each deck. Every module reads `run.log` and fails when ngspice fell back to a transient operating point.

The reference feed is a cascoded PMOS mirror whose output runs from the vdd pin into `iref`, so that an opened pin stops it as it would on the chip, and its current is part of the supply current. Its input branch stands for the chip's reference generator, takes 100 uA from a copy of the pin voltage and is not counted. The mirror devices are wide (w=128u l=2u), so their vsg is 0.50 to 0.60 V over the corners (`doc/failures/reference_feed.md`), and a cascode of the same size on each branch, gated 0.25 V below them, holds both at about 0.25 V source-drain while the pin stays under about 0.73 V at 1.08 V (the note's DC sweep). The op bench prints the current into the pin: 99.94 to 100.06 uA at the five corners and 99.72 to 100.13 uA over the eight mismatch samples at tt (rows `iref_current` and `iref_current_mismatch`, sign-off run of 2026-12-26 on commit 8848e92).

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| `sparam` | `.sp`, 0.1 to 20 GHz in 50 MHz steps, Touchstone written by `wrs2p`, once in high gain and once in low gain | `s21_min_db`, `s11_max_db` (3.1 to 4.8 GHz), `k_min`, `b1_min`, and in low gain `s21_step_db` (at 4 GHz), `s11_lo_max_db`, `k_lo_min` | `s21`, `s11`, `stability_k`, `stability_b1`, `s21_lo`, `s11_lo` |
| `twotone` | transient, 3.99 and 4.01 GHz at -30 dBm each, 100 ns coherent window after 10 ns, and in low gain at -20 dBm each | `iip3_dbm` (worse of the two IM3 products), `cubic_sign` | `iip3`, `iip3_mismatch`, `iip3_stretch`, `iip3_lo` |
| `noise` | `.noise`, 3.1 to 4.8 GHz in 50 MHz steps, source resistor at 290 K, load noiseless, in both gain modes | `nf_db` (at 4 GHz) | `nf`, `nf_stretch`, `nf_lo` |
| `power` | transient with no RF, `en` low from 20 ns to 2.02 us, 2 ns step with Gear | `off_current_ua` (100 ns average ending 200 ns before `en` rises), `wake_ns`, `on_current_ma` | `off_current`, `off_current_tt`, `wake_time` |
| `supply` | AC, 10 mV on the vdd pin, 1 to 200 MHz | `rejection_db`, `ripple_mv` | `psr` |
| `function` | transient, 4 GHz at -30 dBm, 20 ns window after 10 ns | `gain_db`, `power_mw`, `headroom_mv`, `spur_dbc` | `function_tt`, `function`, `power`, `headroom` |
| `op` | operating point of the whole LNA | `aux_gm_id`, `aux_unit_ua`, `iref_ua` (current into the `iref` pin) | `aux_weak`, `iref_current`, `iref_current_mismatch` |
| `ripple` | the two-tone with two 10 mV ripple tones on vdd, 30 and 200 MHz in one run and 50 and 200 MHz in the other | `sideband_dbc` (worst of both ripple tones), `sideband_30mhz_dbc` and the like, `iip3_dbm` | `ripple_sideband`, `iip3_ripple` |
| `floor` | the two-tone on the passive networks alone | IM3 of the method | none (`make floor`) |
| `bias_dc` | operating points of the bias block and DAC over all 16 codes | currents, DNL, saturation margins | none (`doc/bias.md`) |
| `model` | command: block runs, model fit, the model's `sparam`, `noise` and `twotone`, and the transistors' `twotone` | `iip3_error_db`, the model's and the transistors' IIP3, S21, S11, S22 and NF | `model_iip3` |
| `modelfit` | command: block runs, model fit and the model's own benches | the same without the transistors' two-tone | `model_iip3_floor` (own row) |

The two model benches are one script, `python3 -m model.bench`, which includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in its block decks (`benches/model_*.sp`) and swaps `circuits/lna.spice` for the Verilog-A wrapper to run the model through the same `sparam`, `noise` and `twotone` decks. Each step runs in its own folder under the bench's run folder. doc/model.md gives the fit.

The low-gain runs of `twotone` and `noise` are the same decks with `gain_lo` set to 1 by the rows' `at` lists, and the low-gain two-tone sets `tone_dbm` to -20. The `power` bench judges the supply current and every bias line (the iref pin, `vb_cg`, `vb_main`, `vb_cas`, `vn`, `rep`, the gates of M1, M2, M3, M7, the aux and the follower, and `vddf`) against its own value at the operating point, and `wake_ns` is the time from `en` rising until the last of them stays within 1 % of it. A line still outside at the end of the record fails the run. With `discharged=1` (a record, `make wake`) every bias line is shorted to vss for the last 200 ns of the off time.

Transients start from the operating point. The headroom figure is the least value over the window of vds - vdsat for M1, M2, M3, M4, M5 and M7, with vdsat taken from the operating point and M7's vds on its own drain behind the choke. The core is simulated as Magic's flat netlist, whose devices are single fingers with new names, so the `function` and `op` benches read vdsat and gm/ID of M2, M3 and one aux unit from copies of them that ideal behavioural sources drive with the core's node voltages. The copies load nothing in the LNA. The spur figure is the largest line of the output spectrum that is neither DC nor a harmonic of 4 GHz.

## Two-tone method

IM3 sits 52 to 70 dB under the tones, so the two-tone runs at reltol 1e-5 on a uniform 8 ps grid. The deck integrates with the trapezoidal rule and raises trtol to 1e7, so that truncation error never cuts the step, and the measurement refuses any window whose grid is not uniform. ngspice still lands on tstop with one short step, and that end point is dropped, never interpolated. KLU factors the matrix, which with the extracted core holds about 12,000 equations. The ripple, function, floor and model block decks use the same settings, and `.noise` keeps the default solver, because KLU breaks it.

The step was chosen from `make step-check` (`runs/step_check.txt`), which reruns the composed decks at tt and ss_hot with only the step and integration lines changed:

- IIP3 moved from 1.266 to 1.227 dBm at tt and from -3.760 to -3.784 dBm at ss_hot against the replaced 4 ps Gear deck, at most 0.039 dB. A 2 ps trapezoidal run gives 1.162 and -3.728 dBm, so the 8 ps step sits 0.07 and 0.06 dB from it, and the replaced deck sat 0.10 and 0.03 dB from it.
- The largest ripple sideband moved by at most 0.034 dB. With two ripple tones in one run, IIP3 under ripple reads up to 0.07 dB lower at tt than with one tone at 4 ps, because both tones now act together.
- The run times in the record were taken while a whole sign-off ran on the same cores, so they compare only roughly. Run alone, a two-tone on the extracted core takes about 3 minutes of one core, against about 10 before.

Two other settings were tried and dropped (`doc/failures/step_and_settling.md`). Gear at 8 ps damps the tones and read IIP3 0.55 dB high at tt. Cutting the settling time from 10 to 5 ns moved the lower IM3 product by 0.12 dB, so the window still starts at 10 ns.

On the LNA's own passive networks (`make floor`, `runs/floor_tt.txt` of 2026-12-25 on commit 448026d, with the sink choke and both output sections) the IM3 of the method is -207.6 dBc at 8 ps, far under the -55 to -70 dBc that the LNA makes.

## Cost

Every deck ends with `rusage all`, so each ngspice run prints its elapsed time into its `run.log`. Each run is one thread, so that time is the time the run holds one core. `scripts/ci_cost.py` reads every run folder of a sign-off run, including those of the planted faults, and writes the core-minutes of each bench at each corner and sample into a CSV, named by the run's date and commit from `build/signoff/ci_run.txt`. A run folder whose log holds no time is an error of the script. `.ci/run` writes `build/ci_cost.csv`, and the copy from the last clean-clone run is `runs/ci_cost.csv`.

## Crossings

The crossings that the specification's ranges allow are run outside CI by `make crossings`, which runs every bench but `ripple`, `floor` and the model benches at each crossing through `runs/crossings.toml` (it includes `signoff/lna.toml` and adds the crossings as corners). The record is `runs/crossings.txt`. Slow devices at 85 C and 1.08 V with bcs passives gave the highest NF of the crossings, so that case is kept as a fifth corner (`ss_hot_bcs`) of `signoff/lna.toml`, where every row is judged in CI. The figures of the last run are summed up in the README.

## Records

| Target | Record | What it holds |
|---|---|---|
| `make trim` | `runs/trim_tt.csv` | two-tone at tt over the 16 codes with the core extracted, and the committed code in `benches/trim.inc` |
| `scripts/trim.py --schematic` | `runs/trim_tt_schematic.csv` | the same search with every block on its schematic |
| `make aux-off` | `runs/aux_off_tt.txt` | two-tone at tt at the committed code, with the aux biased and with its gate resistor returned to vss in a copy |
| `make mismatch` | `runs/mismatch_tt.csv`, `runs/mismatch_tt.txt` | two-tone at tt over 30 fixed-seed mismatch samples |
| `make mismatch CORNER=ss_hot COUNT=8` | `runs/mismatch_ss_hot.csv`, `runs/mismatch_ss_hot.txt` | two-tone over 8 fixed-seed mismatch samples at the corner with the least nominal IIP3, beside the tt record |
| `make temperature` | `runs/temperature_ss_1v08_wcs.txt` | two-tone and operating point at -20, 27, 50 and 85 C at ss, 1.08 V, wcs passives |
| `make block-map` | `runs/block_map.csv`, `runs/block_map.txt` | residual cubic by block at tt, ss_cold, ss_hot, ss_hot_bcs and ff_hot_wcs, from block two-tones and the whole LNA's inner nodes (`runs/block_map_start.*` for the circuit before the buffer and load rework) |
| `make crossings` | `runs/crossings.txt` | every bench but `ripple` and `floor` at each crossing |
| `make wake` | `runs/wake.txt`, `runs/wake.csv` | the power-down bench at every corner, once from discharged lines (with 3 us after `en` rises) and once after 50 us off at ss_hot |
| `make floor` | `runs/floor_tt.txt` | IM3 of the method on the passive networks |
| `make step-check` | `runs/step_check.txt` | two-tone and ripple at tt and ss_hot with the committed step beside the replaced one and a finer one |
| `.ci/run` | `runs/ci_cost.csv` | core-minutes of every simulation of the sign-off, copied from the last clean-clone run |
