testreg: vq_testreg as standard-cell transistors, reset, two words, reset
* ============================================================================
* testreg.sp  serial load and update of the test register
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvddd         vddd        0           {vddd}
vvdd          vdd         0           {vdd}

* ----------------------------------------------------------------------------
* Tester pins
* ----------------------------------------------------------------------------
* TCK rises at 3 to 6 us and 8 to 11 us, TLD at 7 and 12 us. TDI changes a
* quarter period ahead of each TCK edge and carries 1 1 0 1 (FORCE = 1,
* TAP = 5), then 0 0 1 0 (FORCE = 0, TAP = 2), FORCE first.
vtrstn_src    trstn_src   0           PWL(0 0 2u 0 2.001u {vddd} 13.5u {vddd} 13.501u 0)
rtrstn_src    trstn_src   trstn       1k
vtck_src      tck_src     0           PWL(0 0
+ 3u 0 3.001u {vddd} 3.5u {vddd} 3.501u 0   4u 0 4.001u {vddd} 4.5u {vddd} 4.501u 0
+ 5u 0 5.001u {vddd} 5.5u {vddd} 5.501u 0   6u 0 6.001u {vddd} 6.5u {vddd} 6.501u 0
+ 8u 0 8.001u {vddd} 8.5u {vddd} 8.501u 0   9u 0 9.001u {vddd} 9.5u {vddd} 9.501u 0
+ 10u 0 10.001u {vddd} 10.5u {vddd} 10.501u 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0)
rtck_src      tck_src     tck         1k
vtdi_src      tdi_src     0           PWL(0 0
+ 2.75u 0 2.751u {vddd} 4.75u {vddd} 4.751u 0 5.75u 0 5.751u {vddd}
+ 7.75u {vddd} 7.751u 0 9.75u 0 9.751u {vddd} 10.75u {vddd} 10.751u 0)
rtdi_src      tdi_src     tdi         1k
vtld_src      tld_src     0           PWL(0 0
+ 7u 0 7.001u {vddd} 7.5u {vddd} 7.501u 0 12u 0 12.001u {vddd} 12.5u {vddd} 12.501u 0)
rtld_src      tld_src     tld         1k

* ----------------------------------------------------------------------------
* Register under test
* ----------------------------------------------------------------------------
xdut tck tdi tld trstn tdo force sel1 sel2 sel3 sel4 sel5 sel6 sel7 vddd 0 vq_testreg
ctdo          tdo         0           5p

* Next stage, the test mux on its own analog levels
vvbp          vbp         0           1.75
vvbn          vbn         0           1.25
vatp          atp         0           1.60
vatn          atn         0           1.40
vvcm          vcm         0           1.50
xmux force sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbn atp atn bpo bno
+ vcm vcm vcm vcm vcm vcm vcm ato vcm vddd vdd 0 vq_testmux
cato          ato         0           50p
cbpo          bpo         0           20f
cbno          bno         0           20f

* Tighter tolerance for the standard cells
* At reltol = 1e-4 a slow D edge flips the slave latch of sg13g2_dfrbpq_1
* while its clock is low, through a false Newton solution (an internal node
* settles at -0.77 V). At 1e-6 the latch holds, as it does with fast edges.
.options reltol=1e-6

.control
save vddd force sel1 sel2 sel3 sel4 sel5 sel6 sel7 tdo
tran 10n 14.5u
linearize
let step = 10n

* Expected outputs at each check
* Reset, four shifts, update, four shifts, update, reset.
compose check_time   values 1.5u 3.8u 4.8u 5.8u 6.8u 7.8u 8.8u 9.8u 10.8u 11.8u 12.8u 14u
compose expect_force values 0    0    0    0    0    1    1    1    1     1     0     0
compose expect_sel1  values 0    0    0    0    0    0    0    0    0     0     0     0
compose expect_sel2  values 0    0    0    0    0    0    0    0    0     0     1     0
compose expect_sel3  values 0    0    0    0    0    0    0    0    0     0     0     0
compose expect_sel4  values 0    0    0    0    0    0    0    0    0     0     0     0
compose expect_sel5  values 0    0    0    0    0    1    1    1    1     1     0     0
compose expect_sel6  values 0    0    0    0    0    0    0    0    0     0     0     0
compose expect_sel7  values 0    0    0    0    0    0    0    0    0     0     0     0
compose expect_tdo   values 0    0    0    0    1    1    1    0    1     0     0     0

let testreg_errors  = 0
let testreg_unknown = 0
foreach output force sel1 sel2 sel3 sel4 sel5 sel6 sel7 tdo
  let level  = $output
  let expect = expect_$output
  let i = 0
  while i < length(check_time)
    let k = floor(check_time[i] / step + 0.5)
    let ratio = level[k] / vddd[k]
    let testreg_unknown = testreg_unknown + ((ratio gt 0.3) and (ratio lt 0.7))
    let testreg_errors  = testreg_errors + ((ratio gt 0.5) ne expect[i])
    let i = i + 1
  end
end

echo testreg_errors = $&testreg_errors
echo testreg_unknown = $&testreg_unknown
.endc

.end
