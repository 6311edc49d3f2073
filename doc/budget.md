# Sizing budget

The budget predicts S21, S11, noise figure, IIP3 and supply power of pommel-front at 4 GHz at every corner. It is a hand model that solves the small-signal node equations of each block at 4 GHz, with every transistor taken from device tables that ngspice extracts from the IHP SG13G2 models. Its figures are hand equations on these tables and not the result of a circuit simulation. The chain is the input match and the common-gate stage M1, the ripple trap and the gain stage (M2 with the weak-inversion aux M5 under the cascode M3), and the source follower M4 with its sink M7 and the L-match to 50 ohm.

The budget is taken on the circuit of commit 75aa7cb, which the sign-off run of 2026-12-23 simulated. Its block values sit in a table at the top of `budget/cascade.py`.

| device | drawn | table | design current |
|---|---|---|---|
| M1 | 10 RF devices of 18 um, 2 um fingers (180 um) | m1 | 3.8 mA |
| M2 | 12 RF devices of 10 um (120 um) | m2 | 4.0 mA |
| M3 | 16 RF devices of 10 um (160 um) | m3 | M2 plus M5 |
| M5 | 8 units of 40 um, ng = 8 (320 um) | m5 | from the replica, 114.5 uA |
| M6 | as M5, diode-connected | m6 | 93 uA at code 6 |
| M4 | 24 RF devices of 30 um (720 um) | m4 | 15 mA |
| M7 | w = 1160 um, l = 0.26 um | m7 | 15 mA |
| DAC input branch | 16 units at code 6 | | 0.16 mA |
| bias block and reference | | | 0.27 mA and 0.1 mA |

The passives are those of the schematic. The input match is Cin (cap_cmim 77 x 77 um, 8.9 pF) with Ls (10 nH, 25 ohm series loss). The CG tank is L1 (2.8 nH) beside R1 (rsil 2 x 200 um, 698 ohm at tt). The ripple trap is Cs (2.9 pF) in series and Lh (3.8 nH) in shunt ahead of Cc2 and Cc5 (2 pF each). The gain stage load is R2 (rsil 4 x 22 um, 40.6 ohm at tt with its contacts) in series with L2 (3.7 nH). The follower is coupled through Cc4 (9.4 pF) and drives the L-match of Cout (1.6 pF) and Lout (2 nH), which presents 25.2 ohm at 4 GHz. Every coil carries the Q = 10 loss of `lumped_inductor`, and the wire loads are the `cparasitic` values of the cells.

The design currents are held at every corner, because the bias block copies the reference. The M1 replica in the bias block carries a 129-square rsil in its source (36 times the 25 ohm of Ls), so its VGS copies M1 under the drop of about 0.1 V that M1's current makes in Ls. The bias testbench (`benches/bias_dc.sp`) gives 3.79 mA in M1 at tt. The replica current is I0 + code x dI of the DAC, with I0 = 60 uA and dI = 5.5 uA, so it is 93 uA at the committed code 6. M5 copies the VGS of M6 at a drain 0.12 V higher, which the tables turn into 14.3 uA a unit. The whole LNA then draws 23.54 mA.

## Device tables

`budget/sweep.py` writes one deck per table and corner into `build/budget/runs/`, runs ngspice on at most two at once, and writes the tables to `build/budget/`.

- Each table device is one instance as drawn (the same width, fingers and rfmode), so the fixed 40 ohm rgo of each RF instance and the junction areas scale as in the circuit. M7 is a 40 um slice with its 4 um fingers.
- Each table is taken at the drain and bulk bias of its device in the ngspice op of the LNA at tt (see below). The M1 source sits at 0.095 V on the DC loss of Ls, which the m1 table carries as its VSB.

| table | VDS (V) | VSB (V) |
|---|---|---|
| m1 | 1.03 | 0.095 |
| m2, m5 | 0.47 | 0 |
| m3 | 0.48 | 0.47 |
| m4 | 0.65 | 0.54 |
| m6 | 0.35 | 0 |
| m7 | 0.54 | 0 |

