# Sizing budget

The budget predicts S21, S11, noise figure, IIP3 and supply power of pommel-front at 4 GHz at every corner. It is a hand model that solves the small-signal node equations of each block at 4 GHz, with every transistor taken from device tables that ngspice extracts from the IHP SG13G2 models. Its figures are hand equations on these tables and not the result of a circuit simulation. The chain is the input match and the common-gate stage M1, the ripple trap and the gain stage (M2 with the weak-inversion aux M5 under the cascode M3), and the source follower M4 with its sink M7 behind a choke and two high-pass sections into 50 ohm.

The budget describes the circuit in `circuits/` of 2026-12-25, with the cascode gate fed from the `vb_cas` line of the bias block. The tables at the top of `budget/cascade.py` read every element size from `circuits/` by instance name (`budget/netlist.py`), so a new size reaches the budget on the next `make budget`. The node equations are written by hand for the present topology, and a renamed or missing element stops the budget rather than being skipped.

| device | drawn | table | design current |
|---|---|---|---|
| M1 | 10 RF devices of 18 um, 2 um fingers (180 um) | m1 | 3.8 mA |
| M2 | 12 RF devices of 10 um (120 um) | m2 | 4.0 mA |
| M3 | 16 RF devices of 10 um (160 um) | m3 | M2 plus M5 |
| M5 | 8 units of 40 um, ng = 8 (320 um) | m5 | from the replica, 61.7 uA (7.71 uA a unit) |
| M6 | as M5, diode-connected | m6 | 49.6 uA at code 6 |
| M4 | 24 RF devices of 30 um (720 um) | m4 | 14.5 mA |
| M7 | w = 1120 um, l = 0.26 um, on its own node `sink` | m7 | 14.5 mA |
| DAC input branch | one base unit and the code units | | 74 uA at code 6 |
| bias block and reference | | | 0.28 mA and 0.1 mA |

The passives are those of the schematic. The input match is Cin (cap_cmim 77 x 77 um, 8.9 pF) with Ls (10 nH, 25 ohm series loss). The CG tank is L1 (2.8 nH) beside R1 (rsil 2 x 300 um, 1044 ohm at tt). The ripple trap is Cs (2.9 pF) in series and Lh (3.8 nH) in shunt ahead of Cc2 (2 pF) on the main gate and Cc5 (cap_cmim 52 x 52 um, 4 pF) on the aux gate. The gain stage load is R2 (rsil 2 x 80 um, 282 ohm at tt) beside L2 (4.7 nH), both from vddf to the drain. The follower is coupled through Cc4 (9.4 pF). Its sink M7 sits behind the choke Lch (3 nH) on the node `sink`, which Cx (cap_cmim 82 x 82 um, 10 pF) holds to vss, so the source node `src` sees the choke to an RF-grounded node (72 ohm at 4 GHz) rather than the drain of M7. The output network is Cout (cap_cmim 52 x 52 um, 4 pF) from `src` to `lmatch`, Lout (4 nH) in shunt at `lmatch`, then Cr (cap_cmim 45 x 45 um, 3 pF) to `rfout` and Lr (6 nH) in shunt at `rfout`. Into 50 ohm it presents 35.5 ohm at 4 GHz at `src`. Every coil carries the Q = 10 loss of `lumped_inductor`. The wire loads are the `cparasitic` values of the CG stage and the buffer. The core (M2, M3, M5 and M6) is drawn and extracted, so its schematic carries no wire loads and the budget none either.

The design currents are held at every corner, because the bias block copies the reference. The M1 replica in the bias block carries a 129-square rsil in its source (36 times the 25 ohm of Ls), so its VGS copies M1 under the drop of about 0.1 V that M1's current makes in Ls. M7 is 1120 units of the vn reference and sets the follower current. The DAC sums one base unit and one unit a code step, and its output mirror of 16 PMOS units against the 24-unit diode copies 2/3 of the sum into the replica. The budget reads the two unit counts from `circuits/trim_dac.spice`. The replica current is then I0 + code x dI with I0 = 8.2 uA and dI = 6.9 uA at tt (`doc/bias.md`), 49.6 uA at the committed code 6. M5 copies the VGS of M6 at a drain about 0.12 V higher at tt, which the tables turn into 7.71 uA a unit. The bias figure includes the vb_cas clamp branch. The whole LNA then draws 22.87 mA.

## Device tables

`budget/sweep.py` writes one deck per table and corner into `build/budget/runs/`, runs ngspice on them one at a time, and writes the tables to `build/budget/`.

