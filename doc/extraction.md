# What extraction moved

The core is simulated as the flat netlist that Magic extracts from `build/gds/lna_core.gds` (capacitance only), with the other four blocks on their schematics. The schematic of the core carries no wire loads any more. Magic's netlist has every finger as its own device, 276 in all (signoff gives the 204 fingers of M2, M3 and M5 the RF model, and the 64 replica fingers and 8 dummies the DC model, as in the schematic), and 277 fF of wiring capacitance, most of it on `mid` (142 fF), `rep` (104 fF) and `g_aux` (65 fF).

## Figures

All figures are at trim code 4 of the earlier DAC, on the circuit before the buffer and load rework (sink behind a choke, R2 beside L2), and were not run again on the present circuit. The schematic figures come from `signoff sim signoff/lna.toml sparam noise twotone --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 1` (2026-12-24), and the extracted IIP3 from `signoff sim signoff/lna.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs --samples 0 -j 4` (2026-12-24). The extracted S21 is from the CI run named in the README.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| IIP3 (dBm) | schematic | 3.84 | -1.27 | -3.19 | 5.83 |
| IIP3 (dBm) | extracted | 1.27 | -3.62 | -3.76 | 0.26 |
| two-tone gain (dB) | extracted | 16.04 | 16.18 | 13.95 | 17.39 |
| S21, least in band (dB) | schematic | 9.93 | 9.55 | 8.16 | 11.17 |
| S21, least in band (dB) | extracted | 11.33 | 10.89 | 9.44 | 12.64 |

## Reading

- Gain rises. The kit's RF model carries a fixed gate resistance for each instance, and the extracted core has one instance a finger, so the gate resistance of M2, M3 and the aux falls. S21 at 4 GHz rose by about 0.9 dB at tt in runs of 2026-12-24, and the least S21 in band rises at every corner in the table, so the lower gate resistance outweighs the added wiring capacitance.
- IIP3 falls by 2.6 dB at tt and by 0.6 to 5.6 dB at the other corners. Part of this is the higher gain ahead of the follower, which raises the follower's IM3. The rest is the phase of the cancellation. The capacitance on `mid` and `g_aux` turns the residual cubic from 178 degrees on the schematic to -134 degrees at tt, so the aux cancels less of the main device's cubic.
- The trim optimum moves from code 5 on the schematic (+4.19 dBm) to code 4 extracted (+1.27 dBm), and the extracted curve is flatter near its peak. Both records are in `runs/`, and the code is chosen on the extracted core because the IIP3 rows are judged there.
- NF falls slightly with the core extracted (3.89 dB against 4.05 dB at tt in runs of 2026-12-24), again because of the lower gate resistance.
