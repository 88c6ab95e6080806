vq_pool loop gain, error, headroom and current with vq_lift difference error
* ============================================================================
* pool.sp  loop gain, error and headroom of vq_pool, error of vq_lift
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Pool A has its own supply so that idd_ua reads that pool alone.
vdd      vdd     0       dc {vdd}
vdda     vdda    0       dc {vdd}
ibn      vdd     ibn     dc 15u
rbn      vdd     ibn     10meg
ibnb     vdd     ibnb    dc 15u
rbnb     vdd     ibnb    10meg
ibnx     vdd     ibnx    dc 10u
rbnx     vdd     ibnx    10meg
ibnl     vdd     ibnl    dc 10u
rbnl     vdd     ibnl    10meg
ibnr     vdd     ibnr    dc 10u
rbnr     vdd     ibnr    10meg

* ----------------------------------------------------------------------------
* Tail bias of pools A and B
* ----------------------------------------------------------------------------
* The threshold reference sets VS and VCMC at the corner, so the unit of
* vq_kbias carries the corner's own K (0.3 V)^2.
vvref    vrefsrc 0       dc 1.2
rvref    vrefsrc vref    1k
vvcp     vcpsrc  0       dc 1.5
rvcp     vcpsrc  vcp     1k
vvcn     vcnsrc  0       dc 1.5
rvcn     vcnsrc  vcn     1k
xvtref   vref    vcm     vcp     vcn     vtg_ref vs      vcmc    ibnr    vdd     0       vq_vtref
xkbias   vcmc    vs      tail    vdd     0       vq_kbias
cwtail   tail    0       60f

* ----------------------------------------------------------------------------
* Pools A and B
* ----------------------------------------------------------------------------
* inputs VCM and N; X comes from pool X below
vvcm     vcmsrc  0       dc 1.5
rvcm     vcmsrc  vcm     1k
cvcm     vcm     0       2p
vn       nsrc    0       dc 1.45
rn       nsrc    n       1k
cn       n       0       2p

* pool A, loop broken between OUT and the FB gate
* Both injections sit at the break and have no dc value, so the loop is
* closed for every operating point.
xpool    out     fb      x       vcm     n       out     ibn     ibg     tail    vdda    0       vq_pool
vinj     fb      out     dc 0 ac 1
iinj     0       out     dc 0 ac 0

* pool B, closed
xpoolb   outb    outb    x       n       vcm     outb    ibnb    ibgb    tail    vdd     0       vq_pool

* squarer loads, two degenerated units each
vsqd     sqd     0       dc 1.8
vsqs     sqs     0       dc 0.5
xsqa1    sqd     out     sqa1    0       sg13_hv_nmos w=3u l=10u
xsqa2    sqd     out     sqa2    0       sg13_hv_nmos w=3u l=10u
xrsqa1   sqa1    sqs     0       rppd w=2u l=32u
xrsqa2   sqa2    sqs     0       rppd w=2u l=32u
xsqb1    sqd     outb    sqb1    0       sg13_hv_nmos w=3u l=10u
xsqb2    sqd     outb    sqb2    0       sg13_hv_nmos w=3u l=10u
xrsqb1   sqb1    sqs     0       rppd w=2u l=32u
xrsqb2   sqb2    sqs     0       rppd w=2u l=32u

* wire loads
cwa      out     0       30f
cwb      outb    0       30f

* ----------------------------------------------------------------------------
* Lift and pool X
* ----------------------------------------------------------------------------
* VTG and VBN at V_B = 0.5 V
vtg      tgsrc   0       dc 1.2
rtg      tgsrc   tg      1k
ctg      tg      0       2p
vbn      bnsrc   0       dc 1.1
rbn2     bnsrc   bn      1k
cbn      bn      0       2p
vbp      bpsrc   0       dc 1.6
rbp      bpsrc   bp      1k
cbp      bp      0       2p

* lift loaded by pool X, pool X by the inputs of pools A and B
* Pool X's loop is broken between its OUT and FB gate as pool A's is, and
* its OUT drives the IN gates of pools A and B.
xlift    tg      bn      liftp   liftm   ibnl    vdd     0       vq_lift
xpoolx   x       fbx     bp      liftp   liftm   0       ibnx    ibgx    ibgx    vdd     0       vq_pool
vinjx    fbx     x       dc 0 ac 0
iinjx    0       x       dc 0 ac 0
cwx      x       0       30f

