* ============================================================================
* vigquotient.sp  analog divider top level
* ============================================================================
.subckt vigquotient VDD VSS VDDD VBP VBN VCP VCN VCM VREF IBIAS VOUT
+ TRIM3 TRIM2 TRIM1 TRIM0 TCK TDI TLD TRSTN TDO ATP ATN ATO

* bias
xbias    IBIAS PBIAS ib_pool_x ib_pool_a ib_pool_b ib_lift ib_vtref ib_buffer
+        ib_core VDD VSS vq_bias

* test register and mux
xreg     TCK TDI TLD TRSTN TDO force sel1 sel2 sel3 sel4 sel5 sel6 sel7 VDDD VSS
+        vq_testreg
xmux     force sel1 sel2 sel3 sel4 sel5 sel6 sel7 VBP VBN ATP ATN bp bn
+        vtg x ga gb n VREF PBIAS ATO VCM VDDD VDD VSS vq_testmux

* threshold reference
xvtref   VREF VCM VCP VCN vtg vs vcmc ib_vtref VDD VSS vq_vtref

* tail bias of pools A and B
xkbias   vcmc vs tail_k VDD VSS vq_kbias

* gate drives
xlift    vtg bn vtg_lifted bn_lifted ib_lift VDD VSS vq_lift
xpool_x  x  x  bp vtg_lifted bn_lifted VSS ib_pool_x pool_x_ibg pool_x_ibg VDD VSS vq_pool
xpool_a  ga ga x  VCM n          ga   ib_pool_a pool_a_ibg tail_k     VDD VSS vq_pool
xpool_b  gb gb x  n   VCM        gb   ib_pool_b pool_b_ibg tail_k     VDD VSS vq_pool

* squaring core
xcore    VCP VCN ga gb n vs TRIM3 TRIM2 TRIM1 TRIM0 ib_core VDD VSS vq_core

* output
xbuffer  n VOUT VOUT ib_buffer VDD VSS vq_buffer

* wire loads
xw_x     x     VSS cparasitic c=30f
xw_ga    ga    VSS cparasitic c=30f
xw_gb    gb    VSS cparasitic c=30f
xw_n     n     VSS cparasitic c=40f
xw_vtg   vtg   VSS cparasitic c=40f
xw_vs    vs    VSS cparasitic c=30f
xw_bp    bp    VSS cparasitic c=20f
xw_bn    bn    VSS cparasitic c=20f
xw_tail  tail_k VSS cparasitic c=40f
.ends vigquotient
