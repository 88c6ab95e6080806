* ============================================================================
* vq_vtref.sp  threshold reference and source-node shunt
* ============================================================================
.subckt vq_vtref VREF VCM VCP VCN VTG VS VCMC IBN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias_n      IBN    IBN    VSS  VSS  sg13_hv_nmos w=4u    l=4u
xbias_sink   pref   IBN    VSS  VSS  sg13_hv_nmos w=4u    l=4u
* wide for a low saturation voltage in the tails, which sit under VCM
xbias_p      pref   pref   VDD  VDD  sg13_hv_pmos w=32u   l=4u

* tails, 2 uA each
xtail_one    tail_one pref VDD  VDD  sg13_hv_pmos w=6.4u  l=4u
xtail_two    tail_two pref VDD  VDD  sg13_hv_pmos w=6.4u  l=4u

* ----------------------------------------------------------------------------
* V_C common-mode sense
* ----------------------------------------------------------------------------
* 500 kOhm each side draws 0.6 uA at full V_C, a 0.1% gain loss through a
* 1 kOhm source, which the trim absorbs.
xsense_p     VCP    VCMC   VSS  rhigh w=0.5u l=180u
xsense_n     VCN    VCMC   VSS  rhigh w=0.5u l=180u

* ----------------------------------------------------------------------------
* Unit squarer feed
* ----------------------------------------------------------------------------
* The replica is one bare unit with its gate at VCMC and its source at VS, so
* it runs at V_R plus the threshold offset and carries K (0.3 V)^2. Copied
* 1:1 into 23 units it holds VTG about 11 mV above the bare threshold,
* because a unit's current at that offset tracks K within about 7% over
* process and temperature.
xreplica     rep    VCMC   VS   VSS  sg13_hv_nmos w=3u    l=10u
xrep_p       rep    rep    VDD  VDD  sg13_hv_pmos w=4u    l=10u
xfeed        VTG    rep    VDD  VDD  sg13_hv_pmos w=4u    l=10u

* About 0.14 uA from IBN is added to the replica's current. It raises the
* feed more at 125 C, where K is low, and cancels the 8 mV fall of the offset
* from -40 to 125 C that the replica alone leaves. It also keeps VTG fed
* while the replica is off during power-up.
xfloor       rep    IBN    VSS  VSS  sg13_hv_nmos w=0.5u  l=30u

* ----------------------------------------------------------------------------
* Unit squarer
* ----------------------------------------------------------------------------
* 23 squarer units at about 60 nA each, every unit with its own rppd, so the
* resistors drop under 0.3 mV.
xunit_01      VTG    VTG    unit_01 VSS sg13_hv_nmos w=3u  l=10u
xunit_02      VTG    VTG    unit_02 VSS sg13_hv_nmos w=3u  l=10u
xunit_03      VTG    VTG    unit_03 VSS sg13_hv_nmos w=3u  l=10u
xunit_04      VTG    VTG    unit_04 VSS sg13_hv_nmos w=3u  l=10u
xunit_05      VTG    VTG    unit_05 VSS sg13_hv_nmos w=3u  l=10u
xunit_06      VTG    VTG    unit_06 VSS sg13_hv_nmos w=3u  l=10u
xunit_07      VTG    VTG    unit_07 VSS sg13_hv_nmos w=3u  l=10u
xunit_08      VTG    VTG    unit_08 VSS sg13_hv_nmos w=3u  l=10u
xunit_09      VTG    VTG    unit_09 VSS sg13_hv_nmos w=3u  l=10u
xunit_10      VTG    VTG    unit_10 VSS sg13_hv_nmos w=3u  l=10u
xunit_11      VTG    VTG    unit_11 VSS sg13_hv_nmos w=3u  l=10u
xunit_12      VTG    VTG    unit_12 VSS sg13_hv_nmos w=3u  l=10u
xunit_13      VTG    VTG    unit_13 VSS sg13_hv_nmos w=3u  l=10u
xunit_14      VTG    VTG    unit_14 VSS sg13_hv_nmos w=3u  l=10u
xunit_15      VTG    VTG    unit_15 VSS sg13_hv_nmos w=3u  l=10u
xunit_16      VTG    VTG    unit_16 VSS sg13_hv_nmos w=3u  l=10u
xunit_17      VTG    VTG    unit_17 VSS sg13_hv_nmos w=3u  l=10u
xunit_18      VTG    VTG    unit_18 VSS sg13_hv_nmos w=3u  l=10u
xunit_19      VTG    VTG    unit_19 VSS sg13_hv_nmos w=3u  l=10u
xunit_20      VTG    VTG    unit_20 VSS sg13_hv_nmos w=3u  l=10u
xunit_21      VTG    VTG    unit_21 VSS sg13_hv_nmos w=3u  l=10u
xunit_22      VTG    VTG    unit_22 VSS sg13_hv_nmos w=3u  l=10u
xunit_23      VTG    VTG    unit_23 VSS sg13_hv_nmos w=3u  l=10u
xres_01       unit_01 VS     VSS  rppd w=2u l=32u
xres_02       unit_02 VS     VSS  rppd w=2u l=32u
xres_03       unit_03 VS     VSS  rppd w=2u l=32u
xres_04       unit_04 VS     VSS  rppd w=2u l=32u
xres_05       unit_05 VS     VSS  rppd w=2u l=32u
xres_06       unit_06 VS     VSS  rppd w=2u l=32u
xres_07       unit_07 VS     VSS  rppd w=2u l=32u
xres_08       unit_08 VS     VSS  rppd w=2u l=32u
xres_09       unit_09 VS     VSS  rppd w=2u l=32u
xres_10       unit_10 VS     VSS  rppd w=2u l=32u
xres_11       unit_11 VS     VSS  rppd w=2u l=32u
xres_12       unit_12 VS     VSS  rppd w=2u l=32u
xres_13       unit_13 VS     VSS  rppd w=2u l=32u
xres_14       unit_14 VS     VSS  rppd w=2u l=32u
xres_15       unit_15 VS     VSS  rppd w=2u l=32u
xres_16       unit_16 VS     VSS  rppd w=2u l=32u
xres_17       unit_17 VS     VSS  rppd w=2u l=32u
xres_18       unit_18 VS     VSS  rppd w=2u l=32u
xres_19       unit_19 VS     VSS  rppd w=2u l=32u
xres_20       unit_20 VS     VSS  rppd w=2u l=32u
xres_21       unit_21 VS     VSS  rppd w=2u l=32u
xres_22       unit_22 VS     VSS  rppd w=2u l=32u
xres_23       unit_23 VS     VSS  rppd w=2u l=32u

