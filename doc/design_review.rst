=====================================
vigquotient design review findings
=====================================

1. Method
=========

The plan was read against the specification by reviewers who had no part in
it. Each finding below is a case, calculated from the plan's own figures, that breaks the plan
as first written. The plan was then fixed, and no limit was eased. A second
reading of the fixed plan added the cases C1 to C3.

2. Findings
===========

The table gives each failing case, its severity, the fix, and the bench or
row that covers it in this project. A row marked open is still unmet or not
built, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Pool X compared VREF with X and VBP with VBN, so a pair saw up to
       0.8 V and needed about 95 uA for its poles.
     - serious
     - Pool X pairs VBP with X and lifted VBN with lifted VTG, so every pair
       sees 0.15 V at most.
     - pool bench (pool_phase_margin)
   * - R2
     - VBN at 1.1 V on a pool X gate starved the tail sink at slow_cold.
     - serious
     - vq_lift raises VBN and VTG by about 0.9 V through matched PMOS
       followers in their own n-wells.
     - transfer at slow_cold, V_B = 0.8 V
   * - R3
     - The divider loop's unity-gain frequency spreads about five times
       over corners, so 25 MHz poles left 33 degrees.
     - serious
     - f_u is set where K is lowest and the poles where it is highest.
     - loop bench at V_B of 0.3 and 0.8 V, both temperatures
   * - R4
     - A trim to the output value turned the systematic offset into a gain
       error.
     - serious
     - The code is picked from the slope V_o(0.3 V) - V_o(0) at
       V_B = 0.5 V.
     - transfer and function benches, ``tests/test_measure.py``
   * - R5
     - A 20 mV common threshold error left 2.5% FS after trim.
     - serious
     - The reference is designed to a few mV. The row keeps 20 mV.
     - vtref bench (vtref_error)
   * - R6
     - The squarer's K rises with overdrive and bows the transfer.
     - serious
     - The squarer was measured first and the trim target centres the bow.
     - squarer bench, ``doc/design_notes.rst`` section 1
   * - R7
     - Five 1% mirrors put the offset sigma near 4 mV.
     - serious
     - Mirrors held to 0.6% and the total planned at 3.3 mV or less.
     - offset bench (offset_sigma), met: 2.26 to 2.33 mV at the three
       corners in the clean-clone CI run at f7f1263
   * - R8
     - Low-current mirrors put a 5 MHz pole in the loop.
     - serious
     - Mirror currents of several uA, cascoded.
     - loop, supply
   * - R9
     - The unit squarer's gate charged too slowly after the ramp.
     - serious
     - A start-up path charges VTG to about 0.8 V and turns itself off,
       and a 5 uA boost charges VTG until it is about 30 mV short of its
       level (design notes 2.19).
     - startup bench (startup), met: 2.63 to 4.02 us in the clean-clone
       CI run at f7f1263
   * - R10
     - A latching level shifter with VDDD at 0 V turned every tap on.
     - serious
     - Non-latching shifters; what they give during the VDD ramp is in
       datasheet section 2.
     - testmux bench with VDDD at 0 V, at DC (vddd0_errors); the startup
       bench's settling includes the pass but saves no enable
   * - R11
     - A tap on VS with 50 pF moved its pole below the threshold loop's
       crossover.
     - minor
     - VTG is tapped in place of VS.
     - testmux bench; testmode bench, each tap's level and settling with
       the whole divider (tapN_NODE_settle_us)
   * - R12
     - An off HV switch leaks about 9 nA/um at 125 C into N.
     - minor
     - T-switches with their middle node held at VCM.
     - testmux bench (leak_n_pa at fast_hot)
   * - R13
     - The dividend gates followed the V_C common mode.
     - minor
     - The reference senses VCMC with a resistor midpoint and holds
       VTG - VREF = VCMC - VCM.
     - transfer bench (cm_error_pct_fs)
   * - R14
     - Trim steps of 1.25% leave 0.63% FS.
     - minor
     - Steps of 1% of the dividend K.
     - transfer
   * - R15
     - A 50 kHz triangle lags by 1.3% FS.
     - minor
     - A 10 kHz triangle.
     - function bench
   * - R16
     - A model with its own trim search can pick the next code.
     - minor
     - The model bench runs the transistor trim search itself and fits the
       model at the code that it picks, so the model never picks a code.
     - model bench (trim_code, 5 at every corner as in the transfer bench)
   * - R17
     - A per-run time limit does not bound the whole run.
     - minor
     - The CI run prints its elapsed time.
     - ``.ci/run``
   * - R18
     - The corners pair fast with hot and slow with cold, so the K extremes
       were missed.
     - serious
     - Rows that depend on K run at -40 and 125 C at every corner.
     - bandwidth, loop, startup, vtref, pool and buffer rows
   * - C1
     - The threshold loop closes through the pools, so a margin taken on the
       block alone overstates it.
     - serious
     - The vtref bench breaks the loop at the shunt gate inside the whole
       divider, at V_B of 0.3 and 0.8 V, and reports the worse. The case
       held: 23 to 32 degrees at first, 48 degrees or more after the VTG
       pole was raised and the amplifier's gm lowered.
     - vtref bench (vtref_phase_margin)
   * - C2
     - The fastest divider loop is 16.7 MHz, not 13 MHz, so 45 MHz poles
       leave 39 degrees.
     - serious
     - The pools were designed for 60 MHz or more, and the loop bench
       measures the assembled loop at both K extremes. The case held: the
       first whole run gave 42.4 degrees at fast_hot, -40 C, V_B = 0.8 V.
       C_N was doubled to 1.2 pF, which gave 60 degrees there.
     - loop bench (loop_phase_margin)
   * - C3
     - The test-mode gain passes with a dead force path when VBP - VBN
       equals the forced V_B.
     - serious
     - The testmode bench holds VBP - VBN at 0.8 V while 0.5 V is forced,
       so a dead path reads 37%. Bit 0 (FORCE) is shifted in first.
     - testmode bench (testmode_gain)

