Theta-Tank frequency pushing for a 60 to 100 percent tail step
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.include step_sources.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u step_at=135n

.include select_code.spice
.control
save v(lp) v(ln) v(en) i(vrefmeter)
tran 2p 240n 0 2p
let tank = v(lp) - v(ln)
let en = v(en)
let iref = i(vrefmeter)
set wr_singlescale
set wr_vecnames
wrdata pushing.dat tank en iref
.endc
.end
