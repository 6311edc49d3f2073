Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan, and the whole LNA was reviewed again on its
schematic at every corner (V1 to V5), and again with its core extracted
(W1 to W10, and W11 on the benches' reference feed). W1 to W11 are built or run here, with ``iip3_aim`` at
ss_hot, ``s22`` and W10's replicas still in ``signoff/pending``. Each finding below was worked as a
concrete case and the design was fixed where it held. The last column names the
test or run that covers it, or says that the part is not built yet. Figures
quoted here come from the runs named in the README and in ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A 25 ohm follower at ss_cold needs VGS near 0.85 V, so its sink falls
       into triode at 1.08 V and gain and match collapse while ngspice still
       converges.
     - Serious
     - M4 biased from vdd through an rsil, wide (720 um) for low VGS, L-match
       from about 40 ohm at 17.6 mA, sink sized for its vdsat plus swing.
     - ``headroom`` row (function bench) at every corner.
   * - R2
     - NF at ss_hot has no margin once gm1 falls with temperature and device
       noise is scaled by T/290.
     - Serious
     - M1 widened to 180 um as ten RF devices (4 ohm gate) at about 3.8 mA,
       noise bench with a 290 K source and a noiseless load, R1 raised to
       1.05 kohm (see V3).
     - ``nf`` row at every corner, budget NF beside it (``doc/budget.md``).
   * - R3
     - A model fitted on DC gm3 misses the transistors by 2 to 5 dB near the
       trimmed null.
     - Serious
     - Complex cubic of the CG and of ``gain_stage`` with the buffer, each
       from its own two-tone at -30 dBm a tone near 4 GHz, summed as phasors
       and fitted against the replica current at codes 0, 4 and 15
       (doc/model.md). The quadrature part is a term of the Verilog-A.
     - ``model_iip3`` row at every corner, and the model's IIP3 at -35, -30
       and -25 dBm beside the transistors' in ``runs/levels_tt.csv``.
   * - R4
     - Swapping the DAC's MSB and LSB fails no row.
     - Serious
     - The planted circuit fault is the aux gate resistor returned to
       ``vb_main`` instead. The second circuit fault cuts the CG gate
       decoupling to 6 fF. K stays near 25 with it, because the cascode and
       follower isolate the input, so ``s11`` is the row that catches it.
     - ``[[fault]]`` entries ``aux_gate_to_vb_main`` (fails ``aux_weak``,
       since the aux unit joins M2 in strong inversion with gm/ID near 8; it
       took IIP3 under -5 dBm as well when it was planted on ``iip3``),
       ``aux_gate_to_vb_main_model`` (fails ``model_iip3_floor``) and
       ``cg_gate_decoupling_cut`` (fails ``s11``).
   * - R5
     - The kit draws a length offset for each instance, so a single aux/replica
       pair mismatches by about 20 %.
     - Serious
     - M5 and M6 are eight separate instances each, never ``m=``, drawn in
       common centroid. Magic's netlist keeps every finger as its own device.
     - ``iip3_mismatch`` row, 8 samples on the extracted core, and
       ``make units`` in CI, which counts 64 aux and 64 replica fingers of
       5 um in the extracted netlist. ``make mismatch`` records 30 samples.
   * - R6
     - A two-tone floor shown on a resistive attenuator proves nothing, since
       ngspice never cuts its step there.
     - Moderate
     - The measurement refuses a non-uniform grid, and the floor bench runs the
       LNA's own passive networks.
     - ``test_uneven_grid`` and neighbours in ``tests/test_measure.py``,
       ``make floor`` recorded in ``runs/floor_tt.txt``.
   * - R7
     - A failed operating point silently becomes a transient one before
       ``.ac``, ``.noise`` and ``.sp``.
     - Moderate
     - Every measurement reads ``run.log`` and fails on the fallback message.
     - ``test_transient_op_fallback``.
   * - R8
     - R1 and R2 move from 0.73 to 1.35 times their typical value, which
       takes M3 near the edge at ss_hot.
     - Moderate
     - Budget takes the rsil corners from the kit, M3 widened to 160 um and the
       load rail resistor cut to 5 ohm.
     - ``headroom`` row at ss_hot.
   * - R9
     - The aux cubic drifts by about x2 over temperature at a fixed code.
     - Moderate
     - Budget gives the aux current and the cancellation left at each corner
       (see V2).
     - ``iip3`` row at every corner.
   * - R10
     - Ground is ideal while vdd has 0.5 nH.
     - Moderate
     - None. Ground is the chip's ground plane, and Lout and the load return
       to it. The assumption is stated in the README.
     - None beyond the stated assumption.
   * - R11
     - Transients that start from power-up spend about 1 us settling bias RCs.
     - Moderate
     - Transients start from the operating point, signal-path time constants
       stay under about 30 ns.
     - CI time recorded in the README and the cost of every run in
       ``runs/ci_cost.csv`` (see W2).
   * - R12
     - The power table left out the DAC input branch.
     - Moderate
     - Counted. The transient measures the whole supply current.
     - ``power`` row.
   * - S1
     - Ripple at 50 MHz on vddf passes L1 and Cc2 to M2's gate and puts
       sidebands near -34 dBc on the 4 GHz signal, which no row sees.
     - Serious
     - A series capacitor and shunt coil between the CG output and Cc2/Cc5
       (ripple trap) short the ripple at the gates.
     - Own rows ``ripple_sideband`` (at most -50 dBc) and ``iip3_ripple``
       (two-tone with 10 mV on vdd at 30, 50 and 200 MHz, two ripple tones a
       run) at every corner.
   * - S2
     - A delta-VGS/R PTAT share follows T/R with R in rsil, so it moves the
       aux current the wrong way at ff_cold and ss_hot.
     - Serious
     - No PTAT branch is built. At the hot corners more replica current was
       measured not to raise IIP3 (V2), so a temperature share would not help.
       A replica current in which rsil cancels stays the rule for any share
       added later.
     - ``iip3`` row at every corner with the fixed replica current.
   * - S3
     - IIP3 read from one IM3 product can hide a product several dB larger on
       the other side.
     - Moderate
     - ``iip3_dbm`` is the worse of the two products.
     - ``test_unequal_products`` in both tone orders.
   * - S4
     - The planned 0.3 mA aux current is about 20 times the weak-inversion
       value, and 14 uA in 20 um is too slow to cancel at 4 GHz.
     - Serious
     - Aux and replica are eight 40 um units, the aux at about 15 uA each (0.37
       uA/um, gm/ID from 25 to 33 over the corners), sized by the 4 GHz
       two-tone, since 14 uA in 20 um is too slow to cancel at 4 GHz.
     - Own ``aux_weak`` row (gm/ID of one unit at least 20) at every corner.
   * - V1
     - At code 6 the two-tone gave -1.55 dBm at tt, the 16-code record spanned
       0.3 dB, and with the aux biased off it gave -4.32 dBm. The follower set
       the residue (IM3 of -56 dBc at its source against -67 dBc at its gate),
       and the aux gate swung only 24 mV against 28 mV at the main gate.
     - Serious
     - Cc5 raised to 4 pF so the aux swings with the main gate, the follower
       moved to an L-match from about 40 ohm at 17.6 mA, R1 raised to
       1.05 kohm, and the DAC rescaled to about 20 uA plus 17 uA a code. The
       aux now over-cancels the main device and pre-distorts against the
       follower. Attempts are in ``doc/failures/flat_trim.md``.
     - ``runs/trim_tt.csv`` (core extracted): best code 6 at +3.23 dBm,
       6.5 dB above code 0 and 2.8 dB above code 15, after the buffer and
       load rework and a DAC step of 6.9 uA (W3). ``runs/aux_off_tt.txt``
       beside it (-4.71 dBm with the aux off). ``iip3`` row at every corner.
   * - V2
     - The aux current moves against the cancellation over temperature and
       supply, and M5's drain sits higher than the replica's by an amount that
       follows vdd.
     - Serious
     - The cascode gate is fed from the bias block and clamped near 1.1 V
       (``vb_cas``), so ``mid`` stops rising with vdd above 1.08 V. This also
       mended a fast-hot crossing where M3 ran with 55 mV of headroom
       (``doc/failures/m3_headroom_ff_hot.md``). At 1.08 V the clamp is off,
       so the aux to replica ratio still runs from 0.80 (ss_cold) to 1.41
       (ff_cold). No temperature share was built, because at ss_hot and at
       the fast-hot crossing more replica current did not raise IIP3
       (schematic, 97 uA against 177 uA: ss_hot -3.04 and -2.56 dBm,
       fast-hot -3.96 and -4.22 dBm). The residue there is set by the
       follower and the CG stage.
     - ``iip3`` row at every corner including ``ss_hot_bcs``, the crossings
       in ``runs/crossings.txt``, and the aux and replica currents at each
       corner in ``doc/budget.md``.
   * - V3
     - NF was 5.25 dB at ss devices, 85 C and 1.08 V with bcs passives, and
       the margin at the locked corners was 0.21 dB.
     - Serious
     - R1 raised from 700 ohm to 1.05 kohm, so the CG gain ahead of the gain
       stage rises and R1's own noise falls. The crossing is kept as the
       fifth corner ``ss_hot_bcs`` of ``signoff/lna.toml``.
     - ``nf`` row at every corner including ``ss_hot_bcs`` (4.77 dB there in
       the CI run of 2026-12-24, ``doc/failures/nf_crossing.md``), and the
       crossings in ``runs/crossings.txt``.
   * - V4
     - ``signoff/pending`` said that the passives-against-transistors
       crossings could not be run.
     - Moderate
     - ``runs/crossings.toml`` includes ``signoff/lna.toml`` and adds the
       crossings as corners, and ``make crossings`` runs every bench but
       ``ripple`` and ``floor`` there. The pending row is gone.
     - ``runs/crossings.txt``.
   * - V5
     - The two-tone is not purely cubic at -30 dBm a tone, so a model cubic
       fitted at small signal misses the specified level.
     - Moderate
     - The model takes its cubic from block runs at the level that -30 dBm a
       tone gives at each block, and carries no fifth-order term.
     - ``model_iip3`` row at every corner, and ``runs/levels_tt.csv``
       (make levels, make model-sweep) with the IM3 slope.
   * - W1
     - ``signoff/lna_core.toml`` listed every block, with ``layout = ""`` for
       the four that are not drawn, so signoff held ``s21_core`` on the
       schematic and the configuration could never pass. The ``tool:`` row
       that stood for it was untrue.
     - Serious
     - ``lna_core`` is listed alone with its layout, and the S-parameter deck
       includes the other four blocks and the inductor model itself. The row
       is gone from ``signoff/pending``.
     - CI's last line for ``lna_core`` is SIGNOFF PASS (clean-clone run of
       2026-12-25 on commit 8e4fcb4).
   * - W2
     - CI ran 103 of its 120 minutes on 8 cores, so a busier or 2-core machine
       refuses every landing.
     - Serious
     - Every deck prints its run time, and ``scripts/ci_cost.py`` sums it by
       bench, corner and fault. The transients run the trapezoidal rule at
       8 ps with KLU (``runs/step_check.txt``, levers dropped in
       ``doc/failures/step_and_settling.md``), the ripple rows take two ripple
       tones a run, and the aux fault fails ``aux_weak`` on an operating-point
       bench.
     - ``runs/ci_cost.csv`` from the clean-clone CI run, at most 30 minutes
       and 180 core-minutes: 46.0 minutes and 286.7 core-minutes in the run
       of 2026-12-26 on commit 959e30d, over both, on a day when the tree
       before the reference feed's mend took 44.1 minutes and 279.5
       core-minutes (25.2 and 158.6 on 2026-12-25, commit 93e70a8).
   * - W3
     - IIP3 had almost no margin at the hot, low-supply corners (-3.76 dBm at
       ss_hot, -4.88 dBm at the ff, 85 C, 1.08 V, wcs crossing), with the
       residue compressive and uncancelled, and mismatch was never run at the
       worst corner.
     - Serious
     - The block map (``make block-map``) put the residue in the follower's
       sink, in M3's headroom under the swing and in the gain stage's input
       on the CG tank. The sink moved behind a choke, R2 went beside L2, the
       DAC step went to 6.9 uA and the code was searched again (code 6). The
       crossing rose to -2.67 dBm and ss_hot to -3.14 dBm, 0.14 dB short of
       the aim (``doc/failures/hot_corner_margin.md``).
     - Own row ``iip3_aim`` at every corner, printed as a stretch row and
       pending while ss_hot misses it,
       ``runs/crossings.txt``, ``runs/block_map.txt`` and 8 fixed-seed
       samples at ss_hot, the corner with the least nominal IIP3
       (``runs/mismatch_ss_hot.txt``, least -4.13 dBm).
   * - W4
     - Power had 2 % of margin (31.30 mW against 32 mW at tt), 21 mW of it in
       the follower.
     - Moderate
     - The follower runs at 14.5 mA, since its sink, not its current, set
       its IM3 (``doc/failures/follower_sink.md``).
     - Own row ``power_aim`` (28 mW at tt).
   * - W5
     - The output was unmatched (S22 of -3 to -5 dB) and supply rejection had
       fallen to 28 dB.
     - Moderate
     - A second series C and shunt L at the output take the rejection over
       50 dB at every corner. S22 is not fixed, because a lossless match to
       the follower's 8 ohm costs about 2 dB of IIP3
       (``doc/failures/output_match.md``).
     - Own rows ``psr_aim`` (35 dB) and ``s22`` (-10 dB, a stretch row and
       pending) at every corner.
   * - W6
     - The datasheet named a temporary folder as its run, and its layout plot
       might not come from the GDS that the run read.
     - Moderate
     - ``.ci/run`` writes the run's date and commit into
       ``build/signoff/ci_run.txt``. The datasheet names the run by them,
       checks every tracked input of the run against that commit, and fails
       unless the GDS that it draws and measures has the digest that the run
       recorded.
     - The datasheet's provenance lines, and ``tests/test_records.py`` and
       ``tests/test_datasheet.py`` (a commit whose files differ, a GDS whose
       digest differs).
   * - W7
     - The first plan for power-down grounded the follower's gate against its
       10 kohm feed from vdd (about 120 uA at tt) and sank the 100 uA
       reference to vss, so a bench whose reference returns to ground would
       pass ``off_current`` on a chip that is not off.
     - Serious
     - The follower's gate stays on its resistor at vdd and the sink's gate
       is isolated from vn and grounded. The iref pin is opened by a
       transmission gate, the bias rail and the clamp feed are opened at
       their supply ends, and vb_cg and vb_main, which are fed by mirrors,
       are grounded. Every bench feeds iref through a PMOS mirror from the
       pin's rail (``benches/reference.inc``), whose output is counted in the
       supply current.
     - Own rows ``off_current`` (50 uA, every corner) and
       ``off_current_tt`` (5 uA) on the power-down transient
       (``benches/power.sp``), and the planted fault ``sink_left_on``, which
       leaves the sink's gate holding its charge.
   * - W8
     - Grounding the clamp's node discharges the cascode gate line (8.4 pF
       and 10 pF behind 2 kohm each, fed through 10 kohm), which then needs
       1.1 to 1.5 us to come within 1 % at 1.08 V.
     - Serious
     - The clamp is opened at the rail and at its foot, so vb_cas and M3's
       gate keep their charge through power-down. Every switch that could
       forward-bias a well against a held line has its well on vdd. The
       discharged case still took 1.5 us at ss_hot, so the clamp feed went
       from 10 to 5 kohm and its filter capacitor from 8.4 to 4.2 pF.
     - Own row ``wake_time`` (1 us, every corner), and the record from fully
       discharged lines at ss_hot and 1.08 V (``make wake``,
       ``runs/wake.txt``).
   * - W9
     - A 12 dB step taken all at the CG load cuts the swing at M2's gate
       four times, so the later stages' noise rises sixteen times against
       the source and NF passes 10 dB.
     - Serious
     - A switched series RC on the CG output takes 8.0 to 9.4 dB ahead of M2
       and a second one on the gain stage's output takes the rest ahead of
       the follower. The resistors are p+ poly, whose value barely moves with
       temperature, so the step holds 11.2 to 13.6 dB over the corners. The
       CG's input impedance is set by gm1, so the match holds.
     - Own rows ``s21_lo``, ``s11_lo``, ``nf_lo`` and ``iip3_lo`` at every
       corner, the budget's low-gain column (``doc/budget.md``) and the
       planted fault ``low_gain_switch_off``.
   * - W10
     - At the slow corners mismatch is a gain spread from the single small
       replicas of M1 and M2, and the output stage turns it into an IIP3
       spread of about 3.5 dB for each dB of gain.
     - Serious
     - Not fixed. The replicas are unchanged. With the sink off the RF node
       the output stage depends less on its swing, and 8 samples at ss_hot
       spread IIP3 by a sigma of 0.53 dB and hold -5 dBm.
     - ``runs/mismatch_ss_hot.txt``. ``bias_dc`` with mismatch at the worst
       corner is not built, and the row stands in ``signoff/pending``.
   * - W11
     - The benches' PMOS reference mirror gave the pin 97 uA at the ss
       corners, so the model was fitted and judged there.
     - Moderate
     - Cascoded mirror, both devices at one source-drain voltage.
     - Own rows ``iref_current`` and ``iref_current_mismatch`` (op bench).
