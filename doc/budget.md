# Sizing budget

The budget predicts S21, S11, noise figure, IIP3 and supply power of pommel-front at 4 GHz at every corner, and the gain step, noise figure and IIP3 of the low-gain mode at tt, ss_hot and ss_hot_bcs. It is a hand model that solves the small-signal node equations of each block at 4 GHz, with every transistor taken from device tables that ngspice extracts from the IHP SG13G2 models. Its figures are hand equations on these tables and not the result of a circuit simulation. The chain is the input match and the common-gate stage M1, the ripple trap and the gain stage (M2 with the weak-inversion aux M5 under the cascode M3), and the source follower M4 with its sink M7 behind a choke and two high-pass sections into 50 ohm. The CG drain and the gain stage output each carry a low-gain shunt to vss, which `gain_lo` switches on.

The budget describes the circuit in `circuits/` of 2026-12-25, with the cascode gate fed from the `vb_cas` line of the bias block and the low-gain shunts in place. The tables at the top of `budget/cascade.py` read every element size from `circuits/` by instance name (`budget/netlist.py`), so a new size reaches the budget on the next `make budget`. The node equations are written by hand for the present topology, and a renamed or missing element stops the budget rather than being skipped.

| device | drawn | table | design current |
|---|---|---|---|
| M1 | 10 RF devices of 18 um, 2 um fingers (180 um) | m1 | 3.8 mA |
| M2 | 12 RF devices of 10 um (120 um) | m2 | 4.0 mA |
| M3 | 16 RF devices of 10 um (160 um) | m3 | M2 plus M5 |
| M5 | 8 units of 40 um, ng = 8 (320 um) | m5 | from the replica, 61.7 uA (7.71 uA a unit) |
| M6 | as M5, diode-connected | m6 | 49.6 uA at code 6 |
| M4 | 24 RF devices of 30 um (720 um) | m4 | 14.5 mA |
| M7 | w = 1120 um, l = 0.26 um, on its own node `sink` | m7 | 14.5 mA |
| XMLO, one in each shunt | w = 20 um, l = 0.13 um, ng = 4, gate on `gain_lo` | mlo | none |
| DAC input branch | one base unit and the code units | | 74 uA at code 6 |
| bias block and reference | | | 0.28 mA and 0.1 mA |

The passives are those of the schematic. The input match is Cin (cap_cmim 77 x 77 um, 8.9 pF) with Ls (10 nH, 25 ohm series loss). The CG tank is L1 (2.8 nH) beside R1 (rsil 2 x 300 um, 1044 ohm at tt). The ripple trap is Cs (2.9 pF) in series and Lh (3.8 nH) in shunt ahead of Cc2 (2 pF) on the main gate and Cc5 (cap_cmim 52 x 52 um, 4 pF) on the aux gate. The gain stage load is R2 (rsil 2 x 80 um, 282 ohm at tt) beside L2 (4.7 nH), both from vddf to the drain. The follower is coupled through Cc4 (9.4 pF). Its sink M7 sits behind the choke Lch (3 nH) on the node `sink`, which Cx (cap_cmim 82 x 82 um, 10 pF) holds to vss, so the source node `src` sees the choke to an RF-grounded node (72 ohm at 4 GHz) rather than the drain of M7. The output network is Cout (cap_cmim 52 x 52 um, 4 pF) from `src` to `lmatch`, Lout (4 nH) in shunt at `lmatch`, then Cr (cap_cmim 45 x 45 um, 3 pF) to `rfout` and Lr (6 nH) in shunt at `rfout`. Into 50 ohm it presents 35.5 ohm at 4 GHz at `src`. Every coil carries the Q = 10 loss of `lumped_inductor`. The wire loads are the `cparasitic` values of the CG stage and the buffer. The core (M2, M3, M5 and M6) is drawn and extracted, so its schematic carries no wire loads and the budget none either.

Each low-gain shunt is XCLO (cap_cmim 45 x 45 um, 3 pF), XRLO (rppd, 10 um wide) and the switch XMLO in series from the stage output to vss. XRLO is 1.9 um long at the CG drain (56.3 ohm at tt) and 2.6 um long at the gain stage output (74.5 ohm at tt). The switch is 31.1 ohm on at tt and 42.8 ohm at 1.08 V and 85 C, so at tt the shunts load the two nodes with 87 ohm and 106 ohm in low gain. Off, each shunt presents 17 fF (`shunts.csv`).

