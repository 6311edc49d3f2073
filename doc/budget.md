# Sizing budget

The budget predicts S21, noise figure, IIP3 and supply power of pommel-front at 4 GHz at every corner. It evaluates hand equations on device tables that ngspice extracts from the IHP SG13G2 models, so its figures are estimates for sizing and not the result of a circuit simulation. The chain is the input network, the common-gate stage M1, the gain stage (M2 with the weak-inversion aux M5 under the cascode M3), and the source follower M4 with its sink M7 and the L-match to 50 ohm.

Every block is placed at its planned width and current. The bias generator copies a constant 100 uA reference, so the bias currents are held at their tt values at every corner, and each device is read from the corner's table at the current density it carries at tt. The whole LNA draws 18.70 mA.

| device | width | current | table |
|---|---|---|---|
| M1 | 144 um | 3.5 mA | nmos_l013 |
| M2 | 80 um | 4.0 mA | nmos_l013 |
| M5 | 8 x 2.5 um | trim, see below | nmos_l013 |
| M4 | 480 um | 10 mA | nmos_l013 |
| M7 | 1000 um | 10 mA | nmos_l026 |
| replica, DAC and bias | | 1.2 mA | |

## Device tables

`budget/sweep.py` writes one deck per device and corner into `build/budget/runs/`, runs ngspice on at most two at once, and writes the tables to `build/budget/`.

- The table devices are sg13_lv_nmos at L = 0.13 um (20 um in 2 um fingers, rfmode = 1), sg13_lv_nmos at L = 0.26 um (40 um in 4 um fingers, rfmode = 0, as M7) and sg13_lv_pmos at L = 0.13 um (20 um, rfmode = 1). Every extensive column is per um of width.
- The bias is |VDS| = 0.6 V and VSB = 0, with VGS from 0 to 1.2 V in 10 mV steps. ID, gm, gds, gmb, vth and sid come from a DC sweep in 2 mV steps with the operating-point variables saved.
- Cgg is taken from the AC gate current at 100 MHz with drain and source at AC ground, because the operating-point `cgg` leaves out the overlap capacitance. fT is gm/(2 pi Cgg).
- `gamma_sid` is sid/(4kT gm). `gamma_noise` is the drain short-circuit noise from `.noise` at 4 GHz over 4kT gm. With rfmode = 1 the `.noise` figure is 1.4 times sid for M1 and M4 and 1.7 times for M2 at tt, while the rfmode = 0 table shows no such excess.
- At each table point ID is fitted over VGS +- 60 mV with a polynomial of degree 5. The columns a1, a2 and a3 are its Taylor coefficients, which are gm, gm2/2 and gm3/6 in the usual notation.
- `passives.csv` holds R1 (rsil 2 x 80 um), R2 (rsil 4 x 14 um) and a 30 x 30 um cap_cmim at every corner and its temperature. Their ratios to tt scale the loads and every cmim capacitor in the cascade.

| corner | R1 vs tt | cmim vs tt |
|---|---|---|
| tt | 1.000 | 1.000 |
| ss_cold | 0.973 | 1.099 |
| ss_hot | 1.343 | 1.100 |
| ff_cold | 0.737 | 0.900 |

R2 follows its own rsil figure, which differs from that of R1 by about 1 %. The rsil model carries its own 3100 ppm/K, so no separate temperature factor is applied. At ss_cold the cold temperature nearly cancels the wcs sheet resistance.

## Block equations

`budget/cascade.py` holds the block values in a table at its top.