3. Review of the first whole circuit
====================================

The first whole divider was run again on a clean clone and read as
netlists. The table gives each failing case found, its fix, and what covers
it now. Figures come from ``signoff sim`` of the named bench on the
schematic unless the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Start-up took 10.4 us at slow_cold, -40 C, V_B = 0.3 V, because the
       threshold loop crossed near 100 kHz on a 0.4 uA VTG node and the
       start-up path let go 0.3 V short.
     - serious
     - A start-up kick charges the shunt gate, not VTG, while a bare replica
       squarer carries less than 0.5 uA, and lets go once VS is within 0.1
       to 0.2 V of its target. A 3.7 pF capacitor from VTG to VS takes the
       VTG pole out of the threshold loop. That read 2.3 to 3.7 us on the
       startup bench at tt, but the whole sign-off run then read 5.14 us at
       slow_cold, -40 C, V_B = 0.3 V, where the 1 uA feed charged that
       capacitor too slowly; a 5 uA VTG boost, held on by a sense unit until
       VTG - VS is about 30 mV short, brought the row to 2.63 to 4.02 us
       (design notes 2.19).
     - startup bench, every corner, -40 and 125 C, V_B 0.3 and 0.8 V,
       V_C of +-0.3 V, VDDD ramped and held at 0 V
   * - F2
     - The threshold error reached 24.9 mV at slow_cold, 125 C, because the
       unit squarer's feed was a fixed current.
     - serious
     - The unit squarer (23 degenerated units) is fed by a copy of a bare
       replica's current, whose gate sits at VCMC and whose overdrive is
       V_R plus the offset, so the feed tracks K. A fixed 0.14 uA from the
       bias input trims its temperature drift. The offset reads +8.9 to
       +13.1 mV.
     - vtref bench (vtref_error), every corner, -40 and 125 C
   * - F3
     - The offset deck read the output 9 to 10 us after a power-up that
       itself took up to 10.4 us.
     - serious
     - The deck reads two windows, 7 to 8 us and 10 to 11 us (first 10 to
       11 and 13 to 14 us, moved once start-up read 4.0 us at worst), and its
       post script refuses a sample that moves more than 0.1 mV between
       them, printing the drift beside the offset.
     - offset bench (drift_mv, vo_mv), ``tests/test_post.py``
   * - F4
     - The offset sigma read 3.99 mV against 4 mV.
     - serious
     - A mismatch run with one block at a time found the core's NMOS
       turn-around near weak inversion (8u/2u) behind most of it. The
       turn-around is now 4u/8u at about 0.65 V of overdrive and the PMOS
       mirrors 16u/4u, which gave 1.83 mV at tt with the first pool and
       2.33 mV with the folded pool.
     - offset bench, 30 samples at each corner (offset_sigma)
   * - F5
     - The pool's 40 dB of gain left -3.8 to +3.6 mV of adder error.
     - serious
     - A folded-cascode pool with cascoded tails gives 81 to 85 dB. Its
       error is within 0.4 mV at -40 C but reaches -1.1 to -1.7 mV at
       125 C, from the body effect between pairs at different common modes.
       The 1 mV budget stays open after three recorded attempts.
     - pool bench (error_mv, pool_phase_margin), ``signoff/pending``
       (pool_gain)
   * - F6
     - A systematic offset of -0.75 to -2.35 mV grew with V_B.
     - serious
     - It came from the pools' error. With the folded pool the transfer
       bench prints it per V_B, and it reads -0.04 to -0.28 mV over the
       corners.
     - transfer bench (offset_low_vb_mv, offset_high_vb_mv, offset_worst_mv)
   * - F7
     - ``make corners CORNER=slow TEMP=-40 VDD=3.0`` was not accepted.
     - minor
     - CORNER takes slow, typical and fast as well as the corner names;
       TEMP and VDD set one point, and SWEEP and MISMATCH name the benches.
     - ``.ci/run`` runs the target on the buffer bench at that point and
       checks the point it printed
   * - F8
     - Quotient error reached 7.82% FS and the function 8.03% FS at
       slow_cold, -40 C, from the mobility bow.
     - serious
     - Every squarer unit carries its own rppd (4.2 kOhm a 3u unit), and
       the squarer bench sweeps a bare and a degenerated copy. With the folded pool and the replica-fed reference the
       quotient error reads 0.24 to 1.62% FS and the function 0.69% FS at
       slow_cold.
     - squarer bench, transfer and function benches at every corner