The design currents are held at every corner, because the bias block copies the reference. The M1 replica in the bias block carries a 129-square rsil in its source (36 times the 25 ohm of Ls), so its VGS copies M1 under the drop of about 0.1 V that M1's current makes in Ls. M7 is 1120 units of the vn reference and sets the follower current. The DAC sums one base unit and one unit a code step, and its output mirror of 16 PMOS units against the 24-unit diode copies 2/3 of the sum into the replica. The budget counts the numbered units in `circuits/trim_dac.spice`, so the power-down device XPOFF beside them is not taken for an output unit. The replica current is then I0 + code x dI with I0 = 8.2 uA and dI = 6.9 uA at tt (`doc/bias.md`), 49.6 uA at the committed code 6. M5 copies the VGS of M6 at a drain about 0.12 V higher at tt, which the tables turn into 7.71 uA a unit. The bias figure includes the vb_cas clamp branch. The whole LNA then draws 22.87 mA.

## Device tables

`budget/sweep.py` writes one deck per table and corner into `build/budget/runs/`, runs ngspice on them one at a time, and writes the tables to `build/budget/`.

- Each table device is one instance as drawn (the same width, fingers and rfmode), so the fixed 40 ohm rgo of each RF instance and the junction areas scale as in the circuit. M7 is a 40 um slice with its 4 um fingers.
- Each table is taken at the drain and bulk bias of its device in the ngspice op of the LNA at tt (see below). The M1 source sits at 0.095 V on the DC loss of Ls, which the m1 table carries as its VSB. The M7 drain sits 0.11 V under the follower source, because the choke's 7.5 ohm of series loss also carries the DC.
- The low-gain switch is tabled as drawn (rfmode = 0), and the budget stops if the two XMLO differ. Its drain sits behind the 3 pF, so it carries no DC and is tabled at VDS = 0. Its table holds only the drain admittance at 4 GHz with the gate, source and bulk at AC ground, Cdd at 100 MHz and the drain noise from `.noise`. At VDS = 0 the device is in equilibrium, so its noise should be 4kT Re(Ydd). The column `noise_vs_thermal` holds the kit's noise over that figure, which is 1.000 with the gate at 0 V and 1.025 to 1.031 with it at vdd.

| table | VDS (V) | VSB (V) |
|---|---|---|
| m1 | 1.03 | 0.095 |
| m2, m5 | 0.45 | 0 |
| m3 | 0.66 | 0.45 |
| m4 | 0.65 | 0.55 |
| m6 | 0.33 | 0 |
| m7 | 0.44 | 0 |
| mlo | 0 | 0 |

- VGS runs from 0 to 1.2 V in 10 mV steps. ID, gm, gds, gmb, vth and sid come from a DC sweep in 2 mV steps with the operating-point variables saved.
- At each point the gate, drain and source are driven in turn with the other terminals at AC ground. The terminal currents give the admittance matrix at 4 GHz (columns `y<terminal><driven>`) and, at 100 MHz, Cgg, Cgd, Cgs, Cdd and Css. The 4 GHz matrix includes rgo and the non-quasi-static channel of the RF model.
- `gamma_sid` is sid/(4kT gm). `gamma_noise` is the drain short-circuit noise from `.noise` at 4 GHz over 4kT gm, which includes the rgo noise. With rfmode = 1 it is 1.29 to 1.42 times `gamma_sid` for M1, M2 and M4 at tt.
- At each table point ID is fitted over VGS +- 60 mV with a polynomial of degree 5. The columns a1, a2 and a3 are its Taylor coefficients.
- `passives.csv` holds R1, R2, a w = 1 um rsil (the gate bias resistors), both rppd of the shunts and a 30 x 30 um cap_cmim at every corner and its temperature. The resistor geometries and their kit devices are read from `circuits/`, as in `budget/cascade.py`. The rppd moves far less with temperature than the rsil (its sheet has a tc1 of 170 ppm/K in the kit, and its contact resistance falls as it warms), so at ss_hot it sits 9 % above tt where the rsil sits 35 % above.
- The tables are taken at the five corners of `signoff/lna.toml`, and ss_hot_bcs shares the ss device models and 85 C with ss_hot.

| corner | rsil vs tt | rppd vs tt | cmim vs tt |
|---|---|---|---|
| tt | 1.000 | 1.000 | 1.000 |
| ss_cold | 0.974 | 1.086 | 1.099 |
| ss_hot | 1.345 | 1.092 | 1.100 |
| ff_cold | 0.736 | 0.912 | 0.900 |
| ss_hot_bcs | 1.016 | 0.914 | 0.901 |

## Block equations

`budget/cascade.py` builds the node admittance matrix of each block at 4 GHz from the passives and the table admittances, and solves it with numpy. A block is solved after the one it drives, so that it sees the input impedance of its load, and the blocks are otherwise taken as unilateral.

