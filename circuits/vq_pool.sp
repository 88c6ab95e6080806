* ============================================================================
* vq_pool.sp  folded-cascode pool-circuit adder
* ============================================================================
.subckt vq_pool OUT FB IN P M COMP IBN IBG TAIL VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The level shifts run on the fixed current at IBN, and the tails and fold
* sources on the gate at TAIL. A shift drawn from a current that follows K
* would grow by about 0.2 V at ff and -40 C while the overdrives stay put.
* TAIL is strapped to IBG where the tails take the fixed current too.

* reference diode and NMOS cascode level
* IBN sits 0.25 V above the diode at 10 uA, which holds the tail and mirror
* sinks about 0.05 V past saturation and leaves the tails working down to
* 0.35 V.
xn_bias      IBG   IBG   VSS   VSS   sg13_hv_nmos w=40u  l=4u   ng=4
xr_ncascode  IBN   IBG   VSS   rppd  w=0.5u l=48u

* PMOS cascode level
* Self-biased replica of one fold branch at a third of its density, on a
* 1 uA copy of IBN. The resistor sets the fold sources about 0.5 V from
* VDD, which leaves the output cascode 0.2 V past saturation at
* OUT = 2.06 V, 3.0 V and 125 C.
xn_feed      PC    IBG   VSS   VSS   sg13_hv_nmos w=4u   l=4u
xp_rsource   PX    PR    VDD   VDD   sg13_hv_pmos w=1u   l=2u
xp_rcascode  PR    PC    PX    VDD   sg13_hv_pmos w=6.6u l=0.5u
xr_pcascode  PR    PC    VSS   rppd  w=0.5u l=660u

* fold source level
* The same replica without the resistor, on a copy of the tail current, so
* the fold sources carry the tails' current plus the cascodes' share.
xn_tfeed     PS    TAIL  VSS   VSS   sg13_hv_nmos w=12u  l=4u
xp_tsource   PT    PS    VDD   VDD   sg13_hv_pmos w=3u   l=2u
xp_tcascode  PS    PC    PT    VDD   sg13_hv_pmos w=20u  l=0.5u ng=2

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* cascoded tails, 24 uA each
* The two tails sit up to 0.7 V apart, and a plain L = 8 um sink moved the
* gain between the pairs by 1.1% a volt.
xn_tail1     C1    TAIL  VSS   VSS   sg13_hv_nmos w=96u  l=4u   ng=8
xn_tail2     C2    TAIL  VSS   VSS   sg13_hv_nmos w=96u  l=4u   ng=8
xn_tailc1    T1    IBN   C1    VSS   sg13_hv_nmos w=96u  l=1u   ng=8
xn_tailc2    T2    IBN   C2    VSS   sg13_hv_nmos w=96u  l=1u   ng=8

* pair one, FB against IN
* W/L = 4 (about 0.25 V of overdrive) balances the body effect between
* pairs at different common modes against the pair's own curvature at
* 0.15 V. Wider devices raise the crossover and the error together.
* The gates of FB load OUT, and those of P and M load the divider's N. At
* 36 um^2 a device Pelgrom scaling puts each pair's offset near 1.65 mV, and
* with their tails on vq_kbias pools A and B still sit well past the divider
* loop's crossover at ff and -40 C, where a fixed tail current needed 10u/2.5u.
* 14u/3.5u took another 0.09 mV off the offset row but 0.06 MHz off the
* bandwidth at ss and 125 C.
xn_in        FA    IN    T1    VSS   sg13_hv_nmos w=12u  l=3u   ng=2
xn_fb        FO    FB    T1    VSS   sg13_hv_nmos w=12u  l=3u   ng=2

* pair two, P against M
xn_p         FA    P     T2    VSS   sg13_hv_nmos w=12u  l=3u   ng=2
xn_m         FO    M     T2    VSS   sg13_hv_nmos w=12u  l=3u   ng=2

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* fold sources, 27 uA each
xp_sourcea   FA    PS    VDD   VDD   sg13_hv_pmos w=27u  l=2u   ng=3
xp_sourceo   FO    PS    VDD   VDD   sg13_hv_pmos w=27u  l=2u   ng=3

* PMOS cascodes, 3 uA each
xp_cascodea  DA    PC    FA    VDD   sg13_hv_pmos w=20u  l=0.5u ng=2
xp_cascodeo  OUT   PC    FO    VDD   sg13_hv_pmos w=20u  l=0.5u ng=2

* NMOS mirror
* 2u/2u puts the mirror pole at DA, with its half of the signal, far above
* the crossover; a 4u/4u mirror cost the pool 7 degrees at ff and -40 C.
xn_ncasa     DA    IBN   NA    VSS   sg13_hv_nmos w=20u  l=1u   ng=2
xn_ncaso     OUT   IBN   NO    VSS   sg13_hv_nmos w=20u  l=1u   ng=2
xn_mirra     NA    DA    VSS   VSS   sg13_hv_nmos w=2u   l=2u
xn_mirro     NO    DA    VSS   VSS   sg13_hv_nmos w=2u   l=2u

* ----------------------------------------------------------------------------
* Output compensation
* ----------------------------------------------------------------------------
* Strapped by COMP: to VSS in pool X, whose load (the IN gates of pools A and
* B) is lighter than a squarer gate and left it 39 degrees, and to OUT in
* pools A and B, which sit inside the divider loop and need their speed.
xc_out       OUT   COMP  cap_cmim     w=14u l=14u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw_fa        FA    VSS   cparasitic c=10f
xw_fo        FO    VSS   cparasitic c=10f
xw_da        DA    VSS   cparasitic c=5f
xw_t1        T1    VSS   cparasitic c=5f
xw_t2        T2    VSS   cparasitic c=5f
xw_ibn       IBN   VSS   cparasitic c=5f
xw_ps        PS    VSS   cparasitic c=5f
xw_pc        PC    VSS   cparasitic c=5f
xw_pr        PR    VSS   cparasitic c=5f
xw_tail      TAIL  VSS   cparasitic c=5f

.ends vq_pool
