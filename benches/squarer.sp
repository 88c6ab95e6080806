squarer: one long-channel squarer swept at the planned source level
* ============================================================================
* squarer.sp  squarer I-V for the identity's mobility bow
* ============================================================================
xsquarer drain gate source 0 sg13_hv_nmos w=6u l=10u
vdrain  drain  0 2.0
vgate   gate   0 1.2
vsource source 0 0.48

.control
set wr_singlescale
dc vgate 0.5 2.4 0.002
let current = -i(vdrain)
wrdata squarer_iv.txt current
.endc
.end
