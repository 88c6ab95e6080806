testmux: vq_testmux force paths, buffered taps, leakage and unpowered logic supply
* ============================================================================
* testmux.sp  force mux, observe buffers and level shifters
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd          vdd         0           {vdd}
vvdd_leak     vdd_leak    0           {vdd}
vvdd_cold     vdd_cold    0           PWL(0 0 10u {vdd})
vvddd         vddd        0           {vddd}
vvdd_bias     vdd_bias    0           {vdd}

* ----------------------------------------------------------------------------
* Analog nodes
* ----------------------------------------------------------------------------
* Every level differs from its neighbours in the tap order, so a dead tap
* leaves ATO at the previous level and fails its check. VTG and GA sit at
* the low ends of the two buffers' input ranges.
vvtg_src      vtg_src     0           1.10
rvtg_src      vtg_src     vtg         1k
vx_src        x_src       0           2.00
rx_src        x_src       x           1k
vga_src       ga_src      0           1.35
rga_src       ga_src      ga          1k
vgb_src       gb_src      0           2.06
rgb_src       gb_src      gb          1k
vn_src        n_src       0           1.65
rn_src        n_src       n           1k
vvref_src     vref_src    0           1.20
rvref_src     vref_src    vref        1k

* bias reference as in vq_bias, on its own supply to keep it out of idd
ipbias_src    pbias       0           10u
rpbias_src    pbias       0           10meg
xpbias_diode  pbias       pbias       vdd_bias    vdd_bias  sg13_hv_pmos  w=8u  l=4u
cpbias        pbias       0           40f
vvbp_src      vbp_src     0           1.75
rvbp_src      vbp_src     vbp         1k
vvbn_src      vbn_src     0           1.25
rvbn_src      vbn_src     vbn         1k
vatp_src      atp_src     0           1.60
ratp_src      atp_src     atp         1k
vatn_src      atn_src     0           1.40
ratn_src      atn_src     atn         1k
vvcm_src      vcm_src     0           1.50
rvcm_src      vcm_src     vcm         1k

* ----------------------------------------------------------------------------
* Test register outputs
* ----------------------------------------------------------------------------
* One 20 us step each: normal, FORCE, SEL1 to SEL7, normal.
vforce_src    force_src   0           PWL(0 0 20u 0 20.001u {vddd} 40u {vddd} 40.001u 0)
rforce_src    force_src   force       1k
vsel1_src     sel1_src    0           PWL(0 0 40u 0 40.001u {vddd} 60u {vddd} 60.001u 0)
rsel1_src     sel1_src    sel1        1k
vsel2_src     sel2_src    0           PWL(0 0 60u 0 60.001u {vddd} 80u {vddd} 80.001u 0)
rsel2_src     sel2_src    sel2        1k
vsel3_src     sel3_src    0           PWL(0 0 80u 0 80.001u {vddd} 100u {vddd} 100.001u 0)
rsel3_src     sel3_src    sel3        1k
vsel4_src     sel4_src    0           PWL(0 0 100u 0 100.001u {vddd} 120u {vddd} 120.001u 0)
rsel4_src     sel4_src    sel4        1k
vsel5_src     sel5_src    0           PWL(0 0 120u 0 120.001u {vddd} 140u {vddd} 140.001u 0)
rsel5_src     sel5_src    sel5        1k
vsel6_src     sel6_src    0           PWL(0 0 140u 0 140.001u {vddd} 160u {vddd} 160.001u 0)
rsel6_src     sel6_src    sel6        1k
vsel7_src     sel7_src    0           PWL(0 0 160u 0 160.001u {vddd} 180u {vddd} 180.001u 0)
rsel7_src     sel7_src    sel7        1k

* ----------------------------------------------------------------------------
* Mux under test
* ----------------------------------------------------------------------------
xdut force sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbn atp atn bpo bno
+ vtg x ga gb n vref pbias ato vcm vddd vdd 0 vq_testmux

