=====================================
vigquotient design review findings
=====================================

1. Method
=========

The plan was read against the specification by reviewers who had no part in
it. Each finding below is a case worked through by hand that breaks the plan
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
     - transfer at slow_cold, V_B = 0.8 V (open)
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
     - offset bench (offset_sigma, open)
   * - R8
     - Low-current mirrors put a 5 MHz pole in the loop.
     - serious
     - Mirror currents of several uA, cascoded.
     - loop, supply
   * - R9
     - The unit squarer's gate charged too slowly after the ramp.
     - serious
     - A start-up path charges VTG to about 0.8 V and turns itself off.
     - startup bench (open)
   * - R10
     - A latching level shifter with VDDD at 0 V turned every tap on.
     - serious
     - Non-latching shifters that default to normal mode from VDD.
     - startup bench with VDDD at 0 V, testmux bench (vddd0_errors)
   * - R11
     - A tap on VS with 50 pF moved its pole below the threshold loop's
       crossover.
     - minor
     - VTG is tapped in place of VS.
     - testmux bench (open: the tap settling check with the whole divider is
       not built)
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
     - The model will take the code of the transistor bench.
     - model (open, not built)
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
