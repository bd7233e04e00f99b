Design review
=============

These tables hold the findings of the review of the regulator plan (Design
review of the regulator plan), the three cases of a second review of the plan
the three findings of the review of the gate floor, the five findings of the
review of the load-step study and the findings of the review of the circuit
that the study chose.
Each row gives the finding, its severity, the failing case with its numbers,
the fix taken in the plan or the reason for none, and the test or run that
covers it. Before you change the plan, look up the rows it touches here and
keep their fixes.

Review of the regulator plan
----------------------------

The findings R1 to R11 came from a review of the plan in the architecture. The
numbers in the failing cases are the reviewers' own, worked by hand and with
short op, dc and single-device ac decks, because no transient or loop bench of
the regulator exists yet.

At the time of writing, the guard ring generators, the unit-cell mirror
generator (``verdrop_nmirror_8``, ``verdrop_pmirror_8`` and
``verdrop_pmirror_svt_8``, each with one diode unit and eight output units),
the common-centroid pair, the native pass array, the divider ladder, the MIM
load array, the layout rule script, the planted fault ``open_ring``, the
sizing code (``verdrop/sizing/``) and the placement compiler with the
regulator's core and top cells are built. The regulator's benches do not
exist yet, so every bench named in the last column is a later step. The sizing cases run in ``make test`` and print
their figures.

