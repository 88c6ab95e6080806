* ============================================================================
* vq_core.sp  divisor and dividend squaring pairs, mirrors, trim
* ============================================================================
.subckt vq_core VCP VCN GA GB N VS TRIM3 TRIM2 TRIM1 TRIM0 IBN VDD VSS

* ----------------------------------------------------------------------------
* Squaring pairs
* ----------------------------------------------------------------------------
* L = 10u keeps square law from 0.15 to 0.86 V of overdrive; K is about
* 28 uA/V2 a squarer at tt. Each squarer is two units, each unit with its own
* rppd, and shares its geometry and source node with the unit squarer of the
* threshold reference.
* About 4.2 kOhm a 3u unit (2.1 kOhm a squarer) straightens the mobility bow
* at the 10 mV threshold offset that the reference holds.
xdivisor_a1  sum_p  GA   deg_a1   VSS  sg13_hv_nmos w=3u l=10u
xdivisor_a2  sum_p  GA   deg_a2   VSS  sg13_hv_nmos w=3u l=10u
xdivisor_b1  sum_n  GB   deg_b1   VSS  sg13_hv_nmos w=3u l=10u
xdivisor_b2  sum_n  GB   deg_b2   VSS  sg13_hv_nmos w=3u l=10u
xres_a1      deg_a1 VS   VSS  rppd w=2u l=32u
xres_a2      deg_a2 VS   VSS  rppd w=2u l=32u
xres_b1      deg_b1 VS   VSS  rppd w=2u l=32u
xres_b2      deg_b2 VS   VSS  rppd w=2u l=32u

* The dividend units are 0.95 of the divisor units, with W times R kept, so
* trim code 0 sits below every gain that the corners need.
xdividend_p1 sum_p  VCP  deg_p1   VSS  sg13_hv_nmos w=2.85u l=10u
xdividend_p2 sum_p  VCP  deg_p2   VSS  sg13_hv_nmos w=2.85u l=10u
xdividend_n1 sum_n  VCN  deg_n1   VSS  sg13_hv_nmos w=2.85u l=10u
xdividend_n2 sum_n  VCN  deg_n2   VSS  sg13_hv_nmos w=2.85u l=10u
xres_p1      deg_p1 VS   VSS  rppd w=2u l=33.7u
xres_p2      deg_p2 VS   VSS  rppd w=2u l=33.7u
xres_n1      deg_n1 VS   VSS  rppd w=2u l=33.7u
xres_n2      deg_n2 VS   VSS  rppd w=2u l=33.7u