- VGS runs from 0 to 1.2 V in 10 mV steps. ID, gm, gds, gmb, vth and sid come from a DC sweep in 2 mV steps with the operating-point variables saved.
- At each point the gate, drain and source are driven in turn with the other terminals at AC ground. The terminal currents give the admittance matrix at 4 GHz (columns `y<terminal><driven>`) and, at 100 MHz, Cgg, Cgd, Cgs, Cdd and Css. The 4 GHz matrix includes rgo and the non-quasi-static channel of the RF model.
- `gamma_sid` is sid/(4kT gm). `gamma_noise` is the drain short-circuit noise from `.noise` at 4 GHz over 4kT gm, which includes the rgo noise. With rfmode = 1 it is 1.29 to 1.44 times `gamma_sid` for M1, M2 and M4 at tt.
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
- Gain stage. Nodes are the trap node, both gates, the node between M2 and M3, and the output. The gates carry their bias resistors (4.8 kohm and 19 kohm at tt) and the substrate capacitance of their rsil (49 fF and 196 fF), which the kit places at each end. The load is R2 and L2 with the wiring and the follower input.
- Buffer. Nodes are the gate, source and drain of M4 and the output. The M4 gate carries its 10 kohm bias resistor and its rsil capacitance (98 fF). The drain is the vdd pin, held by the on-chip 3 ohm and 38 pF and fed through the 0.5 nH and 0.2 ohm of the RF benches. Its swing is about a tenth of the gate swing and adds to Cgd4.
- Noise. Each source is injected as a current at its nodes: the channel noise of every device, the thermal noise of every resistor and of every coil's series loss, at the corner temperature. Each output density is referred to the source EMF through the signal gain and divided by 4kT0 Rs with T0 = 290 K. The load is noiseless, as in the noise bench.
- Linearity of M1 and M4. Each sees an impedance in its source, so its second-order current returns as third order. The input-referred cubic is epsilon A |A|^2/a1, with A = 1/(1 + a1 Z(f)) and epsilon = a3 - (2/3) a2^2 [2 Z(beat)/(1 + a1 Z(beat)) + Z(2f)/(1 + a1 Z(2f))] for a 20 MHz beat. Z is the source network apart from the channel, with the table capacitances off the carrier. At the beat the follower source is set by gds4, gmb4 and gds7 alone, because Cout blocks the load.
- Linearity of the gain stage. The cubic is that of M2 and M5 at their gates, k^3 a3 for each with k the complex gate voltage per volt at the CG drain. Each cubic is delayed like its channel current, which is its 4 GHz forward admittance without the Cgd feedthrough.
- Cascade. S21 = 2 Vout/Es for 50 ohm at both ports. Each block's cubic is referred to the source EMF through the gain ahead of it and the cubics are summed with their phases, because the gain stage and the follower oppose each other. The in-phase sum is kept as the bound `iip3_bound_dbm`. Power is VDD times the supply current.

We use `gamma_noise`, because the specification takes its noise figure from `.noise` on the same rfmode = 1 devices. The noise figure with `gamma_sid` is given alongside as `nf_sid_db`.

## Results

| corner | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | NF with gamma_sid (dB) | IIP3 (dBm) | IIP3 bound (dBm) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 15.84 | -13.4 | 4.09 | 3.71 | -0.79 | -7.27 | 28.25 |
| ss_cold | 17.52 | -12.1 | 3.41 | 3.06 | -3.48 | -8.75 | 25.42 |
| ss_hot | 14.91 | -14.1 | 4.62 | 4.22 | -0.48 | -6.36 | 25.42 |
| ff_cold | 16.22 | -12.5 | 3.73 | 3.35 | -0.49 | -7.50 | 31.07 |

The block shares give the voltage gain of each block, the rise in noise figure it causes, and its IIP3 and cubic phase referred to the LNA input.

| corner | block | gain (dB) | NF share (dB) | IIP3 at input (dBm) | cubic phase (deg) |
|---|---|---|---|---|---|
| tt | cg | 5.62 | 2.97 | 11.2 | -180 |
| tt | gain | 5.84 | 0.98 | -5.1 | 7 |
| tt | buffer | -1.65 | 0.14 | -3.0 | -173 |
| ss_cold | cg | 5.97 | 2.49 | 10.8 | -179 |
| ss_cold | gain | 6.85 | 0.82 | -6.9 | 6 |
| ss_cold | buffer | -1.31 | 0.10 | -4.1 | -175 |
| ss_hot | cg | 5.87 | 3.34 | 11.3 | -180 |
| ss_hot | gain | 4.71 | 1.11 | -4.3 | 7 |
| ss_hot | buffer | -1.69 | 0.18 | -1.8 | -175 |
| ff_cold | cg | 5.20 | 2.70 | 11.0 | -179 |
| ff_cold | gain | 6.67 | 0.89 | -5.3 | 6 |
| ff_cold | buffer | -1.67 | 0.13 | -3.4 | -171 |