.. list-table:: Findings of the review of the regulator plan
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The voltage loop never reaches 0 dB.
     - blocker
     - tt, 1.8 V, any IL and CL. The EA and the sensor both drive node A as
       transconductances, so with the current loop closed the tap sees
       beta Gm_EA / g_s of only 0.4 to 1.3 (Gm_EA 7.8 to 16.7 uS, g_s 13 to
       26 uS). There is no crossing and no ``pm_deg``, and VOUT settles at
       1.147 to 1.157 V.
     - Nested loops. The EA drives the sensor gate G from a high-impedance
       node with its own dominant pole, and A gets a fixed bias IA0 (the
       architecture, section Topology).
     - Sizing code:
       ``tests/test_sizing_folded.py::test_r1_parallel_form_never_reaches_unity_and_nested_form_does``
       (controlled-source ``.ac`` of T_v in both forms at tt). In
       the vloop and iloop benches on the core's extraction (``signoff sim signoff/ldo.toml vloop iloop``, work tree of commit 25cecb1 with the benches of commit ca6aee4), the voltage loop has 43.9 dB at 100 Hz and 86.9 to 87.2
       degrees at tt at all 12 points, and 41.7 to 45.6 dB and 62.8 to 87.5
       degrees at all 60 points of the five corners. The dc bench holds VOUT
       within 1.1950 to 1.2057 V at every corner (doc/regulator.md).
   * - R2
     - The current-loop gain does not follow the load, because M5 only
       charges a gate and the mirror bias is the same at every load.
     - blocker
     - At IL = 0 and 300 pF the output pole is at 29 to 50 kHz and the
       crossover at 1.4 to 2.6 MHz with F1 F2 = 50, for 2 to 33 degrees. At
       5 mA and 50 pF the mirror-1 pole at 17 to 73 MHz lies below the 90 to
       148 MHz crossover, for 3 to 12 degrees.
     - Both mirrors idle below their RA and RB thresholds at rest (as in the
       thesis Compact and Scalable Capacitorless Linear Voltage Regulator,
       section 3.6.3), with an A-to-P gain well below 1. The loop then crosses
       with 45 degrees or more at IL = 0 and 300 pF, and the step is carried
       by the large-signal turn-on.
     - Sizing code: ``tests/test_sizing_review.py::test_r2_current_loop_margin``
       (both points, five corners, mirror poles in the netlist) and
       ``tests/test_sizing_review.py::test_r9_undershoot_and_g1_turn_on``
       (turn-on). In the vloop and iloop benches on the core's extraction (``signoff sim signoff/ldo.toml vloop iloop``, work tree of commit 25cecb1 with the benches of commit ca6aee4), the current loop has 25.5 (tt), 25.6 (ss_cold)
       and 25.8 degrees (ff_hot) at IL = 0 and 300 pF, and 70.5, 46.8 and
       111.4 degrees at 5 mA and 50 pF. The finding stands at light load and
       stays under ``ldo:spec:iloop_pm``.
   * - R3
     - The loop probes cannot be placed in the extracted cell.
     - blocker
     - ``signoff run``, vloop and iloop, every item. Sign-off simulates its
       own flat extraction, and a deck cannot cut an inner metal net to insert
       a series source.
     - A core cell ``verdrop_ldo_core`` with sense pins VSENSE and ISENSE,
       which the top cell ``verdrop_ldo`` joins to VOUT by metal. The loop
       benches use the core (the architecture, section Cells and sense pins).
     - ``tests/test_compiler.py::test_top_joins_sense_pins_to_vout_by_metal``
       (the compiled core keeps VSENSE, ISENSE and VOUT on three nets, and
       ``verdrop_ldo`` joins them in met3 and met4), with drc, lvs and pex of
       both cells in ``signoff run``. The vloop and iloop benches of
       ``signoff/ldo.toml`` run on the extracted core at all five corners. In
       the vloop and iloop benches on the core's extraction (``signoff sim signoff/ldo.toml vloop iloop``, work tree of commit 25cecb1 with the benches of commit ca6aee4), vloop and iloop print ``pm_deg`` at all 60 points each.
   * - R4
     - A probe at node A measures both loops.
     - major
     - tt, IL 0 and 5 mA. A break on the shared forward path returns
       T_I (1 + beta Gm_EA / g_s), which is 4 to 7 dB above the current loop,
       with a unity-gain frequency 1.3 to 2.3 times too high.
     - The current loop is broken between VOUT and ISENSE, the one branch
       that no other loop uses (the architecture, section Loops and probes).
     - Sizing code: ``tests/test_sizing_folded.py::test_r4_node_a_break_sees_both_loops``
       and ``tests/test_sizing_folded.py::test_r4_isense_break_returns_the_current_loop``.
       The iloop bench breaks at ISENSE. The table of predicted against probed
       figures (``python -m verdrop.regulator.factors``, printed by
       ``.ci/run``) lists every corner. On the schematic the current loop's
       ratio lies within 0.93 to 1.32 and its margin within 9.6 degrees at
       all five corners, and on the extraction within 1.09 to 1.40 and 11.4
       degrees at ff_hot and fs_hot. At tt, ss_cold and sf_cold the
       extracted loop crosses on a resonance near 0.9 MHz that the model
       does not contain, so those rows are printed and not judged and stay
       under ``open:sizing:prediction`` (doc/sizing.md).
   * - R5
     - Halving the pass fingers is not caught.
     - blocker
     - half_pass_fingers on an 80-finger array at 1.6 V and 5 mA. The 40
       fingers left need P at 1.48 V at most, within the 0.1 V that M5 needs,
       so VOUT holds at 1.2 V at every corner.
     - The pass array is sized for least area against the vout row, about 40
       fingers. Half of it needs P at 1.63 V at fs and 125 C even for
       VOUT = 1.14 V, so it fails there (about 1.11 V with P at 1.58 V).
     - Pass array: ``tests/test_pass_dc.py::test_half_array_needs_its_gate_above_vin_at_fs_hot``
       (``verdrop_pass_20`` needs 1.727 V for 5 mA into 1.2 V at fs_hot, above
       VIN = 1.6 V) and
       ``tests/test_pass_dc.py::test_worst_forty_finger_gate_leaves_room_for_m5``
       (``verdrop_pass_40`` needs at most 1.482 V, at ss_cold). The
       ``half_pass_fingers`` fault of ``signoff/ldo.toml`` cuts the array to
       20 fingers and must fail ``spec:vout``, which the clean design meets.
       In the fault run of ``.ci/run`` on a clean clone of commit af0bcb5
       the dc bench gave 1.1005 V at fs_hot, 1.6 V and 5 mA on the patched
       copy, and the fault was caught.
   * - R6
     - The MIM load follows the capacitor corner.
     - major
     - "50p" is 56.1 pF at ss_cold and sf_cold, and "300p" is 265 pF at
       ff_hot and fs_hot. This eases the step rows at the slow cold corners
       and the margins at the hot ones.
     - The unit size of the load array is computed from ``sw_cap_mim_ca``
       and ``sw_cap_mim_dw`` at the running corner, so the load equals
       ``cload`` (the architecture, section Benches).
     - ``tests/test_mimload.py::test_bench_load_is_exact_at_every_corner``
       (a one-point ``.ac`` of ``verdrop_cload`` at each corner and both
       loads, failing beyond 1%), with the cases just past 1% in
       ``test_tolerance_edges`` and the finding itself in
       ``test_load_sized_at_nominal_reads_high_at_ss_cold``.
   * - R7
     - A shorted RA is caught only by a voided run.
     - major
     - short_ra, iloop, any corner. With no crossing the 0 dB measure fails,
       the phase measure built on it fails too, and sign-off voids the run,
       which is not a catch.
     - ``ugf_hz`` and ``pm_deg`` are in the loop benches' ``may_fail`` and no
       other line uses them. The break is placed where no fault holds one
       side of the probe at zero.
     - Not built yet: the short_ra fault once RA and iloop exist. A clean
       log with iloop_pm missed counts as caught.
   * - R8
     - The Iq budget left out the standing mirror current and the resistor
       corner.
     - blocker
     - ff_hot and fs_hot, IL = 0. A rest current of 0.2 uA at A with
       F1 F2 = 50 puts 10 uA in M5, and currents set by VREF/R rise by 1.18
       at low resistance. Iq comes to 20.8 to 22.2 uA against the 20 uA bar.
     - The mirrors idle at rest (under 1 uA in M5), the budget carries the
       1.18 factor, and M5 is kept small enough that its leakage at fs and
       125 C fits (the architecture, section Headroom and budgets).
     - Sizing code: ``tests/test_sizing_review.py::test_r8_quiescent_sum``
       (every corner, with the 1.18 factor). The dc bench's iq row at every
       corner, IL = 0, VIN 1.6 and 2.0 V, is met at 5.70 uA at most (ff_hot,
       2.0 V), with mirror 2 still in pfet_01v8.
   * - R9
     - The undershoot budget used the cold gate swing.
     - major
     - ff_hot and fs_hot, 1.6 V, 50 pF. P must rise 0.51 V, not 0.3 V. At
       10 mV/ns the undershoot is 123 mV with no delay and 155 mV with 5 ns
       of delay.
     - The budget asks for at least 15 mV/ns at P within 5 ns, from the
       sensor's full swing times F1 F2 (the architecture, section Headroom
       and budgets).
     - Sizing code: ``tests/test_sizing_review.py::test_r9_undershoot_and_g1_turn_on``
       and ``tests/test_sizing_review.py::test_r9_integration_against_a_transient``.
       The step bench at ff_hot and fs_hot, 1.6 V and 50 pF, runs on the
       extracted cell (``ldo:spec:undershoot``). Its trains do not settle
       yet, so no undershoot is judged.
   * - R10
     - An idle M5 leaks at fs and 125 C.
     - minor
     - The threshold of pfet_01v8_lvt is near 0 V there, so a 7 um M5 at
       VSG = 0 carries 6.6 uA into P.
     - The width and length of M5 are chosen so that its leakage fits the
       1 uA line of the mirrors.
     - The dc bench at fs_hot, IL = 0, gives the total Iq only. Built in
       commit 6f20af6 with an lvt mirror 2 and a rest sink that takes M5's
       leakage: Iq at fs_hot and IL = 0 is 7.47 to 7.70 uA on the extraction
       (sign-off run of that commit).
       The split by branch is made only at tt and 1.6 V (its Circuit table),
       not at fs_hot.
   * - R11
     - CI time on two cores is tight.
     - minor
     - About 525 ngspice runs with 4 to 6 s of model loading each take 16 to
       27 minutes before any simulation. Not shown to fail.
     - Transients of about 10 s each, the time of every CI stage printed,
       and faster decks when CI grows, never fewer rows (the architecture,
       section Sign-off and CI).
     - ``.ci/run`` prints the time of every stage. The dc and step benches
       run on the project's own extraction with wire resistance on VIN and
       VOUT only, at about a third of the time of sign-off's rc netlist
       (``doc/regulator.md``, section Extracted netlist for the benches).