- CG stage. Nodes are the source, gate and drain of M1. The source network is the 50 ohm source behind Cin, Ls and the wiring. The gate is held by Cg, the wiring and the 140 ohm bias resistor, so the Cgs current lifts it a little. The drain carries R1, L1, the wiring, the first shunt and the input impedance of the ripple trap.
- Gain stage. Nodes are the trap node, both gates, the node between M2 and M3, and the output. The gates carry their bias resistors (4.8 kohm and 19 kohm at tt) and the substrate capacitance of their rsil (49 fF and 196 fF), which the kit places at each end. The load is R2 beside L2, with the 9 fF of the R2 end at the drain, the second shunt and the follower input. The M3 gate is held at AC ground by Ccas, so `vb_cas` enters the budget only through the table VDS of M2 and M5.
- Low-gain shunts. Each adds two nodes to its block, one on each side of XRLO. XCLO, XRLO and the switch's drain admittance from the mlo table lie in series to vss, with the substrate capacitance of the rppd at both ends (the kit gives rppd the area and edge capacitance of rsil). The switch gate is at 0 V in high gain and at the corner's vdd in low gain, and the trim code and the design currents are the same in both.
- Buffer. Nodes are the gate, source and drain of M4, the sink node, `lmatch` and the output. The M4 gate carries its 10 kohm bias resistor and its rsil capacitance (98 fF). M7 loads only the sink node, which Lch ties to the source and Cx holds to vss. The load is Cout, Lout, Cr and Lr into 50 ohm. The M4 drain is the vdd pin, held by the on-chip 3 ohm and 38 pF and fed through the 0.5 nH and 0.2 ohm of the RF benches.
- Noise. Each source is injected as a current at its nodes: the channel noise of every device, the thermal noise of every resistor and of every coil's series loss, at the corner temperature. Each switch injects the drain noise of its table. The sources of the shunts are named Rlo1 and Mlo1 at the CG drain and Rlo2 and Mlo2 at the gain stage output. Each output density is referred to the source EMF through the signal gain and divided by 4kT0 Rs with T0 = 290 K. The load is noiseless, as in the noise bench.
- Linearity of M1 and M4. Each sees an impedance in its source, so its second-order current returns as third order. The input-referred cubic is epsilon A |A|^2/a1, with A = 1/(1 + a1 Z(f)) and epsilon = a3 - (2/3) a2^2 [2 Z(beat)/(1 + a1 Z(beat)) + Z(2f)/(1 + a1 Z(2f))] for a 20 MHz beat. Z is the source network apart from the channel, with the table capacitances off the carrier. At the beat the follower source is set by gds4, gmb4 and, through the choke, gds7 and Cx, because Cout blocks the load. At twice the carrier Cx shorts the sink node, so M7 is hidden behind the 150 ohm of the choke.
- Linearity of the gain stage. The cubic is that of M2 and M5 at their gates, k^3 a3 for each with k the complex gate voltage per volt at the CG drain. Each cubic is delayed like its channel current, which is its 4 GHz forward admittance without the Cgd feedthrough.
- Cascade. S21 = 2 Vout/Es for 50 ohm at both ports. Each block's cubic is referred to the source EMF through the gain ahead of it and the cubics are summed with their phases, because the gain stage and the follower oppose each other. The phase of the sum is printed on the total row of the block shares, and the in-phase sum is kept as the bound `iip3_bound_dbm`. Power is VDD times the supply current.

We use `gamma_noise`, because the specification takes its noise figure from `.noise` on the same rfmode = 1 devices. The noise figure with `gamma_sid` is given alongside as `nf_sid_db`.

The trim code is read from the `.param trim_code=` line of `benches/trim.inc`, and the budget stops if that line is missing.

## Results

The tables below were printed by `make budget` on 2026-12-25 at trim code 6. Against the budget of the circuit without the low-gain shunts, the off shunts cost 0.14 to 0.18 dB of S21 at 4 GHz and 0.16 to 0.33 dB of IIP3, mostly in the gain stage (0.24 dB of its gain at tt), whose output they detune.

| corner | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | NF with gamma_sid (dB) | IIP3 (dBm) | IIP3 bound (dBm) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 16.27 | -15.3 | 3.84 | 3.45 | -3.95 | -7.59 | 27.44 |
| ss_cold | 17.67 | -13.5 | 3.20 | 2.85 | -6.80 | -9.53 | 24.70 |
| ss_hot | 16.11 | -16.0 | 4.34 | 3.94 | -2.19 | -6.74 | 24.69 |
| ff_cold | 15.88 | -14.4 | 3.47 | 3.10 | -5.16 | -7.92 | 30.18 |
| ss_hot_bcs | 15.32 | -15.9 | 4.57 | 4.16 | -1.46 | -5.88 | 24.69 |

The block shares give the voltage gain of each block, the rise in noise figure it causes, and its IIP3 and cubic phase referred to the LNA input. The total row holds S21, the noise figure, IIP3 and the phase of the summed cubic.

