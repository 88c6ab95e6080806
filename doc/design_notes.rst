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
With the degenerated squarers the slope V_o(0.3 V) - V_o(0) at V_B = 0.5 V
that this centring gives is 89.5 mV (``TRIM_TARGET_SLOPE``). The dividend
units are 0.95 of the divisor units, and four switched segment pairs add 1,
2, 4 and 8% of the divisor K, so codes 0 to 15 span a gain of 0.95 to 1.10.
Each segment is a short device (0.48 um by 10 um, 8% of the divisor K at
full drive) whose gate sits on a tap of a resistor ladder across VCP and
VCN that passes 1/8, 1/4, 1/2 or all of V_C (section 2.21). The code picked
at 27 C leaves 4.8 to 5.7% of spare gain below and 8.7 to 10.0% above it at
the three corners (transfer bench, extracted core).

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

2.4 Floating trim segments
--------------------------

The trim switches first sat at the segments' drains. An off segment then left
its drain node tied only to reverse-biased junctions, and in simulation it
charged to about 8 V during power-up. ngspice's operating-point search failed
for the whole divider at some corners and in 3 to 15 of 30 mismatch samples,
and transients stopped with 'timestep too small'. The switches now sit at the
segments' sources, where an off segment rests one threshold below its gate.
All 30 offset samples at tt then ran (offset bench).

2.5 Bench levels during the operating-point search
--------------------------------------------------

Three bench faults were found while the operating point failed. Levels made by
behavioural sources were not scaled by ngspice's source stepping, command decks
had no supply source, and fixed input levels forward-biased the mux wells
while the supply ramped. Every bench now powers the divider up with all its
levels ramped from zero in 1 us, takes static points from a staircase of
control levels in the same transient, and takes a node set from the end of the
power-up before an ac analysis. A run that stops with 'timestep too small' is
repeated at a largest step of 50 ns and then 10 ns.

2.6 Supply source with both dc and pwl values
---------------------------------------------

A supply given both a dc value and a ramp made ngspice start the transient
from the dc operating point and then drop the supply to zero, so every
staircase failed at about 2 us. Transients now use the ramp alone, and the
ac passes use a steady copy of the same bench levels.

2.7 Threshold loop margin
-------------------------

Broken at the shunt gate inside the whole divider, the threshold loop first
had 23 to 32 degrees at tt (vtref bench, V_B = 0.8 V), with its second pole
at VTG near 250 kHz. The unit squarer was made four squarers wide at four
times the feed, which keeps the current density and raises that pole, and
the amplifier's VTG-side pair was shrunk from 20/4 um to 10/2 um. The margin
rose to 45 degrees. Doubling the pairs' degeneration then halved the
amplifier's gm without slowing its slew, and the margin is 50 to 65 degrees
at tt (-40 and 125 C).

2.8 Settling after input steps
------------------------------

A step of V_B or V_C changes the current into VS, and the threshold loop
restores VS with a time constant near 0.5 us, so the output carries a tail of
up to a quarter of the step (transfer bench, tt). The staircase holds each
point 3 us, holds a step of V_C, of the common mode or a V_B jump above 0.1 V
for two more steps, and fails a read step that still moves by more than
0.3 mV over its last 0.6 us.

2.9 Start-up time
-----------------

The output must settle within 1% of full scale 5 us after the start of a 1 us
supply ramp. Three designs were measured by the startup bench at tt, worst
over -40 and 125 C, V_B of 0.3 and 0.8 V, V_C of +-0.3 V and VDDD ramped or
held at 0 V.

=====  =============================================================  =======
Try    Design                                                         Worst
=====  =============================================================  =======
1      first cut, 1.5 pF on the shunt amplifier                       7.64 us
2      unit squarer four widths, smaller and more degenerated         6.13 us
       amplifier pairs (2.7), trim switches at the sources (2.4)
3      try 2 with a fixed 4 uA sink at VS to hold it down early       6.89 us
=====  =============================================================  =======

Try 3 was taken out again. In the worst case (-40 C, V_B = 0.3 V) VTG runs
up to 2.9 V while the shunt amplifier slews its output from zero, then falls
to 0.87 V when the shunt catches up. The start-up path only acts below about
0.8 V, so the last 0.3 V of VTG is charged by the 0.4 uA feed alone, which
takes about 2 us. A start-up path that releases nearer the target, or a
larger feed with a wider unit squarer, is the next step. The changes for the
loop margins in 2.10 slowed the threshold loop, and the worst case became
7.94 us at tt and 10.38 us at slow_cold (startup bench, whole run). The row
stays open in ``signoff/pending``.

2.10 Corner misses of the first whole run
-----------------------------------------

The first ``signoff run`` over all three corners, on the schematic, missed
three rows beside the start-up time. The divider loop kept 42.4 degrees at
fast_hot, -40 C and V_B = 0.8 V, where K is highest. C_N was raised from 0.6
to 1.2 pF, which gave 60.1 degrees there (loop bench). The threshold loop
kept 43.7 degrees at fast_hot and 125 C. The amplifier's degeneration was
raised again by a third, which gave 47.9 degrees there and 54.7 to 70.2
degrees at tt (vtref bench). The threshold error reached 21.4 mV at
slow_cold and 125 C, because the fixed feed leaves VTG - VS rising with
temperature. Cutting the feed by 10% centred the error at -15.5 to 16.0 mV
over slow_cold and fast_hot (vtref bench), but the smaller offset let the
mobility bow back, and the function row reached 8.32% FS at slow_cold
(function bench). The feed was put back, since the main function matters
more, and the threshold error stays open until the feed tracks temperature.
The vtref bench then took its threshold from the same fit as the squarer
bench (over 0.15 to 0.86 V of overdrive above the fitted threshold itself),
which reads 3 mV higher: -16.2 to 24.9 mV over the three corners.

2.11 Pool systematic error
--------------------------

The pool's open-loop gain is about 40 dB, so OUT - IN - (P - M) reaches
-3.8 mV at slow_cold and +3.6 mV at fast_hot (pool bench), against 1 mV. NMOS
cascodes on the pair drains need room that pool X does not have with a 1 V
lift. This stays open.

2.12 Register latch in simulation
---------------------------------

At reltol = 1e-4 a slow data edge flipped the slave latch of
sg13g2_dfrbpq_1 while its clock was low, with an internal node settling at
-0.77 V. It holds at reltol = 1e-5 and below and with fast edges, so the
register bench runs at reltol = 1e-6. The whole testmode bench runs at the
project's reltol = 1e-4 and loads the register correctly.

2.13 Core mirror mismatch
-------------------------