Second review
-------------

The three cases of the second review were found by reading the plan and the
specification. None of them could be simulated, because the regulator and its
benches do not exist yet. The fix column therefore gives the rule that the
later part must follow, and each case stays under the pending rows named in
the last column until that part is built.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A load step soon after a load release finds the pass gate at ground,
       and VOUT collapses.
     - blocker
     - CL = 50 pF, load falls from 5 to 0 mA. While VOUT is high, MS3
       discharges P and nothing stops it at the no-load level near 0.9 V.
       With k near 1, about 12 mV of recovery empties the 0.45 pF at P. When
       the load returns to 5 mA (as repeated SRAM precharge pulses do), P
       needs 13 ns at 30 uA (67 mV/ns) to reach 0.9 V, plus 5 ns of turn-on.
       The ramp has taken 8.5 pC by then, a dip of about 170 mV against the
       120 mV bar. At the planned minimum of 15 mV/ns VOUT collapses. A bench
       with one settled rising edge passes.
     - P must be clamped just below its lowest no-load level without being
       tied to VOUT. The step bench repeats the 0 to 5 mA edge at several
       short delays after a 5 to 0 mA release and reports the worst
       undershoot.
     - The step bench repeats the edge at 100 ns, 300 ns, 1 us and 5 us
       after a release and reports the worst drop. No train settles yet, so
       the case stays under ``ldo:spec:undershoot`` and
       ``ldo:spec:overshoot``.
   * - S2
     - VOUT can oscillate without end after a load step while every row
       passes.
     - major
     - IL = 0, CL = 300 pF, after a 5 to 0 mA step. MS3 has pulled P low and
       VOUT drifts below its target. At rest the A-to-P gain is well below 1,
       so P hardly moves until a dip of tens of mV turns both mirrors on, and
       the gain is then about 50. With the output pole at 30 to 50 kHz and a
       second pole at P the loop has almost no margin there, so P overshoots,
       MP lifts VOUT, MS3 empties P again and the cycle can repeat. The
       margin rows linearise only the rest point and step prints two peaks,
       so a lasting 50 mV oscillation meets them all.
     - The step bench runs several recovery periods after each edge and
       prints no undershoot or overshoot figure unless VOUT has settled to
       its DC value within a stated band. The sizing model gets this
       large-signal case.
     - The step bench repeats the edge at 100 ns, 300 ns, 1 us and 5 us
       after a release and reports the worst drop. No train settles yet, so
       the case stays under ``ldo:spec:undershoot`` and
       ``ldo:spec:overshoot``.
   * - S3
     - The current-loop phase margin can be read at the wrong 0 dB crossing
       and always pass.
     - major
     - The iloop probe breaks ISENSE while VSENSE stays joined to VOUT, so
       the outer loop is closed and the measured gain is about
       Ti / (1 + A beta Ti), where A is the EA gain. With Ti = 10 and
       A beta = 100 at DC it is 0.01 (-40 dB). It rises as A falls, crosses
       0 dB upward near A beta = 1 with about +85 degrees, and crosses
       downward later at the true unity-gain frequency. A plain ngspice
       ``meas ... when`` returns the first crossing, so the row reads far
       above 45 degrees even when the falling crossing has 10 degrees.
     - ``ugf_hz`` and ``pm_deg`` are defined, in the benches and in the
       sizing model, at the last falling 0 dB crossing with continuous
       (unwrapped) phase. This is tested on a known response with both a
       rising and a falling crossing.
     - Sizing code: ``tests/test_sizing_response.py::test_rising_and_falling_crossings_pick_the_falling_one``
       and ``tests/test_sizing_folded.py::test_s3_margin_as_read_is_a_turn_high_with_the_outer_loop_closed``.
       The second shows that the phase unwrapped from DC carries one extra
       turn at IL 0 and 300 pF, so a margin read as it stands is 360 degrees
       high and must be folded into -180 to 180 degrees. The
       benches follow the rule through ``verdrop/regulator/loopread.py``,
       held on stand-ins with a rising and a falling crossing and with two
       falling crossings (``tests/test_loop_benches.py``). In the vloop and iloop benches on the core's extraction (``signoff sim signoff/ldo.toml vloop iloop``, work tree of commit 25cecb1 with the benches of commit ca6aee4), the
       current loop's gain at 100 Hz is -42 to -46 dB at every corner and
       rises through 0 dB before its falling crossing, as the case says.
       Stays under ``ldo:spec:iloop_pm`` and ``open:sizing:prediction``.

