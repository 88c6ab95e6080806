==========================
vigquotient design notes
==========================

1. Squarer device bench
=======================

1.1 Measurement
---------------

One squarer (sg13_hv_nmos, W = 6 um, L = 10 um, source at 0.48 V, bulk at
VSS, drain at 2.0 V) is swept in gate voltage by the ``squarer`` bench. Its
post script fits the straight line of sqrt(I) over the working overdrives
(0.15 to 0.86 V), takes it back to zero current for the threshold, and solves
the four-squarer balance with the measured I-V for V_B from 0.3 to 0.8 V at
V_C = 0.3 V. The trim gain that minimises the worst error over V_B is the
centred trim. The figures below come from ``signoff sim`` of that bench, on
the schematic.

The table lists the threshold, K at 0.3 V of overdrive, the gain at
V_B = 0.8 V relative to V_B = 0.3 V, and the bow left after the centred trim,
without and with VTG held 10 mV above the threshold.

=============  ======  ========  =========  ========  =========  ========
Corner, temp   V_T     K         Gain 0.8   Bow       Gain 0.8   Bow
                                            (% FS)    +10 mV     +10 mV
=============  ======  ========  =========  ========  =========  ========
tt, 27 C       0.721   28.4      0.869      3.71      0.888      3.16
ss, 27 C       0.766   26.4      0.873      3.60      0.892      3.04
ss, -40 C      0.836   35.3      0.848      4.32      0.866      3.79
ff, 27 C       0.674   30.6      0.865      3.84      0.883      3.29
ff, 125 C      0.561   19.5      0.873      3.60      0.892      3.03
=============  ======  ========  =========  ========  =========  ========

V_T is in volts (gate to source), K in uA/V2. The gain falls by 11 to 15%
from V_B = 0.3 to 0.8 V, which is the mobility bow that the plan expected
(17% of reading at most). A positive threshold offset bends the curve the
other way, so the threshold reference is fed to hold VTG about 10 mV above
the extrapolated threshold at tt.

1.2 Trim
--------

The centred trim raises the dividend K by 3.0 to 3.8% with the 10 mV offset.
The slope V_o(0.3 V) - V_o(0) at V_B = 0.5 V that this centring gives is
88.2 mV at every corner within 0.3 mV, so the trim search aims at 88.3 mV
(``TRIM_TARGET_SLOPE``). The trim adds 1, 2, 4 and 8% of the dividend K
through switched segments (W/L = 0.006 per percent, L = 80 um), so codes 0 to
15 span a gain of 1.00 to 1.15 in 1% steps. The needed gain of 1.030 to 1.038
sits 3% above the bottom of the range and 11% below its top.

1.3 Budget re-based
-------------------

The bow after the centred trim is 3.0 to 3.8% FS against the 4.3% allotted,
before the drift from the 27 C trim to -40 C, where the bow is largest. The
remaining terms of the plan's budget (threshold reference 0.8, pools 0.5,
loop gain 0.5, systematic offset 0.3, drift 1.0, quantisation 0.6) are kept.
The total stays inside the 8% FS row only if the threshold error stays near
its design value at every corner, which the vtref bench checks.

2. Design failures
==================

Each failure met while building the first cut is listed with its cause and
fix. Figures name the bench and corner that showed them (schematic, tt).

2.1 Core mirror copy error
--------------------------

Simple PMOS and NMOS mirrors in the core had their output drains 0.5 to 0.7 V
away from their diodes. At about 20 uA the copy error was 3 to 4% on each
mirror, which a hand estimate put at about 15 mV of output error at
V_B = 0.8 V. All three core mirrors are now wide-swing cascodes biased from
the core's own 10 uA, so both sides of each mirror see the same drain
voltage.

2.2 Threshold amplifier level
-----------------------------

The difference amplifier in vq_vtref first had a diode side at 1.56 V while
its output drove the shunt gate near 0.8 V. With a gain of about 60 that
left a VTG error of -14 mV at V_B = 0.3 V and -3 mV at 0.8 V (checked with
ideal gate drives). The load is now a wide device with light degeneration,
so the diode side sits at 0.81 V, and VTG stays within 2 mV of 1.2 V over
V_B.

2.3 Unit squarer feed
---------------------

The unit squarer's feed was first 0.05 uA instead of the intended value, so
VTG sat 15 mV below the extrapolated threshold and the gain at V_B = 0.8 V
fell to 0.80 of that at 0.3 V. The feed is now 0.1 uA (W/L of 0.02 against
the 2.0 of its reference), which gives +9 mV.

2.4 Operating point of the whole divider
----------------------------------------

ngspice's direct operating-point search failed for the whole divider at some
corners and in 3 to 15 of 30 mismatch samples (Newton and gmin stepping
diverge into NaN, and source stepping ends in "timestep too small"). The
blocks alone converge. Two bench faults made it worse and were fixed: bench
levels from behavioural sources, which source stepping does not scale, and
command decks that had no supply source at all. The benches now power the
divider up in a transient, as on a real bench, and take static points from a
staircase of control levels, or take a node set from the end of the power-up
before an ac analysis. A 10 GOhm shunt on every node (``rshunt``) and no gmin
stepping are set for every run. The cause inside the circuit is not found
yet and stays open.

2.5 Supply source with both dc and pwl values
---------------------------------------------

A supply given both a dc value and a ramp made ngspice start the transient
from the dc operating point and then drop the supply to zero, so every
staircase failed at about 2 us. Transients now use the ramp alone, and the
ac passes use a steady copy of the same bench levels.

2.6 Start-up time
-----------------

After a 1 us supply ramp the output settles within 1% of full scale in 7.6 us
at tt and 125 C (startup bench), against 5 us. VTG overshoots to 2.7 V while
the shunt amplifier slews its output up from zero, and the threshold loop
then rings for about 3 us. This stays open in ``signoff/pending``.

2.7 Pool systematic error
-------------------------

The pool's open-loop gain is about 40 dB, so OUT - IN - (P - M) reaches
-3.8 mV at slow_cold and +3.6 mV at fast_hot (pool bench), against 1 mV. NMOS
cascodes on the pair drains need room that pool X does not have with a 1 V
lift. This stays open.

2.8 Register latch in simulation
--------------------------------

At reltol = 1e-4 a slow data edge flipped the slave latch of
sg13g2_dfrbpq_1 while its clock was low, with an internal node settling at
-0.77 V. It holds at reltol = 1e-5 and below and with fast edges, so the
register bench runs at reltol = 1e-6. The whole testmode bench runs at the
project's reltol = 1e-4 and loads the register correctly.
