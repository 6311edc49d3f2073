# Sizing budget

The budget predicts S21, S11, noise figure, IIP3 and supply power of pommel-front at 4 GHz at every corner. It is a hand model that solves the small-signal node equations of each block at 4 GHz, with every transistor taken from device tables that ngspice extracts from the IHP SG13G2 models. Its figures are hand equations on these tables and not the result of a circuit simulation. The chain is the input match and the common-gate stage M1, the ripple trap and the gain stage (M2 with the weak-inversion aux M5 under the cascode M3), and the source follower M4 with its sink M7 and the L-match to 50 ohm.

The budget is taken on the circuit in `circuits/` on 2026-12-24, with the cascode gate fed from the `vb_cas` line of the bias block. Its block values sit in a table at the top of `budget/cascade.py`.

| device | drawn | table | design current |
|---|---|---|---|
| M1 | 10 RF devices of 18 um, 2 um fingers (180 um) | m1 | 3.8 mA |
| M2 | 12 RF devices of 10 um (120 um) | m2 | 4.0 mA |
| M3 | 16 RF devices of 10 um (160 um) | m3 | M2 plus M5 |
| M5 | 8 units of 40 um, ng = 8 (320 um) | m5 | from the replica, 105.2 uA (13.15 uA a unit) |
| M6 | as M5, diode-connected | m6 | 89.6 uA at code 4 |
| M4 | 24 RF devices of 30 um (720 um) | m4 | 17.6 mA |
| M7 | w = 1360 um, l = 0.26 um | m7 | 17.6 mA |
| DAC input branch | one base unit and the code units | | 54 uA at code 4 |
| bias block and reference | | | 0.28 mA and 0.1 mA |

The passives are those of the schematic. The input match is Cin (cap_cmim 77 x 77 um, 8.9 pF) with Ls (10 nH, 25 ohm series loss). The CG tank is L1 (2.8 nH) beside R1 (rsil 2 x 300 um, 1044 ohm at tt). The ripple trap is Cs (2.9 pF) in series and Lh (3.8 nH) in shunt ahead of Cc2 (2 pF) on the main gate and Cc5 (cap_cmim 52 x 52 um, 4 pF) on the aux gate. The gain stage load is R2 (rsil 4 x 22 um, 40.6 ohm at tt with its contacts) in series with L2 (3.7 nH). The follower is coupled through Cc4 (9.4 pF) and drives the L-match of Cout (cap_cmim 52 x 52 um, 4 pF) and Lout (4 nH), which presents 39.1 ohm at 4 GHz. Every coil carries the Q = 10 loss of `lumped_inductor`. The wire loads are the `cparasitic` values of the CG stage and the buffer. The core (M2, M3, M5 and M6) is drawn and extracted, so its schematic carries no wire loads and the budget none either.

The design currents are held at every corner, because the bias block copies the reference. The M1 replica in the bias block carries a 129-square rsil in its source (36 times the 25 ohm of Ls), so its VGS copies M1 under the drop of about 0.1 V that M1's current makes in Ls. M7 is 1360 units of the vn reference and sets the follower current. The DAC sums one base unit and one unit a code step, and a 40/24 PMOS mirror copies the sum into the replica. The replica current is then I0 + code x dI with I0 = 20.4 uA and dI = 17.3 uA at tt, 89.6 uA at the committed code 4. M5 copies the VGS of M6 at a drain about 0.09 V higher at tt, which the tables turn into 13.15 uA a unit. The bias figure includes the vb_cas clamp branch. The whole LNA then draws 26.03 mA.

## Device tables

`budget/sweep.py` writes one deck per table and corner into `build/budget/runs/`, runs ngspice on them one at a time, and writes the tables to `build/budget/`.

- Each table device is one instance as drawn (the same width, fingers and rfmode), so the fixed 40 ohm rgo of each RF instance and the junction areas scale as in the circuit. M7 is a 40 um slice with its 4 um fingers.
- Each table is taken at the drain and bulk bias of its device in the ngspice op of the LNA at tt (see below). The M1 source sits at 0.095 V on the DC loss of Ls, which the m1 table carries as its VSB.