4. Review of the degeneration change
====================================

The degeneration change was read against the trial and the specification.
Each row below was carried into the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Code 0 at a gain of 1.00 left no spare below the degenerated
       squarer's centred gain of 0.99 to 1.01.
     - serious
     - The dividend units are 0.95 of the divisor units with W times R
       kept, so codes 0 to 15 span 0.95 to 1.10. The target slope is
       89.5 mV, from the degenerated squarer at +10 mV. The corners pick
       codes 7 and 8.
     - transfer bench (trim_code, trim_slope_mv)
   * - D2
     - A threshold fit on a degenerated squarer reads 13 to 24 mV low.
     - serious
     - The squarer bench fits the bare copy and judges the degenerated one
       against that threshold. The vtref bench's replica is a bare device.
     - squarer bench (vt_v, bare_* and degenerated_* figures), vtref bench
   * - D3
     - A resistor sized for one threshold offset bends the curve at another.
     - serious
     - The reference holds VTG against a threshold that tracks the bare
       device (F2), and the resistor was sized at +10 mV.
     - vtref and transfer benches at every corner
   * - D4
     - At V_B = 0.3 V and V_C = +0.3 V a squarer's own overdrive falls
       below 0.15 V if the offset is zero.
     - minor
     - The offset is held positive; the vtref row's figure is signed, so a
       negative offset fails it.
     - vtref bench (error_mv)

5. Review of the layout plan
============================

The plan for the drawn core was read against the tools and the rules. The
table gives each finding and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - A CI that draws through ``make layout`` runs sign-off twice, and the
       layout fault's build would start a nested sign-off.
     - serious
     - ``make gds`` only draws. ``.ci/run`` and the fault's build use it.
     - ``.ci/run``; the layout_tie fault in ``signoff/vq_core.toml``
   * - L2
     - The CI venv had no klayout module.
     - serious
     - klayout is in ``requirements.txt``, and the layout, rules and plot
       scripts run under the venv's Python.
     - ``.ci/run`` on a clean clone
   * - L3
     - Moving the trim or the cascode bias out of vq_core would add ports.
     - serious
     - vq_core is drawn whole with its ports unchanged.
     - LVS of vq_core; the core bench
   * - L4
     - The core row cannot see a broken centroid, and 4 mV is loose.
     - serious
     - The layout tests check that each matched group's centroids coincide
       and that the dummies are there. ``[limits]`` takes only the tool's
       own bars, so the 2 mV bar is a second row on the same figure,
       core_offset_sigma_share.
     - ``tests/test_layout.py``; the core rows in ``signoff/vq_core.toml``
   * - L5
     - The kit's deck passes an N+ strip that touches the 20 um zone at one
       end.
     - serious
     - ``scripts/rules.py`` measures LU.b as written and the wide-metal
       spacing, and fails CI on a violation.
     - ``tests/test_rules.py``; the layout_tie fault

