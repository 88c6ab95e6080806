* ============================================================================
* static.inc  pin levels from bench control sources
* ============================================================================
* vb, vc, cm_shift and the trim code are control sources, so one dc
* command sweeps any of them from a solved operating point. The register
* stays in reset, as in the application.
.param vcm_level  = 1.5
.param vref_level = 1.2

* supplies, ramped from zero in a transient
* The divider's operating point is found by powering it up: the direct search
* has failed for some corners and mismatch samples. The bench levels ramp with
* the supply, since fixed levels forward-bias the mux wells during the ramp
* and stall the solver. Every power-up transient starts with each node at
* 0 V (uic), the unpowered chip: with the supplies at 0 V the operating-point
* search failed at ss, -40 C and ended in ngspice's transient fallback, which
* took a third of a start-up run.
vsupply        vdd           0  pwl(0 0 1u {vdd})
vdigital       vddd          0  pwl(0 0 1u {vddd})

* controls
* Every level comes from a voltage source, so the operating point's source
* stepping scales all of them together with the supply.
vcontrol_cm    control_cm    0  pwl(0 0 1u {vcm_level})
vcontrol_vb    control_vb    0  {vb}
vcontrol_vc    control_vc    0  {vc}
vcontrol_shift control_shift 0  {cm_shift}
vcontrol_bit3  control_bit3  0  {floor(code / 8)}
vcontrol_bit2  control_bit2  0  {floor(code / 4) - 2 * floor(code / 8)}
vcontrol_bit1  control_bit1  0  {floor(code / 2) - 2 * floor(code / 4)}
vcontrol_bit0  control_bit0  0  {code - 2 * floor(code / 2)}

* divisor and dividend
bsource_vbp   vbp_source   0  v = v(control_cm) + v(control_vb) / 2
bsource_vbn   vbn_source   0  v = v(control_cm) - v(control_vb) / 2
bsource_vcp   vcp_source   0  v = v(control_cm) + v(control_shift) + v(control_vc) / 2
bsource_vcn   vcn_source   0  v = v(control_cm) + v(control_shift) - v(control_vc) / 2
vsource_vcm   vcm_source   0  pwl(0 0 1u {vcm_level})
vsource_vref  vref_source  0  pwl(0 0 1u {vref_level})
vsource_atp   atp_source   0  pwl(0 0 1u {vcm_level + 0.25})
vsource_atn   atn_source   0  pwl(0 0 1u {vcm_level - 0.25})

* trim pins, the code's bits at the supply level
bsource_trim3 trim3_source 0  v = v(control_bit3) * v(vdd)
bsource_trim2 trim2_source 0  v = v(control_bit2) * v(vdd)
bsource_trim1 trim1_source 0  v = v(control_bit1) * v(vdd)
bsource_trim0 trim0_source 0  v = v(control_bit0) * v(vdd)

* register held in reset
vsource_tck   tck_source   0  0
vsource_tdi   tdi_source   0  0
vsource_tld   tld_source   0  0
vsource_trstn trstn_source 0  0
