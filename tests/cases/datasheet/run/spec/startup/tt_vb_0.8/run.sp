* start-up from a supply ramp
.control
alterparam vc = 0.3
reset
tran 0.25u 10u uic
wrdata startup_case1.txt output
alterparam vc = -0.3
reset
tran 0.25u 10u uic
wrdata startup_case2.txt output
.endc
.end