6. Review of the folded pool and the loop compensation
======================================================

A fresh reviewer read the specification and the changed part of the plan
(the folded-cascode pool, the core's mirrors and the zero at N) and worked
cases as calculations from the plan's figures. The table gives its findings, each checked against the
benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - With the zero resistor in series with C_N and the pools' gate load
       on N, the bandwidth at slow, 125 C, wcs passives, V_B = 0.3 V was
       estimated at 1.5 to 1.85 MHz.
     - serious
     - The case did not hold in simulation. The bandwidth bench reads
       2.93 MHz at slow_cold, 125 C, V_B = 0.3 V with the extracted core
       (clean-clone CI run).
     - bandwidth bench (bandwidth), slow_cold at 125 C
   * - P2
     - The degeneration and the threshold offset were estimated to bend
       the transfer by -4.5% FS at V_B = 0.3 V after the trim.
     - serious
     - The case held in part. With the folded pool's accurate drives the
       first reference left 1.9 to 5.2% FS, because VTG moved by 8 mV
       with V_B and the threshold offset sat at +3 mV. The reference fed
       from a bare replica holds +8.9 to +13.1 mV, and the transfer error
       is 0.24 to 1.62% FS over the corners.
     - transfer bench at every corner, -40, 27 and 125 C
   * - P3
     - Pool X's followers in a shared well would carry a body effect of
       +10.6% at V_B = 0.3 V.
     - serious
     - No fault: each follower of vq_lift sits in its own n-well tied to
       its source. The pool bench prints the lift error (under 0.12 mV).
     - pool bench (lift_error_mv)
   * - P4
     - An rhigh zero resistor grows to 14.8 kOhm at fast, -40 C with wcs
       passives, and the loop's crossover is then set by parasitics.
     - minor
     - The zero resistor is rppd (1u by 38u).
     - loop bench, and the crossing fast_passives_slow
   * - P5
     - The L = 80 um trim segments are slow on silicon (a pole near
       0.4 to 0.75 MHz), which the quasi-static models cannot show.
     - major at high codes
     - The case held: with each segment split into eight series
       L = 10 um devices in a scratch schematic, the bandwidth at
       slow_cold, 125 C read 2.47 MHz at code 4 and 1.68 MHz at code 15.
       The segments are now four short pairs (0.48u by 10u) on a tap
       ladder, no longer than the squarers (design notes 2.21, review V3).
     - bandwidth at codes 0, 5 and 15 (design notes 2.21); bandwidth
       bench at the picked code

7. Review of the threshold reference
====================================

A fresh reviewer read the specification and the changed threshold
reference. Its findings were checked against the vtref bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A moderate-inversion model put the threshold offset at +33 mV at
       slow, -40 C and -30 mV at fast, 125 C, since the current at
       threshold scales with the square of the thermal voltage.
     - serious
     - The case did not hold in simulation. The vtref bench reads +8.9 to
       +13.1 mV at every corner and both temperature ends, with the
       threshold fitted on a bare replica over the working overdrives.
     - vtref bench (vtref_error)
   * - T2
     - The amplifier's input offset (about 3 mV sigma) was taken to move
       the threshold offset, which could then go negative in a mismatch
       sample.
     - serious
     - No fault as stated. The threshold offset is set by the unit
       squarer's feed, and an amplifier offset moves the replica's
       overdrive (V_R + delta) by a few mV, which changes the feed by
       about 2% and the offset by well under 1 mV. The amplifier offset
       moves VTG and so V_R, a gain error that the trim removes. Its
       share of the output offset is measured by the offset bench. The
       load is also degenerated (0.5u by 23u rhigh), which the case left
       out.
     - offset bench, 30 samples at each corner
   * - T3
     - A figure of the plan's text was written in mV^2 where 1e-3 V^2 was
       meant.
     - minor
     - Corrected in the plan's text. No bench limit uses it.
     - none needed

8. Review of the drawn divider
==============================

The divider with its core drawn and extracted was read as netlists and run
again, at trim code 4, by a bench that printed the closed-loop response from
V_C to N and VOUT and the divider loop gain both by the project's voltage
injection and by double injection. The table gives its findings and the
test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The loop bench's series source between N and the pools moved their
       gate capacitance off N and read the first crossing only. At ff,
       -40 C, V_B = 0.8 V it read 52.6 degrees where double injection read
       35.8 degrees with 3.6 dB of gain margin and 10.9 dB of closed-loop
       peaking at N. The gain margin was short at V_B = 0.8 V at every
       corner.
     - serious
     - Double injection where N leaves the core with every load of N
       beyond the break, the worst of every unity crossing and the gain
       margin over a sweep to 10 GHz (design notes 2.23). Pools A and B on
       smaller pairs at 15 uA, C_N 1.7 pF and a 3.4 kOhm zero resistor.
       The gain margin is the project's own row at 10 dB.
     - loop bench at every corner, both temperature ends and both V_B ends
       (loop_phase_margin, loop_gain_margin); ``tests/test_loop.py``; the
       bandwidth bench's peaking at V_B = 0.8 V
   * - V2
     - The bandwidth bench ran at V_C = 0 only. At V_C = +-0.3 V the common
       source node followed the squarers' current through the slow shunt
       loop, and the response fell to 0.92 of DC at 300 kHz and 0.76 at
       1 MHz at ss, 125 C.
     - serious
     - A flipped voltage follower holds VS near 150 Ohm past 2 MHz (design
       notes 2.22). The bandwidth bench runs at V_C of -0.3, 0 and 0.3 V at
       the picked code and takes the worst, and a V_C step row of the
       project's own holds settling to 1% of full scale within 1 us.
     - bandwidth bench (bandwidth), step bench (step_settling),
       ``tests/test_step.py``
   * - V3
     - Row benches ran at code 4 while the trim search picked 5, and the
       L = 80 um trim segments lost bandwidth with code in a split model
       (1.68 MHz at code 15).
     - serious
     - Four short segment pairs (0.48u by 10u) whose gates take binary
       shares of V_C from a resistor ladder (design notes 2.21). The loop,
       bandwidth, step, transfer and function benches run the trim search
       and use its code. The deck benches run at a fixed code, see design
       notes 6.
     - bandwidth at codes 0, 5 and 15 (design notes 2.21); trim_code
       printed by every command bench
   * - V4
     - The start-up figure was measured against the run's own last sample,
       so a wrong final level was not caught.
     - minor
     - The final level is the limit of the tail at 8, 10 and 12 us and
       must lie within the quotient error row of 0.15 V_C / V_B.
     - startup bench; ``tests/test_post.py`` with a run that settles at the
       wrong sign and one that still drifts
   * - V5
     - Pool X was benched with its input tied to a source, never into its
       real load, and the core's cascode bias left the mirrors little
       saturation margin at high current.
     - minor
     - The pool bench drives pools A and B from pool X and reads pool X's
       own loop gain. The case held: pool X kept 39 degrees, and its output
       now carries a strapped 14 um MIM capacitor (design notes 2.25). The
       transfer bench prints each core mirror and cascode device's
       V_DS - V_dsat at the corners of the range. The case held there
       too, and is open after three tries (design notes 2.24).
     - pool bench (pool_phase_margin); transfer bench print;
       ``signoff/pending`` (cascode_saturation)

9. Review of the loop repair
============================

The divider after the loop repair was read as netlists and run again with
its core drawn and extracted, at the code that the trim search picks. The
divider loop, read by double injection at a second break between N and the
gates of pools A and B, agreed with the loop bench. The table gives the two
findings and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V6
     - The flipped voltage follower at VS is a loop of its own that no row
       measured. Broken at the sink's gate and read by double injection it
       had 26.7 to 29.9 degrees, and a 2 uA step out of VS rang for three
       cycles near 100 MHz. A single voltage injection at that break read
       53 to 59 degrees.
     - serious
     - A series rppd and MIM damper (1.2 kOhm, 8 pF) from VS to VSS lifts
       the pole of VS's own capacitance and lowers the follower's crossing,
       while the loop gain still sets VS's impedance below 5 MHz (design
       notes 2.28). Capacitance at the sink's gate and a larger follower
       current were measured and rejected.
     - follower bench by double injection at the sink's gate, at the four
       corners of the input range, every corner and both temperature ends
       (follower_phase_margin, follower_gain_margin), with VS's impedance
       at 1 and 2 MHz printed; step and bandwidth benches;
       ``tests/test_follower.py``
   * - V7
     - The offset row read 3.19 to 3.23 mV from 30 fixed-seed samples,
       whose one-sided 95% upper bound of 4.13 mV lies above the 4 mV
       limit, and the core's 2 mV share read 2.05 to 2.16 mV from 30
       samples where 300 read 1.70 mV.
     - minor
     - Larger pool pairs (12u/3u), paid for by the tail bias that follows K
       (design notes 2.29); they offset what the cascode bias added to the
       core's share, so 200 samples read as before. ``make mismatch`` runs 200 fixed-seed samples
       of the divider and of the core at each corner outside CI and
       records each sigma with its bound. The core's share row takes 200
       samples, whose sigma spreads by about 5%.
     - offset bench (offset_sigma); ``make mismatch`` and its record in the
       datasheet (200 samples at each corner: divider 2.97 to 2.98 mV,
       bound 3.25 mV; core 1.77 to 1.82 mV, bound 1.99 mV); core bench
       (core_offset_sigma_share, 200 samples); ``tests/test_mismatch.py``

