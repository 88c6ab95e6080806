=====================
vigquotient datasheet
=====================

Analog divider for IHP SG13G2, V_o = 0.15 V · V_C / V_B

1. Function
===========

vigquotient divides a differential dividend V_C (within ±0.3 V) by a
differential divisor V_B (0.3 to 0.8 V) and drives V_o = V_R·V_C/(2V_B) =
0.15 V·V_C/V_B about the 1.5 V common mode into 2 pF, from −40 to 125 C and
3.0 to 3.6 V. It normalises a laser's modulation-amplitude sense by its
average-power sense in the extinction-ratio loop of an optical-link
transmitter. A 4-bit pin word trims the gain once at 27 C. A serial test
register lets a production tester force V_B and observe inner nodes.

The divider applies the square-law identity (a+b)² − (a−b)² = 4ab twice.
Four matched long-channel sg13_hv NMOS squarers share one source node VS. A
threshold reference holds VTG 9 to 16 mV above the squarers' threshold over
VS. The dividend pair, driven at V_R ± V_C/2 of overdrive, sinks
2K·V_R·V_C, and the divisor pair, driven by three pool adders at
V_B ∓ V_o, sinks −4K·V_B·V_o. Their PMOS mirrors meet at node N, whose only
stable level is VCM + V_o. K cancels between matched squarers, so the scale
rests on V_R = VCM − VREF. Each squarer carries its own rppd degeneration,
which straightens the squarers' mobility bow. A flipped voltage follower
holds VS at 100 to 330 Ω up to 2 MHz, so the squarers' common current, which
moves with V_C, does not move their overdrives, and a 1.2 kΩ and 8 pF damper
at VS gives the follower's own loop its margin. The tails of pools A and B
run on I_K, the current of one more squarer unit on VCMC, so their poles
follow K as the divider loop's crossover does. Each cascode of the core's
mirrors is biased a fixed drop from its own mirror's gate, which keeps
every mirror and cascode device saturated over the whole input range. The gain trim adds four
short segment pairs whose gates take 1/8, 1/4, 1/2 and all of V_C from a
resistor ladder across VCP and VCN. C_N of 1.7 pF with a 3.4 kΩ zero
resistor sets the divider loop, and a two-stage Miller buffer copies N to
VOUT.

::

   VBP,VBN --+--[test mux]--> pool X -- X = VTG + V_B --+--> pool A -- GA --+
   ATP,ATN --+          ^                               +--> pool B -- GB --+
                  lift (VTG, VBN + 1 V)                                      v
   VCP,VCN ---------------------------------------------------> squaring core -- N --> buffer --> VOUT
   VREF,VCM --> threshold reference -- VTG, VS ------------------------+         |
   IBIAS --> bias --> every block                   N feeds pools A and B <------+
   TCK,TDI,TLD,TRSTN --> test register (VDDD) --> test mux --> ATO

The blocks are listed below.

==========  ===================================================================
Block       Function
==========  ===================================================================
vq_core     squaring pairs, cascoded mirrors biased from their own gates, 4-bit gain trim, C_N (drawn)
vq_vtref    replica-fed unit squarer, difference amplifier, damped VS follower, start-up
vq_pool     folded-cascode pool-circuit adder, three instances, output capacitor in pool X
vq_kbias    unit squarer on VCMC and VS, the tail reference of pools A and B
vq_lift     matched PMOS followers that lift VTG and VBN for pool X
vq_buffer   two-stage Miller unity buffer into 2 pF
vq_bias     copies of IBIAS, 15 µA level shifts for pools A and B, 10 µA for the rest
vq_testmux  level shifters, T-switches, observe buffers
vq_testreg  serial test register on sg13g2_stdcell
==========  ===================================================================

2. Pins
=======

The pins of the top cell ``vigquotient`` are listed below.

