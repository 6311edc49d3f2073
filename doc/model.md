# Behavioural model

`model/lna.va` is a Verilog-A model of the whole LNA with the top's ports, for receiver benches that cannot afford the transistors. It is compiled by OpenVAF (`make model` writes `build/model/lna.osdi`) and loaded into ngspice with `pre_osdi`. `model/lna_model.spice` wraps it as a subcircuit named `lna`, so a bench swaps the transistor top for the model by changing one `.include` and adding the `.model lna_fit lna ...` card of its corner.

## Equations

The signal runs from the input pin through the input network, a complex cubic and two band-pass pole pairs to a voltage source behind the output network.

| Part | Equation | Parameters |
|---|---|---|
| Input network | Z_in = R_s + (R_p ‖ sL_p ‖ 1/sC_p) from `rfin` to `vss` | `rin_series`, `rin_shunt`, `lin_shunt`, `cin_shunt` |
| Input noise | v_n added to the pin voltage, white | `noise_density` (V²/Hz) |
| Cubic | w = u + k3r u³ + k3q (d u³/dt) / ω_c, with u the pin voltage plus v_n | `f_cubic` (ω_c = 2π f_cubic) |
| Trim law | code = Σ 2^k / (1 + exp(-(V(trim_k) - V(vdd)/2) / v_w)), i_rep = i_0 + Δi code | `irep_base`, `irep_step`, `vlogic_width` |
| Cubic against the trim | k3r = a0 + a1 i_rep + a2 i_rep², k3q = b0 + b1 i_rep + b2 i_rep² | `k3_real0..2`, `k3_quad0..2` |
| Band-edge poles | H(s) = A B_l(s) B_h(s), B(s) = (s ω/Q) / (s² + s ω/Q + ω²) | `gain`, `f_low`, `q_low`, `f_high`, `q_high` |
| Output network | source A H w behind R_s + (R_p ‖ sL_p ‖ 1/sC_p) to `rfout` | `rout_series`, `rout_shunt`, `lout_shunt`, `cout_shunt` |
| Supply | I(vdd) = I_0 + ΔI code | `idd_base`, `idd_step` |
| Reference | `iref` is a resistor at the reference diode's voltage | `riref` |
| Mode pins | e = L(V(en)), g = L(V(gain_lo)), L(v) = 1 / (1 + exp(-(v - V(vdd)/2) / v_w)) as for each trim pin | `vlogic_width` |
| Low gain | each parameter p of the port networks, poles, cubic law and input noise becomes p + g (p_lo - p) | `lo_` and the high-gain name |
| Power-down | gain and port series conductances times e, a resistor (1 - e) / R_off from `rfin` and from `rfout` to `vss`, I(vdd) = e (I_0 + ΔI code) + (1 - e) I_off, I(iref) times e | `roff_port`, `idd_off` |
| Decoupling | R_dec in series with C_dec from `vdd` to `vss`, the top's XRdec and XCdec | `rdec`, `cdec` |

The quadrature term is the cubic turned by 90 degrees at f_cubic, because the aux device's cubic lags the main device's at 4 GHz. The two pole pairs sit near the band edges and together give the band-pass shape of the CG tank and the output L-match. The trim and mode pins are read with a smooth threshold, so the model stays continuous as OpenVAF needs.

## Fit

The `model` bench (`python3 -m model.bench --compare`) fits the parameters at each corner from block runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with `lna_core` extracted:

- S-parameters and `.noise` of the whole LNA (`benches/sparam.sp`, `benches/noise.sp`) give the port networks, the band poles and the input noise at 4 GHz. The port networks are fitted from 3.1 to 4.8 GHz. The pole pairs are fitted to the open-circuit gain from 1 to 12 GHz, with points outside the band at a hundredth of the weight, each centre between 1.55 and 9.6 GHz and each Q between 0.3 and 5. Fitted on the band alone they had put a pair of Q 687 at 1.06 GHz (doc/failures/model_pole_peak.md).
- The operating point over the 16 codes (`benches/model_dc.sp`) gives the DAC's replica current, the supply current and the reference voltage.
- The LNA is split at the CG output (`benches/model_blocks.inc`). `benches/model_port.sp` gives the CG's open-circuit gain and output impedance, and the input admittance of the gain stage with the buffer. Both are fitted as a parallel R, L and C.
- `benches/model_cg.sp` drives the CG at -30 dBm a tone into the gain stage's linear admittance, and `benches/model_gain.sp` drives the gain stage and buffer from the CG's Norton source at the level that -30 dBm a tone gives there, at codes 0, 4 and 15. Both use tones at 3.95 and 4.05 GHz, a 20 ns window and the two-tone's fixed 8 ps trapezoidal step. Against the 4 ps Gear step that they had before, the cubic moved by under 1 % and the model's IIP3 by at most 0.044 dB at tt and ss_hot, while the bench took about 6 minutes a corner instead of about 23 (`runs/model_step_check.txt`).
- Each block gives a complex cubic for each IM3 product, referred to its drive. The CG's cubic and the gain stage's, scaled by the square of the CG's open-circuit gain, add as phasors. The sum is carried along a line from the block products (3.85 and 4.15 GHz) to the products of the 3.99 and 4.01 GHz tones (doc/failures/model_tone_spacing.md), and the worse side is fitted against the replica current with a quadratic through the three codes.