| corner | block | gain (dB) | NF share (dB) | IIP3 at input (dBm) | cubic phase (deg) |
|---|---|---|---|---|---|
| tt | cg | 6.61 | 2.85 | 11.2 | -180 |
| tt | gain | 5.86 | 0.93 | -6.0 | 6 |
| tt | buffer | -2.22 | 0.06 | -2.2 | 165 |
| tt | total (S21) | 16.27 | 3.84 | -4.0 | 20 |
| ss_cold | cg | 6.90 | 2.38 | 10.8 | -179 |
| ss_cold | gain | 6.72 | 0.78 | -8.3 | 5 |
| ss_cold | buffer | -1.97 | 0.04 | -3.3 | 163 |
| ss_cold | total (S21) | 17.67 | 3.20 | -6.8 | 15 |
| ss_hot | cg | 6.70 | 3.23 | 11.3 | -180 |
| ss_hot | gain | 5.66 | 1.04 | -4.9 | 6 |
| ss_hot | buffer | -2.28 | 0.07 | -2.0 | 165 |
| ss_hot | total (S21) | 16.11 | 4.34 | -2.2 | 27 |
| ff_cold | cg | 6.38 | 2.56 | 11.0 | -179 |
| ff_cold | gain | 5.67 | 0.85 | -6.7 | 6 |
| ff_cold | buffer | -2.19 | 0.06 | -1.6 | 165 |
| ff_cold | total (S21) | 15.88 | 3.47 | -5.2 | 15 |
| ss_hot_bcs | cg | 6.29 | 3.38 | 11.3 | -179 |
| ss_hot_bcs | gain | 5.40 | 1.11 | -4.1 | 6 |
| ss_hot_bcs | buffer | -2.38 | 0.08 | -0.9 | 166 |
| ss_hot_bcs | total (S21) | 15.32 | 4.57 | -1.5 | 24 |

At tt the CG block makes 65 % of the excess noise (M1 42 %, L1 12 %, R1 8 %), the gain stage 32 % (M2 12 %, Lh 9 %, M3 7 %) and the buffer 2 %. The split moves by 2 % at most over the corners, and `noise.csv` lists every source. M7, Lch, Lout, Lr and the off shunts add 0.1 % or less each. The operating points, loads and gate dividers are in `devices.csv` and `loads.csv` under `build/budget/`, and `loads.csv` gives the impedance of the choke branch seen from `src` as `sink_ohm`.

We read the budget as follows.

- On the 4 GHz figures and the design currents, every corner meets S21 of at least 7 dB and NF of at most 5 dB, and tt meets 32 mW. IIP3 of at least -5 dBm is met at tt, ss_hot and ss_hot_bcs and missed at ss_cold (-6.80 dBm) and ff_cold (-5.16 dBm), so `meets_targets` is "no" at those two. These targets are band figures, so this is no verdict on the specification.
- ss_hot_bcs has the most NF (4.57 dB) and ss_hot the next (4.34 dB), because gm falls with temperature. At ss_hot_bcs the low-corner R1 (1061 ohm against 1405 ohm at ss_hot) also lowers the CG gain to 6.29 dB, so the gain stage counts for more.
- With R2 beside L2 the load rises with R2, so ss_hot (R2 at 1.35 times tt) does not have the least S21. ss_hot_bcs, with slow devices and R2 at 1.02 times tt, has the least (15.32 dB), and ff_cold, with R2 at 0.74 times tt, the next (15.88 dB).
- With R1 at 1044 ohm the CG block gains 6.61 dB at tt.
- With Cc5 at twice Cc2 the aux gate swings as far as the main gate (k_aux 0.774 against k_main 0.782 at tt, `loads.csv`).
- Against the budget of the circuit of 2026-12-24, the buffer loses 2.22 dB at tt rather than 2.72 dB, and its IIP3 referred to the input moved from -1.6 to -2.2 dBm with 18 % less follower current. Its cubic phase moved from -175 to 165 degrees, so it now sits 21 degrees short of opposing that of the gain stage, where it sat within 1 degree before.
- The budget's IIP3 rests on the cubic of the gain stage (expanding, +5 to +6 degrees) against that of the follower (compressing, 163 to 166 degrees) and M1. At tt the gain stage alone gives -6.0 dBm and the follower -2.2 dBm, and the sum gives -4.0 dBm at a phase of 20 degrees.
- M2 at 33 uA/um sits below the zero of its table cubic at tt, ss_cold and ff_cold, so its cubic is small and of the same sign as that of the aux (21.0 mA/V^3 at tt against an aux peak of 291 mA/V^3, `cancellation.csv`). The aux then adds to the stage's cubic rather than cancelling it, 8.3 times M2's own at tt. No aux current cancels M2 at tt, ss_cold or ff_cold. At ss_hot and ss_hot_bcs the table cubic of M2 is compressive and 8.7 uA of aux would cancel it.

