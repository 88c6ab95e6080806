offset: output offset at V_C = 0 and V_B = 0.5 V
* ============================================================================
* offset.sp  untrimmed output offset, one mismatch sample a run
* ============================================================================
.param vb=0.5 vc=0 cm_shift=0 code=4
.include circuits/vigquotient.sp
.include benches/divider.inc
.include benches/static.inc

.control
save v(vout) v(vcm)
tran 100n 10u 0 20n
let output = v(vout) - v(vcm)
meas tran vo avg output from=9u to=10u
let vo_mv = vo * 1000
echo vo_mv = $&vo_mv
.endc
.end
