supply: supply current and supply sensitivity
* ============================================================================
* supply.sp  supply current at V_B = 0.8 V and output against VDD
* ============================================================================
* trim code 5, the code that the trim search picks at tt and slow_cold
.param vb=0.8 vc=0 cm_shift=0 code=5
.include circuits/vigquotient.sp
.include benches/divider.inc
.include benches/static.inc

.control
save v(vout) v(vcm) i(vsupply) i(vdigital)
tran 100n 10u 0 20n uic
meas tran analog_current  avg i(vsupply)  from=9u to=10u
meas tran digital_current avg i(vdigital) from=9u to=10u
let idd_ma = -(analog_current + digital_current) * 1000
echo idd_ma = $&idd_ma

* output at 3.0 and 3.6 V, V_B = 0.3 V, V_C = 0.3 V (case 1) and -0.3 V (case 2)
alter vcontrol_vb dc = 0.3
alter vcontrol_vc dc = 0.3
alter vsupply pwl = [ 0 0 1u 3.0 ]
tran 100n 10u 0 20n uic
let output = v(vout) - v(vcm)
meas tran low_case1 avg output from=9u to=10u
alter vsupply pwl = [ 0 0 1u 3.6 ]
tran 100n 10u 0 20n uic
let output = v(vout) - v(vcm)
meas tran high_case1 avg output from=9u to=10u

alter vcontrol_vc dc = -0.3
alter vsupply pwl = [ 0 0 1u 3.0 ]
tran 100n 10u 0 20n uic
let output = v(vout) - v(vcm)
meas tran low_case2 avg output from=9u to=10u
alter vsupply pwl = [ 0 0 1u 3.6 ]
tran 100n 10u 0 20n uic
let output = v(vout) - v(vcm)
meas tran high_case2 avg output from=9u to=10u
.endc
.end