| table | VDS (V) | VSB (V) |
|---|---|---|
| m1 | 1.03 | 0.095 |
| m2, m5 | 0.44 | 0 |
| m3 | 0.51 | 0.44 |
| m4 | 0.67 | 0.53 |
| m6 | 0.35 | 0 |
| m7 | 0.53 | 0 |

- VGS runs from 0 to 1.2 V in 10 mV steps. ID, gm, gds, gmb, vth and sid come from a DC sweep in 2 mV steps with the operating-point variables saved.
- At each point the gate, drain and source are driven in turn with the other terminals at AC ground. The terminal currents give the admittance matrix at 4 GHz (columns `y<terminal><driven>`) and, at 100 MHz, Cgg, Cgd, Cgs, Cdd and Css. The 4 GHz matrix includes rgo and the non-quasi-static channel of the RF model.
- `gamma_sid` is sid/(4kT gm). `gamma_noise` is the drain short-circuit noise from `.noise` at 4 GHz over 4kT gm, which includes the rgo noise. With rfmode = 1 it is 1.29 to 1.50 times `gamma_sid` for M1, M2 and M4 at tt.
- At each table point ID is fitted over VGS +- 60 mV with a polynomial of degree 5. The columns a1, a2 and a3 are its Taylor coefficients.
- `passives.csv` holds R1, R2, a w = 1 um rsil (the gate bias resistors) and a 30 x 30 um cap_cmim at every corner and its temperature.

| corner | rsil vs tt | cmim vs tt |
|---|---|---|
| tt | 1.000 | 1.000 |
| ss_cold | 0.974 | 1.099 |
| ss_hot | 1.345 | 1.100 |
| ff_cold | 0.736 | 0.900 |

## Block equations

`budget/cascade.py` builds the node admittance matrix of each block at 4 GHz from the passives and the table admittances, and solves it with numpy. A block is solved after the one it drives, so that it sees the input impedance of its load, and the blocks are otherwise taken as unilateral.

- CG stage. Nodes are the source, gate and drain of M1. The source network is the 50 ohm source behind Cin, Ls and the wiring. The gate is held by Cg, the wiring and the 140 ohm bias resistor, so the Cgs current lifts it a little. The drain carries R1, L1, the wiring and the input impedance of the ripple trap.
- Gain stage. Nodes are the trap node, both gates, the node between M2 and M3, and the output. The gates carry their bias resistors (4.8 kohm and 19 kohm at tt) and the substrate capacitance of their rsil (49 fF and 196 fF), which the kit places at each end. The load is R2 and L2 with the follower input. The M3 gate is held at AC ground by Ccas, so `vb_cas` enters the budget only through the table VDS of M2 and M5.
- Buffer. Nodes are the gate, source and drain of M4 and the output. The M4 gate carries its 10 kohm bias resistor and its rsil capacitance (98 fF). The drain is the vdd pin, held by the on-chip 3 ohm and 38 pF and fed through the 0.5 nH and 0.2 ohm of the RF benches.
- Noise. Each source is injected as a current at its nodes: the channel noise of every device, the thermal noise of every resistor and of every coil's series loss, at the corner temperature. Each output density is referred to the source EMF through the signal gain and divided by 4kT0 Rs with T0 = 290 K. The load is noiseless, as in the noise bench.
- Linearity of M1 and M4. Each sees an impedance in its source, so its second-order current returns as third order. The input-referred cubic is epsilon A |A|^2/a1, with A = 1/(1 + a1 Z(f)) and epsilon = a3 - (2/3) a2^2 [2 Z(beat)/(1 + a1 Z(beat)) + Z(2f)/(1 + a1 Z(2f))] for a 20 MHz beat. Z is the source network apart from the channel, with the table capacitances off the carrier. At the beat the follower source is set by gds4, gmb4 and gds7 alone, because Cout blocks the load.
- Linearity of the gain stage. The cubic is that of M2 and M5 at their gates, k^3 a3 for each with k the complex gate voltage per volt at the CG drain. Each cubic is delayed like its channel current, which is its 4 GHz forward admittance without the Cgd feedthrough.
- Cascade. S21 = 2 Vout/Es for 50 ohm at both ports. Each block's cubic is referred to the source EMF through the gain ahead of it and the cubics are summed with their phases, because the gain stage and the follower oppose each other. The in-phase sum is kept as the bound `iip3_bound_dbm`. Power is VDD times the supply current.

