* ============================================================================
* vq_testmux.sp  level shifters, T-switches and observe buffers
* ============================================================================

.subckt vq_testmux FORCE SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VBP VBN ATP ATN BPO BNO
+ VTG X GA GB N VREF PBIAS ATO VCM VDDD VDD VSS

* VDDD enters only as the logic level of the inputs, so the shifters draw
* nothing from it and fall back to normal mode when it is absent.

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* The pull-down (2u/0.45u) still wins with a 1.08 V gate at ss -40 C, where Vth
* is near 0.8 V, against about 1 uA from the 30u-long pull-up. Nothing latches,
* so a missing or low input leaves the pull node at VDD and the path in normal mode.

* FORCE
xforce_pullup    force_pull    VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xforce_pulldn    force_pull    FORCE         VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xforce_onp       force_on      force_pull    VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xforce_onn       force_on      force_pull    VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xforce_offp      force_off     force_on      VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xforce_offn      force_off     force_on      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_force_pull    force_pull    VSS           cparasitic    c=3f
xw_force_on      force_on      VSS           cparasitic    c=5f
xw_force_off     force_off     VSS           cparasitic    c=5f

* SEL1
xvtg_pullup      vtg_pull      VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xvtg_pulldn      vtg_pull      SEL1          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xvtg_onp         vtg_on        vtg_pull      VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xvtg_onn         vtg_on        vtg_pull      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvtg_offp        vtg_off       vtg_on        VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xvtg_offn        vtg_off       vtg_on        VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vtg_pull      vtg_pull      VSS           cparasitic    c=3f
xw_vtg_on        vtg_on        VSS           cparasitic    c=5f
xw_vtg_off       vtg_off       VSS           cparasitic    c=5f

* SEL2
xpool_pullup     pool_pull     VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xpool_pulldn     pool_pull     SEL2          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xpool_onp        pool_on       pool_pull     VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xpool_onn        pool_on       pool_pull     VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpool_offp       pool_off      pool_on       VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xpool_offn       pool_off      pool_on       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_pool_pull     pool_pull     VSS           cparasitic    c=3f
xw_pool_on       pool_on       VSS           cparasitic    c=5f
xw_pool_off      pool_off      VSS           cparasitic    c=5f

* SEL3
xga_pullup       ga_pull       VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xga_pulldn       ga_pull       SEL3          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xga_onp          ga_on         ga_pull       VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xga_onn          ga_on         ga_pull       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xga_offp         ga_off        ga_on         VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xga_offn         ga_off        ga_on         VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_ga_pull       ga_pull       VSS           cparasitic    c=3f
xw_ga_on         ga_on         VSS           cparasitic    c=5f
xw_ga_off        ga_off        VSS           cparasitic    c=5f

* SEL4
xgb_pullup       gb_pull       VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xgb_pulldn       gb_pull       SEL4          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xgb_onp          gb_on         gb_pull       VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xgb_onn          gb_on         gb_pull       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xgb_offp         gb_off        gb_on         VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xgb_offn         gb_off        gb_on         VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_gb_pull       gb_pull       VSS           cparasitic    c=3f
xw_gb_on         gb_on         VSS           cparasitic    c=5f
xw_gb_off        gb_off        VSS           cparasitic    c=5f

* SEL5
xn_pullup        n_pull        VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xn_pulldn        n_pull        SEL5          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xn_onp           n_on          n_pull        VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xn_onn           n_on          n_pull        VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xn_offp          n_off         n_on          VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xn_offn          n_off         n_on          VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_n_pull        n_pull        VSS           cparasitic    c=3f
xw_n_on          n_on          VSS           cparasitic    c=5f
xw_n_off         n_off         VSS           cparasitic    c=5f

* SEL6
xvref_pullup     vref_pull     VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xvref_pulldn     vref_pull     SEL6          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xvref_onp        vref_on       vref_pull     VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xvref_onn        vref_on       vref_pull     VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvref_offp       vref_off      vref_on       VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xvref_offn       vref_off      vref_on       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vref_pull     vref_pull     VSS           cparasitic    c=3f
xw_vref_on       vref_on       VSS           cparasitic    c=5f
xw_vref_off      vref_off      VSS           cparasitic    c=5f