- Each table device is one instance as drawn (the same width, fingers and rfmode), so the fixed 40 ohm rgo of each RF instance and the junction areas scale as in the circuit. M7 is a 40 um slice with its 4 um fingers.
- Each table is taken at the drain and bulk bias of its device in the ngspice op of the LNA at tt (see below). The M1 source sits at 0.095 V on the DC loss of Ls, which the m1 table carries as its VSB. The M7 drain sits 0.11 V under the follower source, because the choke's 7.5 ohm of series loss also carries the DC.

| table | VDS (V) | VSB (V) |
|---|---|---|
| m1 | 1.03 | 0.095 |
| m2, m5 | 0.45 | 0 |
| m3 | 0.66 | 0.45 |
| m4 | 0.65 | 0.55 |
| m6 | 0.33 | 0 |
| m7 | 0.44 | 0 |

- VGS runs from 0 to 1.2 V in 10 mV steps. ID, gm, gds, gmb, vth and sid come from a DC sweep in 2 mV steps with the operating-point variables saved.
- At each point the gate, drain and source are driven in turn with the other terminals at AC ground. The terminal currents give the admittance matrix at 4 GHz (columns `y<terminal><driven>`) and, at 100 MHz, Cgg, Cgd, Cgs, Cdd and Css. The 4 GHz matrix includes rgo and the non-quasi-static channel of the RF model.
- `gamma_sid` is sid/(4kT gm). `gamma_noise` is the drain short-circuit noise from `.noise` at 4 GHz over 4kT gm, which includes the rgo noise. With rfmode = 1 it is 1.29 to 1.42 times `gamma_sid` for M1, M2 and M4 at tt.
- At each table point ID is fitted over VGS +- 60 mV with a polynomial of degree 5. The columns a1, a2 and a3 are its Taylor coefficients.
- `passives.csv` holds R1, R2, a w = 1 um rsil (the gate bias resistors) and a 30 x 30 um cap_cmim at every corner and its temperature. The three rsil geometries are read from `circuits/`, as in `budget/cascade.py`.

| corner | rsil vs tt | cmim vs tt |
|---|---|---|
| tt | 1.000 | 1.000 |
| ss_cold | 0.974 | 1.099 |
| ss_hot | 1.345 | 1.100 |
| ff_cold | 0.736 | 0.900 |

## Block equations

`budget/cascade.py` builds the node admittance matrix of each block at 4 GHz from the passives and the table admittances, and solves it with numpy. A block is solved after the one it drives, so that it sees the input impedance of its load, and the blocks are otherwise taken as unilateral.

- CG stage. Nodes are the source, gate and drain of M1. The source network is the 50 ohm source behind Cin, Ls and the wiring. The gate is held by Cg, the wiring and the 140 ohm bias resistor, so the Cgs current lifts it a little. The drain carries R1, L1, the wiring and the input impedance of the ripple trap.
- Gain stage. Nodes are the trap node, both gates, the node between M2 and M3, and the output. The gates carry their bias resistors (4.8 kohm and 19 kohm at tt) and the substrate capacitance of their rsil (49 fF and 196 fF), which the kit places at each end. The load is R2 beside L2, with the 9 fF of the R2 end at the drain, and the follower input. The M3 gate is held at AC ground by Ccas, so `vb_cas` enters the budget only through the table VDS of M2 and M5.
- Buffer. Nodes are the gate, source and drain of M4, the sink node, `lmatch` and the output. The M4 gate carries its 10 kohm bias resistor and its rsil capacitance (98 fF). M7 loads only the sink node, which Lch ties to the source and Cx holds to vss. The load is Cout, Lout, Cr and Lr into 50 ohm. The M4 drain is the vdd pin, held by the on-chip 3 ohm and 38 pF and fed through the 0.5 nH and 0.2 ohm of the RF benches.
- Noise. Each source is injected as a current at its nodes: the channel noise of every device, the thermal noise of every resistor and of every coil's series loss, at the corner temperature. Each output density is referred to the source EMF through the signal gain and divided by 4kT0 Rs with T0 = 290 K. The load is noiseless, as in the noise bench.
- Linearity of M1 and M4. Each sees an impedance in its source, so its second-order current returns as third order. The input-referred cubic is epsilon A |A|^2/a1, with A = 1/(1 + a1 Z(f)) and epsilon = a3 - (2/3) a2^2 [2 Z(beat)/(1 + a1 Z(beat)) + Z(2f)/(1 + a1 Z(2f))] for a 20 MHz beat. Z is the source network apart from the channel, with the table capacitances off the carrier. At the beat the follower source is set by gds4, gmb4 and, through the choke, gds7 and Cx, because Cout blocks the load. At twice the carrier Cx shorts the sink node, so M7 is hidden behind the 150 ohm of the choke.
- Linearity of the gain stage. The cubic is that of M2 and M5 at their gates, k^3 a3 for each with k the complex gate voltage per volt at the CG drain. Each cubic is delayed like its channel current, which is its 4 GHz forward admittance without the Cgd feedthrough.
- Cascade. S21 = 2 Vout/Es for 50 ohm at both ports. Each block's cubic is referred to the source EMF through the gain ahead of it and the cubics are summed with their phases, because the gain stage and the follower oppose each other. The phase of the sum is printed on the total row of the block shares, and the in-phase sum is kept as the bound `iip3_bound_dbm`. Power is VDD times the supply current.