* tester lead and capacitance
rato_lead     ato         ato_tester  1k
cato          ato_tester  0           50p

* BPO and BNO drive the pool's gates
cbpo          bpo         0           20f
cbno          bno         0           20f

* ----------------------------------------------------------------------------
* Leakage into N
* ----------------------------------------------------------------------------
* A second mux in normal mode with its N pin at VCM through an ammeter,
* while the tester drives ATO low and then high.
vn_leak_src   n_leak_src  0           1.50
rn_leak_src   n_leak_src  n_leak      1k
vsense_n      n_leak      n_leak_pin  0
vato_src      ato_src     0           PWL(0 0 100u 1.1 100.001u 1.9)
rato_src      ato_src     ato_leak    1k
cato_leak     ato_leak    0           50p
xleak 0 0 0 0 0 0 0 0 vbp vbn atp atn bpo_leak bno_leak
+ vtg x ga gb n_leak_pin vref pbias ato_leak vcm vddd vdd_leak 0 vq_testmux
cbpo_leak     bpo_leak    0           20f
cbno_leak     bno_leak    0           20f

* ----------------------------------------------------------------------------
* Logic supply at 0 V
* ----------------------------------------------------------------------------
* VDDD and every register output stay at 0 V while VDD ramps over 10 us.
* The analog nodes of this copy ramp with VDD, as they do on the chip, to
* keep the PMOS wells from being forward biased.
vvbp_cold     vbp_cold_src 0          PWL(0 0 10u 1.75)
rvbp_cold     vbp_cold_src vbp_cold   1k
vvbn_cold     vbn_cold_src 0          PWL(0 0 10u 1.25)
rvbn_cold     vbn_cold_src vbn_cold   1k
vatp_cold     atp_cold_src 0          PWL(0 0 10u 1.60)
ratp_cold     atp_cold_src atp_cold   1k
vatn_cold     atn_cold_src 0          PWL(0 0 10u 1.40)
ratn_cold     atn_cold_src atn_cold   1k
vvcm_cold     vcm_cold_src 0          PWL(0 0 10u 1.50)
rvcm_cold     vcm_cold_src vcm_cold   1k
xcold 0 0 0 0 0 0 0 0 vbp_cold vbn_cold atp_cold atn_cold bpo_cold bno_cold
+ vcm_cold vcm_cold vcm_cold vcm_cold vcm_cold vcm_cold pbias_cold ato_cold vcm_cold 0 vdd_cold 0 vq_testmux

* Bias reference of this copy, about 10 uA at full VDD. A resistor in place
* of the current sink keeps PBIAS from going below VSS early in the ramp.
xpbias_cold   pbias_cold  pbias_cold  vdd_cold    vdd_cold  sg13_hv_pmos  w=8u  l=4u
rpbias_cold   pbias_cold  0           230k
cato_cold     ato_cold    0           50p
cbpo_cold     bpo_cold    0           20f
cbno_cold     bno_cold    0           20f

.control
save vdd_cold bpo bno ato ato_tester vbp vbn atp atn vtg x ga gb n vref pbias
+ vbp_cold vbn_cold bpo_cold bno_cold i(vvdd) i(vsense_n)
+ xcold.force_on xcold.vtg_on xcold.pool_on xcold.ga_on xcold.gb_on
+ xcold.n_on xcold.vref_on xcold.pbias_on
tran 100n 200u

* Figures from the raw plot
meas tran idd_normal avg i(vvdd) from=10u to=19u
meas tran leak_low avg i(vsense_n) from=90u to=99u
meas tran leak_high avg i(vsense_n) from=190u to=199u
let idd_normal_ua = -idd_normal * 1e6
let leak_n_pa = max(abs(leak_low), abs(leak_high)) * 1e12
echo leak_n_pa = $&leak_n_pa
echo idd_normal_ua = $&idd_normal_ua

* Settled checks
* The checks index a uniform grid, so the plot is linearized first.
linearize
let step = 100n
let mux_errors = 0

