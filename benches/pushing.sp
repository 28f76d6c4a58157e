Theta-Tank frequency pushing for a 60 to 100 percent tail step
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u

* The tail does not follow the reference in proportion, so the reference takes two levels that
* bracket a 60% tail before its step to 100%, and the post interpolates the frequency at 60%.
.param below=0.52 above=0.64 first_step=127n full_step=210n

* enable, tune, and the reference in three levels
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefmeter pwl(0 {below*iref} {first_step} {below*iref} {first_step+0.1n} {above*iref}
+ {full_step} {above*iref} {full_step+0.1n} {iref})
vrefmeter irefmeter irefpin 0

.include select_code.spice
.control
save v(lp) v(ln) v(en) i(vrefmeter) i(vtailmeter)
tran 2p 312n 0 2p
let tank = v(lp) - v(ln)
let en = v(en)
let iref = i(vrefmeter)
let tail = i(vtailmeter)
* times closer than the default digits after a step cut are kept apart
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata pushing.dat tank en iref tail
.endc
.end