We use `gamma_noise`, because the specification takes its noise figure from `.noise` on the same rfmode = 1 devices. The noise figure with `gamma_sid` is given alongside as `nf_sid_db`.

The trim code is read from the `.param trim_code=` line of `benches/trim.inc`, and the budget stops if that line is missing.

## Results

The tables below were printed by `make budget` on 2026-12-25 at trim code 6.

| corner | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | NF with gamma_sid (dB) | IIP3 (dBm) | IIP3 bound (dBm) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 16.42 | -14.8 | 3.85 | 3.47 | -3.72 | -7.57 | 27.44 |
| ss_cold | 17.85 | -13.2 | 3.22 | 2.86 | -6.63 | -9.51 | 24.70 |
| ss_hot | 16.25 | -15.4 | 4.36 | 3.96 | -1.86 | -6.70 | 24.69 |
| ff_cold | 16.04 | -14.0 | 3.48 | 3.11 | -5.00 | -7.91 | 30.18 |

The block shares give the voltage gain of each block, the rise in noise figure it causes, and its IIP3 and cubic phase referred to the LNA input. The total row holds S21, the noise figure, IIP3 and the phase of the summed cubic.

| corner | block | gain (dB) | NF share (dB) | IIP3 at input (dBm) | cubic phase (deg) |
|---|---|---|---|---|---|
| tt | cg | 6.51 | 2.84 | 11.2 | -180 |
| tt | gain | 6.10 | 0.95 | -5.9 | 6 |
| tt | buffer | -2.22 | 0.06 | -2.3 | 165 |
| tt | total (S21) | 16.42 | 3.85 | -3.7 | 22 |
| ss_cold | cg | 6.83 | 2.38 | 10.8 | -179 |
| ss_cold | gain | 6.97 | 0.80 | -8.2 | 5 |
| ss_cold | buffer | -1.97 | 0.04 | -3.4 | 163 |
| ss_cold | total (S21) | 17.85 | 3.22 | -6.6 | 16 |
| ss_hot | cg | 6.57 | 3.23 | 11.3 | -180 |
| ss_hot | gain | 5.93 | 1.06 | -4.8 | 6 |
| ss_hot | buffer | -2.28 | 0.07 | -2.1 | 165 |
| ss_hot | total (S21) | 16.25 | 4.36 | -1.9 | 30 |
| ff_cold | cg | 6.32 | 2.55 | 11.0 | -179 |
| ff_cold | gain | 5.89 | 0.87 | -6.6 | 6 |
| ff_cold | buffer | -2.19 | 0.06 | -1.8 | 165 |
| ff_cold | total (S21) | 16.04 | 3.48 | -5.0 | 16 |

At tt the CG block makes 65 % of the excess noise (M1 41 %, L1 12 %, R1 8 %), the gain stage 33 % (M2 13 %, Lh 8 %, M3 7 %) and the buffer 2 %. The split moves by less than 2 % over the corners, and `noise.csv` lists every source. M7, Lch, Lout and Lr add less than 0.1 % each. The operating points, loads and gate dividers are in `devices.csv` and `loads.csv` under `build/budget/`, and `loads.csv` gives the impedance of the choke branch seen from `src` as `sink_ohm`.

We read the budget as follows.