At tt the CG block makes 63 % of the excess noise (M1 38 %, R1 11 %, L1 11 %), the gain stage 32 % (M2 15 %, Lh 7 %, M3 6 %) and the buffer 5 %. The split moves by less than 3 % over the corners, and `noise.csv` lists every source. The operating points, loads and gate dividers are in `devices.csv` and `loads.csv` under `build/budget/`.

We read the budget as follows.

- On the 4 GHz figures and the design currents, every corner meets S21 of at least 7 dB, NF of at most 5 dB and IIP3 of at least -5 dBm, and tt meets 32 mW. These targets are band figures, so this is no verdict on the specification.
- ss_hot has the least S21 and the most NF. gm falls with temperature, and R2 rises to 1.35 times tt, which lowers the peak of the shunt-peaked load (70 ohm against 75 ohm at tt).
- The IIP3 rests on the cubic of the gain stage (expanding, +7 degrees) against that of the follower and M1 (compressing). At tt the gain stage alone gives -5.1 dBm and the follower -3.0 dBm, and their difference gives -0.8 dBm.
- M2 at 33 uA/um sits 29 mV below the zero of its cubic (a3 changes sign between VGS = 0.68 and 0.69 V in `m2_tt.csv`), so its cubic is small and of the same sign as that of the aux. The aux then adds to the stage's cubic rather than cancelling it, 7.8 times M2's own at tt. No aux current cancels M2 at tt, ss_cold or ff_cold. At ss_hot the cubic of M2 is compressive and 10 uA of aux would cancel it (`cancellation.csv`).

## Budget against the sign-off run

The simulated figures are from `signoff run signoff/lna.toml` on 2026-12-23 (schematic, transistors with estimated wire loads, trim code 6). The band figures, NF, IIP3 and power are from its rows. The 4 GHz S21 and S11 and the band edges are read from the same run's S-parameters (`build/signoff/lna/spec/sparam/<corner>/sparam.s2p`), and the net cubic phase from its two-tone records. Note that the budget's S21 and S11 are 4 GHz figures, not the band minimum and maximum.