We use `gamma_noise`, because the specification takes its noise figure from `.noise` on the same rfmode = 1 devices. The noise figure with `gamma_sid` is given alongside as `nf_sid_db`.

The trim code is read from the `.param trim_code=` line of `benches/trim.inc`, and the budget stops if that line is missing.

## Results

The tables below were printed by `make budget` on 2026-12-24 at trim code 4.

| corner | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | NF with gamma_sid (dB) | IIP3 (dBm) | IIP3 bound (dBm) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 16.49 | -14.8 | 3.87 | 3.49 | -5.53 | -8.22 | 31.23 |
| ss_cold | 18.07 | -13.1 | 3.23 | 2.88 | -7.64 | -9.83 | 28.11 |
| ss_hot | 15.41 | -15.4 | 4.42 | 4.02 | -4.88 | -7.32 | 28.11 |
| ff_cold | 17.12 | -13.9 | 3.47 | 3.11 | -5.82 | -8.61 | 34.36 |

The block shares give the voltage gain of each block, the rise in noise figure it causes, and its IIP3 and cubic phase referred to the LNA input.

| corner | block | gain (dB) | NF share (dB) | IIP3 at input (dBm) | cubic phase (deg) |
|---|---|---|---|---|---|
| tt | cg | 6.41 | 2.84 | 11.2 | -180 |
| tt | gain | 6.78 | 0.92 | -7.1 | 6 |
| tt | buffer | -2.72 | 0.11 | -1.6 | -175 |
| ss_cold | cg | 6.70 | 2.38 | 10.8 | -179 |
| ss_cold | gain | 7.86 | 0.77 | -8.9 | 5 |
| ss_cold | buffer | -2.50 | 0.08 | -2.6 | -175 |
| ss_hot | cg | 6.54 | 3.23 | 11.3 | -180 |
| ss_hot | gain | 5.64 | 1.04 | -6.3 | 6 |
| ss_hot | buffer | -2.80 | 0.14 | -0.4 | -175 |
| ff_cold | cg | 6.13 | 2.55 | 11.0 | -179 |
| ff_cold | gain | 7.61 | 0.82 | -7.4 | 6 |
| ff_cold | buffer | -2.65 | 0.10 | -2.1 | -175 |

At tt the CG block makes 64 % of the excess noise (M1 41 %, L1 12 %, R1 8 %), the gain stage 31 % (M2 12 %, Lh 8 %, M3 7 %) and the buffer 4 %. The split moves by less than 3 % over the corners, and `noise.csv` lists every source. The operating points, loads and gate dividers are in `devices.csv` and `loads.csv` under `build/budget/`.

We read the budget as follows.

