* ============================================================================
* vq_lift.sp  matched PMOS followers lifting VTG and VBN
* ============================================================================
.subckt vq_lift INA INB OUTA OUTB IBN VDD VSS

* bias
xn_bias      IBN   IBN   VSS   VSS   sg13_hv_nmos w=4u   l=4u
xn_feed      PB    IBN   VSS   VSS   sg13_hv_nmos w=2u   l=4u
xp_bias      PB    PB    VDD   VDD   sg13_hv_pmos w=8u   l=8u

* follower sources, about 8 uA each
* L = 8 um keeps the two currents equal while OUTA and OUTB sit up to
* 0.25 V apart. About 0.35 V of saturation voltage leaves 0.3 V of margin
* at OUT = 2.35 V and 3.0 V.
xp_srca      OUTA  PB    VDD   VDD   sg13_hv_pmos w=13u  l=8u
xp_srcb      OUTB  PB    VDD   VDD   sg13_hv_pmos w=13u  l=8u

* followers
* Each in its own n-well tied to its source, so neither shift carries a
* body effect. Wide and near weak inversion for a lift of about 0.9 V.
xp_fola      VSS   INA   OUTA  OUTA  sg13_hv_pmos w=24u  l=3u   ng=2
xp_folb      VSS   INB   OUTB  OUTB  sg13_hv_pmos w=24u  l=3u   ng=2

* wire loads
xw_pb        PB    VSS   cparasitic c=5f

.ends vq_lift