| corner | S21 at 4 GHz, budget / sim (dB) | S21 least in band, sim (dB) | S11 at 4 GHz, budget / sim (dB) | S11 worst in band, sim (dB) | NF, budget / sim (dB) | IIP3, budget / sim (dBm) | net cubic phase, budget / sim (deg) | power, budget / sim (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.84 / 14.97 | 11.09 | -13.4 / -13.1 | -9.49 | 4.09 / 4.27 | -0.79 / -1.55 | 7 / 173 | 28.25 / 28.54 |
| ss_cold | 17.52 / 15.07 | 10.46 | -12.1 / -12.9 | -9.44 | 3.41 / 3.83 | -3.48 / -3.27 | 6 / -179 | |
| ss_hot | 14.91 / 13.06 | 9.14 | -14.1 / -13.5 | -9.46 | 4.62 / 4.79 | -0.48 / -4.04 | 9 / 170 | |
| ff_cold | 16.22 / 16.10 | 12.44 | -12.5 / -12.6 | -9.57 | 3.73 / 3.93 | -0.49 / -1.65 | 2 / -175 | |

To separate the bias from the model, `cascade.py` also evaluates the budget at the currents that the circuit carries. These come from an ngspice `op` of the LNA as the RF benches instantiate it (the cells, `benches/rails.inc` and `benches/trim.inc` at code 6, 50 ohm at both ports) at each corner on 2026-12-23.

| corner | M1 (mA) | M2 (mA) | M5 (uA) | M4 (mA) | S21 at 4 GHz (dB) | S11 at 4 GHz (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.80 | 3.94 | 119 | 15.26 | 15.81 | -13.4 | 4.10 | -1.35 |
| ss_cold | 3.40 | 3.35 | 66 | 14.41 | 16.01 | -12.9 | 3.66 | -4.13 |
| ss_hot | 4.08 | 3.43 | 84 | 14.21 | 13.94 | -13.2 | 4.66 | -1.49 |
| ff_cold | 3.55 | 4.47 | 165 | 16.11 | 17.02 | -13.3 | 3.73 | 1.29 |

Where the budget and the simulation disagree, we think the causes are these.

- S21 at 4 GHz is 0.1 to 2.5 dB high. The bias moves it by -1.5 to +0.8 dB, because the drawn bias gives M1 3.40 mA at ss_cold and 4.08 mA at ss_hot, M2 only 3.35 to 3.43 mA at the slow corners and 4.47 mA at ff_cold. At the operating-point currents the budget is 0.84 to 0.94 dB high at every corner, which is the model. An AC analysis of the same netlist at 4 GHz at each corner puts the CG drain 0.4 to 0.75 dB and the buffer 0.26 to 0.32 dB below the budget at these currents, while the gain stage agrees within 0.25 dB, the source of M1 within 3 % and the gate dividers of the gain stage within 0.5 %. The budget holds vddf and the bias lines at AC ground and takes each table at one VDS, and at 1.08 V the M1 drain sits at 0.89 to 0.93 V against the 1.03 V of its table.
- The band minimum of S21 lies 3.7 to 4.6 dB under the simulated 4 GHz figure, at 4.8 GHz at every corner. The budget does not cover the band edges.
- S11 at 4 GHz agrees within 0.9 dB at the design currents and within 0.8 dB at the operating-point currents. The band worst (-9.44 to -9.57 dB) lies at 3.1 GHz at every corner, and the budget does not cover it.
- NF is 0.17 to 0.42 dB low. At the operating-point currents it is 0.13 to 0.20 dB low, so the lower M1 current explains the larger part at ss_cold. We think the rest is the induced gate noise of M1 and M2 and its correlation with the drain noise, which the drain-noise tables do not carry.
- IIP3 is 0.2 dB low at ss_cold and 0.8 to 3.6 dB high elsewhere, and the in-phase bound is 2.3 to 5.9 dB low. The agreement in magnitude is chance, because the net cubic has the wrong sign. The budget's is expanding at every corner (2 to 9 degrees) and the simulated one compressing (170 to 185 degrees). The total is the difference of two shares of -2 to -7 dBm, so an error of 1 dB in either moves it by several dB, and the gain stage itself is modelled poorly. Driving `gain_stage` and `buffer` with an ideal source at the CG drain (vddf loaded with the 3.8 mA of M1) with two tones of 35.8 mV (the level that the AC analysis gives there for -30 dBm) at the tt operating point gave IM3 at the gain stage output of -59.1 dBc at 53 degrees with the aux on, and -59.9 dBc at 158 degrees with the aux off (its bias resistor returned to ground). This was an ngspice transient of 110 ns in 4 ps steps on 2026-12-23. At the same currents the budget gives -50.6 dBc at 7 degrees and -67.4 dBc at 3 degrees. So with the aux off the stage makes a compressive cubic 7.5 dB above the table cubic of M2, which is expanding, and the aux adds about 3.5 dB less than in the budget. We attribute this to second-order products that return through the interstage and the M2 drain node and to the cubic of M3, which the budget leaves out. With less expansion from the gain stage the follower's compression wins.
- As a result the budget is no guide to the trim code. Over the 16 codes it moves IIP3 at tt by 3.1 dB and is best at code 0 (`trim.csv`). The transistor trim sweep of the same circuit (`runs/trim_tt.csv`, written by `scripts/trim.py` through `make trim` on 2026-12-23) moved it by 0.3 dB, from -1.78 dBm at code 0 to -1.55 dBm at code 6 and -1.85 dBm at code 15.
- Power at tt is 0.29 mW (1 %) low. The op of the LNA draws 23.75 mA (28.50 mW at 1.2 V) against the budget's 23.54 mA, since M4 carries 0.26 mA more than its design current, M3 0.06 mA less and the DAC input branch 0.17 mA rather than 0.16 mA. The sign-off power row comes from the 4 GHz transient of the function bench.

## Limits

- The tables are taken at the tt drain and bulk voltages. At 1.08 V the M2 drain falls to 0.32 to 0.34 V, which shifts gm and a3 of M2 and M5 and lowers the aux current to 66 uA at ss_cold.
- The design currents are held at every corner, and the tank, trap and match at their drawn values.
- The gain stage cubic counts the gate-side terms of M2 and M5 only, and the cubic of M3 and of the drain nodes is left out.
- The vddf rail, the bias lines and the M3 gate are taken as AC ground.
- The DAC is taken as ideal (I0 + code x dI), and mismatch between the aux and replica units is not modelled.

## Run

The figures in this note were made on 2026-12-23 by `python3 budget/sweep.py && python3 budget/cascade.py` at the top of the checkout (`make budget` runs the same two scripts in `.venv`). The two scripts take about 12 s together and rebuild the tables, the CSV files and `cascade.md` under `build/budget/`. Every budget figure is a hand equation on ngspice device tables, not a circuit simulation. The operating-point currents and the table biases come from the ngspice `op` named above, and the node gains and two-tone levels used in the comparison from the AC analysis and transients named there, all run on 2026-12-23.