- On the 4 GHz figures and the design currents, every corner meets S21 of at least 7 dB and NF of at most 5 dB, and tt meets 32 mW. Only ss_hot meets IIP3 of at least -5 dBm in the budget (-4.88 dBm), so `meets_targets` is "yes" at ss_hot and "no" at the other corners. These targets are band figures, so this is no verdict on the specification.
- ss_hot has the least S21 and the most NF. gm falls with temperature, and R2 rises to 1.35 times tt, which lowers the peak of the shunt-peaked load.
- With R1 at 1044 ohm the CG block gains 6.41 dB at tt (5.62 dB on the previous circuit with 700 ohm), and the share of R1 in the excess noise falls from 11 % to 8 %.
- With Cc5 at twice Cc2 the aux gate swings as far as the main gate (k_aux 0.774 against k_main 0.782 at tt, `loads.csv`).
- The budget's IIP3 rests on the cubic of the gain stage (expanding, +5 to +6 degrees) against that of the follower and M1 (compressing). At tt the gain stage alone gives -7.1 dBm and the follower -1.6 dBm, and the sum gives -5.5 dBm.
- M2 at 33 uA/um sits below the zero of its table cubic at tt, ss_cold and ff_cold, so its cubic is small and of the same sign as that of the aux (19.9 mA/V^3 at tt against an aux peak of 291 mA/V^3, `cancellation.csv`). The aux then adds to the stage's cubic rather than cancelling it, 12 times M2's own at tt. No aux current cancels M2 at tt, ss_cold or ff_cold. At ss_hot the table cubic of M2 is compressive and 9 uA of aux would cancel it.

## Aux current at each corner

The aux cancels the stage's cubic only at the current the trim code sets, so the currents of one aux unit (M5a) and one replica unit (M6a) and the `vb_cas` voltage were taken from the ngspice op described under the comparison below, at trim code 4. The budget prints them with its aux cubic at that current over its value at tt (from the m5 tables) and the gain stage's IIP3 at the operating-point currents.