Review of the gate floor
------------------------

The gate floor, the step train, the rule of the last falling crossing and the
rc extraction of the regulator cells were added to the plan for S1 to S3. A
reviewer read the change with the requirements, reproduced the no-load gate
levels and the offset of a two-diode stack on the kit's models, and ran a
large-signal deck of the pass array with a simplified current amplifier (M5
drive proportional to the dip). The numbers below are that reviewer's. The
floor, its bench and the step train are not built in this project yet.

.. list-table:: Findings of the review of the gate floor
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The turn-on current of the current amplifier is capped by its input
       idle current above the rest current of the sensor, not by the
       sensor's swing, so F1 F2 (IA0 - I_TH,A) must reach the gate charge
       current at 125 C.
     - major
     - M2 receives at most IA0, so M5 gives at most F1 F2 IA0 = 15 uA at
       IA0 = 0.3 uA (13 uA at the high resistor corners). With a sensor rest
       current of 0.7 uA, MS2 holds A at ground at rest and the current loop
       has no gain at IL = 0. An edge from a floor 0.525 V below the no-load
       level at ss_cold, 1.6 V and 50 pF dips 123 mV at 15 uA and 140 mV at
       13 uA.
     - IA0 of about 0.8 uA, above the rest current of the sensor, so the
       turn-on ceiling F1 F2 (IA0 - I_TH,A) is near 50 uA. The quiescent
       budget becomes 8.3 uA nominal and 9.35 uA at the low resistor corner.
     - In the vloop and iloop benches on the core's extraction (``signoff sim signoff/ldo.toml vloop iloop``, work tree of commit 25cecb1 with the benches of commit ca6aee4), the current loop has a crossing at IL = 0 at every corner,
       with 25.5 to 42.0 degrees at 300 pF and 63.7 to 91.6 degrees at
       50 pF, so it has gain at rest. Not built yet: the sizing code's print
       of F1 F2 (IA0 - I_TH,A) for the built circuit, and a step train that
       settles at ss_cold and sf_cold, 1.6 V and 50 pF.
   * - G2
     - The charge worked for S1 left out the turn-on time.
     - minor
     - Q = (dI/dt) t^2 / 2 is 4.2 pC after 13 ns. The 8.5 pC of S1 needs the
       5 ns of turn-on as well. From P = 0 at 30 uA the full swing dips
       155 mV (ff_hot) to 257 mV (ss_cold).
     - The plan states the formula, the 18 ns and the deck's full-swing
       figures (the architecture, section Gate floor and repeated steps).
     - The step bench prints its judged figures only when every checked
       window lies within 2 mV of its dc value for its last 2 us
       (``tests/test_bench_statements.py``, a residue of 1.9 and 2.1 mV and a
       train that rings to its end). Not built yet: the edge from the floor
       in the sizing code, with the same integral, held against the step
       bench. The loop probes do not bear on this case.
   * - G3
     - The step paragraph could not be followed for the releases before the
       re-steps, and did not say where an undershoot is measured from.
     - minor
     - At IL = 0 and 300 pF a 50 mV overshoot drains in about 5 us through
       the divider and the sensor alone. Waiting several recovery periods
       after every edge would push every re-step past the S1 window or leave
       the releases unchecked. An undershoot taken from VOUT just before the
       edge differs from one taken from the DC value by up to 120 mV.
     - The edge train is a table in the deck. Settling is checked after the
       first release, every re-step and the last release. Undershoot and
       overshoot are measured from the DC value for the load before the
       edge, the settling wait is never shortened for CI time, and the
       planted fault no_gate_floor must fail ``spec:undershoot``.
     - ``benches/step.sp`` holds the edge table and the settling rule, and
       ``tests/test_bench_statements.py`` holds the measurement from the dc
       value before each edge. ``tests/faults/no_gate_floor.patch``
       removes the floor clamp and compiles (``tests/test_faults.py``), but
       it has no ``[[fault]]`` entry, because it needs a step row that passes
       on the clean design. The loop probes do not bear on this case. Stays
       under ``ldo:spec:undershoot`` and ``open:ldo:fault/no_gate_floor``.