* ----------------------------------------------------------------------------
* Gain trim
* ----------------------------------------------------------------------------
* Four equal segments per side add 8% of the divisor K each at full drive
* (W/L = 0.048 against the divisor's 0.6). Each takes its gate from a tap of
* a ladder across VCP and VCN that passes 1/8, 1/4, 1/2 or all of V_C, so the
* steps are 1, 2, 4 and 8% and codes 0 to 15 span 0.95 to 1.10.
* L = 10u as in the squarers, so the models see the segments' channels as
* truly as theirs; the 80u segments of equal step had a transit near 1 us.
xtrim_p0     sum_p  tap_p0 seg_p0 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_p1     sum_p  tap_p1 seg_p1 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_p2     sum_p  tap_p2 seg_p2 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_p3     sum_p  VCP    seg_p3 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_n0     sum_n  tap_n0 seg_n0 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_n1     sum_n  tap_n1 seg_n1 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_n2     sum_n  tap_n2 seg_n2 VSS sg13_hv_nmos w=0.48u l=10u
xtrim_n3     sum_n  VCN    seg_n3 VSS sg13_hv_nmos w=0.48u l=10u

* tap ladder
* Sixteen equal units from VCN to VCP. Every tap sits at the V_C inputs'
* own common mode at V_C = 0, so the ladder's mismatch moves the gain only.
* About 0.95 MOhm in all loads the 1 kOhm sources by 0.2%. The worst tap,
* 0.24 to 0.34 MOhm over the corners against some 22 fF of gate, keeps its
* pole above 20 MHz.
xladder_1    VCN       ladder_1  VSS rhigh w=0.5u l=20u
xladder_2    ladder_1  ladder_2  VSS rhigh w=0.5u l=20u
xladder_3    ladder_2  ladder_3  VSS rhigh w=0.5u l=20u
xladder_4    ladder_3  tap_n2    VSS rhigh w=0.5u l=20u
xladder_5    tap_n2    ladder_5  VSS rhigh w=0.5u l=20u
xladder_6    ladder_5  tap_n1    VSS rhigh w=0.5u l=20u
xladder_7    tap_n1    tap_n0    VSS rhigh w=0.5u l=20u
xladder_8    tap_n0    ladder_8  VSS rhigh w=0.5u l=20u
xladder_9    ladder_8  tap_p0    VSS rhigh w=0.5u l=20u
xladder_10   tap_p0    tap_p1    VSS rhigh w=0.5u l=20u
xladder_11   tap_p1    ladder_11 VSS rhigh w=0.5u l=20u
xladder_12   ladder_11 tap_p2    VSS rhigh w=0.5u l=20u
xladder_13   tap_p2    ladder_13 VSS rhigh w=0.5u l=20u
xladder_14   ladder_13 ladder_14 VSS rhigh w=0.5u l=20u
xladder_15   ladder_14 ladder_15 VSS rhigh w=0.5u l=20u
xladder_16   ladder_15 VCP       VSS rhigh w=0.5u l=20u

* segment switches
* Each switch sits at its segment's source. Switched at the drain, an off
* segment left a floating node that charged far above VDD in simulation; at
* the source it rests one threshold below the gate. About 3 kOhm of switch
* against a segment gm near 1.3 uS costs under 1% of its step.
xswitch_p0   seg_p0 TRIM0 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_p1   seg_p1 TRIM1 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_p2   seg_p2 TRIM2 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_p3   seg_p3 TRIM3 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_n0   seg_n0 TRIM0 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_n1   seg_n1 TRIM1 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_n2   seg_n2 TRIM2 VS     VSS sg13_hv_nmos w=1u l=0.5u
xswitch_n3   seg_n3 TRIM3 VS     VSS sg13_hv_nmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Each cascode gate sits a fixed drop from its own mirror's gate, 2 uA
* through a chain of rppd units: below it in the PMOS mirrors, above it in
* the turn-around. The window that keeps both the mirror device and its
* cascode saturated hardly moves with the branch current (4 to 28 uA over
* the corners), so the drop is held fixed. A fixed cascode gate voltage or a
* drop that grows with the branch current leaves one end of the range in
* triode (design notes, Saturation of the core mirrors).
xbias_n      IBN    IBN    VSS VSS  sg13_hv_nmos w=2u  l=4u
xsink_feed   pbias  IBN    VSS VSS  sg13_hv_nmos w=2u  l=20u
xbias_p      pbias  pbias  VDD VDD  sg13_hv_pmos w=4u  l=20u

* drop currents
* A PMOS copy puts each 2 uA into the mirror's gate node and an NMOS copy
* takes it out of the cascode node, so the mirror devices carry none of it.
* Carried by the mirrors it raised their gm and the core's offset sigma by
* about a fifth. The long copies hold the share of all of them near 0.35 mV.
xsource_pos  sum_p    pbias VDD VDD  sg13_hv_pmos w=4u  l=20u
xsink_pos    cas_pos  IBN   VSS VSS  sg13_hv_nmos w=2u  l=20u
xsource_neg  sum_n    pbias VDD VDD  sg13_hv_pmos w=4u  l=20u
xsink_neg    cas_neg  IBN   VSS VSS  sg13_hv_nmos w=2u  l=20u
xsource_turn cas_turn pbias VDD VDD  sg13_hv_pmos w=4u  l=20u
xsink_turn   turn     IBN   VSS VSS  sg13_hv_nmos w=2u  l=20u

* drop chains
* About 0.21 MOhm (PMOS mirrors) and 0.17 MOhm (turn-around). Above a few
* MHz the cascode gates are held by their own capacitance, which costs each
* mirror a few percent of gain there. A bypass capacitor across each chain
* kept that gain but cost the divider loop 3 degrees of phase margin.
xdrop_pos_1   sum_p        drop_pos_1   VSS rppd w=0.5u l=43u
xdrop_pos_2   drop_pos_1   drop_pos_2   VSS rppd w=0.5u l=43u
xdrop_pos_3   drop_pos_2   drop_pos_3   VSS rppd w=0.5u l=43u
xdrop_pos_4   drop_pos_3   drop_pos_4   VSS rppd w=0.5u l=43u
xdrop_pos_5   drop_pos_4   drop_pos_5   VSS rppd w=0.5u l=43u
xdrop_pos_6   drop_pos_5   drop_pos_6   VSS rppd w=0.5u l=43u
xdrop_pos_7   drop_pos_6   drop_pos_7   VSS rppd w=0.5u l=43u
xdrop_pos_8   drop_pos_7   drop_pos_8   VSS rppd w=0.5u l=43u
xdrop_pos_9   drop_pos_8   drop_pos_9   VSS rppd w=0.5u l=43u
xdrop_pos_10  drop_pos_9   cas_pos      VSS rppd w=0.5u l=43u

xdrop_neg_1   sum_n        drop_neg_1   VSS rppd w=0.5u l=43u
xdrop_neg_2   drop_neg_1   drop_neg_2   VSS rppd w=0.5u l=43u
xdrop_neg_3   drop_neg_2   drop_neg_3   VSS rppd w=0.5u l=43u
xdrop_neg_4   drop_neg_3   drop_neg_4   VSS rppd w=0.5u l=43u
xdrop_neg_5   drop_neg_4   drop_neg_5   VSS rppd w=0.5u l=43u
xdrop_neg_6   drop_neg_5   drop_neg_6   VSS rppd w=0.5u l=43u
xdrop_neg_7   drop_neg_6   drop_neg_7   VSS rppd w=0.5u l=43u
xdrop_neg_8   drop_neg_7   drop_neg_8   VSS rppd w=0.5u l=43u
xdrop_neg_9   drop_neg_8   drop_neg_9   VSS rppd w=0.5u l=43u
xdrop_neg_10  drop_neg_9   cas_neg      VSS rppd w=0.5u l=43u

xdrop_turn_1  turn         drop_turn_1  VSS rppd w=0.5u l=43u
xdrop_turn_2  drop_turn_1  drop_turn_2  VSS rppd w=0.5u l=43u
xdrop_turn_3  drop_turn_2  drop_turn_3  VSS rppd w=0.5u l=43u
xdrop_turn_4  drop_turn_3  drop_turn_4  VSS rppd w=0.5u l=43u
xdrop_turn_5  drop_turn_4  drop_turn_5  VSS rppd w=0.5u l=43u
xdrop_turn_6  drop_turn_5  drop_turn_6  VSS rppd w=0.5u l=43u
xdrop_turn_7  drop_turn_6  drop_turn_7  VSS rppd w=0.5u l=43u
xdrop_turn_8  drop_turn_7  cas_turn     VSS rppd w=0.5u l=43u

* ----------------------------------------------------------------------------
* PMOS mirror of the (A, C+) sum into N
* ----------------------------------------------------------------------------
* L = 4u and about 0.35 V of overdrive at 10 uA hold each copy near 0.4%
* (1 sigma) at V_B = 0.5 V. The cascodes are 0.5 um long because the drop
* chain hangs their gate charge on the mirror's gate node.
xpos_in      pos_in  sum_p VDD  VDD  sg13_hv_pmos w=16u l=4u
xpos_in_cas  sum_p   cas_pos pos_in VDD sg13_hv_pmos w=16u l=0.5u
xpos_out     pos_out sum_p VDD  VDD  sg13_hv_pmos w=16u l=4u
xpos_out_cas N       cas_pos pos_out VDD sg13_hv_pmos w=16u l=0.5u

* ----------------------------------------------------------------------------
* PMOS mirror of the (B, C-) sum into the turn-around
* ----------------------------------------------------------------------------
xneg_in      neg_in  sum_n VDD  VDD  sg13_hv_pmos w=16u l=4u
xneg_in_cas  sum_n   cas_neg neg_in VDD sg13_hv_pmos w=16u l=0.5u
xneg_out     neg_out sum_n VDD  VDD  sg13_hv_pmos w=16u l=4u
xneg_out_cas turn    cas_neg neg_out VDD sg13_hv_pmos w=16u l=0.5u

* ----------------------------------------------------------------------------
* NMOS turn-around, subtracts at N
* ----------------------------------------------------------------------------
* W/L = 0.5 runs about 0.65 V of overdrive at 10 uA. Near weak inversion
* (8u/2u) the pair's threshold mismatch alone gave 3.7 mV of output sigma.
* Short cascodes, as in the PMOS mirrors.
xturn_in     turn_s  turn  VSS  VSS  sg13_hv_nmos w=4u  l=8u
xturn_in_cas turn    cas_turn turn_s VSS sg13_hv_nmos w=8u l=0.5u
xturn_out    out_s   turn  VSS  VSS  sg13_hv_nmos w=4u  l=8u
xturn_out_cas N      cas_turn out_s VSS sg13_hv_nmos w=8u  l=0.5u

* ----------------------------------------------------------------------------
* Loop capacitance at N
* ----------------------------------------------------------------------------
* Sets the divider loop's unity-gain frequency, 4K V_B / (2 pi C_N). 1.7 pF
* holds the fastest case (ff, -40 C, V_B = 0.8 V) near 10 MHz, where pools A
* and B and the core mirrors leave 10 dB of gain margin, and leaves the
* slowest (ss, 125 C, V_B = 0.3 V) above 2.4 MHz of bandwidth.
xcap_n       cap_n  VSS  cap_cmim w=33u l=33u

* About 3.4 kOhm in series with C_N puts a zero near 28 MHz, which returns
* part of the phase of the pools and the mirrors at the crossover. A larger
* resistor buys phase margin but holds the loop gain flat up to where its
* phase reaches -180 degrees, and cost gain margin at 10 kOhm.
* rppd, because rhigh rises by a third at -40 C with wcs passives and its
* zero then falls below the loop's own crossover.
xzero        N      cap_n VSS rppd w=1u l=13u

.ends vq_core