==========================  =====================  ==============================================
Pin                         Level                  Function
==========================  =====================  ==============================================
VDD, VSS                    3.0 to 3.6 V, 0 V      analog supply, ground and substrate
VDDD                        1.08 to 1.32 V         test register supply, may be absent
VBP, VBN                    1.1 to 1.9 V           divisor V_B = VBP − VBN, 0.3 to 0.8 V
VCP, VCN                    1.35 to 1.65 V         dividend V_C = VCP − VCN, −0.3 to 0.3 V
VCM                         1.5 V                  common mode
VREF                        1.2 V                  reference, V_R = VCM − VREF = 0.3 V
IBIAS                       10 µA into the pin     bias current
VOUT                        VCM ± 0.15 V           output into 2 pF
TRIM3..TRIM0                VDD logic, static      gain trim, dividend K 0.95 to 1.10 in 1% steps
TCK, TDI, TLD, TRSTN        VDDD logic             test clock, data, update strobe, reset (low)
TDO                         VDDD logic             serial data out
ATP, ATN                    1.1 to 1.9 V           forced divisor in test mode
ATO                         analog                 observed node, 50 pF tester load
==========================  =====================  ==============================================

In the application TRSTN is tied low and VDDD may be left at 0 V. The level
shifters of the test mux then give normal mode once VDD has risen. Early in
the VDD ramp they pass briefly through test mode, with FORCE and every tap on,
and the start-up figures include this.

Every figure of this datasheet holds with each analog input (VBP, VBN, VCP,
VCN, VCM, VREF, ATP and ATN) driven through 1 kΩ, as in every whole-divider
testbench. VCP and VCN are loaded by the gain-trim tap ladder and the
common-mode sense resistors of the threshold reference, so a higher source
resistance divides V_C before the squarers and lowers the gain, which the
trim, set once by the tester, does not take out.

3. Register map
===============

The register shifts toward bit 0 on each TCK rising edge, from TDI to TDO,
so the first bit shifted in lands in bit 0 after four clocks. A TLD rising
edge copies the shift stage to the update stage, which drives the mux.
TRSTN low clears both stages and gives normal mode. The update stage holds
the fields below.

====  =====  ===========================================================
Bits  Name   Function
====  =====  ===========================================================
0     FORCE  pool X reads ATP and ATN in place of VBP and VBN
3:1   TAP    ATO observes 0 none, 1 VTG, 2 X, 3 GA, 4 GB, 5 N, 6 VREF, 7 bias
====  =====  ===========================================================

The register's timing closes through the kit's OpenROAD flow for a 10 MHz
TCK with TLD no sooner than half a period after the last TCK rising edge
(section 4).

.. include:: characteristics.rst

6. Model
========