Review of the load-step study
-----------------------------

The findings L1 to L5 came from a review of the plan's section on the load
step of the first circuit, made with short decks on the kit's models and on
the first circuit's netlist. The load-step study (``doc/step_study.md``)
measured four circuits against them on the schematic, with the study runner
at commit 0918ac7.

.. list-table:: Findings of the review of the load-step study
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The first circuit's mirror 2 is ``pfet_01v8``, against the lvt signal
       path, and its Iq hides the leakage that lvt brings.
     - blocker
     - With M4 and M5 in ``pfet_01v8_lvt`` and nothing else changed, fs,
       125 C, 1.6 V and IL = 0 settle at VOUT = 1.570 V with 84 to 86 uA of
       Iq. An idle lvt M5 leaks about 46 nA per um at L = 1 um.
     - Every device from VOUT back to P is lvt, and M5's leakage is absorbed
       by a rest sink at P and counted in Iq. A kit sweep at fs and 125 C
       (VSD 0.8 V) gave 46, 10.8 and 4.7 nA per um at L = 1, 2 and 4 um, so
       c1h and c2 use 1/4 um M5 fingers with a 2-finger rest sink, and c1 and c3
       1/2 um fingers with a 6-finger one.
     - Study runs, dc at IL = 0, five corners, 1.6 and 2.0 V: every eligible
       candidate holds VOUT at 1.198 to 1.201 V, with Iq of 5.93 to
       10.97 uA for the chosen c1h (8.67 uA at fs_hot and 1.6 V). Built in
       commit 6f20af6 in lvt from VOUT back to P, so
       ``open:ldo:lvt_signal_path`` is dropped; on its extraction Iq at
       IL = 0 is 5.83 to 7.70 uA at the five corners (sign-off run).
   * - L2
     - M5 driving VOUT directly either cannot supply the edge or hides
       half_pass_fingers.
     - blocker
     - Sized for 5 mA at sf, -40 C and 0.4 V, M5 leaks 9 to 61 uA into VOUT
       at fs and 125 C and supplies the 1.2 mA that a halved array lacks.
     - The candidate was dropped. Only the native array sources current into
       VOUT at DC.
     - half_pass_fingers on each candidate (dc, fs_hot, 1.6 V, 5 mA): VOUT
       1.124 V (c0), 1.123 V (c1h and c2) and 1.04 V (c3), each outside
       the window.
   * - L3
     - A coupling capacitor from VOUT into node A has the wrong sign.
     - major
     - tt, 27 C, 1.8 V, 50 pF, 0.5 pF into A: 526 mV under and 599 mV over;
       into B, 392 and 384 mV.
     - Coupling only into B or into the gate of MS1 and MS2, as an addition.
     - None of the four candidates carries a coupling capacitor, so the
       finding was not measured again. It stays open for the next form of
       c1h.
   * - L4
     - A pull-down or boost driven from the sensor can carry the current loop
       past RA, so a shorted RA is no longer caught.
     - major
     - After a release P must fall 0.46 to 0.61 V on 0.45 pF in about
       10 ns, which needs a gain of 8 or more over the sensor.
     - Every path that closes the current loop at rest passes through mirror
       1 and RA, and a pull-down from the sensor has a threshold of its own.
     - short_ra on each candidate (iloop, tt, 1.6 V, four points): c0, c1h
       and c3 print no crossing, so the fault is caught. c2's pull-up boost
       sits at its threshold once RA is shorted and closes the loop by
       itself (17 to 112 degrees printed), so c2 was not chosen.
   * - L5
     - More idle current in the pass array buys little gate swing.
     - minor
     - Raising the rest current from 2 to 12 uA lowers the swing at tt from
       0.458 to 0.393 V, about 14%.
     - Kept only as an addition. No candidate raises the pass array's idle
       current.
     - The turn-on model's operating points of c1h give P at 0.943 V at
       rest and 1.401 V at 5 mA at tt (0.458 V), and 0.840 to 1.440 V at
       fs_hot (0.600 V), in line with the review's 0.458 and 0.607 V.

Review of candidate c3
----------------------

Candidate c3 of the load-step study was the first choice, and one reviewer
who had no part in the study was given the specification, the compiled
netlist and a description of the circuit, and asked to break it. The
description gave c1h's values for IA0, RA, RB, M5 and the rest sink, which c3
does not have. The reviewer read the netlist, noted the differences and ran
every case on the netlist as compiled, so its figures stand. Its findings
moved the choice to c1h.

