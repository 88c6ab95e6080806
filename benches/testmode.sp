testmode: three-point gain through the forced divisor
* ============================================================================
* testmode.sp  serial load, forced V_B and three-point gain
* ============================================================================
* Normal mode runs with V_B = 0.5 V on VBP and VBN. Test mode then holds
* VBP - VBN at 0.8 V and forces 0.5 V on ATP and ATN, so a dead force path
* shows as a 37% gain error. The first bit shifted in lands in bit 0 (FORCE).
.param vcm_level = 1.5
.param vref_level = 1.2
.param period = 200n
.param t3=0 t2=1 t1=0 t0=0

* supplies
vsupply  vdd  0 {vdd}
vdigital vddd 0 {vddd}

* divisor, 0.5 V then 0.8 V from 16 us
vsource_vbp vbp_source 0 pwl(0 {vcm_level + 0.25} 16u {vcm_level + 0.25} 17u {vcm_level + 0.4})
vsource_vbn vbn_source 0 pwl(0 {vcm_level - 0.25} 16u {vcm_level - 0.25} 17u {vcm_level - 0.4})
vsource_atp atp_source 0 {vcm_level + 0.25}
vsource_atn atn_source 0 {vcm_level - 0.25}

* dividend steps -0.3, 0, 0.3 V in each mode
vsource_vcp vcp_source 0 pwl(0 1.35 6u 1.35 6.001u 1.5 11u 1.5 11.001u 1.65
+ 18u 1.65 18.001u 1.35 23u 1.35 23.001u 1.5 28u 1.5 28.001u 1.65)
vsource_vcn vcn_source 0 pwl(0 1.65 6u 1.65 6.001u 1.5 11u 1.5 11.001u 1.35
+ 18u 1.35 18.001u 1.65 23u 1.65 23.001u 1.5 28u 1.5 28.001u 1.35)
vsource_vcm  vcm_source  0 {vcm_level}
vsource_vref vref_source 0 {vref_level}

* register: reset to 16 us, then FORCE = 1, TAP = 0 shifted bit 0 first
vsource_trstn trstn_source 0 pwl(0 0 16u 0 16.001u {vddd})
vsource_tdi   tdi_source   0 pwl(0 0 16.9u 0 16.901u {vddd} 17.1u {vddd} 17.101u 0)
vsource_tck   tck_source   0 pwl(0 0 17.0u 0 17.001u {vddd} 17.1u {vddd} 17.101u 0
+ 17.2u 0 17.201u {vddd} 17.3u {vddd} 17.301u 0
+ 17.4u 0 17.401u {vddd} 17.5u {vddd} 17.501u 0
+ 17.6u 0 17.601u {vddd} 17.7u {vddd} 17.701u 0)
vsource_tld   tld_source   0 pwl(0 0 17.8u 0 17.801u {vddd} 17.9u {vddd} 17.901u 0)

* trim pins follow the supply
bsource_trim3 trim3_source 0  v = {t3} * v(vdd)
bsource_trim2 trim2_source 0  v = {t2} * v(vdd)
bsource_trim1 trim1_source 0  v = {t1} * v(vdd)
bsource_trim0 trim0_source 0  v = {t0} * v(vdd)

.include circuits/vigquotient.sp
.include benches/divider.inc

.control
save v(vout) v(vcm) v(vcp) v(vcn) v(xdut.force)
tran 10n 33u
let output = v(vout) - v(vcm)
let dividend = v(vcp) - v(vcn)
meas tran normal_vc_low   find dividend at=5.9u
meas tran normal_vc_mid   find dividend at=10.9u
meas tran normal_vc_high  find dividend at=15.9u
meas tran normal_vo_low   find output   at=5.9u
meas tran normal_vo_mid   find output   at=10.9u
meas tran normal_vo_high  find output   at=15.9u
meas tran test_vc_low     find dividend at=22.9u
meas tran test_vc_mid     find dividend at=27.9u
meas tran test_vc_high    find dividend at=32.9u
meas tran test_vo_low     find output   at=22.9u
meas tran test_vo_mid     find output   at=27.9u
meas tran test_vo_high    find output   at=32.9u
meas tran force_level     find v(xdut.force) at=20u
.endc
.end
