Theta-Tank frequency drift while the gate divider taps recover
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.include step_sources.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u extra_on=0 step_at=90n

* extra tap capacitance: a 1 um square (under 2 fF) for the design as drawn, then 500 um (about 0.4 nF),
* which holds each tap at its DC value as it is once the taps have recovered
xextra1 xdut.g1 0 cap_cmim w={1u+extra_on*499u} l={1u+extra_on*499u} m=1
xextra2 xdut.g2 0 cap_cmim w={1u+extra_on*499u} l={1u+extra_on*499u} m=1
xextra3 xdut.g3 0 cap_cmim w={1u+extra_on*499u} l={1u+extra_on*499u} m=1

.include select_code.spice
.include step_twice.spice
.end
