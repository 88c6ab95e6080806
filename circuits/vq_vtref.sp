* ============================================================================
* vq_vtref.sp  threshold reference and source-node shunt
* ============================================================================
.subckt vq_vtref VREF VCM VCP VCN VTG VS IBN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias_n      IBN    IBN    VSS  VSS  sg13_hv_nmos w=4u  l=4u
xbias_sink   pref   IBN    VSS  VSS  sg13_hv_nmos w=4u  l=4u
xbias_p      pref   pref   VDD  VDD  sg13_hv_pmos w=8u  l=4u

* tails, 4 uA each
xtail_one    tail_one pref VDD  VDD  sg13_hv_pmos w=4u  l=5u
xtail_two    tail_two pref VDD  VDD  sg13_hv_pmos w=4u  l=5u

* unit squarer feed
* 0.4 uA into four squarer widths puts VTG about 10 mV above the squarers'
* extrapolated threshold at 27 C, which straightens the measured mobility bow.
* The feed is fixed, so VTG - VS rises with temperature (-9 to +21 mV).
xfeed        VTG    pref   VDD  VDD  sg13_hv_pmos w=0.8u  l=10u

* ----------------------------------------------------------------------------
* Unit squarer
* ----------------------------------------------------------------------------
* Four squarer widths at four times the current keep the density and raise
* the VTG pole, the second pole of the threshold loop, about three times.
xunit_a      VTG    VTG    VS   VSS  sg13_hv_nmos w=6u  l=10u
xunit_b      VTG    VTG    VS   VSS  sg13_hv_nmos w=6u  l=10u
xunit_c      VTG    VTG    VS   VSS  sg13_hv_nmos w=6u  l=10u
xunit_d      VTG    VTG    VS   VSS  sg13_hv_nmos w=6u  l=10u

* ----------------------------------------------------------------------------
* V_C common-mode sense
* ----------------------------------------------------------------------------
* 500 kOhm each side draws 0.6 uA at full V_C, a 0.1% gain loss through a
* 1 kOhm source, which the trim absorbs.
xsense_p     VCP    vcmc   VSS  rhigh w=0.5u l=180u
xsense_n     VCN    vcmc   VSS  rhigh w=0.5u l=180u

* ----------------------------------------------------------------------------
* Difference amplifier, VTG - VREF = VCMC - VCM
* ----------------------------------------------------------------------------
* Degenerated PMOS pairs: about 2 MOhm between the sources drops gm near
* 1 uS, so 1.5 pF of compensation keeps the loop under the VTG pole while the
* output still slews at about 1 V/us during start-up.
* The VTG-side pair is kept small, since its gate loads the VTG pole.
xone_a       amp_a  VTG    src_one_a VDD sg13_hv_pmos w=10u l=2u
xone_b       amp_b  VREF   src_one_b VDD sg13_hv_pmos w=10u l=2u
xdeg_one_a   tail_one src_one_a VDD  rhigh w=0.5u l=300u
xdeg_one_b   tail_one src_one_b VDD  rhigh w=0.5u l=300u
xtwo_a       amp_b  VCMC   src_two_a VDD sg13_hv_pmos w=10u l=2u
xtwo_b       amp_a  VCM    src_two_b VDD sg13_hv_pmos w=10u l=2u
xdeg_two_a   tail_two src_two_a VDD  rhigh w=0.5u l=300u
xdeg_two_b   tail_two src_two_b VDD  rhigh w=0.5u l=300u

* mirror load
xload_a      amp_a  amp_a  load_a VSS sg13_hv_nmos w=20u l=2u
xload_b      amp_b  amp_a  load_b VSS sg13_hv_nmos w=20u l=2u
xdeg_load_a  load_a VSS    VSS  rhigh w=0.5u l=23u
xdeg_load_b  load_b VSS    VSS  rhigh w=0.5u l=23u

* compensation
xcomp        amp_b  VSS    cap_cmim w=32u l=32u

* ----------------------------------------------------------------------------
* Shunt at VS
* ----------------------------------------------------------------------------
* Sinks every squarer's current, 10 to 50 uA, and stays saturated at
* VS = 0.3 V.
xshunt       VS     amp_b  VSS  VSS  sg13_hv_nmos w=20u l=2u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Charges VTG with about 5 uA until it passes 0.8 V, then the sense device
* turns the path off. The feed alone would take several us.
xkick_src    kick   pref   VDD  VDD  sg13_hv_pmos w=4u  l=2u
xkick        VTG    kick_on kick VSS sg13_hv_nmos w=2u  l=0.5u
xsense       kick_on VTG   VSS  VSS  sg13_hv_nmos w=2u  l=1u
xsense_load  kick_on VSS   VDD  VDD  sg13_hv_pmos w=0.5u l=100u

* wire loads
xw_vtg       VTG    VSS cparasitic c=20f
xw_vs        VS     VSS cparasitic c=20f
xw_amp_a     amp_a  VSS cparasitic c=5f
xw_vcmc      vcmc   VSS cparasitic c=5f
.ends vq_vtref