* SEL7
xpbias_pullup    pbias_pull    VSS           VDD           VDD  sg13_hv_pmos  w=0.3u  l=30u
xpbias_pulldn    pbias_pull    SEL7          VSS           VSS  sg13_hv_nmos  w=2u    l=0.45u
xpbias_onp       pbias_on      pbias_pull    VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xpbias_onn       pbias_on      pbias_pull    VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpbias_offp      pbias_off     pbias_on      VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xpbias_offn      pbias_off     pbias_on      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_pbias_pull    pbias_pull    VSS           cparasitic    c=3f
xw_pbias_on      pbias_on      VSS           cparasitic    c=5f
xw_pbias_off     pbias_off     VSS           cparasitic    c=5f

* ----------------------------------------------------------------------------
* Force mux
* ----------------------------------------------------------------------------
* Each path is a T-switch whose middle node is held at VCM while it is off,
* so the outer device sees almost no drain-source voltage and leaks little.

* VBP to BPO, on in normal mode
xvbp_inn         VBP           force_off     vbp_mid       VSS  sg13_hv_nmos  w=1u    l=0.45u
xvbp_inp         VBP           force_on      vbp_mid       VDD  sg13_hv_pmos  w=2u    l=0.4u
xvbp_outn        vbp_mid       force_off     BPO           VSS  sg13_hv_nmos  w=1u    l=0.45u
xvbp_outp        vbp_mid       force_on      BPO           VDD  sg13_hv_pmos  w=2u    l=0.4u
xvbp_hold        vbp_mid       force_on      VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vbp_mid       vbp_mid       VSS           cparasitic    c=3f

* ATP to BPO, on when forced
xatp_inn         ATP           force_on      atp_mid       VSS  sg13_hv_nmos  w=1u    l=0.45u
xatp_inp         ATP           force_off     atp_mid       VDD  sg13_hv_pmos  w=2u    l=0.4u
xatp_outn        atp_mid       force_on      BPO           VSS  sg13_hv_nmos  w=1u    l=0.45u
xatp_outp        atp_mid       force_off     BPO           VDD  sg13_hv_pmos  w=2u    l=0.4u
xatp_hold        atp_mid       force_off     VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_atp_mid       atp_mid       VSS           cparasitic    c=3f

* VBN to BNO, on in normal mode
xvbn_inn         VBN           force_off     vbn_mid       VSS  sg13_hv_nmos  w=1u    l=0.45u
xvbn_inp         VBN           force_on      vbn_mid       VDD  sg13_hv_pmos  w=2u    l=0.4u
xvbn_outn        vbn_mid       force_off     BNO           VSS  sg13_hv_nmos  w=1u    l=0.45u
xvbn_outp        vbn_mid       force_on      BNO           VDD  sg13_hv_pmos  w=2u    l=0.4u
xvbn_hold        vbn_mid       force_on      VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vbn_mid       vbn_mid       VSS           cparasitic    c=3f

* ATN to BNO, on when forced
xatn_inn         ATN           force_on      atn_mid       VSS  sg13_hv_nmos  w=1u    l=0.45u
xatn_inp         ATN           force_off     atn_mid       VDD  sg13_hv_pmos  w=2u    l=0.4u
xatn_outn        atn_mid       force_on      BNO           VSS  sg13_hv_nmos  w=1u    l=0.45u
xatn_outp        atn_mid       force_off     BNO           VDD  sg13_hv_pmos  w=2u    l=0.4u
xatn_hold        atn_mid       force_off     VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_atn_mid       atn_mid       VSS           cparasitic    c=3f

* Output wiring
xw_BPO           BPO           VSS           cparasitic    c=5f
xw_BNO           BNO           VSS           cparasitic    c=5f

