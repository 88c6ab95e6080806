* ============================================================================
* vq_buffer.sp  two-stage Miller output buffer
* ============================================================================
.subckt vq_buffer INP INN OUT IBN VDD VSS

* bias
xn_bias      IBN   IBN   VSS   VSS   sg13_hv_nmos w=8u  l=2u   ng=2
xn_feed      PBIAS IBN   VSS   VSS   sg13_hv_nmos w=4u  l=2u
xp_bias      PBIAS PBIAS VDD   VDD   sg13_hv_pmos w=8u  l=2u

* input pair
* The pair and its cascodes share one n-well tied to TAIL. In a follower the
* whole channel then moves with the gate, and INP sees about 10 fF.
* 128 um^2 a side holds the pair's offset sigma near 0.56 mV.
xp_tail      TAIL  PBIAS VDD   VDD   sg13_hv_pmos w=24u l=2u   ng=3
xp_inp       P2    INP   TAIL  TAIL  sg13_hv_pmos w=64u l=2u   ng=8
xp_inn       P1    INN   TAIL  TAIL  sg13_hv_pmos w=64u l=2u   ng=8

* pair cascodes
* Gates on MG hold both pair drains at one level, so the unequal voltages at
* D1 and G2 add no systematic offset.
xp_cascin    D1    MG    P1    TAIL  sg13_hv_pmos w=16u l=1u   ng=2
xp_cascout   G2    MG    P2    TAIL  sg13_hv_pmos w=16u l=1u   ng=2

* cascoded mirror load
* Self-biased: the 0.2 V drop across xr_level puts the cascode gates above
* MG and holds MA and MB near 0.33 V, so the mirror sees equal drains. That
* level is a compromise at ff and 125 C, where G2 falls to 0.54 V and both
* the mirror and the output cascode keep only about 30 mV past saturation.
* L = 5 um holds the mirror's gm, and its share of the offset, well below
* the pair's.
xr_level     D1    MG    VSS   rppd         w=0.5u l=55u
xn_mirror    MA    MG    VSS   VSS   sg13_hv_nmos w=10u l=5u
xn_load      MB    MG    VSS   VSS   sg13_hv_nmos w=10u l=5u
xn_cascin    MG    D1    MA    VSS   sg13_hv_nmos w=20u l=1u   ng=2
xn_cascout   G2    D1    MB    VSS   sg13_hv_nmos w=20u l=1u   ng=2

* output stage
* Short and wide for about 0.5 mS at 31 uA, which keeps the output pole
* above twice the crossover into 2 pF.
xp_source    OUT   PBIAS VDD   VDD   sg13_hv_pmos w=48u l=2u   ng=6
xn_drive     OUT   G2    VSS   VSS   sg13_hv_nmos w=40u l=0.5u ng=4

* compensation
* The nulling resistor is rppd, not rhigh. The zero must stay low enough to
* lift the phase at 125 C, where xn_drive is slowest, and rhigh loses 22%
* there and spreads 25% with process.
xc_miller    G2    ZERO  cap_cmim     w=24u l=24u
xr_zero      ZERO  OUT   VSS   rppd         w=0.5u l=30u

* wire loads
xw_PBIAS     PBIAS VSS   cparasitic c=5f
xw_TAIL      TAIL  VSS   cparasitic c=5f
xw_P1        P1    VSS   cparasitic c=3f
xw_P2        P2    VSS   cparasitic c=3f
xw_D1        D1    VSS   cparasitic c=5f
xw_MG        MG    VSS   cparasitic c=5f
xw_G2        G2    VSS   cparasitic c=5f
xw_ZERO      ZERO  VSS   cparasitic c=3f
.ends vq_buffer