With the degenerated squarers the offset sigma read 4.06 mV at tt (offset
bench, 30 samples). A mismatch run with the mismatch switched off
(``mm_ok=0``) everywhere but one group, 20 samples a group at tt, gave
4.2 mV for the core mirrors, 1.1 mV for the buffer, 1.0 mV for the pools,
0.67 mV for the squarers and trim, 0.07 mV for the threshold reference and
nothing measurable for the lift. Of the core mirrors, each PMOS mirror gave
1.4 mV and the NMOS turn-around the rest. The turn-around (8u/2u) ran near
weak inversion, where its gm/I of about 13 per volt turned 2.5 mV of
threshold difference into a 3% copy error. It is now 4u/8u at about 0.65 V
of overdrive with its own wide-swing cascode level (cas_n), and the PMOS
mirrors are 16u/4u. The offset sigma fell to 1.83 mV at tt with the first
pool and 2.33 mV with the folded pool (offset bench, schematic).

2.14 Pool gain and error
------------------------

The first pool's 40 dB of gain (2.11) was replaced by a folded cascode with
81 to 85 dB. Three designs were measured by the pool bench at tt, slow_cold
and fast_hot, -40 and 125 C.

=====  ==============================================================  ===========
Try    Design                                                          Worst error
=====  ==============================================================  ===========
1      folded cascode, plain L = 8u tails, pairs 20u/2u                -2.4 mV
2      try 1 with rppd source degeneration in the pairs                -3.4 mV
3      cascoded tails, pairs 20u/5u (W/L = 4)                          -1.66 mV
=====  ==============================================================  ===========

The pairs sit at common modes up to 0.65 V apart, and their bulks are the
substrate, so the body effect moves their gain by about 1.4% a volt. Plain
tails added about 1.1% a volt through channel-length modulation, which the
cascoded tails removed. The rppd resistors of try 2 follow their voltage to
the substrate and made the error worse. Try 3 holds 0.4 mV at -40 C and
reaches -1.1 to -1.66 mV at 125 C, against the 1 mV budget, so the pool_gain
item stays open with that figure. Inside the whole divider at fast_hot,
27 C the errors read -0.65 mV (pool X), -0.38 mV (pool A) and -0.14 mV
(pool B) at V_B = 0.3 V, from the node voltages at the end of a power-up.

2.15 Divider loop margin with the folded pool
---------------------------------------------

The folded pool crosses at 22 to 30 MHz, below the 45 MHz of the plan, and
the divider loop fell to 32.8 degrees at fast_hot, -40 C, V_B = 0.8 V (loop
bench, extracted core), 37.7 degrees on the schematic. A 10 kOhm resistor in
series with C_N places a zero near 13 MHz, which gave 54.4 degrees there. It
was first rhigh. A review found that rhigh, with its spread and its
temperature coefficient, grows by a third at -40 C with wcs passives, so the
zero moves below the crossover. It was then rppd (1u by 38u). The 54.4
degrees were read by the single voltage injection, which reads high, and the
compensation was centred again from the true loop gain (2.23).

2.16 Tap loads in the testmode bench
------------------------------------