.. list-table:: Findings of the review of candidate c3
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - Every edge of the train misses the 120 mV limit, and the train never
       settles.
     - blocker
     - Step at 1.6 V, 50 pF: drop_r1 270.9 mV and rise_f1 128.9 mV at tt,
       drop_r1 225.7 mV at ss_cold, drop_r1 364.4 mV and rise_raw 204 mV
       at fs_hot.
     - More current or gain at P in the first nanoseconds of the edge.
     - Study runs, step table of the load-step study. Stays under
       ``ldo:spec:undershoot``.
   * - N2
     - P collapses after a release, far below its rest level, and the floor
       only catches it near 0.3 V.
     - blocker
     - tt and fs_hot, 1.6 V, 50 pF: P falls from about 1.4 V to 0.32 and
       0.28 V (0.94 and 0.84 V at rest). The re-step 300 ns later takes
       VOUT to 0.493 V at tt (drop_r4 732.8 mV, drop_r5 770 mV).
     - A floor reference near the rest level of P, and a pull-down that
       lets go before the floor.
     - Reviewer's copy of the step deck with P printed. The same holds for
       c1h (H rows below).
   * - N3
     - The current loop is nearly or fully unstable at 5 mA on the corners'
       own supplies.
     - blocker
     - iloop at tt (1.8 V), 5 mA, 50 pF: 3.8 degrees; IL 0, 300 pF: 43.4
       degrees and conditional. No crossing at 5 mA at ss_cold and
       fs_hot. The study's own runs at 1.6 V had given 95.0 degrees at tt,
       and a rerun at 2.0 V gave -7.2 degrees at 5 mA and 50 pF.
     - Set the lead network and the mirror gain for both ends of the load.
     - Study runs at each corner's supply, current-loop table of the
       load-step study. c3 was not chosen.
   * - N4
     - The voltage loop has 89 to 92 degrees and no conditional crossing,
       but crosses at only 2 to 13 kHz.
     - minor
     - vloop at ss_cold, 5 mA: 2,115 Hz.
     - None for stability; it sets the start-up time (N5).
     - Study runs of vloop.
   * - N5
     - The power-up takes far longer than the 5 us stretch bar, because G
       slews slowly from 0 V.
     - major
     - dc bench power-up at ss_cold, 1.6 V, 5 mA: VOUT within 5% only after
       66 us, 1.1816 V at 100 us, 1.1996 V at 400 us.
     - More current into C_G at power-up, or a preset of G.
     - The first circuit misses the startup stretch row in the same way
       (51.0 to 66.6 us), under ``open:ldo:stretch/startup``.
   * - N6
     - The dc bench prints no vout figure at ss_cold, 1.6 V and 5 mA.
     - major
     - The op from zero lands at VOUT near 0 V, and the power-up's mean
       still drifts 1.206 mV, over the 1 mV rule. The study's dc grid found
       two more such points at ss_cold (1.8 and 2.0 V, 0.1 mA), and VOUT
       from 1.184 to 1.213 V at the others.
     - None in c3. A build of c3 would miss the vout row that is met today.
     - Study dc grid, 60 points. c3 was not chosen; c1h keeps all 60.
   * - N7
     - Headroom is tight at ss_cold, 1.6 V and 5 mA.
     - major
     - P at 1.482 V, 0.118 V below VIN, so M5 is near triode.
     - More pass fingers or a wider M5.
     - The pass array is sized for least area at exactly this point, so
       this is the margin that half_pass_fingers needs. No change.
   * - N8
     - Iq passes with margin, and the rest sink holds M5's leakage at
       125 C.
     - pass
     - Iq 5.0 to 6.7 uA at IL = 0 at every corner, 1.6 and 2.0 V, VOUT 1.199
       to 1.201 V, P at rest 0.84 V at fs_hot.
     - None.
     - Study dc runs.
   * - N9
     - No second equilibrium was found from another initial guess.
     - pass
     - ``.nodeset`` of VOUT 0.85 V and P 1.1 V, or VOUT 0.3 V, P 0.3 V and G
       1.2 V, at fs_hot and ss_cold, 1.6 V, IL = 0: every op gave 1.2006 or
       1.1999 V, unchanged after 40 us.
     - None.
     - Reviewer's op decks.

Review of the chosen step circuit
---------------------------------

After the review of c3, the study chose c1h, and a second reviewer who had no
part in the study was given the specification, the netlist and a description
of c1h, and asked to break it. It ran every case asked for except the one
with RA shorted (which the study ran, see L4), and no mismatch sample, no
step at 2.0 V or 300 pF, and no start-up at 300 pF except at tt.