.control
set nmos = ( xn_feed xn_tfeed xn_tail1 xn_tail2 xn_tailc1 xn_tailc2 xn_in xn_fb xn_p xn_m xn_ncasa xn_ncaso xn_mirra xn_mirro )
set pmos = ( xp_rsource xp_rcascode xp_tsource xp_tcascode xp_sourcea xp_sourceo xp_cascodea xp_cascodeo )
save v(out) v(fb) v(outb) v(x) v(fbx) v(vcm) v(n) v(tg) v(bn) v(bp) v(liftp) v(liftm)
+ i(vdda) i(vinj) i(vinjx)
foreach pool xpool xpoolb xpoolx
  save v({$pool}.t1) v({$pool}.t2)
  foreach device $nmos
    save @n.{$pool}.{$device}.nsg13_hv_nmos[vds] @n.{$pool}.{$device}.nsg13_hv_nmos[vdss]
  end
  foreach device $pmos
    save @n.{$pool}.{$device}.nsg13_hv_pmos[vds] @n.{$pool}.{$device}.nsg13_hv_pmos[vdss]
  end
end

* current and lift
op
let idd_ua = -i(vdda) * 1e6
let lift_error_mv = ((v(liftp) - v(liftm)) - (v(tg) - v(bn))) * 1e3
echo idd_ua = $&idd_ua
echo lift_error_mv = $&lift_error_mv

* adder error over X and N - VCM
* X = VTG + VBP - VBN runs from 1.5 to 2.0 V as VBP runs from 1.4 to 1.9 V.
* The worst value by magnitude is printed with its sign.
dc vbp 1.4 1.9 0.125 vn 1.35 1.65 0.15
let error_a = (v(out) - v(x) - (v(vcm) - v(n))) * 1e3
let error_b = (v(outb) - v(x) - (v(n) - v(vcm))) * 1e3
let high = vecmax(error_a)
if vecmax(error_b) > high
  let high = vecmax(error_b)
end
let low = vecmin(error_a)
if vecmin(error_b) < low
  let low = vecmin(error_b)
end
let error_mv = high
if abs(low) > abs(high)
  let error_mv = low
end
echo error_mv = $&error_mv
let error_x = (v(x) - v(tg) - (v(bp) - v(bn))) * 1e3
let error_x_mv = vecmax(error_x)
if abs(vecmin(error_x)) > abs(error_x_mv)
  let error_x_mv = vecmin(error_x)
end
echo error_x_mv = $&error_x_mv

* headroom over the same sweep
* Each device's least V_DS - V_dsat and the lower tail node, in mV. The
* tails of pools A and B follow the corner's K, so the two temperatures
* give both ends of K.
foreach pool xpool xpoolb xpoolx
  foreach device $nmos
    let margin = 1e30
    let margin = vecmin(@n.{$pool}.{$device}.nsg13_hv_nmos[vds] - @n.{$pool}.{$device}.nsg13_hv_nmos[vdss]) * 1e3
    echo headroom $pool $device $&margin
  end
  foreach device $pmos
    let margin = 1e30
    let margin = vecmin(@n.{$pool}.{$device}.nsg13_hv_pmos[vds] - @n.{$pool}.{$device}.nsg13_hv_pmos[vdss]) * 1e3
    echo headroom $pool $device $&margin
  end
  let low = -1e30
  let other = -1e30
  let low = vecmin(v({$pool}.t1)) * 1e3
  let other = vecmin(v({$pool}.t2)) * 1e3
  if other < low
    let low = other
  end
  echo headroom $pool tail_node $&low
end

* loop gain by double injection, voltage then current
ac dec 40 1k 10g
let tv = -v(out) / v(fb)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let into_fb = -i(vinj)
let ti = (1 - into_fb) / into_fb
let T = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata pool_loop.txt T

* pool X into its real load, the same way
alter iinj acmag = 0
alter vinjx acmag = 1
ac dec 40 1k 10g
let tvx = -v(x) / v(fbx)
alter vinjx acmag = 0
alter iinjx acmag = 1
ac dec 40 1k 10g
let into_fbx = -i(vinjx)
let tix = (1 - into_fbx) / into_fbx
let TX = (ac3.tvx * tix - 1) / (ac3.tvx + tix + 2)
wrdata pool_x_loop.txt TX

.endc

.end
