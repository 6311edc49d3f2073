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

The quadrature term is the cubic turned by 90 degrees at f_cubic, because the aux device's cubic lags the main device's at 4 GHz. The two pole pairs sit near the band edges and together give the band-pass shape of the CG tank and the output L-match. The trim pins are read with a smooth threshold, so the model stays continuous as OpenVAF needs.

## Fit

The `model` bench (`python3 -m model.bench --compare`) fits the parameters at each corner from block runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with `lna_core` extracted:

- S-parameters and `.noise` of the whole LNA (`benches/sparam.sp`, `benches/noise.sp`) give the port networks, the band poles and the input noise at 4 GHz. The port networks are fitted from 3.1 to 4.8 GHz. The pole pairs are fitted to the open-circuit gain from 1 to 12 GHz, with points outside the band at a hundredth of the weight, each centre between 1.55 and 9.6 GHz and each Q between 0.3 and 5. Fitted on the band alone they had put a pair of Q 687 at 1.06 GHz (doc/failures/model_pole_peak.md).
- The operating point over the 16 codes (`benches/model_dc.sp`) gives the DAC's replica current, the supply current and the reference voltage.
- The LNA is split at the CG output (`benches/model_blocks.inc`). `benches/model_port.sp` gives the CG's open-circuit gain and output impedance, and the input admittance of the gain stage with the buffer. Both are fitted as a parallel R, L and C.
- `benches/model_cg.sp` drives the CG at -30 dBm a tone into the gain stage's linear admittance, and `benches/model_gain.sp` drives the gain stage and buffer from the CG's Norton source at the level that -30 dBm a tone gives there, at codes 0, 4 and 15. Both use tones at 3.95 and 4.05 GHz, a 20 ns window and the two-tone's fixed 8 ps trapezoidal step. Against the 4 ps Gear step that they had before, the cubic moved by under 1 % and the model's IIP3 by at most 0.044 dB at tt and ss_hot, while the bench took about 6 minutes a corner instead of about 23 (`runs/model_step_check.txt`).
- Each block gives a complex cubic for each IM3 product, referred to its drive. The CG's cubic and the gain stage's, scaled by the square of the CG's open-circuit gain, add as phasors. The sum is carried along a line from the block products (3.85 and 4.15 GHz) to the products of the 3.99 and 4.01 GHz tones (doc/failures/model_tone_spacing.md), and the worse side is fitted against the replica current with a quadratic through the three codes.

The cubic is taken at the specified level of -30 dBm a tone, so the fifth-order terms that show there (V5) are folded into it. The model holds no fifth-order term, so its IM3 slope is 3 at every level, while the transistors' steepens above -30 dBm (`runs/levels_tt.csv`).

The model is never fitted on the whole-LNA two-tone. The bench runs that two-tone only to print `iip3_error_db`, the gap between the model's IIP3 and the transistors' at 3.99 and 4.01 GHz, -30 dBm a tone and the committed code. The `modelfit` bench fits and runs the model alone, for the planted fault.

## Limits of the model

- The cubic is fitted at 4 GHz and does not follow the transistors across the band, where their IIP3 rises toward 3.1 GHz (`runs/spot_tt.csv` against `runs/model_sweep.csv`).
- Outside the band the model's S21 is at most 1.3 dB over the transistors' from 1 to 3.1 GHz and 7.3 dB up to 12 GHz. Below 1 GHz and above 12 GHz it falls off more slowly, by up to 20 dB at 100 MHz and 11 dB at 20 GHz (`runs/model_out_of_band.txt`), so a blocker there sees more gain than in the transistors. The port networks are not fitted outside the band.
- Noise is white and fitted at 4 GHz only.
- The supply current does not follow the supply voltage within a corner, and the model rejects no supply ripple.