- On the 4 GHz figures and the design currents, every corner meets S21 of at least 7 dB and NF of at most 5 dB, and tt meets 32 mW. IIP3 of at least -5 dBm is met at tt and ss_hot, met at ff_cold by 3 mdB, and missed at ss_cold (-6.63 dBm), so `meets_targets` is "no" at ss_cold alone. These targets are band figures, so this is no verdict on the specification.
- ss_hot has the most NF, because gm falls with temperature. With R2 beside L2 the load rises with R2, so ss_hot (R2 at 1.35 times tt) no longer has the least S21. ff_cold, with R2 at 0.74 times tt, has the least (16.04 dB).
- With R1 at 1044 ohm the CG block gains 6.51 dB at tt.
- With Cc5 at twice Cc2 the aux gate swings as far as the main gate (k_aux 0.774 against k_main 0.782 at tt, `loads.csv`).
- Against the budget of the circuit of 2026-12-24, the buffer loses 2.22 dB at tt rather than 2.72 dB, and its IIP3 referred to the input moved from -1.6 to -2.3 dBm with 18 % less follower current. Its cubic phase moved from -175 to 165 degrees, so it now sits 21 degrees short of opposing that of the gain stage, where it sat within 1 degree before.
- The budget's IIP3 rests on the cubic of the gain stage (expanding, +5 to +6 degrees) against that of the follower (compressing, 163 to 165 degrees) and M1. At tt the gain stage alone gives -5.9 dBm and the follower -2.3 dBm, and the sum gives -3.7 dBm at a phase of 22 degrees.
- M2 at 33 uA/um sits below the zero of its table cubic at tt, ss_cold and ff_cold, so its cubic is small and of the same sign as that of the aux (21.0 mA/V^3 at tt against an aux peak of 291 mA/V^3, `cancellation.csv`). The aux then adds to the stage's cubic rather than cancelling it, 8.3 times M2's own at tt. No aux current cancels M2 at tt, ss_cold or ff_cold. At ss_hot the table cubic of M2 is compressive and 8.7 uA of aux would cancel it.

## Aux current at each corner

The aux cancels the stage's cubic only at the current the trim code sets, so the currents of one aux unit (M5a) and one replica unit (M6a) and the `vb_cas` voltage were taken from the ngspice op described under the comparison below, at trim code 6. The budget prints them with its aux cubic at that current over its value at tt (from the m5 tables) and the gain stage's IIP3 at the operating-point currents.

