squarer: bare and degenerated squarers swept at the planned source level
* ============================================================================
* squarer.sp  squarer I-V for the identity's mobility bow
* ============================================================================

* bare squarer, for the threshold fit
xbare        drain_bare gate source     0 sg13_hv_nmos w=6u l=10u

* degenerated squarer, two units as in the core
xunit_a      drain_deg  gate deg_a      0 sg13_hv_nmos w=3u l=10u
xunit_b      drain_deg  gate deg_b      0 sg13_hv_nmos w=3u l=10u
xdeg_a       deg_a      source 0 rppd w=2u l=32u
xdeg_b       deg_b      source 0 rppd w=2u l=32u

vdrain_bare  drain_bare 0 2.0
vdrain_deg   drain_deg  0 2.0
vgate        gate       0 1.2
vsource      source     0 0.48

.control
set wr_singlescale
dc vgate 0.5 2.4 0.002
let bare = -i(vdrain_bare)
let degenerated = -i(vdrain_deg)
wrdata squarer_iv.txt bare degenerated
.endc
.end