- Input network. It is a loss of 0.15 dB whose noise factor is 1 + (L - 1) T/290.
- CG stage. The voltage gain from the source EMF is gm1 R1/(1 + gm1 Rs), with R1 = 220 ohm at tt. The noise factor is 1 + (T/290) [gamma/(gm1 Rs) + Rs (1 + gm1 Rs)^2/((gm1 Rs)^2 R1)].
- Gain stage. The gate dividers are Cc2 against Cwg + Cgg2 (k_main) and Cc5 against Cwa + Cgg5 (k_aux). The gain is (k_main gm2 + k_aux gm5) |Z2| with |Z2| = 25 ohm at tt. The noise is the drain noise of M2 and M5 plus 4kT |Z2| at the output. The linear and cubic terms are c1 = k_main a1(M2) + k_aux a1(M5) and c3 = k_main^3 a3(M2) + k_aux^3 a3(M5), and the IIP3 amplitude at the input node is sqrt(4/3 |c1/c3|). M3 is left out.
- Buffer. The follower gain uses gm4, gds4, gmb4 and gds7 with the L-match (Cout 1.85 pF, Lout 1.05 nH at Q = 10) into 50 ohm, times the Cc4 divider against Cgg4 (1 - A), since the follower bootstraps Cgs4. M4 and M7 noise is referred to the M4 gate as (gamma4 gm4 + gamma7 gm7)/gm4^2.
- Series feedback. M1 and M4 have an impedance Z in their source, so the second-order current comes back as third order. We use epsilon = a3 - (2/3) a2^2 [2 Z(beat)/(1 + a1 Z(beat)) + Z(2f)/(1 + a1 Z(2f))] and A^2 = (4/3) a1 |1 + a1 Z(f)|^3/|epsilon|, with a 20 MHz beat. M1 sees Rs at the carrier, where the match is resonant, and the source node (Cin, Ls with its loss, Cws, Cgg1) at the beat and at 8 GHz. M4 sees its source node at all three, and at the beat that node is set by gds4, gmb4 and gds7 alone because Cout blocks the load.
- Cascade. Each block's noise and IIP3 are referred to the source EMF through the voltage gain ahead of it. F = 1 + sum of the shares, and 1/IIP3 = sum of 1/IIP3_i in mW, which adds the blocks in phase. S21 = 2 Vout/Es for 50 ohm at both ports, so it is the sum of the block gains plus 6.02 dB. Power is VDD x 18.70 mA.

We use `gamma_noise`, because the specification takes its noise figure from `.noise` on the same rfmode = 1 devices. The noise figure with `gamma_sid` is given alongside as `nf_sid_db`.

## Aux trim

The aux current that nulls the cubic of M2 at the M2 gate is solved at every corner. The trim is set to the null found at tt, 1.32 uA, and held at every corner, as the trim code is. At that current the aux cubic is 2.00 times its tt value at ss_cold, 0.81 times at ss_hot and 1.36 times at ff_cold.

M2 at 50 uA/um sits 10 mV above the zero of its cubic at tt (a3 changes sign between VGS = 0.69 and 0.70 V in `nmos_l013_tt.csv`), so the tt null is far below the planned 14 uA and the null moves strongly with the corner. At ss_hot the cubic of M2 (-25 mA/V^3) is larger than any the 20 um aux can deliver (17 mA/V^3 at its peak), and at ff_cold the cubic of M2 is positive, so no aux current cancels it at either corner.

| corner | M2 a3 (mA/V^3) | aux peak (mA/V^3) | null (uA) | aux a3 vs tt | residue (%) | gain stage alone (dBm) | gain stage trimmed (dBm) |
|---|---|---|---|---|---|---|---|
| tt | -4.40 | 19.53 | 1.32 | 1.00 | 0 | 5.4 | inf |
| ss_cold | -16.97 | 23.71 | 3.21 | 2.00 | 48 | -0.3 | 2.9 |
| ss_hot | -25.05 | 16.98 | none | 0.81 | 86 | -5.0 | -4.3 |
| ff_cold | 13.49 | 22.75 | none | 1.36 | 144 | 3.3 | 1.7 |

The residue is the cubic left with the trim held, as a share of M2's own. The IIP3 columns are referred to the LNA input. The tt entry is infinite because the trim nulls the cubic exactly there, and a circuit will keep a residue from the DAC step, mismatch and higher orders.

## Results

Block shares give the voltage gain of each block, the rise in noise figure it causes and its IIP3 referred to the LNA input.