| corner | aux unit (uA) | replica unit (uA) | aux over replica | budget aux unit (uA) | vb_cas (V) | aux a3 vs tt | gain stage IIP3 at input (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 7.98 | 6.41 | 1.24 | 7.71 | 1.113 | 1.00 | -6.2 |
| ss_cold | 4.58 | 5.50 | 0.83 | 7.79 | 1.040 | 1.23 | -7.3 |
| ss_hot | 5.85 | 5.78 | 1.01 | 7.65 | 1.012 | 0.65 | -4.7 |
| ff_cold | 10.55 | 7.09 | 1.49 | 7.73 | 1.198 | 1.51 | -6.9 |

- The replica unit moves by only -14 % to +11 % over the corners, because the DAC copies the reference. The aux unit moves by -43 % to +32 %, because it has the replica's VGS but sits at the M2 drain voltage, while the diode-connected replica sits at its own VGS. At tt the M2 drain sits at 0.45 V, 0.12 V above the replica. At 1.08 V it falls to 0.33 to 0.34 V, 0.09 V below the replica's 0.42 V at ss_cold and just above its 0.34 V at ss_hot, and the aux loses current. At ff_cold it sits at 0.55 V, 0.23 V above the replica, and the aux runs 49 % above the replica.
- The clamp is off at 1.08 V, where `vb_cas` sits within 10 mV of vddf (1.04 V and 1.01 V). At tt it holds `vb_cas` 41 mV under vddf and at ff_cold 86 mV under, where the aux still runs 24 % and 49 % above the replica.
- In weak inversion the aux cubic scales roughly as the current over (n UT)^3. UT is 21.8 mV at -20 C, 25.9 mV at 27 C and 30.9 mV at 85 C, so at one code the hot corners get less aux cubic for the same current and ss_hot loses on both counts. With n held, the estimate is 0.43 of the tt cubic at ss_hot, 0.96 at ss_cold and 2.2 at ff_cold. The m5 tables, which follow the device from weak into moderate inversion (gm/ID of 25 to 34 /V), give 0.65, 1.23 and 1.51.
- So a code chosen at tt leaves ss_hot under-cancelled. The IIP3 there with the core extracted (-3.14 dBm against +3.23 dBm at tt) is consistent with that reading, as is the block map (`runs/block_map.txt`), in which the gain stage stays compressive at ss_hot. With M2's own cubic as at tt, restoring the tt aux cubic at ss_hot would take about 1.5 times the aux current on the tables, or about 2.3 times on the weak-inversion estimate.
- The budget itself holds the aux unit at 7.65 to 7.79 uA at every corner, because its m5 and m6 tables are taken at the tt drain voltages. Its `cancellation.csv` and corner totals at the design currents therefore leave this corner spread out.

## Budget against the simulation

The simulated S21, S11 and NF, and the schematic IIP3 and cubic phase, are from one schematic run of the present circuit at trim code 6, made on 2026-12-25 on commit 28b22db (no uncommitted change in `circuits/` or `benches/`) with `.venv/bin` on the PATH:

- `signoff sim signoff/lna.toml sparam noise twotone --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 1`. The 4 GHz S21 and S11 and the band edges are read from each corner's `sparam.s2p`, and IIP3 and the cubic phase from the twotone figures.

The IIP3 with the core extracted is that of the sign-off runs of 2026-12-25 at trim code 6 (at tt the trim search, `runs/trim_tt.csv`). The simulated power at tt is the supply current of the op below at 1.2 V. Note that the budget's S21 and S11 are 4 GHz figures, not the band minimum and maximum.

| corner | S21 at 4 GHz, budget / sim (dB) | S21 least in band, sim (dB) | S11 at 4 GHz, budget / sim (dB) | S11 worst in band, sim (dB) | NF, budget / sim (dB) | IIP3, budget / sim / sim with core extracted (dBm) | net cubic phase, budget / sim (deg) | power, budget / sim (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.42 / 15.94 | 10.39 | -14.8 / -14.4 | -9.49 | 3.85 / 4.03 | -3.72 / 1.61 / 3.23 | 22 / 83 | 27.44 / 26.64 |
| ss_cold | 17.85 / 16.05 | 10.09 | -13.2 / -14.0 | -9.43 | 3.22 / 3.61 | -6.63 / 0.66 / -0.48 | 16 / 165 | |
| ss_hot | 16.25 / 14.91 | 9.25 | -15.4 / -14.6 | -9.51 | 4.36 / 4.50 | -1.86 / -2.80 / -3.14 | 30 / 152 | |
| ff_cold | 16.04 / 16.33 | 11.07 | -14.0 / -14.1 | -9.47 | 3.48 / 3.71 | -5.00 / -0.48 / -1.74 | 16 / 9 | |

To separate the bias from the model, `cascade.py` also evaluates the budget at the currents that the circuit carries. These come from an ngspice `op` of the LNA at each corner at trim code 6 on 2026-12-25. The deck is the `run.sp` and `cells.spice` that `signoff sim signoff/lna.toml op --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 1` writes for each corner, with `print` lines added for the `[ids]` of each device, the bias voltages and the node voltages of the table biases. At tt the op draws 22.20 mA from the 1.2 V source.

| corner | M1 (mA) | M2 (mA) | M4 (mA) | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 3.80 | 3.88 | 13.95 | 16.20 | -14.8 | 3.87 | -4.05 |
| ss_cold | 3.40 | 3.36 | 13.04 | 16.34 | -14.0 | 3.43 | -5.64 |
| ss_hot | 4.08 | 3.44 | 12.93 | 15.26 | -14.5 | 4.37 | -1.89 |
| ff_cold | 3.55 | 4.34 | 14.78 | 16.53 | -14.9 | 3.51 | -5.16 |

Where the budget and the simulation disagree, we think the causes are these.

- S21 at 4 GHz is 0.3 dB low to 1.8 dB high at the design currents. The bias explains the spread between corners, because the drawn bias gives M1 3.40 mA at ss_cold and 4.08 mA at ss_hot, M2 only 3.36 to 3.44 mA at the slow corners, and M4 12.9 to 14.8 mA. At the operating-point currents the budget is 0.20 to 0.35 dB high at every corner. On the circuit of 2026-12-24 this gap was 1.1 to 1.3 dB, and we have not traced which of the changes in the load, the sink and the output network closed it. The budget holds vddf and the bias lines at AC ground and takes each table at one VDS, and at 1.08 V the M1 drain sits 0.89 to 0.93 V above its source against the 1.03 V of its table.
- The band minimum of S21 lies 5.3 to 6.0 dB under the simulated 4 GHz figure, at 4.8 GHz at every corner. The budget does not cover the band edges.
- S11 at 4 GHz agrees within 0.8 dB at both sets of currents. The band worst (-9.43 to -9.51 dB) lies at 3.1 GHz at every corner, and the budget does not cover it.
- NF is 0.14 to 0.39 dB low at the design currents and 0.13 to 0.20 dB low at the operating-point currents, so the lower M1 current explains the larger part at ss_cold. We think the rest is the induced gate noise of M1 and M2 and its correlation with the drain noise, which the drain-noise tables do not carry.
- IIP3 is far off at three corners. The budget's net cubic is expanding at every corner (16 to 30 degrees). The simulated one is compressing at ss_cold and ss_hot (165 and 152 degrees), near quadrature at tt (83 degrees, `cubic_sign` +1) and expanding at ff_cold (9 degrees), where the budget has the phase about right. At tt the budget gives -3.72 dBm against +1.61 dBm on the schematic and +3.23 dBm with the core extracted, and at ss_cold -6.63 dBm against +0.66 and -0.48 dBm. Only at ss_hot does it lie within 1 dB of the schematic (-1.86 against -2.80 dBm).
- The block map of the extracted core at tt (`runs/block_map.txt`) puts the gain stage alone at +0.83 dBm and 15 degrees and the buffer at +0.68 dBm and 163 degrees, against -5.9 dBm at 6 degrees and -2.3 dBm at 165 degrees in the budget. The budget thus has the phase of each block nearly right and overstates both cubics, the gain stage's by about 7 dB, and the sum of two nearly opposed cubics then comes out wrong in size and phase. On the circuit of 2026-12-23 an ngspice transient of the gain stage and buffer found the stage with the aux off compressive, and we attributed the gap to second-order products that return through the interstage and the M2 drain node and to the cubic of M3, which the budget leaves out. That transient was not repeated on the present circuit.
- As a result the budget is no guide to the trim code. Over the 16 codes it puts IIP3 at tt highest at code 1 (+2.32 dBm) and then falls to -5.94 dBm at code 15 (`trim.csv`). The trim search with the core extracted (`runs/trim_tt.csv`) rises from -3.27 dBm at code 0 to +3.23 dBm at code 6 and falls to +0.40 dBm at code 15. The two cross between codes 2 and 3 and lie 7.0 dB apart at the committed code.
- The committed code 6 was chosen on the extracted core. The budget does not cover the extracted core, and at code 6 the schematic reads IIP3 at tt 1.6 dB under the extracted core (+1.61 against +3.23 dBm).
- Power at tt is 0.80 mW (3 %) high. The op draws 22.20 mA (26.64 mW at 1.2 V) against the budget's 22.87 mA, since M4 carries 0.55 mA less than its design current and M3 0.11 mA less. The function bench drew about 26.7 mW on the same circuit, in a run with the earlier DAC. The sign-off power row comes from the 4 GHz transient of the function bench.

## Limits

- The tables are taken at the tt drain and bulk voltages. At 1.08 V the M2 drain falls to 0.33 to 0.34 V, which shifts gm and a3 of M2 and M5, and the aux current follows the corner as tabled above rather than the replica.
- The design currents are held at every corner, and the tank, trap and output networks at their drawn values.
- The gain stage cubic counts the gate-side terms of M2 and M5 only, and the cubic of M3 and of the drain nodes is left out.
- The vddf rail, the bias lines, the M3 gate and the M7 gate are taken as AC ground.
- The DAC is taken as ideal (I0 + code x dI), and mismatch between the aux and replica units is not modelled.
- The core is budgeted on its schematic. The extracted core adds its wiring, which the budget does not carry.
- The element sizes follow `circuits/`, but the topology is written into the node equations, so a block that gains or loses an element needs its equations changed.
- The operating-point table is taken at one trim code. If `benches/trim.inc` commits another, the report says so under its last table, and the op must be rerun.

## Run

The budget figures in this note were made on 2026-12-25 by `make budget` at trim code 6, which runs `budget/sweep.py` and `budget/cascade.py` in `.venv`. The two scripts take about 13 s together and rebuild the tables, the CSV files and `cascade.md` under `build/budget/`. Every budget figure is a hand equation on ngspice device tables, not a circuit simulation. The operating-point currents and the table biases come from the ngspice `op` named above, and the simulated figures from the schematic `signoff sim` run named there, all run on 2026-12-25 at trim code 6. The IIP3 figures with the core extracted come from the sign-off runs of the same day.
