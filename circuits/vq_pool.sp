* ============================================================================
* vq_pool.sp  pool-circuit adder with matched NMOS pairs
* ============================================================================
.subckt vq_pool OUT FB IN P M IBN VDD VSS

* bias and tail sinks
* Tails run 3x the IBN diode (30 uA each). L = 6 um holds their current
* within about 0.3% while the two tail nodes sit up to 0.5 V apart, since
* that difference sets the gain mismatch between the pairs.
xn_bias      IBN   IBN   VSS   VSS   sg13_hv_nmos w=34u  l=6u   ng=2
xn_tail1     T1    IBN   VSS   VSS   sg13_hv_nmos w=99u  l=6u   ng=6
xn_tail2     T2    IBN   VSS   VSS   sg13_hv_nmos w=99u  l=6u   ng=6

* pair one, FB against IN
* About 0.14 V of overdrive at 15 uA, so a pair switches fully only past
* 0.2 V. Area 88 um^2 per device keeps each pair near 1.05 mV of offset.
xn_in        D     IN    T1    VSS   sg13_hv_nmos w=40u  l=2.2u ng=4
xn_fb        OUT   FB    T1    VSS   sg13_hv_nmos w=40u  l=2.2u ng=4

* pair two, P against M
xn_p         D     P     T2    VSS   sg13_hv_nmos w=40u  l=2.2u ng=4
xn_m         OUT   M     T2    VSS   sg13_hv_nmos w=40u  l=2.2u ng=4

* mirror load
* Large overdrive (about 0.65 V at tt) keeps the mirror's gm at half the
* pair's, which halves its offset share, and puts D near the middle of the
* output range at 3.3 V.
xp_diode     D     D     VDD   VDD   sg13_hv_pmos w=9u   l=2.25u
xp_out       OUT   D     VDD   VDD   sg13_hv_pmos w=9u   l=2.25u

* wire loads
xw_d         D     VSS   cparasitic c=5f
xw_t1        T1    VSS   cparasitic c=5f
xw_t2        T2    VSS   cparasitic c=5f

.ends vq_pool
