vq_pool loop gain, error and current with vq_lift difference error
* ============================================================================
* pool.sp  loop gain and error of vq_pool, error of vq_lift
* ============================================================================

* supplies and bias
* Pool A has its own supply so that idd_ua reads that pool alone.
vdd      vdd     0       dc {vdd}
vdda     vdda    0       dc {vdd}
ibn      vdd     ibn     dc 10u
rbn      vdd     ibn     10meg
ibnx     vdd     ibnx    dc 10u
rbnx     vdd     ibnx    10meg
ibnl     vdd     ibnl    dc 10u
rbnl     vdd     ibnl    10meg

* pool A inputs: X, VCM and N
vx       xsrc    0       dc 1.8
rx       xsrc    x       1k
cx       x       0       2p
vvcm     vcmsrc  0       dc 1.5
rvcm     vcmsrc  vcm     1k
cvcm     vcm     0       2p
vn       nsrc    0       dc 1.45
rn       nsrc    n       1k
cn       n       0       2p

* pool A, loop broken at FB, which is a gate
xpool    out     fb      x       vcm     n       ibn     vdda    0       vq_pool
vinj     fb      out     dc 0 ac 1

* squarer load of pool A
xsq      sqd     out     sqs     0       sg13_hv_nmos w=6u l=10u
vsqd     sqd     0       dc 1.8
vsqs     sqs     0       dc 0.5

* lift inputs: VTG and VBN at V_B = 0.5 V
vtg      tgsrc   0       dc 1.2
rtg      tgsrc   tg      1k
ctg      tg      0       2p
vbn      bnsrc   0       dc 1.1
rbn2     bnsrc   bn      1k
cbn      bn      0       2p
vbp      bpsrc   0       dc 1.6
rbp      bpsrc   bp      1k
cbp      bp      0       2p

* lift loaded by pool X and its squarer
xlift    tg      bn      liftp   liftm   ibnl    vdd     0       vq_lift
xpoolx   xo      xo      bp      liftp   liftm   ibnx    vdd     0       vq_pool
xsqx     sqd     xo      sqs     0       sg13_hv_nmos w=6u l=10u

.control
save v(out) v(fb) v(tg) v(bn) v(liftp) v(liftm) i(vdda)
op
let error_mv = (v(out) - 1.8 - (1.5 - 1.45)) * 1e3
let idd_ua = -i(vdda) * 1e6
let lift_error_mv = ((v(liftp) - v(liftm)) - (v(tg) - v(bn))) * 1e3
echo error_mv = $&error_mv
echo idd_ua = $&idd_ua
echo lift_error_mv = $&lift_error_mv

ac dec 40 1k 10g
let lg = -v(out) / v(fb)
wrdata pool_loop.txt lg
.endc

.end