.. list-table:: Findings of the review of the chosen step circuit
   :header-rows: 1
   :widths: 5 15 8 28 24 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - The train misses both step limits, and at fs_hot it never settles.
     - blocker
     - Step at tt, 1.6 V, 50 pF: undershoot 700.4 mV and overshoot 132.2 mV
       (drop_r1 386.6, drop_r4 653.1, drop_r5 700.4 mV). fs_hot: drop_raw 608
       mV, rise_raw 159.5 mV, not settled.
     - Mend H4, H5 and H2 first.
     - Study runs. Stays under ``ldo:spec:undershoot`` and
       ``ldo:spec:overshoot``.
   * - H2
     - The current loop has little or negative margin at 5 mA at the hot
       corners and at IL = 0 and 300 pF everywhere.
     - blocker
     - iloop on each corner's supply: ff_hot, 5 mA, -31.9 degrees (50 pF) and
       -57.5 (300 pF); fs_hot, 5 mA, 7.8 and -27.5; IL = 0 and 300 pF, 27.2
       (tt) to 39.9 (fs_hot), conditional at every corner.
     - Set RZ, CZ and the mirror gain again once MPD is out of the rest loop
       (H4).
     - Study runs of iloop at the five corners. Stays under
       ``ldo:spec:iloop_pm``.
   * - H3
     - The voltage loop is sound everywhere.
     - pass
     - vloop at the five corners, IL 0 and 5 mA, 50 and 300 pF: 87.2 to 89.9
       degrees, no conditional crossing, gain margin at least 16.9 dB.
     - None.
     - Reviewer's vloop runs.
   * - H4
     - At the hot corners the pull-down comparator is on at rest, so MPD, not
       the rest sink, absorbs what M5 supplies.
     - major
     - op at IL = 0: D at 485 mV at ff_hot and 2.0 V with 1.08 uA a finger in
       MPD, 429 mV at ff_hot and 1.6 V, 466 and 516 mV at fs_hot. M5 carries
       0.7 to 2.2 uA against the rest sink's 90 nA. The sink's margin over MSP
       is about 1.2 at tt and 2.0 V and about 4 at the cold corners.
     - A weaker MSP (longer L) or more PDT fingers, so that the sink wins by 3
       or more at ff_hot. The turn-on model's release case assumes a threshold
       and misreads this (ratios 0.11 and 0.15 at fs_hot in the load-step
       study).
     - Reviewer's op decks. Open for the next form of c1h.
   * - H5
     - After a release MPD drives P far below the floor, and the clamp cannot
       hold it.
     - blocker
     - fs_hot, 1.6 V, 50 pF, step deck at a 10 ns ceiling: D peaks at 1.27 V
       and P falls to 0.138 V (FL at 1.106 V). P is 0.197 V at the 300 ns re-
       step, which dips 680 mV, and 0.198 V at the 1 us one, which dips 733
       mV, against 392 mV from rest.
     - Degenerate or shrink MPD, and make the clamp stronger than MPD or raise
       FL.
     - Reviewer's step copy. Open for the next form of c1h.
   * - H6
     - With the step bench's 1 us ceiling on the time step, the re-step dips
       of c1h are under-reported.
     - major
     - fs_hot, 1.6 V, 50 pF: drop_r5 379.1 mV with the bench against 733 mV
       with a 10 ns ceiling, drop_r4 593.7 against 680 mV.
     - None in the bench yet. A run of the same deck with a 10 ns ceiling at
       tt and fs_hot, 1.6 V, 50 pF gave the first edge within 2.1 mV of the bench for c0, c1h and c3, and the first circuit's worst drop and rise within 1.2 mV, but re-step dips 0.6 to 354 mV apart for c1h and c3. The bench's
       ceiling rule was set on the first circuit and must be set again before
       a candidate's re-steps are judged.
     - Runs of the step deck at both ceilings (load-step study, section
       Figures). The re-step figures of the load-step study are those of the 1
       us bench unless the study says otherwise.
   * - H7
     - A second dc point exists at the cold corners at 5 mA, with P at VIN, G
       high and VOUT above the window.
     - major
     - op from five of six initial guesses at ss_cold, 1.6 V, 5 mA: VOUT 1.293
       V, P 1.597 V, G 1.406 V. sf_cold, 1.6 V, 5 mA, op with no initial
       guess: 1.390 V. A transient started with P at 1.6 V began at 1.1998 V,
       so the point was not shown to hold in time. The dc bench needed its
       power-up at 8 of 12 ss_cold points.
     - Find what holds G high while FB is above VREF, and clamp G.
     - Reviewer's op decks and the study's dc grid, where every one of the 60
       points ended within 1.199 to 1.201 V. Open for the next form of c1h.
   * - H8
     - The initial op of a deck that does not use the bench's options lands on
       points that are not solutions.
     - minor
     - Default op at tt, 1.6 V, 5 mA: VOUT 1.399 V with 3.51 mA from VIN
       against a 5 mA load. Copies of the step deck whose op came out at VOUT
       0.879 V, A -0.92 V and B 2.70 V stayed there for 115 us. The bench deck
       itself started at 1.1998 V.
     - Keep the benches' op options, and hold the false-point test (VIN
       feeding current back, or a node beyond 10 V) against such a point.
     - Not checked yet whether the step bench's false-point test flags this
       point.
   * - H9
     - The start-up takes 54 to 66 us against the 5 us stretch bar.
     - major
     - ss_cold, 0 mA, 50 pF: 65.8 us. fs_hot, 5 mA, 50 pF: 57.1 us. tt, 1.8 V,
       0 mA, 300 pF: 53.9 us. VOUT is 0.94 to 0.96 V at 40 us.
     - A start-up boost or a preset of G and P.
     - As on the first circuit, under ``open:ldo:stretch/startup``.
   * - H10
     - Headroom at 1.6 V, -40 C and 5 mA is thin but positive.
     - pass
     - ss_cold: P 1.482 V, B 1.010 V, A 0.544 V, M5 at VDS 118 mV against
       VDSAT 41 mV.
     - None.
     - Reviewer's op decks.
   * - H11
     - Iq meets the 20 uA bar but misses the 10 uA stretch bar at ff_hot and
       2.0 V, because M5 conducts through MPD (H4).
     - pass
     - op at IL = 0: 11.10 uA at ff_hot, 2.0 V; 9.44 uA at ff_hot, 1.6 V; 9.75
       uA at fs_hot, 2.0 V.
     - Follows from H4.
     - Study dc runs (10.97 uA at ff_hot, 2.0 V).
   * - H12
     - The netlist has a dummy of MSP with drain and source on D, and the
       candidate file keeps stale comments about MS3.
     - minor
     - ``Xmsp_DUM2 D ISENSE D ISENSE`` adds a junction and a device on D. The
       nclamp comment compares the clamp with the 5 nA of MS3, which c1h
       removed. The dummies of several long-finger groups are drawn at L = 1
       um.
     - Tie the MSP dummy to ISENSE, and mend the comments when c1h becomes the
       placement description.
     - Netlist read by the reviewer.

