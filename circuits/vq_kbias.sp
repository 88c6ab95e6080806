* ============================================================================
* vq_kbias.sp  tail bias that follows the squarers' K
* ============================================================================
.subckt vq_kbias VCMC VS TAIL VDD VSS

* ----------------------------------------------------------------------------
* Unit squarer
* ----------------------------------------------------------------------------
* The core's own degenerated unit, gate on VCMC and source on VS, so it runs
* at the dividend pair's quiescent V_R plus the threshold offset and carries
* K (0.3 V)^2, about 1.3 uA at tt and 27 C. Its gate is held by the V_C
* pins, so the branch has no state at zero current.
xunit      drain    VCMC   degen   VSS  sg13_hv_nmos w=3u  l=10u
xdegen     degen    VS     VSS     rppd w=2u l=32u

* ----------------------------------------------------------------------------
* PMOS mirror, 1 : 3.5
* ----------------------------------------------------------------------------
xp_diode   drain    drain  VDD     VDD  sg13_hv_pmos w=4u  l=10u ng=2
xp_out     TAIL     drain  VDD     VDD  sg13_hv_pmos w=14u l=10u ng=7

* ----------------------------------------------------------------------------
* Tail reference
* ----------------------------------------------------------------------------
* One diode for the tails of pools A and B. At 4.5 uA and 12u/4u it stands
* for the 15 uA of the pool's own 40u/4u reference diode.
xn_diode   TAIL     TAIL   VSS     VSS  sg13_hv_nmos w=12u l=4u

* wire loads
xw_drain   drain    VSS    cparasitic c=10f
xw_tail    TAIL     VSS    cparasitic c=60f
.ends vq_kbias