* ----------------------------------------------------------------------------
* Observe taps
* ----------------------------------------------------------------------------
* Every tap drives only the buffer input OBSERVE, so the switches are
* minimum size. N keeps its minimum inner devices for the 50 pA budget.

* VTG tap
xvtg_inn         VTG           vtg_on        vtg_mid       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvtg_inp         VTG           vtg_off       vtg_mid       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xvtg_outn        vtg_mid       vtg_on        observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvtg_outp        vtg_mid       vtg_off       observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xvtg_hold        vtg_mid       vtg_off       VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vtg_mid       vtg_mid       VSS           cparasitic    c=3f

* X tap
xpool_inn        X             pool_on       pool_mid      VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpool_inp        X             pool_off      pool_mid      VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xpool_outn       pool_mid      pool_on       observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpool_outp       pool_mid      pool_off      observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xpool_hold       pool_mid      pool_off      VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_pool_mid      pool_mid      VSS           cparasitic    c=3f

* GA tap
xga_inn          GA            ga_on         ga_mid        VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xga_inp          GA            ga_off        ga_mid        VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xga_outn         ga_mid        ga_on         observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xga_outp         ga_mid        ga_off        observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xga_hold         ga_mid        ga_off        VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_ga_mid        ga_mid        VSS           cparasitic    c=3f

* GB tap
xgb_inn          GB            gb_on         gb_mid        VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xgb_inp          GB            gb_off        gb_mid        VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xgb_outn         gb_mid        gb_on         observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xgb_outp         gb_mid        gb_off        observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xgb_hold         gb_mid        gb_off        VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_gb_mid        gb_mid        VSS           cparasitic    c=3f

* N tap
xn_inn           N             n_on          n_mid         VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xn_inp           N             n_off         n_mid         VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xn_outn          n_mid         n_on          observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xn_outp          n_mid         n_off         observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xn_hold          n_mid         n_off         VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_n_mid         n_mid         VSS           cparasitic    c=3f

* VREF tap
xvref_inn        VREF          vref_on       vref_mid      VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvref_inp        VREF          vref_off      vref_mid      VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xvref_outn       vref_mid      vref_on       observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xvref_outp       vref_mid      vref_off      observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xvref_hold       vref_mid      vref_off      VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_vref_mid      vref_mid      VSS           cparasitic    c=3f

* PBIAS tap
xpbias_inn       PBIAS         pbias_on      pbias_mid     VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpbias_inp       PBIAS         pbias_off     pbias_mid     VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xpbias_outn      pbias_mid     pbias_on      observe       VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xpbias_outp      pbias_mid     pbias_off     observe       VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xpbias_hold      pbias_mid     pbias_off     VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_pbias_mid     pbias_mid     VSS           cparasitic    c=3f

* buffer input held at VCM while no tap is on
xobserve_hold    observe       observe_off   VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_observe       observe       VSS           cparasitic    c=20f

* ----------------------------------------------------------------------------
* Buffer enables
* ----------------------------------------------------------------------------
* Static CMOS gates, so normal mode draws no current. A missing VDDD leaves
* every tap enable low and both buffers off.

* low buffer on for VTG and VREF
xlow_nor_p1      low_stack     vtg_on        VDD           VDD  sg13_hv_pmos  w=1u    l=0.4u
xlow_nor_p2      low_idle      vref_on       low_stack     VDD  sg13_hv_pmos  w=1u    l=0.4u
xlow_nor_n1      low_idle      vtg_on        VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xlow_nor_n2      low_idle      vref_on       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xlow_onp         low_on        low_idle      VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xlow_onn         low_on        low_idle      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_low_stack     low_stack     VSS           cparasitic    c=2f
xw_low_idle      low_idle      VSS           cparasitic    c=8f
xw_low_on        low_on        VSS           cparasitic    c=8f