The built form against the review
---------------------------------

c1h was built with the changes listed under The built form in the load-step
study. The table gives the state of each finding of the review of the chosen
step circuit after the build, and the findings that the build itself made.
Runs named "sign-off" are ``signoff run signoff/ldo.toml`` on the extraction
of commit 6f20af6. The regulator's document, section Figures of the built
circuit, gives their ranges beside those of the present circuit, which row
B5 describes.

.. list-table:: Findings after the build
   :header-rows: 1
   :widths: 6 40 14 40

   * - ID
     - State
     - Severity now
     - Covered by
   * - H1
     - Open. No train settles; first edge 282 to 498 mV, worst drop 344 to
       818 mV, first release 252 to 421 mV.
     - blocker
     - Sign-off, step bench at 20 points. ``ldo:spec:undershoot`` and
       ``ldo:spec:overshoot``.
   * - H2
     - Partly mended. At 5 mA the current loop has 65.5 to 141.0 degrees at
       all ten points; at IL = 0 and 300 pF it has 26.3 to 41.5 degrees at
       four corners, and ss_cold at IL = 0 prints no crossing.
     - blocker
     - Study runner, iloop at 20 points on the schematic. ``ldo:spec:iloop_pm``.
   * - H4
     - Mended. D sits at 1 mV at rest at tt and 1.6 V with the copy at
       L = 2 um; with L = 1 um it sat at 17 and 24 mV at ff_hot and fs_hot,
       2.0 V, and the longer copy passes less current still.
     - pass
     - Scratch ops of the study (not kept) and the power-up deck of the
       regulator's circuit table.
   * - H5
     - Open. Eight clamp units lowered the worst re-step by 32 and 45 mV at
       tt and fs_hot; re-steps still dip up to 818 mV.
     - blocker
     - Sign-off, step bench. ``open:ldo:fault/no_gate_floor``.
   * - H6
     - Open. The step bench keeps its 1 us ceiling, so the re-step figures in
       sign-off may be low by up to the 354 mV seen on c1h.
     - major
     - Listed in the closing note of the build.
   * - H7
     - Not shown either way on the built form (see the regulator's Known
       problems).
     - major
     - None.
   * - H11
     - Mended. Iq at IL = 0 is 5.83 to 7.70 uA on the extraction, inside the
       10 uA stretch bar.
     - pass
     - Sign-off, dc bench.
   * - H12
     - The stale comments are mended in the placement description. The
       dummy of MSP still has drain and source on D, as the device primitive
       draws its end dummies.
     - minor
     - Netlist.
   * - B1
     - With the copy at L = 0.7 um, a load step at 1.8 and 2.0 V with 300 pF
       set off an 850 mV limit cycle through MPD at 5 mA. Mended with the
       copy at L = 2 um (0.1 to 1.2 mV peak to peak).
     - pass
     - Scratch single-edge deck at tt, 1.6 to 2.0 V (not kept); sign-off step
       bench.
   * - B2
     - The first build missed the vout_mc row (29 mV standard deviation, a
       sample at 1.1249 V). Mended with a larger input pair and mirrors in
       the error amplifier: 14.7 mV, all printed values within 1.1697 to
       1.2188 V.
     - pass
     - Sign-off, dc bench at 120 mismatch runs.
   * - B3
     - At 2 of the 120 mismatch runs (both at 5 mA) the dc transient aborts
       within picoseconds of its op, which voids the run.
     - major
     - ``signoff sim`` of the dc bench at the mismatch runs.
       ``ldo:spec:vout_mc``.
   * - B4
     - A power-up at the cold corners and light load can keep a ripple that
       grows with CL and VIN, up to 7.3 mV at ss_cold, 2.0 V, 20 uA and
       300 pF after a 1 us ramp. The dc bench's 50 pF does not bound it.
     - minor
     - Start-up bench at light load and 300 pF (regulator's Known problems).
   * - B5
     - At ss_cold, 1.6 V, 6 of 100 samples did not regulate: P's drive with
       the sensor off was a small difference. Mended: RA 5 segments, M5 3
       units, one rest finger.
     - pass
     - Sign-off, row vout_mc_cold.

Status
------

The cases in the first three tables were taken from reading the plan and from
the reviewers' own decks, before the regulator existed. The last two tables
were run on the candidates' schematic netlists. Each later step that builds a part
named in the last column fills in its test name in the matching row.
