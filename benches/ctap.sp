Theta-Tank pushing with the chosen and with a low second-harmonic center-tap termination
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.include step_sources.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u extra_on=0 step_at=90n

* extra center-tap capacitance: a 1 um square (under 2 fF) in the first run, 100 um (about 15 pF) in the second
xextra0 xdut.xcore.xpair0_ct 0 cap_cmim w={1u+extra_on*99u} l={1u+extra_on*99u} m=1
xextra1 xdut.xcore.xpair1_ct 0 cap_cmim w={1u+extra_on*99u} l={1u+extra_on*99u} m=1
xextra2 xdut.xcore.xpair2_ct 0 cap_cmim w={1u+extra_on*99u} l={1u+extra_on*99u} m=1
xextra3 xdut.xcore.xpair3_ct 0 cap_cmim w={1u+extra_on*99u} l={1u+extra_on*99u} m=1

.include select_code.spice
.include check_taps.spice
.include step_twice.spice
.end