| corner | block | gain (dB) | NF share (dB) | IIP3 at input (dBm) |
|---|---|---|---|---|
| tt | input | -0.15 | 0.16 | inf |
| tt | cg | 8.82 | 3.64 | 10.5 |
| tt | gain | -3.20 | 0.51 | inf |
| tt | buffer | -2.83 | 0.30 | -1.3 |
| tt | total (S21) | 8.66 | 4.60 | -1.5 |
| ss_cold | input | -0.15 | 0.13 | inf |
| ss_cold | cg | 8.76 | 3.14 | 10.3 |
| ss_cold | gain | -3.15 | 0.46 | 2.9 |
| ss_cold | buffer | -2.26 | 0.26 | -1.5 |
| ss_cold | total (S21) | 9.22 | 3.99 | -3.1 |
| ss_hot | input | -0.15 | 0.18 | inf |
| ss_hot | cg | 11.16 | 3.90 | 10.4 |
| ss_hot | gain | -1.48 | 0.33 | -4.3 |
| ss_hot | buffer | -2.83 | 0.14 | -5.3 |
| ss_hot | total (S21) | 12.72 | 4.56 | -7.9 |
| ff_cold | input | -0.15 | 0.13 | inf |
| ff_cold | cg | 6.34 | 3.49 | 10.5 |
| ff_cold | gain | -5.29 | 0.82 | 1.7 |
| ff_cold | buffer | -3.02 | 0.68 | 3.6 |
| ff_cold | total (S21) | 3.91 | 5.12 | -0.8 |

| corner | S21 (dB) | NF (dB) | NF with gamma_sid (dB) | IIP3 (dBm) | power (mW) | meets targets |
|---|---|---|---|---|---|---|
| tt | 8.66 | 4.60 | 4.09 | -1.5 | 22.4 | yes |
| ss_cold | 9.22 | 3.99 | 3.53 | -3.1 | 20.2 | yes |
| ss_hot | 12.72 | 4.56 | 4.04 | -7.9 | 20.2 | no |
| ff_cold | 3.91 | 5.12 | 4.61 | -0.8 | 24.7 | no |

The targets are S21 of at least 7 dB, NF of at most 5 dB, IIP3 of at least -5 dBm at every corner and power of at most 32 mW at tt. The operating points, loads and gate dividers behind these figures are in `devices.csv` and `loads.csv` under `build/budget/`.

We read the budget as follows.

- tt meets every target. M1 and R1 set most of the noise figure (3.6 of 4.6 dB), and the buffer sets the IIP3.
- ss_hot fails IIP3 because the cubic of M2 grows beyond the reach of the aux and the buffer share falls to -5.3 dBm.
- ff_cold fails S21 and NF because R1 and R2 drop to 0.74 of tt, and the CG and gain stages lose 4.6 dB between them.
- M2 reaches a gm/ID of 7.4 at 50 uA/um, so the gain stage gives 0.69 rather than the planned 0.9.
- The buffer share at tt is -1.3 dBm against the planned +6 dBm. The sink holds the current of M4 constant at the beat, so the second-order term of M4 returns almost in full as third order.
- The CG share is +10.5 dBm against the planned +9 dBm. The M2 gate swing is 51 mV a tone at -30 dBm, as planned.

## Limits

- The tables are taken at |VDS| = 0.6 V and VSB = 0. The drain of M2 sits one VGS of M3 below the cascode gate and the source of M4 near 0.6 V above ground, and both shift gm and a3.
- The tank and match are held at their tt tuning at every corner. The ripple trap is taken as unity gain, and the gate bias resistors and M3 are left out of the noise.
- The CG share counts its transconductance only, not the drain swing on the tank.
- The trim is treated as continuous, without the DAC step.

## Run

The figures in this note were made on 2026-12-23 by `.venv/bin/python budget/sweep.py` followed by `.venv/bin/python budget/cascade.py` at the top of the checkout. They come from the budget (hand equations on ngspice device tables), not from a circuit simulation. The same two commands rebuild the tables and `cascade.md` under `build/budget/`.