* VTG bootstrap
* Holds VTG to VS above the units' gm/C, which removes the VTG pole from the
* threshold loop. The bottom plate goes to VS, the driven node.
xboot        VTG    VS     cap_cmim w=50u  l=50u

* ----------------------------------------------------------------------------
* Difference amplifier, VTG - VREF = VCMC - VCM
* ----------------------------------------------------------------------------
* Wide pairs near weak inversion with light degeneration keep each tail
* saturated at VDD = 3.0 V, and the long loads give about 50 dB, so VS moves
* under 1 mV over V_B and V_C. VTG drives the amp_b side, since the follower
* at VS raises VS with amp_b.
xone_a       amp_a  VREF   src_one_a VDD sg13_hv_pmos w=40u l=2u
xone_b       amp_b  VTG    src_one_b VDD sg13_hv_pmos w=40u l=2u
xdeg_one_a   tail_one src_one_a VDD  rhigh w=0.5u l=37u
xdeg_one_b   tail_one src_one_b VDD  rhigh w=0.5u l=37u
xtwo_a       amp_b  VCM    src_two_a VDD sg13_hv_pmos w=40u l=2u
xtwo_b       amp_a  VCMC   src_two_b VDD sg13_hv_pmos w=40u l=2u
xdeg_two_a   tail_two src_two_a VDD  rhigh w=0.5u l=37u
xdeg_two_b   tail_two src_two_b VDD  rhigh w=0.5u l=37u

* mirror load
xload_a      amp_a  amp_a  load_a VSS sg13_hv_nmos w=20u l=8u
xload_b      amp_b  amp_a  load_b VSS sg13_hv_nmos w=20u l=8u
xdeg_load_a  load_a VSS    VSS  rhigh w=0.5u l=23u
xdeg_load_b  load_b VSS    VSS  rhigh w=0.5u l=23u

* compensation
xcomp        amp_b  VSS    cap_cmim w=21u  l=21u

* ----------------------------------------------------------------------------
* Shunt at VS
* ----------------------------------------------------------------------------
* A flipped voltage follower holds VS one gate-source drop under amp_b. The
* follower carries a fixed 10 uA, so the sink takes every change of the
* squarers' current through a local loop that crosses far above the
* threshold loop, and VS stays under 330 Ohm up to 2 MHz.
xshunt       sink_gate amp_b VS   VSS  sg13_hv_nmos w=20u  l=1u
xfollow_src  sink_gate pref  VDD  VDD  sg13_hv_pmos w=32u  l=4u
* Narrow, so that its gate sits above VS by the follower's saturation
* voltage where VS is highest (ff, 125 C).
xsink        VS     sink_gate VSS VSS  sg13_hv_nmos w=6u   l=2u

* damper
* Without it the follower's loop crossed at 45 to 93 MHz, above the pole of
* VS's own 1.4 pF, with 25 to 30 deg. The pair adds 0.83 mS at VS above
* 17 MHz, which lifts that pole and lowers the crossing. Below 5 MHz VS's
* impedance is set by the loop gain, so it does not move.
xdamp_r      VS     damp   VSS  rppd w=2u l=9u
xdamp_c      damp   VSS    cap_cmim w=73u  l=73u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* VTG boost: the feed alone, about 1 uA, takes 2 to 3 us to charge the
* bootstrap capacitor and the units' gates to the threshold. A sense unit
* (the units' own size) holds boost_n at VDD while it carries under its
* 30 nA pull-up, half a unit's current, so 5 uA charges VTG until VTG - VS
* is about 30 mV short of its level; the switch's turn-off delay carried
* VTG - VS some 20 mV past its level at ss, -40 C. Steady, boost_n sits at
* VS and the switch is off; the sense unit adds 30 nA to what the shunt sinks.
xsense       boost_n VTG   VS   VSS  sg13_hv_nmos w=3u    l=10u
xsense_load  boost_n pref  VDD  VDD  sg13_hv_pmos w=0.5u  l=20u
xboost_src   boost_s pref  VDD  VDD  sg13_hv_pmos w=16u   l=4u
xboost       boost_s boost_n VTG VSS sg13_hv_nmos w=2u    l=1u

* wire loads
xw_vtg       VTG    VSS cparasitic c=40f
xw_vs        VS     VSS cparasitic c=30f
xw_amp_a     amp_a  VSS cparasitic c=5f
xw_amp_b     amp_b  VSS cparasitic c=10f
xw_vcmc      VCMC   VSS cparasitic c=10f
xw_rep       rep    VSS cparasitic c=10f
xw_sink_gate sink_gate VSS cparasitic c=10f
xw_damp      damp   VSS cparasitic c=10f
xw_boost_n   boost_n VSS cparasitic c=5f
.ends vq_vtref