``make model`` fits a behavioural model at each corner from block benches
that run inside one command bench (``model``), then compares it with the
whole divider on transistors. The model solves the balance of the two
square-law pairs at N,

   f_div(V_X − V_o + e_A + δ) + f_dvd(V_R' + δ + V_C/2)
   = f_div(V_X + V_o + e_B + δ) + f_dvd(V_R' + δ − V_C/2) − I_N0 + g_N·V_o,

where f_div and f_dvd are the divisor and dividend squarers' measured
currents against overdrive (a fifth-order fit of each degenerated squarer,
the dividend one with the trim segments that the transistor search picked),
δ is the threshold reference's offset above the bare threshold at VS,
V_R' = VCP − VTG at V_C = 0, V_X = V_B + e_X is pool X's output less VTG,
e_A, e_B and e_X are the pools' errors (offset and gain), and I_N0 and g_N
are the current and conductance that the core leaves at N with its gates
balanced. The buffer's offset is added to V_o. The output pole is the pair's
transconductance at the balance over the capacitance at N, both measured,
and the model's bandwidth is the −3 dB point of that pole followed by the
buffer's own response into 2 pF, taken from its block bench.
The offset σ is an estimate from the kit's threshold matching (7 mV·µm NMOS,
4.5 mV·µm PMOS) of the squaring pairs, the three core mirrors, the pools'
input pairs and the buffer's input pair, each through the model's own
sensitivity. The noise is an estimate from ngspice's ``.noise`` of the whole
divider at V_B = 0.3 V, a small-signal figure about one operating point.

The block benches are the threshold reference in place (VTG, VS and the
squarers' drain level in the powered divider), a bare squarer and the two
degenerated squarers swept at that VS and drain level, the mirror diodes, pool
X with the lift, pools A and B on squarer loads, the buffer, and the core
with its gates held and N driven. They run at −40, 27 and 125 C and at 3.0
and 3.6 V, and at the corner's own supply and temperature. The figures of
the model at each corner are in section 4 (model_agreement against the
transistors at nine divisor points, quotient_error_model over the grid) and
in the table below.

The model bench's other figures in the same run are listed below. The model
error is its worst over V_B from 0.3 to 0.8 V, V_C from −0.3 to 0.3 V, 3.0
and 3.6 V and −40 to 125 C, and it fell at 125 C, at 3.0 V at tt and slow_cold and at 3.6 V at fast_hot.
δ, K, the pole, the bandwidth, C_N, the offset σ and the noise are the
model's at the corner's own supply and temperature, K that of one
degenerated squarer between 0.3 and 0.5 V of overdrive. The pole and the
bandwidth are at V_B = 0.3 V. The noise is the output density at 10 kHz and
its integral up to the model's bandwidth.

==================  ==========  ==========  ==========
Figure              tt          slow_cold   fast_hot
==================  ==========  ==========  ==========
agreement (% FS)    0.477       0.348       0.831
model error (% FS)  1.153       0.987       2.180
δ (mV)              16.26       12.33       12.61
K (µA/V²)           24.5        29.4        17.6
pole (MHz)          2.83        3.08        2.20
bandwidth (MHz)     2.75        2.94        2.19
C_N (pF)            1.716       1.879       1.553
offset σ (mV)       2.37        2.41        2.35
noise (nV/√Hz)      131         114         159
noise (µV rms)      128         105         164
==================  ==========  ==========  ==========

The offset σ counts threshold mismatch only and reads about 20% under the
30-sample transistor figure (2.56 to 2.64 mV). The transistors' quotient error and the model's
are compared in the figure of section 5.

7. Layout
=========

vq_core is drawn by ``scripts/layout_core.py`` from the kit's PCells. The
divisor and dividend squarers are split into equal units interleaved about a
common centre with dummies at both ends, and their mirrors form a second
array above them. The trim segments and their switches form one row above
the tap ladder, and the cascode bias and C_N sit beside the arrays. The script checks that each matched group's centroids coincide,
and ``scripts/rules.py`` measures LU.b and the wide-metal spacing rules on
the GDS.

.. figure:: vq_core_layout.png
   :width: 500px

   vq_core as drawn by ``make gds``.

The drawn core passes the kit's DRC and matches its schematic in LVS
(``signoff run signoff/vq_core.toml`` in the run of section 4). Its own
offset bench on the extracted core reads σ = 1.56 to 1.60 mV over the three
corners from 30 fixed-seed samples against the specification's 4 mV, and
1.76 to 1.82 mV from 200 samples against the core's own 2 mV share of the
budget, in the same run. The drop chains of the cascode bias sit in the
turn-around row, and the core measures 195.8 by 205.6 µm (40262 µm²).

8. Test mode
============

A tester loads the register at VDDD with TRSTN high, then pulses TLD. With
FORCE set, pool X takes its divisor from ATP and ATN, so the tester sets V_B
without touching VBP and VBN. The three-point gain is taken with TAP at 0:
V_C at −0.3, 0 and 0.3 V, and the slope of a straight-line fit. A tap loads
its node with the tester's 50 pF through an observe buffer, so no gain is
measured while one is on. ``make testmode`` runs the whole sequence on
transistors (the register as kit cells), then selects each tap in turn.

In the run of section 4 the test-mode gain matched the output gain within
0.0001% at every corner against the 1% limit. The taps read the levels below
at tt with V_B = 0.8 V on VBP and VBN, V_C = 0.3 V, FORCE off and trim code 5,
each with its settling into 1 mV after TLD (slowest of the three corners in
brackets). X, GA, GB and N move with V_B and V_C.

===  ========  ==========  ==================
TAP  Node      Level (V)   Settling (µs)
===  ========  ==========  ==================
1    VTG       1.2037      1.78 (1.99)
2    X         1.9953      1.27 (1.38)
3    GA        1.9392      0.63 (0.71)
4    GB        2.0511      0.74 (0.82)
5    N         1.5539      0.98 (1.08)
6    VREF      1.2048      1.28 (1.48)
7    bias      2.0347      1.20 (1.48)
===  ========  ==========  ==================

The register as kit cells is also in place, unclocked, in the start-up bench,
with TRSTN low and VDDD ramped with VDD or held at 0 V.

9. Local loops and mismatch
===========================

Every feedback loop of the divider has its margin read by a bench of its
own, at every corner and at −40 and 125 C, with its loop broken where one
node leaves its driver and read by double injection except where noted.
The table gives the worst figure of each over the three corners, from the
clean-clone CI run of section 4 (commit d1f6869), except the threshold
loop, which that run still read by a single voltage injection and which is
given here from ``signoff sim`` of the vtref bench at each corner by double
injection.

==================  ===============================================  ===============  ===============
Loop                Broken at                                        Phase margin     Gain margin
==================  ===============================================  ===============  ===============
divider             N where it leaves the core, V_B 0.3 and 0.8 V    50.4°            12.5 dB
VS follower         the sink's gate, V_B 0.3 and 0.8 V,              57.7°            26.9 dB
                    V_C −0.3 and 0.3 V
threshold           the shunt gate, V_B 0.3 and 0.8 V                66.1°            36.4 dB
pools               the FB gate of pool A, and pool X into pools     59.8°            not read
                    A and B
output buffer       its feedback input, 2 pF                         66.5°            not read
observe buffers     DRIVE at each input gate, 50 pF, each tap level  94.6°            26.0 dB
==================  ===============================================  ===============  ===============

VS's impedance reads 108 to 233 Ω at 1 MHz and 119 to 325 Ω at 2 MHz over
the corners and the input range (follower bench, same run). Every core mirror, cascode and cascode-bias
device stays at least 148 mV past saturation at the corners of the input
range (transfer bench, core_saturation). The divide supply current with
I_K and the core's drop currents in place is 0.523 mA at tt, 27 C, 3.3 V
and V_B = 0.8 V.

The offset row reads σ = 2.56 to 2.64 mV from 30 fixed-seed samples at
each corner, whose one-sided 95% upper bound (1.28 times the reading) is
3.38 mV, so the CI run alone shows the 4 mV limit held. ``make mismatch``
runs 200 fixed-seed samples at each corner outside CI and records each σ
with its bound (1.09 times the reading at 200 samples).

The long run below was made by ``make mismatch`` at commit 3e5a452 (the
same circuits as the run of section 4), with the core extracted.

================  ==========  =========  ========  ========
Figure            Corner      Samples    σ (mV)    Bound
================  ==========  =========  ========  ========
divider offset    tt          200        2.97      3.24
divider offset    slow_cold   200        2.98      3.25
divider offset    fast_hot    200        2.97      3.24
core alone        tt          200        1.78      1.95
core alone        slow_cold   200        1.82      1.99
core alone        fast_hot    200        1.77      1.93
================  ==========  =========  ========  ========

The 30-sample draw of the CI run reads about 12% under the 200-sample σ,
and every bound lies under the 4 mV limit and the core's 2 mV share.

10. Not met
===========

Every row of the specification is built and met, and both sign-off
configurations end in SIGNOFF PASS. The one item that stays open is listed
in ``signoff/pending`` and below.

==================  ====================================================================
Item                Reason
==================  ====================================================================
pool_gain           The pool bench reads the folded pool's own error OUT − IN − (P − M)
                    at up to −1.19 mV at 125 C (fast_hot, tails on I_K) against its
                    1 mV budget after three recorded designs. Inside the divider every
                    row is met.
==================  ====================================================================
