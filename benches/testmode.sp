testmode: three-point gain through the forced divisor
* ============================================================================
* testmode.sp  serial load, forced V_B and three-point gain
* ============================================================================
* The divider is powered up with every bench level, then runs in normal mode
* with V_B = 0.5 V on VBP and VBN. Test mode holds VBP - VBN at 0.8 V and
* forces 0.5 V on ATP and ATN, so a dead force path shows as a 37% gain
* error. The first bit shifted in lands in bit 0 (FORCE). From 42 us each
* tap is loaded in turn with FORCE off, 6 us apart, and ATO carries the
* tester's 50 pF.
.param vcm_level = 1.5
.param vref_level = 1.2
.param period = 200n
* trim code 5, the code that the trim search picks at tt and slow_cold
.param t3=0 t2=1 t1=0 t0=1

* At the project's reltol of 1e-4, and at times at 1e-5, the transient stops
* while the register switches during the tap loads ('timestep too small');
* 2e-6 runs through with the gain and tap figures of 1e-6 (design notes 2.20).
.options reltol=2e-6

* supplies
vsupply  vdd  0 pwl(0 0 1u {vdd})
vdigital vddd 0 pwl(0 0 1u {vddd})

* divisor, 0.5 V then 0.8 V from 24 us
vsource_vbp vbp_source 0 pwl(0 0 1u {vcm_level + 0.25} 24u {vcm_level + 0.25} 25u {vcm_level + 0.4})
vsource_vbn vbn_source 0 pwl(0 0 1u {vcm_level - 0.25} 24u {vcm_level - 0.25} 25u {vcm_level - 0.4})
vsource_atp atp_source 0 pwl(0 0 1u {vcm_level + 0.25})
vsource_atn atn_source 0 pwl(0 0 1u {vcm_level - 0.25})

* dividend steps -0.3, 0, 0.3 V in each mode
vsource_vcp vcp_source 0 pwl(0 0 1u 1.35 14u 1.35 14.001u 1.5 19u 1.5 19.001u 1.65
+ 26u 1.65 26.001u 1.35 31u 1.35 31.001u 1.5 36u 1.5 36.001u 1.65)
vsource_vcn vcn_source 0 pwl(0 0 1u 1.65 14u 1.65 14.001u 1.5 19u 1.5 19.001u 1.35
+ 26u 1.35 26.001u 1.65 31u 1.65 31.001u 1.5 36u 1.5 36.001u 1.35)
vsource_vcm  vcm_source  0 pwl(0 0 1u {vcm_level})
vsource_vref vref_source 0 pwl(0 0 1u {vref_level})

* register: reset to 24 us, then FORCE = 1, TAP = 0 shifted bit 0 first
vsource_trstn trstn_source 0 pwl(0 0 24u 0 24.001u {vddd})
vsource_tdi   tdi_load     0 pwl(0 0 24.9u 0 24.901u {vddd} 25.1u {vddd} 25.101u 0)
vsource_tck   tck_load     0 pwl(0 0 25u 0 25.001u {vddd} 25.1u {vddd} 25.101u 0
+ 25.2u 0 25.201u {vddd} 25.3u {vddd} 25.301u 0
+ 25.4u 0 25.401u {vddd} 25.5u {vddd} 25.501u 0
+ 25.6u 0 25.601u {vddd} 25.7u {vddd} 25.701u 0)
vsource_tld   tld_load     0 pwl(0 0 25.8u 0 25.801u {vddd} 25.9u {vddd} 25.901u 0)

* tap loads, TAP = 1 to 7 from 42 us, one every 6 us
* Each load clocks four bits, at T, T + 0.2, T + 0.4 and T + 0.6 us, from four
* pulse sources in series, each repeating every 6 us, and each TDI bit changes
* 50 ns after a TCK fall, so that no two sources' edges coincide. This alone
* did not let reltol = 1e-5 through (design notes 2.20).
vtap_tck0     tck_source   tck_burst1 pulse(0 {vddd} 42u   5n 5n 95n 6u)
vtap_tck1     tck_burst1   tck_burst2 pulse(0 {vddd} 42.2u 5n 5n 95n 6u)
vtap_tck2     tck_burst2   tck_burst3 pulse(0 {vddd} 42.4u 5n 5n 95n 6u)
vtap_tck3     tck_burst3   tck_load   pulse(0 {vddd} 42.6u 5n 5n 95n 6u)
vtap_tld      tld_source   tld_load pulse(0 {vddd} 42.65u 5n 5n 95n 6u)
* TAP bit 0 (register bit 1) for taps 1, 3, 5 and 7
vtap_bit1     tdi_bit1     tdi_load pulse(0 {vddd} 42.15u 5n 5n 190n 12u)
* TAP bit 1 for taps 2, 3, 6 and 7
vtap_bit2a    tdi_bit2a    tdi_bit1 pulse(0 {vddd} 48.35u 5n 5n 190n 24u)
vtap_bit2b    tdi_bit2b    tdi_bit2a pulse(0 {vddd} 54.35u 5n 5n 190n 24u)
* TAP bit 2 for taps 4 to 7
vtap_bit3     tdi_source   tdi_bit2b pulse(0 {vddd} 60.55u 5n 5n 190n 6u)

* trim pins follow the supply
bsource_trim3 trim3_source 0  v = {t3} * v(vdd)
bsource_trim2 trim2_source 0  v = {t2} * v(vdd)
bsource_trim1 trim1_source 0  v = {t1} * v(vdd)
bsource_trim0 trim0_source 0  v = {t0} * v(vdd)

.include circuits/vigquotient.sp
.include benches/divider.inc

.control
save v(vout) v(vcm) v(vcp) v(vcn) v(xdut.force) v(ato)
tran 10n 84u 0 20n uic
let output = v(vout) - v(vcm)
let dividend = v(vcp) - v(vcn)
meas tran normal_vc_low   find dividend at=13.9u
meas tran normal_vc_mid   find dividend at=18.9u
meas tran normal_vc_high  find dividend at=23.9u
meas tran normal_vo_low   find output   at=13.9u
meas tran normal_vo_mid   find output   at=18.9u
meas tran normal_vo_high  find output   at=23.9u
meas tran test_vc_low     find dividend at=30.9u
meas tran test_vc_mid     find dividend at=35.9u
meas tran test_vc_high    find dividend at=40.9u
meas tran test_vo_low     find output   at=30.9u
meas tran test_vo_mid     find output   at=35.9u
meas tran test_vo_high    find output   at=40.9u
meas tran force_level     find v(xdut.force) at=28u
linearize output v(ato)
wrdata testmode_taps.txt output v(ato)
.endc
.end