The cubic is taken at the specified level of -30 dBm a tone, so the fifth-order terms that show there (V5) are folded into it. The model holds no fifth-order term, so its IM3 slope is 3 at every level, while the transistors' steepens above -30 dBm (`runs/levels_tt.csv`).

The model is never fitted on the whole-LNA two-tone. The bench runs that two-tone only to print `iip3_error_db`, the gap between the model's IIP3 and the transistors' at 3.99 and 4.01 GHz, -30 dBm a tone and the committed code, and the same in low gain at -20 dBm a tone. The low-gain transistor run is also the figure of the `iip3_lo` row, so that the sign-off runs it once. The `modelfit` bench fits and runs the high-gain model alone (`--high-only`), for the floor row and the planted fault.

## Modes

`en` and `gain_lo` come last in the port list, as on the top, and are read as static logic like the trim pins.

| Pin | High | Low |
|---|---|---|
| `en` | on | power-down: no gain, each RF port is 1 Mohm to `vss`, `vdd` draws `idd_off` and `iref` draws nothing |
| `gain_lo` | low gain, with the `lo_` parameters | high gain |

In power-down the ports are left open rather than matched, because a receiver that turns its LNA off expects the antenna line unloaded, and the resistor keeps each node at DC. The trim law, supply current and reference are shared by both gain modes, since the low-gain shunts are AC-coupled and carry no DC. The decoupling is there for transients. Without it the step of supply current at `en` has to pass the bench's bond wire alone, and ngspice stops on it.

The low-gain set is fitted by the same bench and in the same way as the high-gain one, with `gain_lo` high in every block run:

- The second sweep of `benches/sparam.sp` (`sparam_lo.s2p`) gives the low-gain port networks and band poles. The fit also tries the high-gain poles with the gain alone refitted, and keeps whichever has the smaller error in band (`band_fit` in `model_params.json`). Free poles won at the three corners run, because the shunts move the lower pole pair from about 2.5 to 1.8 GHz.
- `benches/noise.sp` with `gain_lo=1` gives `lo_noise_density`.
- `benches/model_port.sp`, `benches/model_cg.sp` and `benches/model_gain.sp` give the split at the CG output and the block cubics at codes 0, 15 and the committed code, driven at -20 dBm a tone (63 mV of EMF). The low-gain law runs through the committed code because near it the cubic moves faster with the code than a quadratic through codes 0, 4 and 15 follows. The low-gain block runs take tones at 3.9 and 4.1 GHz with a 10 ns window and a 12.5 ps step, so that the fit stays within its cost. At tt this moved the model's low-gain IIP3 by 0.02 dB against a `model` run with the high-gain tones and step (folder not kept), in 41 % of its Newton iterations.
- The off current comes from `benches/model_off.sp`, a transient of the whole LNA that starts on at its operating point, drops `en` at 20 ns and averages the supply current 1.7 to 1.8 us after the fall, the window of `benches/power.sp`. The step may grow to 20 ns once the fall has settled, so the run took 6 to 8 s against 22 to 30 s for `power.sp`. It read 1.0536, 1.3220 and 0.8686 uA at tt, ss_hot and ff_cold, against 1.0553, 1.3228 and 0.8730 uA from `signoff sim signoff/lna.toml power` on the same tree, at most 0.5 % apart. A DC operating point with `en` low is not used, because vb_cas and other held lines float by design.