* high buffer on for X, GA, GB, N and PBIAS
xhigh_nor_p1     high_stack1   pool_on       VDD           VDD  sg13_hv_pmos  w=1u    l=0.4u
xhigh_nor_p2     high_stack2   ga_on         high_stack1   VDD  sg13_hv_pmos  w=1u    l=0.4u
xhigh_nor_p3     high_stack3   gb_on         high_stack2   VDD  sg13_hv_pmos  w=1u    l=0.4u
xhigh_nor_p4     high_stack4   n_on          high_stack3   VDD  sg13_hv_pmos  w=1u    l=0.4u
xhigh_nor_p5     high_idle     pbias_on      high_stack4   VDD  sg13_hv_pmos  w=1u    l=0.4u
xhigh_nor_n1     high_idle     pool_on       VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_nor_n2     high_idle     ga_on         VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_nor_n3     high_idle     gb_on         VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_nor_n4     high_idle     n_on          VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_nor_n5     high_idle     pbias_on      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_onp        high_on       high_idle     VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xhigh_onn        high_on       high_idle     VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_high_stack1   high_stack1   VSS           cparasitic    c=2f
xw_high_stack2   high_stack2   VSS           cparasitic    c=2f
xw_high_stack3   high_stack3   VSS           cparasitic    c=2f
xw_high_stack4   high_stack4   VSS           cparasitic    c=2f
xw_high_idle     high_idle     VSS           cparasitic    c=10f
xw_high_on       high_on       VSS           cparasitic    c=8f

* output switch on with either buffer
xobserve_onp1    observe_on    low_idle      VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xobserve_onp2    observe_on    high_idle     VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xobserve_onn1    observe_on    low_idle      observe_stack VSS  sg13_hv_nmos  w=0.6u  l=0.45u
xobserve_onn2    observe_stack high_idle     VSS           VSS  sg13_hv_nmos  w=0.6u  l=0.45u
xobserve_offp    observe_off   observe_on    VDD           VDD  sg13_hv_pmos  w=0.6u  l=0.4u
xobserve_offn    observe_off   observe_on    VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_observe_stack observe_stack VSS           cparasitic    c=2f
xw_observe_on    observe_on    VSS           cparasitic    c=10f
xw_observe_off   observe_off   VSS           cparasitic    c=8f

* ----------------------------------------------------------------------------
* Low observe buffer
* ----------------------------------------------------------------------------
* PMOS-input current-mirror OTA for the taps below 1.4 V, where an NMOS pair
* runs out of tail headroom at ss -40 C. The 50 pF on ATO is its only
* compensation. Mirrors of 1:4 give 40 uA of slew current.

* tail, 20 uA copy of the bias reference
xlow_tail        low_feed      PBIAS         VDD           VDD  sg13_hv_pmos  w=16u   l=4u    ng=2
xlow_switch      low_tail      low_idle      low_feed      VDD  sg13_hv_pmos  w=4u    l=0.4u

* input pair, wells tied to the tail
xlow_inp         low_left      observe       low_tail      low_tail  sg13_hv_pmos  w=8u    l=1u
xlow_inn         low_right     drive         low_tail      low_tail  sg13_hv_pmos  w=8u    l=1u

* mirrors
xlow_leftd       low_left      low_left      VSS           VSS  sg13_hv_nmos  w=4u    l=2u
xlow_rightd      low_right     low_right     VSS           VSS  sg13_hv_nmos  w=4u    l=2u
xlow_turn        low_source    low_right     VSS           VSS  sg13_hv_nmos  w=4u    l=2u
xlow_sourced     low_source    low_source    VDD           VDD  sg13_hv_pmos  w=8u    l=2u

* output
xlow_sink        drive         low_left      VSS           VSS  sg13_hv_nmos  w=16u   l=2u    ng=4
xlow_source      drive         low_source    VDD           VDD  sg13_hv_pmos  w=32u   l=2u    ng=4

* off clamps
* Both pair gates and the shared well sit at VCM while idle, so the pair is
* off and the well starts near its working level.
xlow_tailoff     low_tail      low_idle      VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xlow_leftoff     low_left      low_idle      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xlow_rightoff    low_right     low_idle      VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xlow_sourceoff   low_source    low_on        VDD           VDD  sg13_hv_pmos  w=0.3u  l=0.4u