let k = floor(19u / step)
let mux_errors = mux_errors + (abs(bpo[k] - vbp[k]) gt 2m) + (abs(bno[k] - vbn[k]) gt 2m)
let k = floor(39u / step)
let mux_errors = mux_errors + (abs(bpo[k] - atp[k]) gt 2m) + (abs(bno[k] - atn[k]) gt 2m)

* A tap counts as a mux error past 10 mV, the observe buffer's budget.
let finish = 59u
foreach node vtg x ga gb n vref pbias
  let k = floor(finish / step)
  let level = $node
  let mux_errors = mux_errors + (abs(ato_tester[k] - level[k]) gt 10m)
  let mux_errors = mux_errors + (abs(bpo[k] - vbp[k]) gt 2m) + (abs(bno[k] - vbn[k]) gt 2m)
  let finish = finish + 20u
end

let k = floor(199u / step)
let mux_errors = mux_errors + (abs(bpo[k] - vbp[k]) gt 2m) + (abs(bno[k] - vbn[k]) gt 2m)

* Normal mode with VDDD at 0 V
* A path counts once if its enable rises past half of VDD at any check
* from 5 us on, where VDD has passed 1.6 V.
let vddd0_errors = 0
foreach enable xcold.force_on xcold.vtg_on xcold.pool_on xcold.ga_on xcold.gb_on xcold.n_on xcold.vref_on xcold.pbias_on
  let level = $enable
  let wrong = 0
  foreach time 5u 7.5u 10u 50u 100u 199u
    let k = floor($time / step)
    let wrong = wrong + (level[k] gt 0.5 * vdd_cold[k])
  end
  let vddd0_errors = vddd0_errors + (wrong gt 0)
end
let k = floor(199u / step)
let vddd0_errors = vddd0_errors + (abs(bpo_cold[k] - vbp_cold[k]) gt 2m)
let vddd0_errors = vddd0_errors + (abs(bno_cold[k] - vbn_cold[k]) gt 2m)

echo mux_errors = $&mux_errors
echo vddd0_errors = $&vddd0_errors

* Observe path
* Each tap is read on the tester side of the lead. The error and the drift
* are taken 5 us after the select rises, and the settling time is the last
* moment ATO lies more than 1 mV from its level at the end of the window.
let observe_errors = 0
let observe_error_mv = 0
let observe_settle_us = 0
let idd_observe_ua = 0
let tap = 1
let start = 40u
foreach node vtg x ga gb n vref pbias
  set index = "$&tap"
  let level = $node
  let first = floor(start / step)
  let read = floor((start + 5u) / step)
  let last = floor((start + 19u) / step)

  let error_mv = (ato_tester[read] - level[read]) * 1e3
  let drift_mv = (ato_tester[read] - ato_tester[read - floor(1u / step)]) * 1e3
  let window = ato_tester[first, last]
  let outside = (abs(window - ato_tester[last]) gt 1m) * vector(length(window))
  let settle_us = (vecmax(outside) + 1) * step * 1e6
  let stop = start + 19u
  meas tran idd_tap avg i(vvdd) from=$&start to=$&stop
  let idd_tap_ua = -idd_tap * 1e6

  echo tap{$index}_error_mv = $&error_mv
  echo tap{$index}_settle_us = $&settle_us
  echo tap{$index}_drift_mv = $&drift_mv
  echo tap{$index}_idd_ua = $&idd_tap_ua

  let observe_errors = observe_errors + (abs(error_mv) gt 10) + (abs(drift_mv) gt 1) + (settle_us gt 5)
  let observe_error_mv = max(observe_error_mv, abs(error_mv))
  let observe_settle_us = max(observe_settle_us, settle_us)
  let idd_observe_ua = max(idd_observe_ua, idd_tap_ua)
  let tap = tap + 1
  let start = start + 20u
end

echo observe_error_mv = $&observe_error_mv
echo observe_settle_us = $&observe_settle_us
echo idd_observe_ua = $&idd_observe_ua
echo observe_errors = $&observe_errors
.endc

.end