| corner | aux unit (uA) | replica unit (uA) | aux over replica | budget aux unit (uA) | vb_cas (V) | aux a3 vs tt | gain stage IIP3 at input (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 13.60 | 11.56 | 1.18 | 13.15 | 1.112 | 1.00 | -7.3 |
| ss_cold | 7.91 | 9.89 | 0.80 | 13.22 | 1.039 | 1.23 | -8.5 |
| ss_hot | 9.94 | 10.46 | 0.95 | 13.08 | 1.012 | 0.70 | -6.4 |
| ff_cold | 18.02 | 12.79 | 1.41 | 13.16 | 1.197 | 1.34 | -7.3 |

- The replica unit moves by only -14 % to +11 % over the corners, because the DAC copies the reference. The aux unit moves by -42 % to +33 %, because it has the replica's VGS but sits at the M2 drain voltage, while the diode-connected replica sits at its own VGS. At tt the M2 drain sits at 0.44 V, 0.09 V above the replica. At 1.08 V it falls to 0.32 to 0.33 V, below the replica's 0.44 V at ss_cold and just under its 0.36 V at ss_hot, and the aux loses current. At ff_cold it sits at 0.54 V, 0.21 V above the replica, and the aux gains 41 %.
- The clamp is off at 1.08 V, where `vb_cas` sits within 10 mV of vddf (1.04 V and 1.02 V). At tt it holds `vb_cas` 41 mV under vddf and at ff_cold 85 mV under, where the aux still runs 18 % and 41 % above the replica.
- In weak inversion the aux cubic scales roughly as the current over (n UT)^3. UT is 21.8 mV at -20 C, 25.9 mV at 27 C and 30.9 mV at 85 C, so at one code the hot corners get less aux cubic for the same current and ss_hot loses on both counts. With n held, the estimate is 0.43 of the tt cubic at ss_hot, 0.97 at ss_cold and 2.2 at ff_cold. The m5 tables, which follow the device from weak into moderate inversion (gm/ID of 24 to 32 /V), give 0.70, 1.23 and 1.34.
- So a code chosen at tt leaves ss_hot under-cancelled, and the simulated IIP3 there (-3.19 dBm against +3.84 dBm at tt, below) is consistent with that reading. With M2's own cubic as at tt, restoring the tt aux cubic at ss_hot would take about 1.4 times the aux current on the tables, or about 2.3 times on the weak-inversion estimate.
- The budget itself holds the aux unit at 13.1 to 13.2 uA at every corner, because its m5 and m6 tables are taken at the tt drain voltages. Its `cancellation.csv` and corner totals at the design currents therefore leave this corner spread out.

## Budget against the simulation

The simulated figures are from schematic runs of the present circuit at trim code 4, made on 2026-12-24 in the checkout with `.venv/bin` on the PATH:

- `signoff sim signoff/lna.toml sparam noise twotone --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 1 --out build/budget_sim` for S21, S11, NF, IIP3 and the net cubic phase at the four corners. The 4 GHz S21 and S11 and the band edges are read from each corner's `sparam.s2p`, and IIP3 and the cubic phase from the twotone records.
- `signoff sim signoff/lna.toml function --corner tt --samples 0 --schematic -j 1 --out build/budget_sim_function` for the power at tt.

The IIP3 over the trim codes is the schematic trim sweep in `runs/trim_tt_schematic.csv` (written by `scripts/trim.py` on 2026-12-24). Note that the budget's S21 and S11 are 4 GHz figures, not the band minimum and maximum.

| corner | S21 at 4 GHz, budget / sim (dB) | S21 least in band, sim (dB) | S11 at 4 GHz, budget / sim (dB) | S11 worst in band, sim (dB) | NF, budget / sim (dB) | IIP3, budget / sim (dBm) | net cubic phase, budget / sim (deg) | power, budget / sim (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.49 / 15.20 | 9.93 | -14.8 / -14.2 | -9.53 | 3.87 / 4.05 | -5.53 / 3.84 | 6 / 178 | 31.23 / 31.29 |
| ss_cold | 18.07 / 15.31 | 9.55 | -13.1 / -13.9 | -9.47 | 3.23 / 3.63 | -7.64 / -1.27 | 5 / -152 | |
| ss_hot | 15.41 / 13.23 | 8.16 | -15.4 / -14.6 | -9.49 | 4.42 / 4.57 | -4.88 / -3.19 | 6 / 173 | |
| ff_cold | 17.12 / 16.49 | 11.17 | -13.9 / -13.7 | -9.58 | 3.47 / 3.70 | -5.82 / 5.83 | 6 / -85 | |

To separate the bias from the model, `cascade.py` also evaluates the budget at the currents that the circuit carries. These come from an ngspice `op` of the LNA at each corner at trim code 4 on 2026-12-24, whose decks and logs are in `build/budget_op/`. The deck is the `run.sp` and `cells.spice` that `signoff sim signoff/lna.toml function --corner tt --samples 0 --schematic` writes, with the transient replaced by an `op`, the corner lines swapped, and `print` lines for the `[ids]` of each device and the bias voltages.

| corner | M1 (mA) | M2 (mA) | M4 (mA) | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 3.80 | 3.86 | 17.75 | 16.32 | -14.7 | 3.89 | -5.88 |
| ss_cold | 3.40 | 3.35 | 16.75 | 16.61 | -14.0 | 3.45 | -7.50 |
| ss_hot | 4.08 | 3.41 | 16.51 | 14.46 | -14.5 | 4.45 | -5.21 |
| ff_cold | 3.55 | 4.32 | 18.76 | 17.64 | -14.7 | 3.50 | -5.61 |

Where the budget and the simulation disagree, we think the causes are these.

- S21 at 4 GHz is 0.6 to 2.8 dB high at the design currents. The bias explains the spread between corners, because the drawn bias gives M1 3.40 mA at ss_cold and 4.08 mA at ss_hot and M2 only 3.35 to 3.41 mA at the slow corners. At the operating-point currents the budget is 1.1 to 1.3 dB high at every corner, which is the model. This is 0.2 to 0.4 dB more than on the previous circuit, and we have not traced the added part. The budget holds vddf and the bias lines at AC ground and takes each table at one VDS, and at 1.08 V the M1 drain sits 0.89 to 0.93 V above its source against the 1.03 V of its table.
- The band minimum of S21 lies 5.1 to 5.8 dB under the simulated 4 GHz figure, at 4.8 GHz at every corner. The budget does not cover the band edges.
- S11 at 4 GHz agrees within 0.8 dB at the design currents and within 1.0 dB at the operating-point currents. The band worst (-9.47 to -9.58 dB) lies at 3.1 GHz at every corner, and the budget does not cover it.
- NF is 0.15 to 0.40 dB low at the design currents and 0.12 to 0.20 dB low at the operating-point currents, so the lower M1 current explains the larger part at ss_cold. We think the rest is the induced gate noise of M1 and M2 and its correlation with the drain noise, which the drain-noise tables do not carry.
- IIP3 is far off, and the budget has the wrong sign of cubic. Its net cubic is expanding at every corner (5 to 6 degrees). The simulated one is compressing at tt and ss_hot (178 and 173 degrees) and turned to -152 degrees at ss_cold. At ff_cold it sits at -85 degrees, nearly in quadrature and just on the expanding side (`cubic_sign` +1). At tt the budget gives -5.53 dBm and the simulation +3.84 dBm, at ss_hot -4.88 dBm against -3.19 dBm, and at ff_cold -5.82 dBm against +5.83 dBm. In the simulation the aux cancels the stage's cubic, while in the budget it adds to the table cubic of M2. An ngspice transient of the gain stage and buffer of the previous circuit (2026-12-23) found the stage with the aux off compressive, 7.5 dB above the expanding table cubic of M2, and we attribute this to second-order products that return through the interstage and the M2 drain node and to the cubic of M3, which the budget leaves out.
- As a result the budget is no guide to the trim code. Over the 16 codes it puts IIP3 at tt between +2.95 dBm at code 0 and -6.26 dBm at codes 9 and 10 (`trim.csv`). The schematic trim sweep rises from -2.03 dBm at code 0 to +3.84 dBm at code 4 and +4.19 dBm at code 5 and falls to -0.35 dBm at code 15. The two lie at least 2 dB apart at every code, and 5 dB apart at code 0, where the aux is nearly off.
- The committed code 4 was chosen on the extracted core, whose trim sweep (`runs/trim_tt.csv`, written by `scripts/trim.py` on 2026-12-24) peaks there at +1.27 dBm, 0.05 dB above code 5. On the schematic code 5 is 0.35 dB better than code 4 (+4.19 dBm against +3.84 dBm). The budget does not cover the extracted core.
- Power at tt is 0.06 mW (0.2 %) low. The function bench draws 31.29 mW and the op 26.04 mA (31.25 mW at 1.2 V) against the budget's 26.03 mA, since M4 carries 0.15 mA more than its design current and M3 0.13 mA less. The sign-off power row comes from the 4 GHz transient of the function bench.

## Limits

- The tables are taken at the tt drain and bulk voltages. At 1.08 V the M2 drain falls to 0.32 to 0.33 V, which shifts gm and a3 of M2 and M5, and the aux current follows the corner as tabled above rather than the replica.
- The design currents are held at every corner, and the tank, trap and match at their drawn values.
- The gain stage cubic counts the gate-side terms of M2 and M5 only, and the cubic of M3 and of the drain nodes is left out.
- The vddf rail, the bias lines and the M3 gate are taken as AC ground.
- The DAC is taken as ideal (I0 + code x dI), and mismatch between the aux and replica units is not modelled.
- The core is budgeted on its schematic. The extracted core adds its wiring, which the budget does not carry.
- The operating-point table is taken at one trim code. If `benches/trim.inc` commits another, the report says so under its last table, and the op must be rerun.

## Run

The budget figures in this note were made on 2026-12-24 by `make budget` at trim code 4, which runs `budget/sweep.py` and `budget/cascade.py` in `.venv`. The two scripts take about 21 s together and rebuild the tables, the CSV files and `cascade.md` under `build/budget/`. Every budget figure is a hand equation on ngspice device tables, not a circuit simulation. The operating-point currents and the table biases come from the ngspice `op` named above, and the simulated figures from the two schematic `signoff sim` runs named there, all run on 2026-12-24 at trim code 4.