10. Review of the bias plan
===========================

A fresh reviewer read the specification and the plan with its section on a
bias that follows the squarers and on the local loops, by hand estimates
from the plan, the design notes and the netlists. The table gives its four
findings and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The pool's NMOS cascode and fold-source levels are rppd drops fed
       from IBN. With the tails on a current that follows K the drops grow
       by about 0.2 V at ff, -40 C while the overdrives stay fixed, so the
       output cascode runs short at 3.0 V and the sinks reach triode at
       ss, 125 C.
     - serious
     - The tails of pools A and B take I_K through a TAIL pin of their own;
       both level shifts stay on the fixed 15 uA at IBN, and the fold
       sources follow the tail current through a replica (design notes
       2.29). The tail cascodes of pools A and B still run in triode by up
       to 126 mV at slow_cold, -40 C, as they did by 109 mV with the fixed
       bias; the pool's own error stays the pending pool_gain item.
     - pool bench, driven by the real vq_vtref and vq_kbias, with every
       device's V_DS - V_dsat at both temperature ends (pool_phase_margin);
       the crossing ff, -40 C, 3.0 V once outside CI (61.5 degrees,
       -0.54 mV, design notes 2.29)
   * - B2
     - I_K raises only the pools' poles, by about 1.18 at ff, -40 C. Spent
       on the bandwidth alone it leaves about 48 degrees against the 50
       degree aim, and the slow end's bandwidth is also set by the
       turn-around pole, which no bias moves. The plan counted the core's
       cascode bias among the currents that set poles.
     - serious
     - The room went to the offset first (pool pairs 12u/3u). The core's
       cascodes take their bias from each mirror's own branch, a fixed drop
       from the mirror's own gate, for saturation alone (design notes
       2.30). C_N stays 1.7 pF, and the slow end stays near 2.1 MHz, short
       of the 2.5 MHz aim.
     - loop bench at the fast end, bandwidth bench at the slow end, offset
       bench; transfer bench (core_saturation)
   * - B3
     - The supply row names no mode, and multiply mode takes V_B = 0.8 V.
       Pools C and D at pool X's current would leave 7 uA of the 0.65 mA.
     - serious
     - The plan holds the supply row in every mode that takes V_B, with
       pools C and D at a fraction of pool X's current. The divide supply
       current with I_K and the core's drop currents in place is printed
       by the supply bench. The modes are not built yet.
     - supply bench (supply_current)
   * - B4
     - A replica gate at a fraction of V_R needs a tap on the VCMC sense
       or an adder biased from I_K itself, which gives I_K a state at
       zero.
     - minor
     - I_K's unit has its gate on VCMC itself, held by the V_C pins, so it
       runs at V_R plus the threshold offset and has no state at zero.
     - startup bench at every corner, both temperature ends, V_B of 0.3
       and 0.8 V, VDDD ramped and held at 0 V (startup)