The testmode bench loads every tap in turn after the gain measurement, with
50 pF on ATO. The register is clocked while the divider runs, and at the
project's reltol of 1e-4 the transient stopped at a TCK edge inside the
kit's flip-flop, as in 2.12. At reltol = 1e-5 it still stopped at
slow_cold (25.6 us, and 54 us with a 5 ns largest step), so the bench runs
at reltol = 1e-6. At slow_cold every tap then settles within 2.8 us of its
strobe (ngspice run of the bench's slow_cold deck).

2.17 Threshold reference fed from a bare replica
------------------------------------------------

The fixed feed of the unit squarer let the threshold offset drift from
-16 to +25 mV over the corners (2.10). A bare replica squarer with its gate
at VCMC and its source at VS runs at V_R plus the offset, so its current
follows K, and a copy of it feeds the unit squarer (23 degenerated units).
The replica alone let the offset fall from 12.7 to 4.9 mV between -40 and
125 C at tt. A fixed 0.14 uA from the bias input, added at the replica's
diode, gives relatively more feed where K is low, and the offset reads
+8.9 to +13.1 mV at every corner and both temperature ends (vtref bench).
Other steps on the way, each measured by the vtref or startup bench at tt:

* 4 uA tails with 10u/2u pairs left the VTG-side tail below saturation at
  3.0 V. Wide pairs on 2 uA tails with light degeneration fixed it.
* The VTG pole left 36 degrees at 125 C, V_B = 0.8 V. A 3.7 pF capacitor
  from VTG to VS and 2.6 pF of compensation on the shunt gate gave 51 to
  83 degrees over the corners.
* A kick into VTG held VTG at the rail and VS at 2.6 V, which kept the
  replica off, and start-up took 3.8 us. The kick now charges the shunt
  gate while the replica carries less than 0.5 uA, and start-up reads 2.3
  to 3.7 us.
* With 43 dB of loop gain VS moved 1.7 mV between V_B of 0.3 and 0.8 V.
  Longer loads (20u/8u) brought it under 0.7 mV.

The first reference also moved VTG by 8 mV between V_B of 0.3 and 0.8 V
and held the offset at +3 mV at tt. Once the folded pool's drives were
accurate, that left a bow of 1.9 to 5.2% FS (transfer bench, tt and
fast_hot), which the old pool's own error had partly hidden. With the new
reference the transfer error is 0.24 to 1.62% FS.

2.18 Observe buffers behind the taps
------------------------------------

With each tap wired straight to ATO, the tester's 50 pF dragged VTG, X, N
and PBIAS (testmode bench, tt): ATO still moved 8.6, 63, 9.6 and 24 mV/us
at the end of the taps' holds, and V_OUT was thrown to 0.33 V by the N tap.
Every tap now reaches one internal node, and a buffer drives ATO through a
transmission gate, with its feedback taken before that gate. One input pair
cannot cover 1.1 V (VTG at ss, -40 C) and VDD - 0.8 V (PBIAS), so a PMOS
input buffer serves VTG and VREF and an NMOS input buffer the other taps.
Each is a single-stage amplifier compensated by the 50 pF, enabled by a
NOR of its taps' selects, and draws 0.011 uA or less when no tap is on
(testmux bench, fast_hot, 125 C). Tap 1 still kicks VTG by up to 0.35 V
through the low buffer's input capacitance when it turns on, and the
reference recovers in about 3 us, inside the hold. The testmux bench now
holds each buffered tap to 10 mV, the buffers' budget, where the direct
taps were held to 2 mV.

Steps on the way: ATO floated with both stages off and the operating point
failed, fixed by the output transmission gate from a node held at VCM; a
PMOS pair well clamped to VSS kicked VTG by 2.3 V, and one clamped to VCM
with feedback from ATO drew 37 uA from VCM in normal mode, both fixed by
taking the feedback before the output gate and parking the idle tails at
VCM.

2.19 Start-up at slow_cold, V_B = 0.3 V
---------------------------------------

The whole sign-off run read 5.14 us at slow_cold, -40 C, V_B = 0.3 V
(startup bench), over the 5 us limit. The output followed VTG - VS, which
the feed of about 1 uA charged through the 3.7 pF bootstrap capacitor and
the units' gates: VTG - VS still rose from 0.65 to 0.82 V between 2 and
5 us (ngspice run of that point's deck with the internal nodes saved). A
sense unit, the size of a squarer unit with its gate at VTG and its source
at VS, now holds a 5 uA boost into VTG on while it carries less than its
30 nA pull-up, half a unit's current, and the boost lets go about 30 mV
short of the level. Steady, the boost's switch is off and the sense unit
adds 30 nA to the shunt's current. A stronger kick on the shunt gate
(10 uA) gave 3.16 us at that point but 3.86 us at V_B = 0.8 V; a stronger
boost (10 uA) overshot VTG - VS and read 3.92 us; the 5 uA kick stayed.
Over the 12 points of the startup row and both signs of V_C the scratch
runs read 2.0 to 3.9 us, and the clean-clone CI run 2.63 to 4.02 us, the
worst at slow_cold, 125 C, V_B = 0.3 V, where
VTG - VS settles with the units' own time constant, about 0.7 us. The
3.5 us aim was not reached there then; with the follower at VS (2.22) the
startup bench reads 3.04 us at that point.

2.20 Bench transients and run time
----------------------------------

* Every power-up transient of the whole divider now starts with each node
  at 0 V (``uic``), the unpowered chip. With the supplies at 0 V the
  operating-point search failed at ss, -40 C and ended in ngspice's
  transient fallback, which took 23 of 66 s of one start-up case; the same
  case with ``uic`` ran in a third of the time and settled within 0.15 us
  of the old figure.
* The testmode bench ran at reltol = 1e-6 (2.16), and its slow_cold run
  took 1350 s, the longest single run of the sign-off, which took 33
  minutes in all. Its TDI bits changed on TCK falls and its bursts came
  from a repeating pwl, either of which can give breakpoint pairs that
  differ only by rounding; each TDI bit now changes 50 ns after a TCK
  fall, and four pulse sources in series make the bursts. With these and
  ``uic``, reltol = 1e-5 ran through at slow_cold in 334 s (scratch run
  with three others beside it), with the gain and every tap figure of the
  1e-6 run; which change let it through was not isolated. The clean-clone
  CI run after the VTG boost (2.19) then stopped at slow_cold at 1e-5
  (48.2 us, step 2.5e-20 s, inside a tap load), and so did scratch runs of
  that deck at 1e-5 with itl4 = 100, with trap, with a 5 ns largest step,
  with rshunt = 1e12 and with the bursts written out as plain pwl; 1e-5
  with 2 pF on the logic pins ran through, once. At 1e-4 it stops too, with
  2 pF on the logic pins, trap, trtol = 1, gmin = 1e-10 or rshunt = 1e12
  alike. The bench runs at 2e-6, which ran through at all three corners
  (613 s at slow_cold beside seven other runs, against 736 s at 1e-6) with
  the gain and every tap figure of 1e-6.
* The offset bench reads its windows at 7 to 8 and 10 to 11 us, 3 us after
  the slowest start-up (4.02 us, slow_cold, 125 C, V_B = 0.3 V), where it
  read at 10 to 11 and 13 to 14 us; its 90 runs came before the testmode
  runs in the sign-off's queue. The drift between the windows is still
  printed, and a sample that moves more than 0.1 mV is refused.

2.21 Trim segments in the quasi-static models
----------------------------------------------

The first trim segments were single L = 80 um devices (W/L = 0.006 a
percent), and the kit's models are quasi-static, so the channel's transit,
near a microsecond at that length, did not show in any bench. A scratch copy
of vq_core.sp with each segment split into eight series L = 10 um devices
read 2.47 MHz at code 4 and 1.68 MHz at code 15 in the bandwidth bench at
slow_cold, 125 C, on the schematic, where the single long devices read 2.91
and 5.15 MHz. Shorter devices cannot make 1% steps at the kit's least width.

Each side now has four equal segments of the squarers' own length (0.48 um by
10 um), and the step is set by the share of V_C on each gate instead of by
the width. A ladder of sixteen equal rhigh units (0.5 um by 20 um, about
0.95 MOhm in all) from VCN to VCP gives each segment 1/8, 1/4, 1/2 or all of
V_C, so the steps stay 1, 2, 4 and 8%. A segment pair at share s sinks
2k V_R s V_C across the sum nodes, while its common part cancels. Every tap
sits at the inputs' own common mode at V_C = 0, so the ladder's mismatch
moves the gain only, never the offset. No channel on V_C is longer than the
squarers', so the models read the segments as truly as they read the
squarers. The bandwidth bench at slow_cold, 125 C, V_B = 0.3 V, with a
scratch change of its code, read the figures below.

==========  ===============  ===============
Code        Schematic        Extracted core
            f3db (MHz)       f3db (MHz)
==========  ===============  ===============
0           2.685            2.746
5           2.635            2.714
15          2.585            2.679
==========  ===============  ===============

The core's own offset share (``signoff run signoff/vq_core.toml``) rose from
1.52 to 1.59 mV to 1.78 to 1.85 mV against its 2 mV row. With 200 samples at
tt in scratch runs the new core reads 1.72 mV and the old one 1.65 mV, so most
of the rise is the draw of a 30-sample run. From the kit's threshold
mismatch of 7 mV um each short segment adds about 0.08 mV.

After the larger C_N of 2.23 the core was drawn again, and the same 30
fixed-seed samples read 2.05 to 2.16 mV, over the 2 mV share, in the clean-clone CI run at
648d926. 300 samples at tt read 1.70 mV (``signoff sim signoff/vq_core.toml
core --corner tt --samples 300``). The design itself sits at about 1.7 mV
against the plan's 1.6 mV share, and the 30-sample draw reads about 25%
high. The core mirrors carry most of it (turn-around about 1 mV, each PMOS
mirror about 0.8 mV by the kit's threshold matching), and larger mirrors
would put more capacitance inside the divider loop, whose gain margin is
10.3 dB at its worst, so the share row stands in ``signoff/pending``.

2.22 Common source node and the V_C doublet
--------------------------------------------

The bandwidth bench first ran at V_C = 0 only. At V_C = +-0.3 V the dividend
pair's total current K(2 V_R^2 + V_C^2 / 2) moves with V_C, VS followed
through the slow threshold loop, and every squarer's overdrive moved with
it. At slow_cold, 125 C, V_B = 0.3 V the response read 0.919 and 0.932 of DC
at 300 kHz and 0.758 and 0.769 at 1 MHz for V_C of -0.3 and +0.3 V, against
0.999 and 0.988 at V_C = 0 (bandwidth bench, schematic). The relative error
is about Z_VS K V_C^2 / V_R, so VS must stay near a few hundred ohms from DC
to past 2 MHz, which no capacitor of practical size gives at 300 kHz.

The shunt at VS is now a flipped voltage follower. The device on amp_b
carries a fixed 10 uA and its drain drives the gate of a sink at VS, so every
change of the squarers' current goes through a local loop that crosses far
above the threshold loop. The threshold amplifier still sets the level, with
its inputs swapped since VS now rises with amp_b. VS reads about 150 Ohm at
1 MHz and 170 Ohm at 2 MHz at slow_cold, 125 C (scratch AC current probe at
VS in the whole divider), and moves under 10 uV over V_C and V_B. The same
bench then read 0.9955, 0.9991 and 0.9988 of DC at 300 kHz and 0.953, 0.985
and 0.985 at 1 MHz. The lower figure at V_C = -0.3 V is no doublet. A 10 uF
capacitor on VS in a scratch run left it at 0.955, which is near the 0.937
that a single pole at its -3 dB point of 2.69 MHz gives. At that V_C the
signal runs mostly
through the dividend squarer on the turn-around side, whose NMOS mirror adds
a pole that the direct side does not have.

Two steps on the way failed. The old start-up kick charged amp_b while the
replica was off, which with the follower raises VS, so it was removed. With
the old 2.6 pF compensation on amp_b the threshold loop crossed at only 180
to 210 kHz, and start-up read 6.41 us at slow_cold, 125 C, V_B = 0.3 V. The
follower gives the loop unity gain from amp_b to VS, so the capacitor was cut
to a quarter, which gave 3.44 us and kept 72.7 degrees or more (vtref and
startup benches at every corner and both temperature ends).

At slow_cold, -40 C, VS sits at 0.378 V and the sink's gate at 1.09 V, so
the sink is just saturated at V_B = 0.3 V and may run in triode at 0.8 V.
The local loop then has less gain, and the transfer and quotient rows at that
point are what show it.

2.23 Divider loop margin by double injection
---------------------------------------------

The loop bench first broke the loop with one series voltage source between
N and the gates of pools A and B and read the first unity crossing only. The
source moved the pools' gate capacitance off N, so the bench read high. The
bench now breaks N where it leaves the core, with every load of N (pools A
and B, the buffer, the tap switch and the wire load) on the far side, and
reads the loop gain by double injection from one series voltage run and one
shunt current run at the same break, T = (T_v T_i - 1) / (T_v + T_i + 2). It
takes the phase margin at the worst of every unity crossing and the gain
margin at every -180 degree crossing, over a sweep to 10 GHz. On the drawn
divider at fast_hot, -40 C, V_B = 0.8 V the old break read 52.6 degrees
where double injection read 35.8 degrees with 3.5 dB of gain margin.

The compensation was centred again from the true loop gain.

* A series resistor alone could not reach 10 dB of gain margin with the
  first pools. The 10 kOhm zero held the loop gain flat up to where its
  phase reached -180 degrees, near 20 MHz.
* A third capacitor at N cost more bandwidth than a larger C_N.
* Pools A and B at 17.5 uA ran their output cascode short of headroom at
  3.0 V and 125 C, and the in-divider pool error grew to -1.82 mV at
  slow_cold, 125 C. More fold-source current dropped the pool's gain to
  about 62 dB.

The pools' pairs are now 10u/2.5u and their NMOS mirror 2u/2u, pools A and B
take 15 uA, C_N is 1.7 pF (33 um square) and the zero resistor 3.4 kOhm
(1u by 13u rppd, a zero near 28 MHz). Each loop point of the row then read
51.9 to 70.1 degrees and 10.35 to 18.1 dB (loop bench, extracted core,
before the trim and threshold changes of 2.21 and 2.22 were merged). The
smaller pairs raise each pool's offset to about 2 mV, and the offset row
rose from 2.29 to 3.21 mV at tt, 3.23 mV at slow_cold and 3.19 mV at
fast_hot (offset bench, 30 samples, extracted core), against the 4 mV limit
and the plan's 3.3 mV design figure.

A V_C step from -0.1 to +0.1 V at fast_hot, -40 C, V_B = 0.8 V, where the
loop has its least margin, overshot by 18.6% and settled to 1% in 108 ns and
to 0.1% in 147 ns (scratch transient deck, extracted core, code 6, before the
merge of 2.21 and 2.22), which is what a 52 degree margin gives and shows
no ringing beyond it. The closed-loop peaking from V_C to VOUT at V_B =
0.8 V read 4.35 dB in that run. The loop itself, T / (1 + T), peaked by
only 0.4 dB, and the peaking from V_C to N grew with the trim code (about
0.5 dB at code 0 and 10 dB at code 15 on the schematic), so it came through
the long segments' gate charge. With the short segments the bandwidth bench
reads 0.89 dB at most. The supply current rose from 0.443 to 0.509 mA at
tt.

2.24 Saturation of the core mirrors
-----------------------------------

The transfer bench prints V_DS - V_dsat of every core mirror and cascode
device at the four corners of the input range, from an operating point with
the core's schematic, whose DC levels the capacitance-only extraction leaves
as drawn. The first print read -101 mV on the NMOS turn-around at slow_cold,
-40 C and -165 mV on the PMOS and -85 mV on the NMOS diode-side cascodes at
fast_hot, 125 C, V_B = 0.3 V. The bias diodes run at a fixed 10 uA while the
mirror currents follow K and V_B (4.4 to 14.2 uA at fast_hot, 125 C), and
the sum of the mirror and cascode margins is only 108 to 132 mV at fast_hot.
Three designs were measured with scratch copies of the bench's operating-point
deck at slow_cold, -40 C and fast_hot, 125 C.

=====  ==============================================================  ==========
Try    Design                                                          Worst
=====  ==============================================================  ==========
1      NMOS cascode bias diode 1u/10u in place of 2u/10u               -425 mV
2      bias widths over PMOS 4, 6, 8, 16 um and NMOS 1, 2, 4 um;       -100 mV
       best 6 um and 2 um
3      turn-around 8u/8u with 16u/1u cascodes (the same mismatch in    -214 mV
       strong inversion), bias 6 um and 2 um
=====  ==============================================================  ==========

Try 2 left -100 mV at the two corners measured, but at fast_hot, -40 C,
V_B = 0.8 V, which the sweep had not covered, the wider PMOS diode squeezed
the PMOS mirrors, and the divider loop fell from 52.8 to 45.2 degrees and
from 10.3 to 9.3 dB (loop bench). The first widths stay, and the item stands
in ``signoff/pending`` (cascode_saturation). Try 3 widened the turn-around's
window at fast_hot from 36 to 134 mV, but a bias at a fixed current moves
the wrong way over temperature. A bias current that follows K, taken from a
replica squarer without loading VS with a current that moves with V_C, is the
next step. In the clean-clone CI run at 648d926 the print read the
turn-around at -106 to -155 mV at -40 C and the diode-side cascodes at -99
to -157 mV at 125 C, over the three corners. Section 2.30 gives the bias
that replaced it.

2.25 Pool X into its real load
------------------------------

The pool bench first loaded pool X with a wire capacitance only. Benched into
its real load, the IN gates of pools A and B, it kept 38.6 to 39.2 degrees
(pool bench, tt, fast_hot -40 C and slow_cold 125 C), and pool A, driven by
pool X instead of a source, fell from 51 to 45.8 degrees. The pool gained a
COMP pin that straps a 14 um square MIM capacitor on its output: to VSS in
pool X and to its own output in pools A and B, which sit inside the divider
loop. Pool X then reads 64.2 to 68.8 degrees and pool A 59.9 to 62.1 degrees
at every corner and both temperature ends (pool bench, schematic).

2.26 Staircase edges past 100 us
--------------------------------

The staircase wrote its pwl times with four significant digits. Past 100 us
a corner such as 155.99 us and its 10 ns edge both printed as 156 us, so the
control stepped at once, and the read 4 ns before each corner caught the
step's feedthrough. The clean-clone CI run read a jump of 0.056 mV at the
end of step 35 at tt, -40 C, and the transfer bench refused the step as not
settling. The saturation print's operating point also failed at slow_cold
in the same run. The times are now written with nine digits, with a test at
156 us, and the saturation print reads each point from one transient.

2.27 Static points from a dc sweep
----------------------------------

The transfer, trim search and model agreement took every static point from
one transient that powered the divider up and then held each control for
2 to 4 us. The trim search alone was a 32 us transient, and a transfer run
cost about 150 CPU seconds. Each static point is now reached by one dc sweep
of an index source, which walks the controls from point to point in four
steps, each solved from the one before, starting at the operating point of
a power-up transient at the first point. The first point must read within
1 mV of the level that the power-up reached, so a sweep that leaves the
powered-up state fails. At tt the transfer bench read the same trim slope
(89.409 mV) and the same errors (0.472 to 1.265% FS) to the last printed
digit, at slow_cold 0.39 to 1.112% FS and at fast_hot 0.661 to 1.313% FS,
as the clean-clone CI run with the transient staircase, in 153 CPU seconds
for three points where that took 459 (``signoff sim ... transfer``, core
extracted). The bandwidth bench powers up once at V_C = 0 and walks to its
other three points the same way, and read 2.6546 to 4.8748 MHz at tt as
before, in 44 CPU seconds a run where it took about 130. The threshold
bench walks to its two loop points from one power-up, the model bench takes
its agreement sweep and its noise point from the power-up of its own grid
point, and the transfer bench's saturation print reads its four points
from one dc sweep in place of a 24 us transient, which read the same
148.2 to 217.4 mV at fast_hot. The core bench sweeps its balance in 1 mV
steps in place of 50 uV, which read the same offset to 10 uV in four
samples and the same sigma from 200, in a quarter of the time.

2.28 The VS follower's own loop
-------------------------------

The flipped voltage follower that holds VS is a loop of its own (VS, the
follower, its drain node sink_gate and the sink's gate). The follower bench
breaks it at the sink's gate inside the whole divider, where a
high-impedance drain drives a gate, and reads it by double injection at the
four corners of the input range. On the design as it stood it read 25.1 to
27.2 degrees with 17.8 to 18.7 dB of gain margin, crossing at 45 to 93 MHz,
and a 2 uA current step out of VS rang for three cycles (follower bench at
every corner and both temperature ends; step from a scratch deck at
slow_cold, -40 C). Four fixes were measured on that bench.

=====  ==============================================================  ==============================
Try    Design                                                          Result
=====  ==============================================================  ==============================
1      capacitor from sink_gate to VS, 0.1 to 2 pF                     51.6 deg at 0.5 pF, but |Z_VS|
                                                                       at 2 MHz rose from 110 to
                                                                       287 Ohm; 30.4 deg at 0.1 pF
2      capacitor from sink_gate to VSS, 0.1 to 0.5 pF                  49.7 deg at 285 Ohm, 34.8 deg
                                                                       at fast_hot, 125 C
3      follower at 20 and 30 uA                                        33 to 41 deg, VS no stiffer
4      series rppd and MIM from VS to VSS, 0.5 to 2 kOhm, 2 to 10 pF   50 to 57 deg at 5 pF, 62 to
                                                                       66 deg at 10 pF and 1 kOhm
=====  ==============================================================  ==============================

Capacitance at sink_gate slows the loop's own gain, so VS's impedance in
the signal band rises with it. The damper of try 4 (1.2 kOhm and 8 pF) adds
0.83 mS at VS above about 17 MHz, which lifts the pole of VS's own 1.4 pF and
lowers the crossing to 25 to 61 MHz, still at least 24 times the threshold
loop's. Below 5 MHz the loop gain sets VS's impedance, which moved by under
1.4% at 1 and 2 MHz. The follower then reads 57.8 to 61.3 degrees with at
least 26.7 dB, and with 30 fF more at sink_gate, 200 fF at VS and 100 fF
at the damper, the room kept for drawing vq_vtref, 56.9 to 58.9 degrees. The
2 uA step now dips 1.2 mV and settles in about 12 ns without overshoot.
The threshold loop, step settling, bandwidth and the divider loop read as
before within 0.2 degree, 0.01 us and 0.01 MHz. Two bench faults were met:
``ac lin 2`` wrote one row, so the impedance is read from a decade sweep,
and the observe bench's idle buffer left nodes undriven at fast_hot, -40 C,
which ``rshunt = 1e12`` mends without moving the 125 C figures.

The observe buffers, read by double injection where DRIVE returns to each
input gate with 50 pF on ATO, keep 94.6 to 101.4 degrees at every tap level,
corner and temperature end, and needed no change. Their feedback is taken
before the output gate, whose resistance with the 50 pF adds a zero near
their 0.7 to 1.6 MHz crossing.

2.29 A tail bias that follows K
-------------------------------

The tails of pools A and B were fixed 15 uA copies of IBIAS, so their poles
followed only the square root of K while the divider loop's crossover
follows K. vq_kbias takes I_K from one of the core's own degenerated units
with its gate on VCMC and its source on VS, so it runs at the dividend
pair's quiescent V_R plus the threshold offset, carries K (0.3 V)^2 (about
1.3 uA at tt, 27 C) and has no state at zero, since the V_C pins hold its
gate. A 1 : 3.5 PMOS mirror feeds one tail diode that stands in for the
pools' own reference, so the tails carry 36 uA at tt. The pools' level
shifts stay on the fixed 15 uA at IBN, and the fold sources follow the tail
current through a replica of their own. The table compares the designs at
the fast end (loop bench, ff, -40 C, V_B = 0.8 V), the slow end (bandwidth
bench, ss, 125 C, V_C = -0.3 V) and the offset row at tt (30 samples), each
from ``signoff sim`` with the core extracted.

========================  ====================  =========  ========
Design                    Loop, fast end        Bandwidth  Offset
========================  ====================  =========  ========
fixed 15 uA, 10u/2.5u     52.8 deg, 10.3 dB     2.12 MHz   3.21 mV
I_K, 10u/2.5u             54.56 deg, 11.06 dB   2.164 MHz  not run
fixed 15 uA, 14u/3.5u     52.42 deg, 9.97 dB    2.009 MHz  not run
I_K, 14u/3.5u             54.30 deg, 10.74 dB   2.056 MHz  2.72 mV
I_K, 12u/3u (kept)        54.42 deg, 10.89 dB   2.114 MHz  2.81 mV
========================  ====================  =========  ========

I_K gave 1.9 degrees and 0.77 dB at the fast end and 0.04 to 0.05 MHz at
the slow end, and cost 15.8 uA of supply (0.5358 mA at tt, supply bench).
The room went to the offset as planned: pairs of 12u/3u took 0.4 mV off
the 30-sample reading at tt. The long run (``make mismatch`` at 3e5a452,
after the cascode change of 2.30 that raised the core's own share from
1.67 to 1.78 mV) reads 2.97 to 2.98 mV from 200 samples at each corner,
bound 3.25 mV, the same as the 2.97 mV that 200 samples read at tt before
both changes, so the larger pairs paid for what the cascode bias cost and
the fixed-seed 30-sample draw now reads about 12% low where it read 8%
high
and keep the fast end above where it stood, where the fixed bias with
14u/3.5u pairs already missed the 10 dB row. The 14u/3.5u pairs took only
0.09 mV more and cost 0.06 MHz at the slow end. The slow end stays near
2.1 MHz, short of the 2.5 MHz aim, because the turn-around's pole and C_N
set it, and no pool bias moves either. A scratch copy with C_N at 1.56 pF
read 50.9 degrees and 10.03 dB at the fast end and 2.29 to 2.65 MHz at the
slow end, so about 1.55 pF is the floor for 50 degrees and 10 dB.

The pool bench drives the pools from the real vq_vtref and vq_kbias, so
its tails follow the corner's K, and prints each device's V_DS - V_dsat
at both temperature ends. With I_K the pools' pole falls with K to 31.7 to
34.5 MHz at 125 C, where the divider loop's crossover falls too, and stays
at 61 to 66 MHz at -40 C, where the loop is fastest. The tail cascodes of
pools A and B run in triode by up to 126 mV at slow_cold, -40 C (109 mV
with the fixed bias), the output cascode by 70 mV at slow_cold, 125 C and
pool X's NMOS mirror by up to 75 mV at fast_hot, 125 C, as before; the
pool's error stays the pending pool_gain item, and at the crossing
ff, -40 C, 3.0 V the pool reads 61.5 degrees and -0.54 mV. A wider tail
cascode (192u/1u) did not move the tail stack's sum, since its saturation
voltage is at its floor in moderate inversion, and level shifts at 10 uA
in pools A and B balanced the tail stack but put the NMOS mirror in triode
by 69 mV. Two bench faults were met: an ngspice variable inside a vector
name needs braces (``{$pool}``), and a vector expression inside ``if`` is
not substituted, so each minimum is taken with ``let`` first and starts at
-1e30, which the post refuses.

2.30 Cascode bias from each mirror's own gate
---------------------------------------------

Read from the input side at every corner and temperature end, the drop
between a mirror's gate and its cascode's gate that keeps both devices
saturated forms a band that hardly moves with the branch current (4 to
28 uA). The fixed bias gave a drop that fell as the current rose, so one
end of the range went into triode, and a drop that grows with the current,
as in the usual self-biased cascode, fails too: at fast_hot, 125 C it would
need a resistor of at least 107 kOhm and at most 52 kOhm at once. Each
cascode gate now sits a fixed drop from its own mirror's gate, 2 uA through
a chain of rppd units (about 206 kOhm on the PMOS mirrors and 165 kOhm on
the turn-around), 0.41 to 0.58 V and 0.33 to 0.49 V over the corners. A
PMOS copy feeds each 2 uA into the mirror's gate node and an NMOS copy
takes it out at the cascode node, so the mirror devices carry none of it.
The cascodes are 0.5 um long, which halves the gate load that the chains
put on the mirror gates. rppd, because rhigh moves by 2.4 times over the
corners and temperature.

The transfer bench's print now covers the 12 mirror and cascode devices
and the 9 bias copies, and its worst is the row core_saturation. It reads
148.2 to 244.2 mV over the three corners and three temperatures (worst
xneg_in_cas at fast_hot, 125 C), where the fixed bias read down to
-157 mV. Three tries failed first.

=====  ==============================================================  ====================================
Try    Design                                                          Result
=====  ==============================================================  ====================================
1      drop currents drawn through the mirrors                         core offset share 1.65 to 2.02 mV
                                                                       (200 samples), from the mirrors' gm
2      MIM bypass across each chain (18 um square)                     55.9 against 59.3 degrees at the
                                                                       fast corner on the schematic
3      first drawing, every drop sink beside the ladder                72 fF on the turn-around node and
                                                                       75 fF on each cascode gate; 1.993 MHz
                                                                       extracted at slow_cold, 125 C
=====  ==============================================================  ====================================

The drawing places the chains and their sinks in the turn-around row, and
the core grew from 142.9 by 200.0 um to 195.8 by 205.6 um. With the drop
copies at 4u/20u the core's share reads 1.76 to 1.82 mV from 200 samples
(1.67 mV at tt with the fixed bias, the same seeds), of which the bias
copies give about 0.35 mV. The divider loop's worst phase margin moved from
52.8 degrees at ff, -40 C to 51.6 degrees at ff, 125 C, V_B = 0.8 V, while
the gain margin rose at every point (11.9 dB at ff, -40 C), and the
bandwidth at slow_cold, 125 C from 2.12 to 2.08 MHz (``signoff sim``,
core extracted). The chains hold each cascode gate by its own capacitance
above a few MHz, which costs each mirror a few percent of gain there. The
supply current fell by 13 uA.

2.31 Threshold loop by double injection
---------------------------------------

The threshold bench broke its loop at the shunt's gate with a series
voltage source alone. The amplifier's output, which drives that gate, is a
high-impedance node held by its 0.7 pF compensation capacitor, so the single
injection read a few degrees high: 68.2 to 76.7 degrees in the clean-clone
CI run at 3e5a452. Read by double injection at the same break it gives
66.1 to 74.9 degrees with 36.4 to 43.0 dB of gain margin over the three
corners and both temperature ends (``signoff sim ... vtref`` at each
corner). The bench now reads it that way and prints the gain margin too.

2.32 Run time of the sign-off
-----------------------------

The table gives what each bench of ``signoff/vigquotient.toml`` covers and
what it cost in the clean-clone CI run at d1f6869, as the sum over its runs
of each run folder's first to last write. Eight runs shared eight cores
throughout the rows, so these sums stand for CPU seconds within about 5%.

==========  ====  ==============================================================  =======
Bench       Runs  Covers                                                          Seconds
==========  ====  ==============================================================  =======
offset      90    30 mismatch samples at each corner, one power-up each           2018
testmode    3     serial load, forced V_B, three-point gain, every tap into       1791
                  50 pF, at reltol 2e-6
transfer    9     trim search, 33 static points and 8 common-mode points, the     1204
                  saturation print, at -40, 27 and 125 C
startup     12    four power-ups each (VDDD ramped and absent, V_C of +-0.3 V)    1016
model       3     seven grid points of block benches, the fit, agreement, noise   940
loop        12    divider loop at both V_B ends and both temperature ends         804
bandwidth   6     three V_C points and the peaking at V_B = 0.8 V                 728
vtref       6     threshold loop at two V_B points and the threshold error       694
follower    6     follower loop at the four corners of the input range           537
step        6     two full-scale V_C steps with 20 us holds                      447
supply      3     idle current and four supply-sensitivity power-ups             361
function    3     10 kHz V_B triangle                                            282
pool        6     both pools' loops and every device's headroom                  142
observe     6     both observe buffers at five tap levels                        81
others      8     flow, buffer, logic                                            65
==========  ====  ==============================================================  =======

The rows took 1415 s, the three planted faults 272 s, and the whole
``.ci/run`` 1792 s with 11,097 CPU seconds of user time, against the
10,000 aimed at for a 2-core machine, which would then take about 95
minutes. The static points from dc sweeps (2.27) took the transfer bench
from about 1,860 to 1,200 s and the bandwidth bench from about 780 to
730 s while the circuit grew, and the start-up bench's 50 ns steps took it
from 1,520 to 1,000 s. Every power-up transient costs 13 to 25 s, and the
benches hold about 180 of them. The offset, testmode and model benches,
4,750 s together, are the next place to cut; a 100 ns largest step in the
offset bench stopped one slow_cold sample with 'timestep too small', and a
looser reltol in the power-up left its nodeset at NaN.

3. Crossings
============

Each block's shortest bench was run once at the crossing corners by
``make crossings`` (configurations in ``crossings/``, outside CI), on the
schematic except the core, which is extracted. Rows with temperature points
run at -40 and 125 C at each crossing. The corners are slow_cold_low (ss,
3.0 V, -40 C, wcs passives), fast_hot_low (ff, 3.0 V, 125 C, bcs),
slow_passives_fast (ss, 3.0 V, -40 C, bcs) and fast_passives_slow (ff,
3.6 V, 125 C, wcs). The table gives the worst figure of each bench over its
points.

====================  ===========  ============  ==============  ==========  ========  ===========
Crossing              Buffer PM    Pool PM       Pool error      Register    Core      Squarer bow
                      (deg)        (deg)         (mV)            errors      vo (mV)   (% FS)
====================  ===========  ============  ==============  ==========  ========  ===========
slow_cold_low         74.4         50.8          -1.11           0           -0.005    0.28
fast_hot_low          66.3         50.8          -1.61           0           -0.015    1.23
slow_passives_fast    66.9         51.0          -1.41           0           -0.005    0.67
fast_passives_slow    71.5         51.3          -1.35           0           -0.015    0.93
====================  ===========  ============  ==============  ==========  ========  ===========

Every row that these benches feed is met at every crossing. The pool error
misses its 1 mV budget at 125 C as it does at the ordinary corners (2.14).
The squarer bow is the degenerated squarer's at +10 mV, with its trim
centred at the crossing's own temperature.

The vtref and supply benches, which take the whole divider, and the testmux
bench ran at the same crossings after the VTG boost (2.19), each with
``signoff sim crossings/vigquotient.crossings.toml BENCH --corner CROSSING``
as ``make crossings`` runs it.

====================  ==========  ==========  ==========  ===========  ==========  ==========
Crossing              Vtref PM    Vtref       Supply      Supply       Tap error   Tap settle
                      (deg)       error (mV)  (mA)        change       (mV)        (us)
                                                          (% FS)
====================  ==========  ==========  ==========  ===========  ==========  ==========
slow_cold_low         67.2        13.08       0.453       0.023        3.64        1.7
fast_hot_low          51.7        11.15       0.419       0.051        4.75        2.8
slow_passives_fast    53.0        12.91       0.456       0.031        3.64        1.7
fast_passives_slow    66.1        11.69       0.424       0.039        7.29        3.0
====================  ==========  ==========  ==========  ===========  ==========  ==========

Every row is met there too: the vtref margin against 45 degrees, its error
against 20 mV, the supply current against 0.65 mA (a typical-corner row,
read here for reference) and its change against 2% FS, and every tap within
the observe buffers' 10 mV with no mux or VDDD-at-0 error.

4. Model
========

4.1 Fit and agreement
---------------------

The ``model`` bench (``vigquotient/model_bench.py``) runs its own trim
search, then fits the model of ``vigquotient/model.py`` at seven points of
supply and temperature (3.0 and 3.6 V at -40, 27 and 125 C, and the
corner's own point) and compares it with a staircase of the whole divider at
nine divisor points and V_C = +-0.3 V. Each grid point takes one power-up of
the whole divider (the threshold reference in place) and one deck of block
benches. The table gives the model bench's figures in the clean-clone CI run
at commit 648d926, on the extracted core. At f7f1263, before the
compensation, trim and follower changes of section 2, the agreement read
0.136 to 0.401% FS. The runs at 5ba5260 and 9c7d3fc,
which took the bare threshold from a second replica in the powered divider,
gave the same figures but for delta (16.27, 12.35 and 11.88 mV). A scratch
``signoff sim`` of the bench took 408 s at slow_cold.

==========  ===========  ============  ===========  =========  ==========  ===========
Corner      Agreement    Model error   delta (mV)   Pole at    C_N (pF)    Offset
            (% FS)       (% FS)                     0.3 V                  sigma (mV)
                                                    (MHz)
==========  ===========  ============  ===========  =========  ==========  ===========
tt          0.555        1.091         16.26        2.88       1.685       2.62
slow_cold   0.399        0.946         12.33        3.14       1.848       2.64
fast_hot    0.933        2.115         12.61        2.24       1.522       2.59
==========  ===========  ============  ===========  =========  ==========  ===========

The model's delta is counted from a bare squarer of the block deck, swept
at the VS of the powered divider with its drain at the squarers' own drain
level (about 2.23 V at tt), where the vtref bench holds its replica's drain
at 2.0 V. The vtref row is judged at -40 and 125 C
only, where it reads 11.3 and 12.4 mV at tt. At 27 C the vtref bench reads
16.1 mV (scratch ``signoff sim ... vtref --corner tt --at temp=27``), and
the model 16.1 mV, so the threshold offset peaks near 27 C and stays inside
its 20 mV row. The trim at 27 C absorbs the gain that this offset costs.
The offset sigma counts threshold mismatch
only, of the squaring pairs, the core mirrors, the pools' input pairs and
the buffer's input pair, and reads about 20% under the 30-sample
transistor figure (3.19 to 3.23 mV).

4.2 Failures of the first runs
------------------------------

* The in-place deck probed ``v(xdut.vcp)``, which is a port of the top cell
  and lives on the bench node ``vcp``; ngspice stopped on the missing
  vector.
* The noise run stopped with "ac input not found": ``.noise`` needs an AC
  magnitude on its input source, and the bench levels give ``vcontrol_vc``
  none. The deck sets it with ``alter vcontrol_vc acmag = 1`` as the
  bandwidth bench does.

5. Planted faults
=================

Each fault is a patch applied by signoff to a copy of the project. The
table gives the slip, the row that catches it and what a scratch run of the
patched copy read (``signoff sim`` of the catching bench, and of the model
bench for core_loop_cap).

==================  ==================================  ===================  =========================================
Fault               Slip                                Caught by            Patched copy
==================  ==================================  ===================  =========================================
buffer_miller_cap   buffer Miller capacitor too small   buffer_phase_margin  signoff fault run
core_loop_cap       C_N drawn 47 um square, not 33 um   bandwidth            signoff fault run (the earlier 40 um
                                                                             against 28 um read 1.18 MHz at
                                                                             slow_cold, 125 C)
layout_tie          substrate tie moved below the       LU.b (rules.py)      signoff fault run, vq_core.toml
                    squarer row
logic_update_reset  update stage without TRSTN          logic_reset          16 unknown outputs; the logic bench
                                                                             counts 2366 failed checks
==================  ==================================  ===================  =========================================

6. Bench methods
================

Each bench below is placed where its row's failing case would show. The
table says why its method reads the true figure.

==================  ==========================================================
Bench               Why it reads the worst case
==================  ==========================================================
loop                The loop is broken where N leaves the core, with every
                    load of N beyond the break, and read by double injection,
                    so no load moves across the break and no second path
                    closes round it. Every unity crossing and every -180
                    degree crossing up to 10 GHz is read, at both V_B ends
                    and both temperature ends, where K and the loop gain are
                    highest and lowest.
bandwidth           V_C of -0.3, 0 and 0.3 V at V_B = 0.3 V, where the
                    dividend's signal takes the turn-around side, the direct
                    side and both, and the lowest -3 dB point is the figure.
                    The response at 300 kHz and 1 MHz is printed, so a
                    low-frequency doublet shows even where the -3 dB point
                    does not move. Peaking is also read at V_B = 0.8 V.
step                A full-scale V_C step each way, judged against the level
                    at the end of a 20 us hold taken to the limit of its
                    tail, so a slow tail from the common source node reads
                    long instead of shifting the final value.
startup             The final level is the limit of the tail at 8, 10 and
                    12 us, and must lie within the quotient error row of
                    0.15 V_C / V_B, so a run that settles to a wrong level
                    or still drifts fails.
pool                Pool X drives the IN gates of pools A and B, its real
                    load, and each pool's own loop is read by double
                    injection. The tails of pools A and B come from the real
                    vq_kbias, so they follow the corner's K, and every
                    device's V_DS - V_dsat is printed at both temperature
                    ends, the two ends of K.
transfer            Every static point is the dc solution walked to from a
                    powered-up divider, and the first point must read the
                    power-up's own level, so no point is read unsettled or
                    from another state. The saturation print takes the four
                    corners of the input range, where the mirror currents
                    are lowest and highest, and covers every mirror,
                    cascode and cascode-bias device of the core.
vtref               The threshold loop is broken at the shunt's gate, which
                    the amplifier's high-impedance output drives, and read
                    by double injection at V_B of 0.3 and 0.8 V.
follower            The follower's loop is broken at the sink's gate, where
                    a high-impedance drain drives a gate and a single
                    voltage injection reads tens of degrees high, and read
                    by double injection at the four corners of the input
                    range, where VS and the current it sinks are highest
                    and lowest. A point whose output is not the quotient's
                    is refused, so a point that was not reached fails.
observe             Each buffer's feedback is broken where DRIVE returns to
                    its input gate, with the tester's 50 pF on ATO, at the
                    lowest and highest levels it taps.
core                The core's share row takes 200 samples, so its sigma
                    spreads by about 5%, and the balance is swept in 1 mV
                    steps across a crossing that is straight over one step.
==================  ==========================================================

The loop, bandwidth, step, transfer, function, threshold, follower and
model benches run the trim search at their corner and use the code it picks. The deck
benches (startup, offset, supply and testmode) cannot, and run at code 5,
which the search picks at tt and slow_cold. At fast_hot the search picks 6.
One code moves the gain by 1%, and none of these rows depends on the
gain: the start-up band, the supply current and the test-mode gain ratio.