## Aux current at each corner

The aux cancels the stage's cubic only at the current the trim code sets, so the currents of one aux unit (M5a) and one replica unit (M6a) and the `vb_cas` voltage were taken from the ngspice op described under the comparison below, at trim code 6. The op was not run at ss_hot_bcs, so this table and the one at the operating-point currents hold four corners. The budget prints them with its aux cubic at that current over its value at tt (from the m5 tables) and the gain stage's IIP3 at the operating-point currents.

| corner | aux unit (uA) | replica unit (uA) | aux over replica | budget aux unit (uA) | vb_cas (V) | aux a3 vs tt | gain stage IIP3 at input (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 7.98 | 6.41 | 1.24 | 7.71 | 1.113 | 1.00 | -6.3 |
| ss_cold | 4.58 | 5.50 | 0.83 | 7.79 | 1.040 | 1.23 | -7.4 |
| ss_hot | 5.85 | 5.78 | 1.01 | 7.65 | 1.012 | 0.65 | -4.8 |
| ff_cold | 10.55 | 7.09 | 1.49 | 7.73 | 1.198 | 1.51 | -6.9 |

- The replica unit moves by only -14 % to +11 % over the corners, because the DAC copies the reference. The aux unit moves by -43 % to +32 %, because it has the replica's VGS but sits at the M2 drain voltage, while the diode-connected replica sits at its own VGS. At tt the M2 drain sits at 0.45 V, 0.12 V above the replica. At 1.08 V it falls to 0.33 to 0.34 V, 0.09 V below the replica's 0.42 V at ss_cold and just above its 0.34 V at ss_hot, and the aux loses current. At ff_cold it sits at 0.55 V, 0.23 V above the replica, and the aux runs 49 % above the replica.
- The clamp is off at 1.08 V, where `vb_cas` sits within 10 mV of vddf (1.04 V and 1.01 V). At tt it holds `vb_cas` 41 mV under vddf and at ff_cold 86 mV under, where the aux still runs 24 % and 49 % above the replica.
- In weak inversion the aux cubic scales roughly as the current over (n UT)^3. UT is 21.8 mV at -20 C, 25.9 mV at 27 C and 30.9 mV at 85 C, so at one code the hot corners get less aux cubic for the same current and ss_hot loses on both counts. With n held, the estimate is 0.43 of the tt cubic at ss_hot, 0.96 at ss_cold and 2.2 at ff_cold. The m5 tables, which follow the device from weak into moderate inversion (gm/ID of 25 to 34 /V), give 0.65, 1.23 and 1.51.
- So a code chosen at tt leaves ss_hot under-cancelled. The IIP3 there with the core extracted in the sign-off run of commit 6ce3630 (-3.14 dBm against +3.23 dBm at tt) is consistent with that reading, as is the block map (`runs/block_map.txt`), in which the gain stage stays compressive at ss_hot. With M2's own cubic as at tt, restoring the tt aux cubic at ss_hot would take about 1.5 times the aux current on the tables, or about 2.3 times on the weak-inversion estimate.
- The budget itself holds the aux unit at 7.65 to 7.79 uA at every corner, because its m5 and m6 tables are taken at the tt drain voltages. Its `cancellation.csv` and corner totals at the design currents therefore leave this corner spread out.

## Budget against the simulation

The simulated figures in high gain are from runs of the present circuit at trim code 6, made on 2026-12-25 on commit 2ab6a6d with the low-gain and power-down modes uncommitted in `circuits/`, `benches/`, `measure/` and `signoff/`, and with `.venv/bin` on the PATH:

- `signoff sim signoff/lna.toml sparam noise --corner C --samples 0 --schematic -j 1` at the five corners. The 4 GHz S21 and S11 and the band edges are read from each corner's `sparam.s2p`.
- `signoff sim signoff/lna.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs --samples 0 -j 1 --at gain_lo=0 --at tone_dbm=-30`, once with `--schematic` and once with the core extracted, for IIP3 and the schematic cubic phase.

The simulated power at tt is the supply current of the op below at 1.2 V. Note that the budget's S21 and S11 are 4 GHz figures, not the band minimum and maximum.

| corner | S21 at 4 GHz, budget / sim (dB) | S21 least in band, sim (dB) | S11 at 4 GHz, budget / sim (dB) | S11 worst in band, sim (dB) | NF, budget / sim (dB) | IIP3, budget / sim / sim with core extracted (dBm) | net cubic phase, budget / sim (deg) | power, budget / sim (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.27 / 15.75 | 9.74 | -15.3 / -14.9 | -9.55 | 3.84 / 4.02 | -3.95 / 1.12 / 2.52 | 20 / 79 | 27.44 / 26.64 |
| ss_cold | 17.67 / 15.62 | 9.25 | -13.5 / -14.6 | -9.65 | 3.20 / 3.63 | -6.80 / 0.82 / 0.14 | 15 / 152 | |
| ss_hot | 16.11 / 14.55 | 8.43 | -16.0 / -15.4 | -9.71 | 4.34 / 4.52 | -2.19 / -2.69 / -3.00 | 27 / 146 | |
| ff_cold | 15.88 / 16.21 | 10.50 | -14.4 / -14.4 | -9.49 | 3.47 / 3.69 | -5.16 / -0.56 / -1.78 | 15 / 11 | |
| ss_hot_bcs | 15.32 / 13.48 | 8.38 | -15.9 / -16.4 | -10.76 | 4.57 / 4.92 | -1.46 / -1.08 / -1.24 | 24 / 146 | |

To separate the bias from the model, `cascade.py` also evaluates the budget at the currents that the circuit carries. These come from an ngspice `op` of the LNA at each corner at trim code 6 on 2026-12-25, run on the circuit before the low-gain and power-down modes and not repeated since. The deck is the `run.sp` and `cells.spice` that `signoff sim signoff/lna.toml op --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 1` writes for each corner, with `print` lines added for the `[ids]` of each device, the bias voltages and the node voltages of the table biases. At tt the op draws 22.20 mA from the 1.2 V source.

| corner | M1 (mA) | M2 (mA) | M4 (mA) | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 3.80 | 3.88 | 13.95 | 16.05 | -15.3 | 3.85 | -4.28 |
| ss_cold | 3.40 | 3.36 | 13.04 | 16.18 | -14.4 | 3.41 | -5.83 |
| ss_hot | 4.08 | 3.44 | 12.93 | 15.13 | -15.0 | 4.34 | -2.22 |
| ff_cold | 3.55 | 4.34 | 14.78 | 16.37 | -15.3 | 3.50 | -5.32 |

Where the budget and the simulation disagree, we think the causes are these.

- S21 at 4 GHz is 0.3 dB low to 2.1 dB high at the design currents. The bias explains most of the spread between corners, because the drawn bias gives M1 3.40 mA at ss_cold and 4.08 mA at ss_hot, M2 only 3.36 to 3.44 mA at the slow corners, and M4 12.9 to 14.8 mA. At the operating-point currents the budget is 0.16 to 0.58 dB high. Against the schematic run of commit 28b22db, before the modes, the simulated S21 at 4 GHz fell by 0.12 to 0.43 dB (most at ss_cold), and that gap was 0.20 to 0.35 dB. We have not traced how much of the fall comes from the bias, whose op was not repeated. The budget holds vddf and the bias lines at AC ground and takes each table at one VDS, and at 1.08 V the M1 drain sits 0.89 to 0.93 V above its source against the 1.03 V of its table.
- The band minimum of S21 lies 5.1 to 6.4 dB under the simulated 4 GHz figure, at 4.8 GHz at every corner. The budget does not cover the band edges.
- S11 at 4 GHz agrees within 1.1 dB at the design currents and within 0.9 dB at the operating-point currents. The band worst (-9.49 to -10.76 dB) lies at 3.1 GHz at every corner, and the budget does not cover it.
- NF is 0.18 to 0.43 dB low at the design currents and 0.17 to 0.22 dB low at the operating-point currents, so the lower M1 current explains the larger part at ss_cold. We think the rest is the induced gate noise of M1 and M2 and its correlation with the drain noise, which the drain-noise tables do not carry.
- IIP3 is far off at tt, ss_cold and ff_cold. The budget's net cubic is expanding at every corner (15 to 27 degrees). The simulated one is compressing at ss_cold, ss_hot and ss_hot_bcs (146 to 152 degrees), near quadrature at tt (79 degrees, `cubic_sign` +1) and expanding at ff_cold (11 degrees), where the budget has the phase about right. At tt the budget gives -3.95 dBm against +1.12 dBm on the schematic and +2.52 dBm with the core extracted, and at ss_cold -6.80 dBm against +0.82 and +0.14 dBm. It lies within 1 dB of the schematic only at ss_hot (-2.19 against -2.69 dBm) and ss_hot_bcs (-1.46 against -1.08 dBm), on the wrong phase.
- The block map of the extracted core (`runs/block_map.txt`, circuit before the low-gain shunts) puts the gain stage alone at +0.83 dBm and 15 degrees at tt and the buffer at +0.68 dBm and 163 degrees, against -6.0 dBm at 6 degrees and -2.2 dBm at 165 degrees in the budget. From its cubics, the gain stage alone is -1.9 dBm at ss_hot and +0.2 dBm at ss_hot_bcs, against -4.9 and -4.1 dBm in the budget. The budget thus has the phase of each block nearly right and overstates both cubics, the gain stage's by 3.0 to 6.8 dB, and the sum of two nearly opposed cubics then comes out wrong in size and phase. On the circuit of 2026-12-23 an ngspice transient of the gain stage and buffer found the stage with the aux off compressive, and we attributed the gap to second-order products that return through the interstage and the M2 drain node and to the cubic of M3, which the budget leaves out. That transient was not repeated on the present circuit.
- As a result the budget is no guide to the trim code. Over the 16 codes it puts IIP3 at tt highest at code 1 (+2.37 dBm) and then falls to -6.12 dBm at code 15 (`trim.csv`). The trim search with the core extracted (`runs/trim_tt.csv`, circuit before the modes) rises from -3.27 dBm at code 0 to +3.23 dBm at code 6 and falls to +0.40 dBm at code 15. The two cross between codes 2 and 3 and lie 7.2 dB apart at the committed code.
- The committed code 6 was chosen on the extracted core. The budget does not cover the extracted core, and at code 6 the schematic reads IIP3 at tt 1.4 dB under the extracted core (+1.12 against +2.52 dBm).
- Power at tt is 0.80 mW (3 %) high. The op draws 22.20 mA (26.64 mW at 1.2 V) against the budget's 22.87 mA, since M4 carries 0.55 mA less than its design current and M3 0.11 mA less. The function bench drew about 26.7 mW on the same circuit, in a run with the earlier DAC. The sign-off power row comes from the 4 GHz transient of the function bench.

## Low gain

With `gain_lo` high the two switches are on, and the shunts load the CG drain with 87 ohm and the gain stage output with 106 ohm at tt. The budget solves the same node equations with the mlo tables at VGS = vdd, at the design currents and with the trim code held at 6. It gives the low-gain figures at tt, ss_hot and ss_hot_bcs, and `low_gain.csv` prints them beside the simulated ones. The schematic figures come from runs made on 2026-12-25 on commit 2ab6a6d with the modes uncommitted, before the noise source went to 290 K (`doc/failures/noise_source_temperature.md`), so their NF reads about 0.07 dB high. The extracted-core figures come from the clean-clone sign-off run of 2026-12-25 on commit dab2154. The schematic runs were:

- `signoff sim signoff/lna.toml sparam noise --corner tt,ss_hot,ss_hot_bcs --samples 0 -j 1`, for `s21_lo_4g_db`, `s21_step_db` and `nf_db` at `gain_lo=1`.
- `signoff sim signoff/lna.toml twotone --corner tt,ss_hot,ss_hot_bcs --samples 0 -j 1 --at gain_lo=1 --at tone_dbm=-20`, for `iip3_dbm`.

The budget's IIP3 is the intercept of its third-order terms and does not depend on the level, while the simulation runs the two-tone at -20 dBm a tone.

| corner | S21 at 4 GHz, budget / schematic / core extracted (dB) | gain step at 4 GHz (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | 3.71 / 3.45 / 4.08 | 12.55 / 12.30 / 12.64 | 7.81 / 7.91 / 7.53 | 4.41 / 8.79 / 7.82 |
| ss_hot | 4.95 / 3.66 / 4.26 | 11.17 / 10.88 / 11.18 | 7.99 / 8.33 / 7.97 | 5.28 / 6.15 / 6.02 |
| ss_hot_bcs | 3.36 / 1.87 / 2.42 | 11.96 / 11.61 / 11.83 | 8.64 / 9.20 / 8.85 | 6.28 / 7.24 / 6.97 |

| corner | CG gain, high / low (dB) | gain stage gain, high / low (dB) | IIP3 at input, CG / gain stage / follower (dBm) | net cubic phase (deg) |
|---|---|---|---|---|
| tt | 6.61 / -2.25 | 5.86 / 2.16 | 11.2 / 2.8 / 10.4 | 13 |
| ss_hot | 6.70 / -1.37 | 5.66 / 2.57 | 11.3 / 3.2 / 9.2 | 17 |
| ss_hot_bcs | 6.29 / -1.98 | 5.40 / 1.70 | 11.3 / 4.2 / 11.0 | 15 |

The step is 8.1 to 8.9 dB in the CG block and 3.1 to 3.7 dB in the gain stage, and the follower's gain does not change. The budget's step lies within 0.35 dB of both simulations at the three corners, and its NF lies 0.10 to 0.56 dB under the schematic and within 0.28 dB of the extracted core.

Where the low-gain noise comes from (`low_noise.csv`, noise factors referred to the source):

- At tt the excess noise factor rises from 1.42 to 5.04, and NF from 3.84 to 7.81 dB. The shunts make 1.80 of it (36 %): Rlo1 0.85, Mlo1 0.48, Rlo2 0.33 and Mlo2 0.14. Off, they make 0.001.
- A noise current at the CG drain sees the same load as the signal current of M1, so the shunt lowers both alike and the sources of the CG block keep their noise factor (M1 0.59, L1 0.17, R1 0.11). The CG shunt then adds what any resistor at that node adds, 12 times the share of R1 for 87 ohm against 1044 ohm.
- Every source behind the CG drain grows by about the CG gain that the shunt takes away. M2 and M5 grow by 8.4 dB, so M2 (1.21, 24 % of the excess) becomes the largest single source. R2 and L2 grow by 9.3 dB, M3 by 4.5 dB, and the follower M4 by 10.7 dB (0.38, 7.5 %), because both shunts lie ahead of it. Lh, Rb and Ra move by less than 2 dB.
- The switch on-resistance rises from 31 to 43 ohm at 1.08 V and 85 C, while the rppd moves by +9 % at ss_hot and -9 % at ss_hot_bcs. The shunts make 1.84 of 5.30 at ss_hot and 2.16 of 6.31 at ss_hot_bcs, where the low-corner R1 also costs CG gain ahead of M2.

Where the low-gain IIP3 comes from:

- The cubic of the gain stage per volt at the CG drain is the same in both gains in the budget, because it counts only the gate-side terms of M2 and M5. Referred to the input it rises by the CG gain that the shunt takes away, from -6.0 to +2.8 dBm at tt, and it sets the budget's low-gain IIP3 at every corner.
- The follower's share rises by the whole step, from -2.2 to +10.4 dBm at tt. The CG's own cubic (+11.2 dBm) comes from its source side and does not move. Both sit nearly opposite the gain stage (-180 and 165 degrees against 6 degrees), so together they raise the sum 1.6 dB above the gain stage alone at tt, to +4.4 dBm at 13 degrees.
- The simulation's low-gain cubic is near quadrature at tt (81 degrees on the schematic, 77 degrees with the core extracted) and compressive at ss_hot and ss_hot_bcs (133 to 145 degrees). The budget's stays expanding (13 to 17 degrees), as it does in high gain.

The budget misses the simulation by more than 1 dB in two figures.

- IIP3 at tt is 4.4 dB under the schematic and 3.4 dB under the extracted core. In low gain the budget's IIP3 is nearly that of its gain stage alone, and the block map above finds the budget's gain stage cubic 6.8 dB too strong at tt, against 3.0 and 4.3 dB at ss_hot and ss_hot_bcs. At the hot corners the budget lands within 1 dB of both simulations, but on the wrong phase, so we read that agreement as chance rather than as a check of the gain stage.
- S21 in low gain is 1.28 dB over the schematic at ss_hot and 1.49 dB at ss_hot_bcs (0.69 and 0.94 dB over the extracted core). This is the high-gain S21 miss at the design currents carried through, since the high-gain budget is 1.56 and 1.84 dB over the schematic there, and the step itself agrees within 0.35 dB.

## Limits

- The tables are taken at the tt drain and bulk voltages. At 1.08 V the M2 drain falls to 0.33 to 0.34 V, which shifts gm and a3 of M2 and M5, and the aux current follows the corner as tabled above rather than the replica.
- The design currents are held at every corner, and the tank, trap and output networks at their drawn values.
- The gain stage cubic counts the gate-side terms of M2 and M5 only, and the cubic of M3 and of the drain nodes is left out.
- The vddf rail, the bias lines, the M3 gate and the M7 gate are taken as AC ground.
- The DAC is taken as ideal (I0 + code x dI), and mismatch between the aux and replica units is not modelled.
- The core is budgeted on its schematic. The extracted core adds its wiring, which the budget does not carry.
- The element sizes follow `circuits/`, but the topology is written into the node equations, so a block that gains or loses an element needs its equations changed.
- The operating-point table is taken at one trim code. If `benches/trim.inc` commits another, the report says so under its last table, and the op must be rerun. The simulated low-gain figures in `budget/cascade.py` carry their trim code in the same way.
- The switches are taken as linear, so their own distortion in low gain is left out, as is any nonlinearity of the rppd.

## Run

The budget figures in this note were made on 2026-12-25 by `make budget` at trim code 6 on commit 2ab6a6d with the modes uncommitted, which runs `budget/sweep.py` and `budget/cascade.py` in `.venv`. The two scripts take about 25 s together and rebuild the tables, the CSV files and `cascade.md` under `build/budget/`. Every budget figure is a hand equation on ngspice device tables, not a circuit simulation. The operating-point currents and the table biases come from the ngspice `op` named above, run on the circuit before the modes. The simulated figures in both gains come from the `signoff sim` runs named under their tables, on the schematic and with the core extracted, all run on 2026-12-25 at trim code 6.
