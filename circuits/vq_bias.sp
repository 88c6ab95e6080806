* ============================================================================
* vq_bias.sp  bias current distribution from IBIAS
* ============================================================================
.subckt vq_bias IBIAS PBIAS IB_PX IB_PA IB_PB IB_LIFT IB_VTREF IB_BUF IB_CORE VDD VSS

* input diode and turn-around
xin_diode   IBIAS  IBIAS  VSS    VSS  sg13_hv_nmos w=4u  l=4u
xin_mirror  PBIAS  IBIAS  VSS    VSS  sg13_hv_nmos w=4u  l=4u

* PMOS reference
* L = 4u keeps each copy within 1% against drain voltage and mismatch
xp_diode    PBIAS  PBIAS  VDD    VDD  sg13_hv_pmos w=8u  l=4u

* copies, 10 uA each
* Pools A and B take 15 uA for their level shifts alone, the level that
* their tails on vq_kbias need at tt and 27 C. At 17.5 uA the pool's output
* cascode ran short of headroom at 3.0 V and 125 C, and its error grew.
xp_px       IB_PX    PBIAS VDD  VDD  sg13_hv_pmos w=8u  l=4u
xp_pa       IB_PA    PBIAS VDD  VDD  sg13_hv_pmos w=12u l=4u
xp_pb       IB_PB    PBIAS VDD  VDD  sg13_hv_pmos w=12u l=4u
xp_lift     IB_LIFT  PBIAS VDD  VDD  sg13_hv_pmos w=8u  l=4u
xp_vtref    IB_VTREF PBIAS VDD  VDD  sg13_hv_pmos w=8u  l=4u
xp_buf      IB_BUF   PBIAS VDD  VDD  sg13_hv_pmos w=8u  l=4u
xp_core     IB_CORE  PBIAS VDD  VDD  sg13_hv_pmos w=8u  l=4u

* wire loads
xw_ibias    IBIAS  VSS cparasitic c=20f
xw_pbias    PBIAS  VSS cparasitic c=40f
.ends vq_bias
