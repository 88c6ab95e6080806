core: output offset of the core alone at V_C = 0 and V_B = 0.5 V
* ============================================================================
* core.sp  core-alone output offset, one mismatch sample a run
* ============================================================================
.param vs_level = 0.48
.param feed     = 0.4u
.param vb       = 0.5
.param vc_level = 0.3

* supplies and bias
vsupply     vdd   0  {vdd}
ibias       vdd   ibn  10u

* threshold replica
* Four bare squarer widths on 0.4 uA from VS, as in the threshold reference,
* set VTG one threshold above VS.
vsource_vs  vs    0    {vs_level}
ifeed       vdd   vtg  {feed}
xreplica_a  vtg   vtg  vs  0  sg13_hv_nmos w=6u l=10u
xreplica_b  vtg   vtg  vs  0  sg13_hv_nmos w=6u l=10u
xreplica_c  vtg   vtg  vs  0  sg13_hv_nmos w=6u l=10u
xreplica_d  vtg   vtg  vs  0  sg13_hv_nmos w=6u l=10u

* gate drives
vsweep      sweep 0    0
bsource_vcp vcp   0    v = v(vtg) + {vc_level}
bsource_vcn vcn   0    v = v(vtg) + {vc_level}
bsource_ga  ga    0    v = v(vtg) + {vb} - v(sweep)
bsource_gb  gb    0    v = v(vtg) + {vb} + v(sweep)

* output held, trim at code 0111
vhold       n     0    1.5
vtrim3      trim3 0    0
vtrim2      trim2 0    {vdd}
vtrim1      trim1 0    {vdd}
vtrim0      trim0 0    {vdd}

xdut vcp vcn ga gb n vs trim3 trim2 trim1 trim0 ibn vdd 0 vq_core

* Steps of 1 mV read the crossing as the 50 uV steps did, to 10 uV, since
* i(vhold) is straight across one step.
.control
save i(vhold)
dc vsweep -0.05 0.05 0.001
meas dc vo when i(vhold)=0
let vo_mv = vo * 1000
echo vo_mv = $&vo_mv
.endc
.end
