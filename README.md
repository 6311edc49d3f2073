# pommel-front

pommel-front is a single-ended 3.1 to 4.8 GHz low-noise amplifier for a UWB receiver on IHP SG13G2. It runs from the 1.2 V rail that it shares with the digital baseband (1.08 to 1.32 V, -20 to 85 C) and is built for an input third-order intercept of -5 dBm at every corner. Its linearity comes from derivative superposition in the gain stage: an auxiliary device in weak inversion (gm3 > 0) sits beside the main device in strong inversion (gm3 < 0) and their drain currents are summed. A diode-connected replica of the auxiliary device sets its gate bias, and a 4-bit trim on pins sets the replica current. Inductors are lumped models with a Q of 10 at 4 GHz and lie outside the layout.

```
rfin - Cin -+- M1 (CG) -+- L1 || R1 to vddf
            |           |
            Ls          Cs -+- Lh (ripple trap)
                            +- Cc2 - M2 main --+
                            +- Cc5 - M5 aux ---+- M3 cascode - R2 + L2 to vddf
                                     ^         |
       trim[3:0] - trim DAC - M6 replica       Cc4 - M4 follower - Cout -+- rfout
                                                            M7 sink   Lout
iref - bias (mirrors, RC-filtered lines) - vb_cg, vb_main, vn
```

## Results

The figures below are from the schematic (transistors with estimated wire loads, no layout yet), from `signoff run signoff/lna.toml` in the CI script on a clean clone (the run of RUN_DATE, see "Sign-off"). No row is taken on an extracted core yet, and the Verilog-A model is not built.

RESULTS_TABLE

## Using the design

| Pin | Direction | Function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm, AC-coupled |
| `rfout` | out | RF output, 50 ohm, DC at ground through Lout |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground plane |
| `iref` | in | 100 uA reference current into the chip |
| `trim0` to `trim3` | in | trim code, static CMOS levels, trim0 is the LSB |

The trim code is chosen once at typical by `make trim` (transistor two-tone over all 16 codes, recorded in `runs/trim_tt.csv`) and committed in `benches/trim.inc`, which every bench includes. Ground is taken as the radio chip's ground plane, with Lout and the load returned to it. The supply is fed through 0.5 nH and 0.2 ohm in the RF benches.

## Commands

On a fresh machine, from the project root:

| What | Command |
|---|---|
| Whole LNA at typical, printing its figures | `make lna` |
| Tests, as CI runs them | `bash .ci/run` |
| Measurement tests alone | `make test` |
| Budget tables | `make budget` |
| Trim search at tt | `make trim` |
| Two-tone floor on the passive networks | `make floor` |

The project needs these tools of the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed into `.venv` by the Makefile and by `.ci/run`.

## Sign-off

`.ci/run` installs what it uses, builds the budget tables, runs the measurement tests (`pytest tests`), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI_TIME_LINE

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks, `trim.inc` |
| `measure/` | measurements run after each bench |
| `budget/` | gm/ID sweeps and the cascade budget |
| `scripts/` | trim search |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design notes, review table, failure notes |
| `tests/` | measurement tests and their inputs |
