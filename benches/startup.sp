startup: output settling after a 1 us supply ramp
* ============================================================================
* startup.sp  supply ramp with VDDD ramped or held at 0 V
* ============================================================================
* trim code 5, the code that the trim search picks at tt and slow_cold
.param vb=0.5 vc=0.3 digital_on=1 t3=0 t2=1 t1=0 t0=1
.param vcm_level = 1.5
.param vref_level = 1.2

* supplies
vsupply  vdd  0 pwl(0 0 1u {vdd})
vdigital vddd 0 pwl(0 0 1u {vddd * digital_on})

* bench levels, present before the ramp
vsource_vbp   vbp_source   0  {vcm_level + vb/2}
vsource_vbn   vbn_source   0  {vcm_level - vb/2}
vsource_vcp   vcp_source   0  {vcm_level + vc/2}
vsource_vcn   vcn_source   0  {vcm_level - vc/2}
vsource_vcm   vcm_source   0  {vcm_level}
vsource_vref  vref_source  0  {vref_level}
vsource_atp   atp_source   0  {vcm_level + 0.25}
vsource_atn   atn_source   0  {vcm_level - 0.25}
vsource_tck   tck_source   0  0
vsource_tdi   tdi_source   0  0
vsource_tld   tld_source   0  0
vsource_trstn trstn_source 0  0

* levels written beside the output, for the ideal quotient
vprobe_vb     probe_vb     0  {vb}
vprobe_vc     probe_vc     0  {vc}

* trim pins follow the supply
bsource_trim3 trim3_source 0  v = {t3} * v(vdd)
bsource_trim2 trim2_source 0  v = {t2} * v(vdd)
bsource_trim1 trim1_source 0  v = {t1} * v(vdd)
bsource_trim0 trim0_source 0  v = {t0} * v(vdd)

.include circuits/vigquotient.sp
.include benches/divider.inc

.control
save v(vout) v(vcm) v(probe_vb) v(probe_vc)

* cases: VDDD ramped (1, 2) or held at 0 V (3, 4), V_C of 0.3 and -0.3 V
* Each run starts unpowered, every node at 0 V (uic). Steps of up to 50 ns,
* against the 10 ns that the print step set, read the settling within 30 ns
* in two thirds of the time.
alterparam digital_on = 1
alterparam vc = 0.3
reset
tran 10n 12u 0 50n uic
let output = v(vout) - v(vcm)
let divisor = v(probe_vb)
let dividend = v(probe_vc)
linearize output divisor dividend
wrdata startup_case1.txt output divisor dividend
destroy all

alterparam digital_on = 1
alterparam vc = -0.3
reset
tran 10n 12u 0 50n uic
let output = v(vout) - v(vcm)
let divisor = v(probe_vb)
let dividend = v(probe_vc)
linearize output divisor dividend
wrdata startup_case2.txt output divisor dividend
destroy all

alterparam digital_on = 0
alterparam vc = 0.3
reset
tran 10n 12u 0 50n uic
let output = v(vout) - v(vcm)
let divisor = v(probe_vb)
let dividend = v(probe_vc)
linearize output divisor dividend
wrdata startup_case3.txt output divisor dividend
destroy all

alterparam digital_on = 0
alterparam vc = -0.3
reset
tran 10n 12u 0 50n uic
let output = v(vout) - v(vcm)
let divisor = v(probe_vb)
let dividend = v(probe_vc)
linearize output divisor dividend
wrdata startup_case4.txt output divisor dividend
destroy all
.endc
.end