The model's noise density is scaled by two runs of the model in each mode, one at the density from the formula and one without the model's noise, which gives the bench's own floor. The floor was 0.39 dB while `benches/noise.sp` put its source at 317 K (`doc/failures/noise_source_temperature.md`), and the source now sits at 290 K, so the floor run reads about 0 dB.

### Figures

From the clean-clone sign-off run of 2026-12-26 on commit 959e30d (the run on commit 8848e92 gave the same figures) (`build/signoff/lna/spec/model/CORNER/model_params.json`), `lna_core` extracted and the other blocks on their schematics. IIP3 is at 3.99 and 4.01 GHz, -30 dBm a tone in high gain and -20 dBm in low gain, at code 6. S-parameters are the worst over 3.1 to 4.8 GHz, NF is at 4 GHz. The model's NF and off current equal the transistors' by construction.

| Figure, model / transistors | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| IIP3, high gain (dBm) | 2.30 / 2.63 | -0.06 / -0.65 | -3.20 / -2.97 | -2.43 / -2.02 | -1.56 / -1.17 |
| IIP3, low gain (dBm) | 8.35 / 7.91 | 10.96 / 8.57 | 6.61 / 5.97 | 7.05 / 7.58 | 8.15 / 7.05 |
| S21, low gain (dB) | 1.76 / 1.70 | 2.31 / 2.33 | 1.77 / 1.80 | 1.38 / 1.40 | 0.41 / 0.27 |
| S11, low gain (dB) | -10.53 / -9.98 | -10.47 / -9.87 | -10.72 / -9.99 | -10.44 / -9.97 | -11.86 / -11.13 |
| NF, low gain (dB) | 7.51 / 7.51 | 6.65 / 6.65 | 7.89 / 7.89 | 7.17 / 7.17 | 8.75 / 8.75 |
| Off current (uA) | 1.06 / 1.06 | 0.61 / 0.61 | 1.32 / 1.32 | 0.89 / 0.89 | 1.18 / 1.18 |

`iip3_error_db` is 0.23 to 0.60 dB. `iip3_lo_error_db` (row `model_iip3_lo`, at most 1.5 dB) is 0.43, 2.38, 0.64, 0.53 and 1.10 dB at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs, so it misses at ss_cold (`doc/failures/model_low_gain_cold.md`) and the row is a stretch row in `signoff/pending`.

In that run the `model` bench took 95.2 core-minutes over the five corners and `modelfit`, in high gain alone, 32.8 (`runs/ci_cost.csv`), on a machine that ran the tree before the cascoded feed about 1.7 times slower that day than the day before (README, Sign-off). The transistors' low-gain two-tone is about 4 core-minutes of each `model` run, and it is also the figure of the `iip3_lo` row. The gain-stage two-tones of a fit run side by side, one ngspice a code, which took `modelfit` at tt from about 125 s to 66 s on a quiet machine.

## Limits of the model

- The cubic is fitted at 4 GHz and does not follow the transistors across the band, where their IIP3 rises toward 3.1 GHz (`runs/spot_tt.csv` against `runs/model_sweep.csv`).
- Outside the band the model's S21 is at most 1.3 dB over the transistors' from 1 to 3.1 GHz and 7.3 dB up to 12 GHz. Below 1 GHz and above 12 GHz it falls off more slowly, by up to 20 dB at 100 MHz and 11 dB at 20 GHz (`runs/model_out_of_band.txt`), so a blocker there sees more gain than in the transistors. The port networks are not fitted outside the band.
- Noise is white and fitted at 4 GHz only.
- The model holds at the 100 uA reference at which it is fitted. Its IIP3 does not follow the reference current, while near the cancellation the transistors' IIP3 moves steeply with it, by 1.1 dB at ss_cold between 96.9 and 100 uA into the pin (sign-off runs on commits 93e70a8 and 8848e92, `doc/failures/reference_feed.md`).
- The supply current does not follow the supply voltage within a corner, and the model rejects no supply ripple.
- The model switches modes at once. The transistors take 450 ns at tt to wake, and their off current is still falling in the window that `idd_off` is taken from (3.7 uA 0.5 us after the fall, 1.05 uA after 1.75 us).
- In low gain a cubic law through codes 0, 4 and 15 read 0.53 dB under a block run at the committed code at ff_cold, so the low-gain law now runs through the committed code. At ss_cold the model still reads about 2 dB over the transistors in low gain, where the CG's and the gain stage's cubics nearly cancel.