xw_low_feed      low_feed      VSS           cparasitic    c=5f
xw_low_tail      low_tail      VSS           cparasitic    c=10f
xw_low_left      low_left      VSS           cparasitic    c=5f
xw_low_right     low_right     VSS           cparasitic    c=5f
xw_low_source    low_source    VSS           cparasitic    c=5f

* ----------------------------------------------------------------------------
* High observe buffer
* ----------------------------------------------------------------------------
* NMOS-input current-mirror OTA for the taps from 1.35 V to VDD - 0.8 V.

* tail, 20 uA from a switched 10 uA copy
xhigh_copy       high_feed     PBIAS         VDD           VDD  sg13_hv_pmos  w=8u    l=4u
xhigh_switch     high_ref      high_idle     high_feed     VDD  sg13_hv_pmos  w=2u    l=0.4u
xhigh_ref        high_ref      high_ref      VSS           VSS  sg13_hv_nmos  w=4u    l=4u
xhigh_tail       high_tail     high_ref      VSS           VSS  sg13_hv_nmos  w=8u    l=4u

* input pair
xhigh_inp        high_left     observe       high_tail     VSS  sg13_hv_nmos  w=16u   l=2u    ng=2
xhigh_inn        high_right    drive         high_tail     VSS  sg13_hv_nmos  w=16u   l=2u    ng=2

* mirrors
xhigh_leftd      high_left     high_left     VDD           VDD  sg13_hv_pmos  w=8u    l=2u
xhigh_rightd     high_right    high_right    VDD           VDD  sg13_hv_pmos  w=8u    l=2u
xhigh_turn       high_sink     high_right    VDD           VDD  sg13_hv_pmos  w=8u    l=2u
xhigh_sinkd      high_sink     high_sink     VSS           VSS  sg13_hv_nmos  w=4u    l=2u

* output
xhigh_source     drive         high_left     VDD           VDD  sg13_hv_pmos  w=32u   l=2u    ng=4
xhigh_sink       drive         high_sink     VSS           VSS  sg13_hv_nmos  w=16u   l=2u    ng=4

* off clamps
xhigh_tailoff    high_tail     high_idle     VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_refoff     high_ref      high_idle     VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xhigh_leftoff    high_left     high_on       VDD           VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xhigh_rightoff   high_right    high_on       VDD           VDD  sg13_hv_pmos  w=0.3u  l=0.4u
xhigh_sinkoff    high_sink     high_idle     VSS           VSS  sg13_hv_nmos  w=0.3u  l=0.45u

xw_high_feed     high_feed     VSS           cparasitic    c=5f
xw_high_ref      high_ref      VSS           cparasitic    c=5f
xw_high_tail     high_tail     VSS           cparasitic    c=10f
xw_high_left     high_left     VSS           cparasitic    c=5f
xw_high_right    high_right    VSS           cparasitic    c=5f
xw_high_sink     high_sink     VSS           cparasitic    c=5f

* ----------------------------------------------------------------------------
* Output switch
* ----------------------------------------------------------------------------
* Both buffers drive ATO through one transmission gate and take their
* feedback from DRIVE. The tester draws no DC current, so the switch adds no
* static error. While no tap is on, DRIVE is held at VCM, so nothing inside
* depends on the level the tester leaves on ATO, and ATO meets only an off
* switch, as the taps did before. Two off output stages alone leave ATO
* without an operating point.
xdrive_n         drive         observe_on    ATO           VSS  sg13_hv_nmos  w=4u    l=0.45u
xdrive_p         drive         observe_off   ATO           VDD  sg13_hv_pmos  w=8u    l=0.4u
xdrive_hold      drive         observe_off   VCM           VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xw_drive         drive         VSS           cparasitic    c=20f
xw_ATO           ATO           VSS           cparasitic    c=20f

.ends vq_testmux
