offset: output offset at V_C = 0 and V_B = 0.5 V
* ============================================================================
* offset.sp  untrimmed output offset, one mismatch sample a run
* ============================================================================
* trim code 5, the code that the trim search picks at tt and slow_cold
.param vb=0.5 vc=0 cm_shift=0 code=5
.include circuits/vigquotient.sp
.include benches/divider.inc
.include benches/static.inc

* Two windows 3 us apart, the first 3 us after the slowest start-up of the
* startup bench (4.0 us); the post script refuses a sample whose output still
* moves between them.
.control
save v(vout) v(vcm)
tran 100n 11u 0 20n uic
let output = v(vout) - v(vcm)
meas tran early avg output from=7u to=8u
meas tran late  avg output from=10u to=11u
let early_mv = early * 1000
let late_mv = late * 1000
echo early_mv = $&early_mv
echo late_mv = $&late_mv
.endc
.end
