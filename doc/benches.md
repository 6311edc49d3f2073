# Benches

Every bench is a plain ngspice deck in `benches/` that includes `circuits/lna.spice` and `circuits/gain_stage.spice`, the committed trim code in `benches/trim.inc`, and the supply fixture in `benches/rails.inc` (0.5 nH and 0.2 ohm to the vdd pin, 100 uA into `iref`). The source and load are 50 ohm. `signoff` supplies the models, temperature, vdd and mismatch seed of each corner, and runs the matching module of `measure/` after each deck. Every module reads `run.log` and fails when ngspice fell back to a transient operating point.

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| `sparam` | `.sp`, 0.1 to 20 GHz in 50 MHz steps, Touchstone written by `wrs2p` | `s21_min_db`, `s11_max_db` (3.1 to 4.8 GHz), `k_min`, `b1_min` | `s21`, `s11`, `stability_k`, `stability_b1` |
| `twotone` | transient, 3.99 and 4.01 GHz at -30 dBm each, 100 ns coherent window after 10 ns | `iip3_dbm` (worse of the two IM3 products), `cubic_sign` | `iip3`, `iip3_mismatch`, `iip3_stretch` |
| `noise` | `.noise` at 4 GHz, source resistor at 290 K, load noiseless | `nf_db` | `nf`, `nf_stretch` |
| `supply` | AC, 10 mV on the vdd pin, 1 to 200 MHz | `rejection_db`, `ripple_mv` | `psr` |
| `function` | transient, 4 GHz at -30 dBm, 20 ns window after 10 ns | `gain_db`, `power_mw`, `headroom_mv`, `aux_gm_id`, `spur_dbc` | `function_tt`, `function`, `power`, `headroom`, `aux_weak` |
| `ripple` | the two-tone with 10 mV on vdd at 30, 50 and 200 MHz | `sideband_dbc`, `iip3_dbm` | `ripple_sideband`, `iip3_ripple` |
| `floor` | the two-tone on the passive networks alone | IM3 of the method | none (`make floor`) |
| `bias_dc` | operating points of the bias block and DAC over all 16 codes | currents, DNL, saturation margins | none (`doc/bias.md`) |

Transients start from the operating point. The headroom figure is the least value over the window of vds - vdsat for M1, M2, M3, M4, M5 and M7, with vdsat taken from the operating point. The spur figure is the largest line of the output spectrum that is neither DC nor a harmonic of 4 GHz.

## Two-tone method

IM3 sits 52 to 60 dB under the tones, so the two-tone runs at reltol 1e-5 with the step held at 4 ps. The deck raises trtol to 100 so that truncation error never cuts the step, and the measurement refuses any window whose grid is not uniform. ngspice still lands on tstop with one short step, and that end point is dropped, never interpolated. We checked the method in three runs of 2026-12-23 at tt, all recorded in `runs/`:

- On the LNA's own passive networks (`make floor`, `runs/floor_tt.txt`) the IM3 of the method is near -200 dBc, far under the -57 dBc that the LNA makes.
- Halving the step to 2 ps moves the LNA's IIP3 by 0.016 dB (`runs/step_check.txt`).
- At reltol 1e-6, Newton failures cut the step, and the measurement refused the grid, as it must.

## Crossings

The crossings that the specification's ranges allow were run once outside CI on 2026-12-23 and are recorded in `runs/crossings.txt`. Fast silicon at 85 C and 1.08 V gives NF 4.96 dB, S21 9.9 dB and IIP3 -3.2 dBm, so NF has under 0.1 dB of margin there. Slow silicon at -20 C and 1.32 V draws 32.6 mW, which no row bounds because the power limit applies at tt. Fast and cold at 1.08 V holds every figure. Passives against transistors (slow devices with best-case passives and the reverse) were not run, because the sign-off tool takes the resistor and capacitor corners only from the locked corners.
